* surroundings of the whole correlator in every whole-circuit bench
* The sequencer's XSPICE parts make ngspice cut trtol to 1, so every deck sets xtrtol back to
* 4, or to ngspice's own 7 where the reference runs allowed it. Each deck's solver settings
* were compared with reltol 1e-4 runs (doc/failures.md).
.include $ROOT/spice/correlator.spice
.include $ROOT/benches/strobe_delay.spice
.include $ROOT/build/stim/plates.spice

xdut vdd 0 vdrv inp inn vcm ibias clk rst_n row5 row4 row3 row2 row1 row0
+ outp outn bit bit_valid hold correlator

.include $ROOT/benches/sources.spice
