Strobe against PH1E: one sampling cell with its driver slice and the phase generator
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

* + full scale in chip 1, - full scale before and after, 200 ps edges, 100 ohm per side
vinp inp_src 0 pwl(0 {vcm-fs} {t0+tc} {vcm-fs} {t0+tc+200p} {vcm+fs} {t0+2*tc} {vcm+fs} {t0+2*tc+200p} {vcm-fs})
vinn inn_src 0 pwl(0 {vcm+fs} {t0+tc} {vcm+fs} {t0+tc+200p} {vcm-fs} {t0+2*tc} {vcm-fs} {t0+2*tc+200p} {vcm+fs})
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

.tran 5p {t0+3*tc}
.options method=gear reltol=1e-4
.ic v(xcell.tp)={vcm} v(xcell.tn)={vcm} v(xcell.bp)={vcm} v(xcell.bn)={vcm}

.control
save v(vdrv) v(clk) v(strobe_n) v(ph1e_a_n) v(s) v(se)
run

* chip 2: the strobe of chip 1 must be gone before PH1E rises, or the cell reopens
* Both are read at half their swing, PH1E_N where it enters the slice.
let half = 0.5*v(vdrv)[0]
meas tran t_strobe when v(strobe_n)=half rise=1 > /dev/null
meas tran t_clock when v(clk)=half rise=3 > /dev/null
meas tran t_phase when v(ph1e_a_n)=half fall=3 > /dev/null
let ph1e_delay_ns = (t_phase-t_clock)*1e9
let strobe_margin_ns = (t_phase-t_strobe)*1e9
print ph1e_delay_ns strobe_margin_ns

* highest level either gate line of the cell reaches in chip 2, in mV
let t_end = t_phase + 1n
meas tran se_peak max v(se) from=$&t_clock to=$&t_end > /dev/null
meas tran s_peak max v(s) from=$&t_clock to=$&t_end > /dev/null
let reopen_mv = 1e3*max(se_peak, s_peak)
print reopen_mv
.endc
.end
