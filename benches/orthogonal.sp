signsharecorrelator orthogonal: one user at +/-200 mV, matched in bank A, then on another row in bank B
.include $ROOT/benches/common.spice
.include $ROOT/build/stim/orthogonal.spice

vvdrv vdrv 0 {vdrv}

.save v(outp) v(outn) v(hold)
.options reltol=1e-3 chgtol=1e-12 klu
.tran 0.5n 1.22u uic

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata orthogonal.dat v(outp) v(outn) v(hold)
.endc
.end
