Track settling of one sampling cell with its driver slice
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

* chips: two at -full scale, then +, - and + again, 200 ps edges, 100 ohm per side
vinp inp_src 0 pwl(0 {vcm-fs} {t0+2*tc} {vcm-fs} {t0+2*tc+200p} {vcm+fs}
+ {t0+3*tc} {vcm+fs} {t0+3*tc+200p} {vcm-fs} {t0+4*tc} {vcm-fs} {t0+4*tc+200p} {vcm+fs})
vinn inn_src 0 pwl(0 {vcm+fs} {t0+2*tc} {vcm+fs} {t0+2*tc+200p} {vcm-fs}
+ {t0+3*tc} {vcm-fs} {t0+3*tc+200p} {vcm+fs} {t0+4*tc} {vcm+fs} {t0+4*tc+200p} {vcm-fs})
rinp inp_src inp 100
rinn inn_src inn 100

* sequencer outputs: strobe low in chips 0, 2 and 4, seq_delay after the clock with 100 ps edges
vstrobe strobe_n 0 pwl(0 {vdd} {t0+seq_delay} {vdd} {t0+seq_delay+100p} 0 {t0+tc+seq_delay} 0 {t0+tc+seq_delay+100p} {vdd}
+ {t0+2*tc+seq_delay} {vdd} {t0+2*tc+seq_delay+100p} 0 {t0+3*tc+seq_delay} 0 {t0+3*tc+seq_delay+100p} {vdd}
+ {t0+4*tc+seq_delay} {vdd} {t0+4*tc+seq_delay+100p} 0 {t0+5*tc+seq_delay} 0 {t0+5*tc+seq_delay+100p} {vdd})
vbank bank 0 0
vxpi xpi_n 0 {vdd}
vxni xni_n 0 {vdd}
vzero zero 0 0

* cell, slice and phase generator
xphase clk bank ph1e_a_n ph1_a_n ph1e_b_n ph1_b_n vdrv vss phase_gen
xslice strobe_n ph1e_a_n ph1_a_n xpi_n xni_n s se xp xn vdrv vss driver_slice
xcell inp inn vcm vcm vcm s se xp xn zero vss sample_cell

* estimated loads
* phase lines: the drawn bank's 1550 um at 0.2 fF/um, and 63 more slice inputs on bank A
* or 64 on bank B, at 2.0 fF on PH1E_N and 2.5 fF on PH1_N
cph1e_a ph1e_a_n 0 436f
cph1_a ph1_a_n 0 468f
cph1e_b ph1e_b_n 0 438f
cph1_b ph1_b_n 0 470f
* cell gate lines: 30 um across the cell at 0.2 fF/um
cs s 0 6f
cse se 0 6f
cxp xp 0 6f
cxn xn 0 6f
* input lines: 127 more cells at 1.9 fF and 3.1 mm over both drawn banks at 0.2 fF/um
cinp inp 0 861f
cinn inn 0 861f
* sequencer lines, as the flow loads them. The sources drive them ideally.
cline_strobe strobe_n 0 150f
cline_bank bank 0 150f
cline_xpi xpi_n 0 150f
cline_xni xni_n 0 150f

.tran 5p {t0+4*tc+6n}
.options method=gear reltol=1e-4
* The capacitor nodes float with every switch off, which stalls the operating point at
* slow_cold, so they start at VCM.
.ic v(xcell.tp)={vcm} v(xcell.tn)={vcm} v(xcell.bp)={vcm} v(xcell.bn)={vcm}

.control
save v(vdrv) v(s) v(xcell.tp) v(xcell.bp) v(xcell.tn) v(xcell.bn)
run

* held charge once SE is open, read just before S starts to open
* The sample after the opposite chip (chip 2) is compared with a repeat of the same chip
* (chip 4). The charge that SE itself injects is the same in both and is a gain term, so it
* drops out and only settling and memory remain.
let level = 0.95*v(vdrv)[0]
let held_error = v(xcell.tp)-v(xcell.bp)-v(xcell.tn)+v(xcell.bn)-2*0.1
* The readings go to /dev/null, so that settle_error_pct is the only figure printed.
meas tran t_memory when v(s)=level fall=2 > /dev/null
meas tran t_repeat when v(s)=level fall=3 > /dev/null
meas tran e_memory find held_error at=t_memory > /dev/null
meas tran e_repeat find held_error at=t_repeat > /dev/null
let settle_error_pct = abs(e_memory-e_repeat)/(2*0.1)*100
print settle_error_pct
.endc
.end
