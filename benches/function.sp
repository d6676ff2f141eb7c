signsharecorrelator function: four users at +/-50 mV, decisions of symbols 0 and 1
.include $ROOT/benches/common.spice
.include $ROOT/build/stim/function.spice

vvdrv vdrv 0 {vdrv}

.save v(outp) v(outn) v(bit) v(bit_valid) v(hold)
* The sequencer's XSPICE parts make ngspice cut trtol to 1 for the whole circuit. We set
* it back to 3, which moved the function bench's held output by 0.003% at tt (7 moved it by 0.2%).
.options reltol=1e-3 chgtol=1e-12 klu xtrtol=3
* Without a fourth argument the 0.5 ns print step also caps the time step. A 2 ns cap lets
* the quiet part of each chip pass in fewer steps (function and power at tt, held output within 0.006%).
.tran 0.5n 1.14u 0 2n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata function.dat v(outp) v(outn) v(bit) v(bit_valid) v(hold)
.endc
.end
