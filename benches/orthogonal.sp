signsharecorrelator orthogonal: one user at +/-200 mV, matched in bank A, then on another row in bank B
.include $ROOT/benches/common.spice
.include $ROOT/build/stim/orthogonal.spice

vvdrv vdrv 0 {vdrv}

.save v(outp) v(outn) v(hold)
* held-output settings
.options reltol=2e-3 chgtol=1e-12 klu xtrtol=4
.tran 0.5n 1.22u 0 2n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata orthogonal.dat v(outp) v(outn) v(hold)
.endc
.end
