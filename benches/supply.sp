signsharecorrelator supply: zero input, 50 mVpp 10 MHz square ripple on VDRV with an edge on the share edge
.include $ROOT/benches/common.spice
.include $ROOT/build/stim/supply.spice

* ripple_delay puts one ripple edge on bank A's share edge in symbol 1, and the phase
* sweep (make supply_sweep) moves the ripple by ripple_shift from there
.param ripple_shift=0
vvdrv vdrv 0 pulse({vdrv-0.025} {vdrv+0.025} {ripple_delay+ripple_shift} 100p 100p 49.9n 100n)

.save v(outp) v(outn) v(hold)
* held-output settings
.options reltol=5e-3 chgtol=1e-12 klu xtrtol=7
.tran 0.5n 1.52u 0 2n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata supply.dat v(outp) v(outn) v(hold)
.endc
.end
