Early BANK: the old bank's last sample with BANK at the falling edge of chip 63
* BANK leaves its flip-flop on the falling edge of chip 63, which is also the sample instant
* of cell 63. The phase generator gates PH1E and PH1 of the old bank with BANK, so a BANK
* that comes before PH1 has fallen ends that sample early. Three copies of the phase
* generator and cell 63 of bank A with its slice take BANK seq_delay after the edge (the
* nominal case), at the edge and 0.1 ns after it, and the held charge of the cell is
* compared with the nominal copy's.
.param tc=7.8125n t0=1n fs=0.1 vcm=0.25
.include $ROOT/benches/strobe_delay.spice
* The drawn bank hides the sample cell from the cell list, so its schematic comes in here.
.include $ROOT/build/xschem/sample_cell.spice

* one copy: chip 62 from t0, chip 63 from t0+tc, chip 0 of the next symbol from t0+2*tc
.subckt early_copy drv vcm_src bank_delay=0
* 128 MHz clock through 50 ohm, each chip starts at a rising edge
vclk clk_src 0 pulse(0 {vdd} {t0} 100p 100p {tc/2-100p} {tc})
rclk clk_src clk 50

* a -full-scale chip 62, then +full scale in chip 63, 200 ps edges, 100 ohm per side
vinp inp_src 0 pwl(0 {vcm-fs} {t0+tc} {vcm-fs} {t0+tc+200p} {vcm+fs})
vinn inn_src 0 pwl(0 {vcm+fs} {t0+tc} {vcm+fs} {t0+tc+200p} {vcm-fs})
rinp inp_src inp 100
rinn inn_src inn 100
rvcm vcm_src vcm 100

* sequencer outputs, 100 ps edges: STROBE_N63 low in chip 63 from seq_delay after its
* clock, BANK rising bank_delay after the falling edge of chip 63 (bank B takes chip 0)
vstrobe strobe_n 0 pwl(0 {vdd} {t0+tc+seq_delay} {vdd} {t0+tc+seq_delay+100p} 0
+ {t0+2*tc+seq_delay} 0 {t0+2*tc+seq_delay+100p} {vdd})
vbank bank 0 pwl(0 0 {t0+1.5*tc+bank_delay} 0 {t0+1.5*tc+bank_delay+100p} {vdd})
vxpi xpi_n 0 {vdd}
vxni xni_n 0 {vdd}
vzero zero 0 0

xphase clk bank ph1e_a_n ph1_a_n ph1e_b_n ph1_b_n drv 0 phase_gen
xslice strobe_n ph1e_a_n ph1_a_n xpi_n xni_n s se xp xn drv 0 driver_slice
xcell inp inn vcm vcm vcm s se xp xn zero 0 sample_cell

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
.ends early_copy

* supplies and references
vdrv vdrv 0 {vdrv}
vvcm vcm_src 0 {vcm}

xnominal vdrv vcm_src early_copy bank_delay={seq_delay}
xedge vdrv vcm_src early_copy bank_delay=0
xlate vdrv vcm_src early_copy bank_delay=100p

.tran 5p {t0+3*tc}
.options method=gear reltol=1e-4
.ic v(xnominal.xcell.tp)={vcm} v(xnominal.xcell.tn)={vcm}
+ v(xnominal.xcell.bp)={vcm} v(xnominal.xcell.bn)={vcm}
.ic v(xedge.xcell.tp)={vcm} v(xedge.xcell.tn)={vcm} v(xedge.xcell.bp)={vcm} v(xedge.xcell.bn)={vcm}
.ic v(xlate.xcell.tp)={vcm} v(xlate.xcell.tn)={vcm} v(xlate.xcell.bp)={vcm} v(xlate.xcell.bn)={vcm}

.control
save v(vdrv) v(xnominal.s) v(xnominal.se) v(xedge.s) v(xedge.se) v(xlate.s) v(xlate.se)
save v(xnominal.xcell.tp) v(xnominal.xcell.bp) v(xnominal.xcell.tn) v(xnominal.xcell.bn)
save v(xedge.xcell.tp) v(xedge.xcell.bp) v(xedge.xcell.tn) v(xedge.xcell.bn)
save v(xlate.xcell.tp) v(xlate.xcell.bp) v(xlate.xcell.tn) v(xlate.xcell.bn)
run
rusage all

* held charge of cell 63 at the end of chip 0, long after S and SE have opened
let held_nominal = v(xnominal.xcell.tp)-v(xnominal.xcell.bp)-v(xnominal.xcell.tn)+v(xnominal.xcell.bn)
let held_edge = v(xedge.xcell.tp)-v(xedge.xcell.bp)-v(xedge.xcell.tn)+v(xedge.xcell.bn)
let held_late = v(xlate.xcell.tp)-v(xlate.xcell.bp)-v(xlate.xcell.tn)+v(xlate.xcell.bn)
let t_read = 1n + 3*7.8125n - 0.5n
meas tran nominal find held_nominal at=$&t_read > /dev/null
meas tran edge find held_edge at=$&t_read > /dev/null
meas tran late find held_late at=$&t_read > /dev/null
let held_mv = 1e3*nominal
let edge_shift_mv = 1e3*(edge-nominal)
let late_shift_mv = 1e3*(late-nominal)
let early_bank_pct = 100*max(abs(edge-nominal), abs(late-nominal))/0.2
print held_mv edge_shift_mv late_shift_mv early_bank_pct

* the bottom plate must still open first: S falls after SE, both at half swing
let half = 0.5*v(vdrv)[0]
meas tran se_nominal when v(xnominal.se)=half fall=1 > /dev/null
meas tran s_nominal when v(xnominal.s)=half fall=1 > /dev/null
meas tran se_edge when v(xedge.se)=half fall=1 > /dev/null
meas tran s_edge when v(xedge.s)=half fall=1 > /dev/null
let nominal_gap_ns = (s_nominal-se_nominal)*1e9
let edge_gap_ns = (s_edge-se_edge)*1e9
print nominal_gap_ns edge_gap_ns
.endc
.end
