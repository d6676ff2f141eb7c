signsharecorrelator transfer: one matched user at +200, -100, +50 and -200 mV
.include $ROOT/benches/common.spice
.include $ROOT/build/stim/transfer.spice

vvdrv vdrv 0 {vdrv}

.save v(outp) v(outn) v(hold) v(vdd)
.save @n.xdut.xfollower.xmcp.nsg13_lv_pmos[vdss] @n.xdut.xfollower.xmcn.nsg13_lv_pmos[vdss]
* The sequencer's XSPICE parts make ngspice cut trtol to 1 for the whole circuit. We set
* it back to 3, which moved the function bench's held output by 0.003% at tt (7 moved it by 0.2%).
.options reltol=1e-3 chgtol=1e-12 klu xtrtol=3
* The time step stays capped at the 0.5 ns print step. A 2 ns cap moved the transfer
* bench's held outputs by up to 0.024% at tt.
.tran 0.5n 2.52u uic

.control
set wr_singlescale
set wr_vecnames
run
rusage all
let vdsat_p = abs(@n.xdut.xfollower.xmcp.nsg13_lv_pmos[vdss])
let vdsat_n = abs(@n.xdut.xfollower.xmcn.nsg13_lv_pmos[vdss])
wrdata transfer.dat v(outp) v(outn) v(hold) v(vdd) vdsat_p vdsat_n
.endc
.end
