Bank switch: the phase generator with cell 0's driver slice and sampling cell in each bank
* At a symbol boundary BANK hands chip 0 from one bank to the other. The bank that stops
* sampling must keep S and SE of its cell 0 low while STROBE_N0 opens the new bank's cell 0,
* or that cell reopens on the new chip and loses the charge it holds for its share.
.param tc=7.8125n t0=1n fs=0.1 vcm=0.25
.include $ROOT/benches/strobe_delay.spice
* The sequencer switches BANK on the falling edge of the chip before the boundary, so it
* arrives seq_delay after that edge (bank_at from the rising edge of that chip). The bench
* delays it by bank_late beyond that budget, so the row holds with that much to spare.
* With BANK on the rising edge of chip 0, as the strobes (bank_at = tc), this bench at
* slow_cold read 0.6 mV with bank_late = 0, 61 mV at 0.1 ns and 587 mV at 0.2 ns.
.param bank_at={tc/2} bank_late=1n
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

* a held full-scale chip on both cells, 100 ohm per side
vinp inp_src 0 {vcm+fs}
vinn inn_src 0 {vcm-fs}
rinp inp_src inp 100
rinn inn_src inn 100

* sequencer outputs, 100 ps edges: STROBE_N0 low in chips 1 and 3 (chip 0 of two symbols),
* BANK rises before chip 1 (bank B takes it) and falls before chip 3 (bank A takes it)
vstrobe strobe_n 0 pwl(0 {vdd} {t0+tc+seq_delay} {vdd} {t0+tc+seq_delay+100p} 0
+ {t0+2*tc+seq_delay} 0 {t0+2*tc+seq_delay+100p} {vdd}
+ {t0+3*tc+seq_delay} {vdd} {t0+3*tc+seq_delay+100p} 0
+ {t0+4*tc+seq_delay} 0 {t0+4*tc+seq_delay+100p} {vdd})
vbank bank 0 pwl(0 0 {t0+bank_at+seq_delay+bank_late} 0 {t0+bank_at+seq_delay+bank_late+100p} {vdd}
+ {t0+2*tc+bank_at+seq_delay+bank_late} {vdd} {t0+2*tc+bank_at+seq_delay+bank_late+100p} 0)
vxpi xpi_n 0 {vdd}
vxni xni_n 0 {vdd}
vzero zero 0 0

* phase generator, and cell 0 of each bank with its slice
xphase clk bank ph1e_a_n ph1_a_n ph1e_b_n ph1_b_n vdrv vss phase_gen
xslice_a strobe_n ph1e_a_n ph1_a_n xpi_n xni_n s_a se_a xp_a xn_a vdrv vss driver_slice
xcell_a inp inn vcm vcm vcm s_a se_a xp_a xn_a zero vss sample_cell
xslice_b strobe_n ph1e_b_n ph1_b_n xpi_n xni_n s_b se_b xp_b xn_b vdrv vss driver_slice
xcell_b inp inn vcm vcm vcm s_b se_b xp_b xn_b zero vss sample_cell

* estimated loads, as in the strobe bench
cph1e_a ph1e_a_n 0 436f
cph1_a ph1_a_n 0 468f
cph1e_b ph1e_b_n 0 438f
cph1_b ph1_b_n 0 470f
cs_a s_a 0 6f
cse_a se_a 0 6f
cs_b s_b 0 6f
cse_b se_b 0 6f
* sequencer lines, as the flow loads them. The sources drive them ideally.
cline_strobe strobe_n 0 150f
cline_bank bank 0 150f
cline_xpi xpi_n 0 150f
cline_xni xni_n 0 150f

.tran 5p {t0+5*tc}
.options method=gear reltol=1e-4
.ic v(xcell_a.tp)={vcm} v(xcell_a.tn)={vcm} v(xcell_a.bp)={vcm} v(xcell_a.bn)={vcm}
.ic v(xcell_b.tp)={vcm} v(xcell_b.tn)={vcm} v(xcell_b.bp)={vcm} v(xcell_b.bn)={vcm}

.control
save v(vdrv) v(clk) v(bank) v(strobe_n) v(s_a) v(se_a) v(s_b) v(se_b)
run

* chip 1 belongs to bank B and chip 3 to bank A: the other bank's S and SE stay low
let half = 0.5*v(vdrv)[0]
meas tran t1 when v(clk)=half rise=2 > /dev/null
meas tran t2 when v(clk)=half rise=3 > /dev/null
meas tran t3 when v(clk)=half rise=4 > /dev/null
meas tran t4 when v(clk)=half rise=5 > /dev/null
meas tran a_se max v(se_a) from=$&t1 to=$&t2 > /dev/null
meas tran a_s max v(s_a) from=$&t1 to=$&t2 > /dev/null
meas tran b_se max v(se_b) from=$&t3 to=$&t4 > /dev/null
meas tran b_s max v(s_b) from=$&t3 to=$&t4 > /dev/null
let old_bank_mv = 1e3*max(max(a_se, a_s), max(b_se, b_s))
* the new bank's cell 0 samples: its SE reaches VDRV
meas tran b_open max v(se_b) from=$&t1 to=$&t2 > /dev/null
meas tran a_open max v(se_a) from=$&t3 to=$&t4 > /dev/null
let new_bank_pct = 100*min(b_open, a_open)/v(vdrv)[0]
print old_bank_mv new_bank_pct
.endc
.end
