signsharecorrelator power: supply currents of the whole circuit with four users at +/-50 mV
.include $ROOT/benches/common.spice
.include $ROOT/build/stim/power.spice

vvdrv vdrv 0 {vdrv}

.save i(vvdd) i(vvdrv) v(bit_valid)
* held-output settings, the function bench's stimulus
.options reltol=5e-3 chgtol=1e-12 klu xtrtol=7
.tran 0.5n 1.14u 0 2n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata power.dat i(vvdd) i(vvdrv) v(bit_valid)
.endc
.end
