Held-sample droop of one sampling cell with its driver slice
.param tc=7.8125n t0=1n fs=0.1 vcm=0.25
.include $ROOT/benches/strobe_delay.spice
* The drawn bank hides the sample cell from the cell list, so its schematic comes in here.
.include $ROOT/build/xschem/sample_cell.spice

* supplies and references
vdrv vdrv 0 {vdrv}
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100

* 128 MHz clock through 50 ohm, each chip starts at a rising edge
vclk clk_src 0 pulse(0 {vdd} {t0} 100p 100p {tc/2-100p} {tc})
rclk clk_src clk 50

* chips alternate between -full scale and +full scale from chip 0 on, 200 ps edges, so the
* cell samples + in chip 1 and then holds while its inputs keep moving as they do in a bank
vinp inp_src 0 pulse({vcm-fs} {vcm+fs} {t0+tc} 200p 200p {tc-200p} {2*tc})
vinn inn_src 0 pulse({vcm+fs} {vcm-fs} {t0+tc} 200p 200p {tc-200p} {2*tc})
rinp inp_src inp 100
rinn inn_src inn 100

* sequencer outputs: strobe low in chip 1 only, seq_delay after the clock with 100 ps edges
vstrobe strobe_n 0 pwl(0 {vdd} {t0+tc+seq_delay} {vdd} {t0+tc+seq_delay+100p} 0
+ {t0+2*tc+seq_delay} 0 {t0+2*tc+seq_delay+100p} {vdd})
vbank bank 0 0
vxpi xpi_n 0 {vdd}
vxni xni_n 0 {vdd}
vzero zero 0 0

* cell, slice and phase generator
* The bus is held at VCM, as RST holds it until the share.
xphase clk bank ph1e_a_n ph1_a_n ph1e_b_n ph1_b_n vdrv vss phase_gen
xslice strobe_n ph1e_a_n ph1_a_n xpi_n xni_n s se xp xn vdrv vss driver_slice
xcell inp inn vcm vcm vcm s se xp xn zero vss sample_cell

* estimated loads, as in the track bench
cph1e_a ph1e_a_n 0 436f
cph1_a ph1_a_n 0 468f
cph1e_b ph1e_b_n 0 438f
cph1_b ph1_b_n 0 470f
cs s 0 6f
cse se 0 6f
cxp xp 0 6f
cxn xn 0 6f
cinp inp 0 861f
cinn inn 0 861f
* sequencer lines, as the flow loads them. The sources drive them ideally.
cline_strobe strobe_n 0 150f
cline_bank bank 0 150f
cline_xpi xpi_n 0 150f
cline_xni xni_n 0 150f

* The sample instant is near 1.5 chips. Cell 63 shares 4 chips and cell 0 67 chips after it.
.tran 20p {t0+69.5*tc}
.options method=gear reltol=1e-4
.ic v(xcell.tp)={vcm} v(xcell.tn)={vcm} v(xcell.bp)={vcm} v(xcell.bn)={vcm}

.control
save v(vdrv) v(s) v(xcell.tp) v(xcell.bp) v(xcell.tn) v(xcell.bn)
run

* sample instant where S starts to open, reference once S is off
let level = 0.95*v(vdrv)[0]
let held = v(xcell.tp)-v(xcell.bp)-v(xcell.tn)+v(xcell.bn)
meas tran t_sample when v(s)=level fall=1 > /dev/null
let t_reference = t_sample + 1n
let t_short = t_sample + 4*7.8125n
let t_long = t_sample + 67*7.8125n
meas tran held_reference find held at=t_reference > /dev/null
meas tran held_short find held at=t_short > /dev/null
meas tran held_long find held at=t_long > /dev/null

* loss of the held 200 mV differential, and its position-dependent part
let loss_short_mv = (held_reference-held_short)*1e3
let loss_long_mv = (held_reference-held_long)*1e3
let droop_pct = abs(loss_long_mv-loss_short_mv)/200*100
print loss_short_mv loss_long_mv droop_pct

.endc
.end
