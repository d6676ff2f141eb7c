* decision: follower, StrongARM and loads, one clock pulse a symbol after idle, reference tolerance

* Nine decisions, one every 72 chips. Each input steps a symbol before its clock pulse of four
* chips, so the clock idles 68 chips as in the whole circuit. The order -50, +2, +2, -2, -2,
* +50, +50, -50, -50 mV gives each test level from both previous latch states.
.param vcm=0.25 chip=7.8125n symbol={64*chip} period={72*chip} first={symbol}
.param level0=-50m level1=2m level2=2m level3=-2m level4=-2m
.param level5=50m level6=50m level7=-50m level8=-50m
.param stop={first + 8*period + 4*chip + 10n}

vdd vdd 0 {vdd}
vss vss 0 0
ibias ibias vss 10u

* held bus: the bank's 64 cell pairs on FOL, fed through 10k so that the comparator's kickback
* stays on it for the pulse as it does on the floating bus
vinp sp vss pwl(
+ 0 {vcm+level0/2}
+ {1*period-100p} {vcm+level0/2} {1*period} {vcm+level1/2}
+ {2*period-100p} {vcm+level1/2} {2*period} {vcm+level2/2}
+ {3*period-100p} {vcm+level2/2} {3*period} {vcm+level3/2}
+ {4*period-100p} {vcm+level3/2} {4*period} {vcm+level4/2}
+ {5*period-100p} {vcm+level4/2} {5*period} {vcm+level5/2}
+ {6*period-100p} {vcm+level5/2} {6*period} {vcm+level6/2}
+ {7*period-100p} {vcm+level6/2} {7*period} {vcm+level7/2}
+ {8*period-100p} {vcm+level7/2} {8*period} {vcm+level8/2})
vinn sn vss pwl(
+ 0 {vcm-level0/2}
+ {1*period-100p} {vcm-level0/2} {1*period} {vcm-level1/2}
+ {2*period-100p} {vcm-level1/2} {2*period} {vcm-level2/2}
+ {3*period-100p} {vcm-level2/2} {3*period} {vcm-level3/2}
+ {4*period-100p} {vcm-level3/2} {4*period} {vcm-level4/2}
+ {5*period-100p} {vcm-level4/2} {5*period} {vcm-level5/2}
+ {6*period-100p} {vcm-level5/2} {6*period} {vcm-level6/2}
+ {7*period-100p} {vcm-level6/2} {7*period} {vcm-level7/2}
+ {8*period-100p} {vcm-level7/2} {8*period} {vcm-level8/2})
rfolp sp folp 10k
rfoln sn foln 10k
xbusp folp vss cap_cmim w=65u l=65u
xbusn foln vss cap_cmim w=65u l=65u
cwire_folp folp vss 25f
cwire_foln foln vss 25f

xfollower folp foln outp outn ibias vdd vss follower

* ADC sampling capacitors, 200 fF each, and the output wires, as in the top level
xloadp outp vss cap_cmim w=11.5u l=11.5u
xloadn outn vss cap_cmim w=11.5u l=11.5u
cwire_outp outp vss 25f
cwire_outn outn vss 25f

* comparator clock through its line buffer and wire, pulse starting a symbol after each step
vclk clks vss pulse(0 {vdd} {first} 100p 100p {4*chip-100p} {period})
rclk clks clk_in 50
cline_clk_in clk_in vss 150f
xclk clk_in clk vdd vss line_buffer
cwire_clk clk vss 20f

* the decision's wire to the sequencer
xcomparator outp outn clk q qb vdd vss strongarm
cwire_q q vss 40f

.options reltol=1e-4
.tran 0.1n {stop}

.control
save v(clk) v(outp) v(outn) v(q)
run
rusage all
set wr_singlescale
set wr_vecnames
let diff = v(outp) - v(outn)
let clk = v(clk)
let q = v(q)
wrdata decision.dat clk diff q
.endc
.end
