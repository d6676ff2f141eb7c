signsharecorrelator transfer: one matched user at +200, -100, +50 and -200 mV
.include $ROOT/benches/common.spice
.include $ROOT/build/stim/transfer.spice

vvdrv vdrv 0 {vdrv}

.save v(outp) v(outn) v(hold) v(vdd)
.save @n.xdut.xfollower.xmcp.nsg13_lv_pmos[vdss] @n.xdut.xfollower.xmcn.nsg13_lv_pmos[vdss]
* held-output settings; outputs read eight chips into HOLD, so the run stops there
.options reltol=2e-3 chgtol=1e-12 klu xtrtol=4
.tran 0.5n 2.22u 0 2n uic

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
