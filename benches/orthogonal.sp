signsharecorrelator orthogonal: one user at +/-200 mV, matched in bank A, then on another row in bank B
.include $ROOT/benches/common.spice
.include $ROOT/build/stim/orthogonal.spice

vvdrv vdrv 0 {vdrv}

.save v(outp) v(outn) v(hold)
* The sequencer's XSPICE parts make ngspice cut trtol to 1 for the whole circuit. We set
* it back to 3, which moved the function bench's held output by 0.003% at tt (7 moved it by 0.2%).
.options reltol=1e-3 chgtol=1e-12 klu xtrtol=3
* The time step stays capped at the 0.5 ns print step. A 2 ns cap moved the transfer
* bench's held outputs by up to 0.024% at tt.
.tran 0.5n 1.22u uic

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata orthogonal.dat v(outp) v(outn) v(hold)
.endc
.end
