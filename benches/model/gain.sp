signsharecorrelator model gain: bank A with its drivers and the follower, the sequencer's outputs as sources
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/strobe_delay.spice
.include bank_a.spice
.include gain_stimulus.spice

xdut vdd 0 vdrv inp inn vcm ibias clk rst_n row5 row4 row3 row2 row1 row0
+ outp outn bit bit_valid hold correlator_bank_a

.include $ROOT/benches/sources.spice
vvdrv vdrv 0 {vdrv}

.save v(outp) v(outn) v(xdut.folp) v(xdut.foln) v(xdut.sel_a) v(xdut.rst_a)

* held-output settings, compared with reltol 1e-4 at tt and slow_cold (doc/failures.md)
.options reltol=2e-3 chgtol=1e-13 klu
.tran 0.5n {t_stop} 0 2n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata gain.dat v(outp) v(outn) v(xdut.folp) v(xdut.foln) v(xdut.sel_a) v(xdut.rst_a)
.endc
.end
