signsharecorrelator function: four users at +/-50 mV, decisions of symbols 0 and 1
.include $ROOT/benches/common.spice
.include $ROOT/build/stim/function.spice

vvdrv vdrv 0 {vdrv}

.save v(outp) v(outn) v(bit) v(bit_valid) v(hold)
* The sequencer's XSPICE parts make ngspice cut trtol to 1 for the whole circuit, and
* xtrtol sets it back. Against reltol 1e-3, xtrtol 3 and a 0.5 ns step cap, these settings
* took 12% fewer Newton iterations here at tt with the same decisions and the held output
* within 0.03%.
.options reltol=2e-3 chgtol=1e-12 klu xtrtol=4
.tran 0.5n 1.14u 0 2n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata function.dat v(outp) v(outn) v(bit) v(bit_valid) v(hold)
.endc
.end
