signsharecorrelator function: four users at +/-50 mV, decisions of symbols 0 and 1
.include $ROOT/benches/common.spice
.include $ROOT/build/stim/function.spice

vvdrv vdrv 0 {vdrv}

.save v(outp) v(outn) v(bit) v(bit_valid) v(hold)
* decision settings: default chgtol, as the decision bench needs
.options reltol=1e-3 klu xtrtol=4
.tran 0.5n 1.14u 0 2n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata function.dat v(outp) v(outn) v(bit) v(bit_valid) v(hold)
.endc
.end
