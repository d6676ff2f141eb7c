# Design failures

Each entry is a failure met while building the design, with its cause and the fix. Figures come
from plain ngspice or Icarus runs of the named block at typical unless stated otherwise.

## Sequencer and its simulation

**All 331 sequencer outputs dead under d_cosim.** The first wrapper had one 331-bit output port.
Icarus hands d_cosim at most 32 bits a port, so nothing came through. The wrapper now splits every
64-bit vector into two 32-bit ports, and d_cosim still sees one 331-node output vector.

**ngspice 45 crashed in the whole circuit.** One `dac_bridge` instance with all 331 sequencer
outputs corrupted the heap (segmentation fault before the operating point). The bridges are now
split into one instance a group (strobes, bank, each crossbar word, the controls), which runs.

**Sequencer power 0.663 mW.** With 45 flip-flops on the free-running clock and one level of clock
gates, synthesis to the kit's cells gave 0.663 mW with the bench activity. The row, bank and
first-symbol registers are now gated to symbol ends, the phase registers to the ten chips where a
window edge falls, and the sign bits per bank before per group of eight. The figure was then
0.612 mW, 0.618 mW with the active-low outputs in the CI run's power bench, and 0.628 mW with BANK
on the falling edge (CI run of commit b51c9fa). Each flip-flop of the library takes about 51 fJ a clock at its clock pin, more than the
36 fJ that the plan assumed, so the sequencer stays above its 0.4 mW budget line while the total
stays inside the specification's.

**Strobes late.** Decoding the strobes from a binary counter and driving 128 crossbar gates from
one share register made them arrive 1.6 ns after the clock in a slow-corner placement estimate,
beyond the 1.1 ns that the phase generator allows for. The chip counter is now two one-hot rings
of eight, so every strobe is one AND gate behind two flip-flops, and each group of eight crossbar
lines has its own copy of the share register. Some XN outputs still reach 1.25 ns in that
estimate; the flow is not built yet and will show the real figure.

**Gate-level activity wrong without delays.** A zero-delay simulation of the synthesised netlist
toggled the bank register at reset release and left the sign bits unknown, because the gated
clocks arrive a delta after the flip-flops have already changed. The power run now annotates
typical SDF delays, and its trace then equals the RTL trace.

**BANK raced the phase generator's clock window.** At slow_cold and fast_hot the transfer
bench read bank A's outputs 2 to 3 mV apart from one solver setting to the next, while bank B's
agreed within 0.4 mV (runs outside CI on the deck of the CI run of commit b486057, table under
"Simulation cost"). A rerun at slow_cold that saved every capacitor node of bank A showed the
64 sampled charges of two settings within 0.6 mV of each other, except cell 0: after ZERO its
B plates differed by 136 mV. At chip 0 of the next symbol, when bank B takes STROBE_N0, bank A's
S and SE of cell 0 rose in a runt, 0.55 V high with one setting and 1.05 V with the other, and
the cell took part of the new chip. The sequencer switched BANK with the strobes, 1.5 ns after
the rising edge at slow_cold, but the phase generator gates its clock window with BANK three
stages before PH1E, where its delayed clock arrives as early; bank A's gate also waits for an
inverter. The block bench `benches/bank_switch.sp` (the phase generator and cell 0 of each bank
with its slice) read 0.6 mV on the old bank's gates with that timing at slow_cold, 61 mV with
BANK 0.1 ns later and 587 mV with it 0.2 ns later, so the design had less than 0.1 ns to spare,
and the whole circuit none. The sequencer now switches BANK on the falling edge of chip 63,
after that chip's sample instant and half a chip before chip 0's window. With BANK a further
1 ns late, bank_switch reads 0.13 to 0.37 mV at the three corners and 0.20 to 0.24 mV at the
four crossed corners (`signoff sim`, outside CI), and its row of the project's own holds it
under 100 mV. The d_cosim test of `tests/test_sequencer.py` checks BANK's edge. Not benched: a
BANK that arrived before PH1 of chip 63 falls (0.18 to 0.27 ns after the falling edge) would end
that chip's sample early, so the flow must give BANK a minimum delay; the benches delay every
sequencer output by 1.1 or 1.5 ns.

**Setup slack of -0.494 ns at the flow's slow corner.** In the first pass through the stock
OpenROAD flow, the clock tree builder delayed every flip-flop to match the sign registers
behind two clock gates (18 delay buffers, about 1.17 ns of clock delay at the kit's slow
Liberty), which ate the 1.5 ns strobe budget. With latency balancing off (`-no_insertion_delay`
in CTS_ARGS) the slack was -0.116 ns. `flow/post_cts.tcl` now removes the tree's two buffers
behind the high ring's clock gate, sizes that gate up to and2_2 to drive its eight flip-flops
directly and repairs timing after that, and the slack was +0.024 ns (CI run of 451e416). A
setup margin of 0.15 ns in the flow (+0.015 ns) and a buf_16 root buffer (no change) gained
nothing. The limiting path was the high ring's flip-flop into a strobe NAND and its buffer into
the 0.15 pF output. `flow/post_cts.tcl` then moved that clock gate and its enable latch onto the
clock port, which takes about 0.33 ns of clock delay off the strobe path, and the flow repairs
to 0.2 ns of setup and 0.15 ns of hold margin: setup 0.244 ns at the slow corner and hold
0.134 ns at the fast corner in the CI run of ac920cc. The two changes were not run apart.

**Routed sequencer at 0.959 mW.** The power bench now takes the sequencer's power from the
routed netlist with its SPEF, and at tt it read 0.959 mW (CI run of 451e416) against 0.628 mW from the synthesised
netlist, most of the difference being the clock tree (0.298 mW) and wire capacitance. The total
of 1.28 mW meets the specification's 1.5 mW but not the design's own aim of 1.2 mW for the
routed sequencer. Nothing was changed for it yet. The clock gates already hold all but 27
flip-flops and the BANK flip-flop off the free-running clock, so the next step would be the
tree itself (fewer, larger leaf buffers), which also sets the slow corner's setup margin.

**The flow stopped in a parallel build.** Run from `make -j8 all` in a clean clone, the stock
flow's own make inherited the job server and stopped at once with "No rule to make target
2_1_floorplan.sdc", while `make flow` alone had routed. `flow/run.sh` now hands the stock flow
no job server, and the clean clone's build then routed with the same slack.

**False unknown outputs in the logic bench.** Icarus 13 returns 1 from `$isunknown` on some
concatenations of known values (`$isunknown({a, b})` with a = 0 and b = 1), which flagged an
unknown output at every symbol. The bench now compares the reduction XOR of each group of
outputs with 1'bx, which still catches a planted `bit_out <= 1'bx`.

## Sampling path

**Held sample off by 0.35 to 0.46% against the chip.** When SE opens, MB's channel charge splits
unevenly because MS's resistance depends on the input. This is a linear gain term that does not
depend on what the cell held before (a repeat sample shows the same value), so it belongs to the
gain, not to settling. The track bench now compares the sample taken after the opposite chip
with a repeat of the same chip, which leaves only settling and memory.

**Hold leakage at fast_hot.** When S opens, MS's charge pushes T and B down together, and B ended
near 0 V, where MB and the crossbar leak. A held sample lost 2.3 mV (1.15%) over 62 chips at
fast_hot. A 2 um zero switch and a slow S fall brought it to 0.66 mV (0.33%) in the first cut.

**Held-sample loss grew with the cell's position.** The droop bench, one cell held for 4 and
for 67 chips as cells 63 and 0 are, read a position-dependent loss of 0.689% of full scale at
fast_hot and 0.647% at ff, 1.14 V, 85 C, against the 0.1% that review finding C6 allows. T and
B float together after S opens and sank 0.1 to 0.15 V into the range where the switches leak.
A 20 fF MIM capacitor from each T to VSS now steadies T, and the loss was 0.045% at fast_hot
(`signoff sim signoff/correlator.toml droop --corner fast_hot`, 0.040% in the CI run of ac920cc). The tracking cell sees 120 fF
instead of 100 fF, so the settling error at slow_cold doubled to about 0.024%, half its row.
A 10 fF pair read 0.102% and was not taken.

**Operating point fails at slow_cold.** With every switch off the capacitor nodes float, and the
operating point stalls at 0 C and below. The bank and the track bench set those nodes to VCM
with .ic, and the whole-circuit benches start from those values without an operating point.

**Delay of the phase generator spread 1.6 to 2.8 ns.** The first rising-edge delay used a MIM
capacitor and gave 2.1 ns at tt. An rppd of 27 um into an NMOS gate capacitor with stronger
gates now gives 1.32 to 1.78 ns over the corners.

**Driver slices dominated the CPU time.** With 20 devices a slice, the 128 slices were 65% of the
whole circuit's 3,950 transistors. The slice is now two NOR2 gates and two inverters (12 devices)
fed by active-low strobes, crossbar words and phase lines, which made a bank run 18 to 20%
faster. Its series PMOS stacks rise more slowly, so the settling error at slow_cold doubled to
0.012%, still a quarter of the project's 0.05% limit.

**PH1 lag 0.31 ns at slow_cold.** The slices load PH1_N more than PH1E_N. The late-clock
inverters are now 0.5 um long, which gives 0.18 to 0.27 ns.

**Small-amplitude loss missing from the model's block runs.** The transfer bench's -100 and
+50 mV symbols fall short of the line through its +/-200 mV points, by 0.47 and 0.17 mV at
slow_cold in the CI run of 2026-12-21 (10:31). The model carries a loss term for it, but its
value comes from the share block run, which reads the smaller amplitudes slightly above the line
at reltol 1e-4 (L of -0.0004 to -0.0011). At the CI settings the same block run read a gain of
0.910 instead of 0.886, so block runs are kept at reltol 1e-4. A transfer run at slow_cold with
reltol 1e-4 and the default chgtol still lost 0.18 and 0.32 mV, so the loss is in the circuit,
and the model's comparison run (real drivers and sequencer) reads 0.16 to 0.22 mV closer to zero
than the model at -100 mV. The block run drives the cell gates with ideal 100 ps edges, which
is the likely difference. Not mended yet: the model's gain error of 0.18 to 0.25% carries it.

## Comparator

**8.3 mV offset without mismatch.** A NAND SR latch loaded the two latch nodes differently
depending on its own state. Inverters now buffer both latch nodes into a NOR SR latch, and the
nominal offset is below 0.01 mV.

**Offset sigma 2.76 mV.** With a 4 um tail and 2 um / 0.3 um latch devices the latch NMOS pair
dominated the offset. The latch NMOS is now 8 um / 0.5 um with a 1 um tail, and the sigma over 30
seeds is 1.6 mV.

**Idle current read from an operating point.** The SR latch sits metastable in an operating
point, which read 26 uA at tt. Idle current is now taken from a transient.

**Wrong decisions at a loose charge tolerance.** The whole-circuit decks ran with chgtol=1e-12,
100 times ngspice's default of 1e-14, which relaxes the charge-based step control on every node
that holds less than a picocoulomb. The StrongARM's regeneration was then integrated in steps
too long to follow it. The function bench at ss, 1.32 V, -40 C (wcs passives, 1.5 ns strobes)
held +44.70 and -44.82 mV correctly and decided both symbols wrongly, because LP and LN fell
together at the clock edge and LN won. The three locked corners had passed by chance. The
`decision` bench now runs the follower, the StrongARM and their loads at reltol 1e-4 with the
default chgtol, at every corner of `signoff/correlator.toml` and `signoff/crossed.toml`, and the
function bench runs at settings chosen on it ("Simulation cost").

## Benches

**Timestep held at 50 ps.** The whole-circuit decks first used `.tran 50p`, and ngspice never
steps further than the print step, so one bank of 64 cells took 3 CPU-seconds a nanosecond. The
decks now print at 0.5 ns and use a relative tolerance of 1e-3, which halved the iterations of
the same bank.

**Whole-circuit tolerances shift the injection term.** The whole-circuit decks run with a
relative tolerance of 1e-3 and a charge tolerance of 1e-12 C, without which one run of 1.14 us
takes over an hour. On the track bench's cell, those settings give a held sample 0.65 mV closer
to the input than the fine-step reference (5 ps, relative tolerance 1e-4), which reads the SE
injection term as -0.78 mV on a 200 mV chip. The settings therefore read the gain about 0.3% high.
A charge tolerance of 1e-11 C was tried and refused, because the sample after the opposite chip
and the repeat sample then differed by 0.034%. With the cheaper settings that the whole-circuit
decks took later (relative tolerance 2e-3 and a 2 ns step cap, below), the same cell in its
current design reads the repeat sample 0.18 mV closer to the input than the reference, against
0.36 mV with the old settings, so the gains read about 0.1% high. Its two samples then differ by
0.039% instead of 0.004%, a step error that each cell draws afresh.

**Supply figure taken for a lost unit.** The supply bench read 0.0001 mV at slow_cold, and the
sign-off tool failed the row as a figure that seems to lack its unit prefix. The figure is right:
the schematic is symmetric, so the ripple moves both held outputs together (about 5 mV) and the
difference stays near 0.1 uV. The bench now lists error_mv as printed in mV. On the extracted
bank it reads 0.078 to 0.115 mV (CI run of ac920cc).

**Noise bench operating point.** The held bus has no DC path, so leakage set its operating point
(0.68 V through 1 Tohm). A 1 Mohm noiseless bench resistor from each follower input to VCM holds
the bus within 2 mV of VCM, and moves the output noise by less than 0.2% against 10 Mohm.

**Share ratio read while the bus rang.** The bank's own row read r 6 ns after share, while the
bus still rang: at tt the bus differential was 190 mV 2 ns after share and 178.3 mV settled, and
the share rings for about 10 ns at slow_cold. The CI run of commit b51c9fa read 0.901, 0.931 and
0.885 at tt, slow_cold and fast_hot. `benches/bank_ratio.sp` now reads the bus 40 ns after share,
and `signoff sim` of that deck (2026-12-21, 10:20, extracted bank) read 0.892, 0.901 and 0.880,
which meets the own 0.88 at fast_hot with almost nothing to spare. The bench runs at ngspice's
default tolerances (reltol 1e-3, default chgtol). The model bench's share run, the same bank on
the same load at reltol 1e-4, read r = 0.8916, 0.9002 and 0.8811 in the CI run of 2026-12-21
(10:31), within 0.001 of this bench at every corner. The correlation gain is what
the 0.88 protects, and the transfer bench reads it directly (0.875 at fast_hot).

## Crossed corners

**ZERO line slow at the crossed corners.** The line buffer's 4 um / 2 um output stage took 1.00
to 1.11 ns to bring one bank's ZERO line to 90% at the crossed corners and 1.34 ns at slow_cold,
against the 1 ns that the project's own row allows. A 6 um / 3 um stage gave 0.74 to 0.81 ns
with 700 um of line, but 1.03 ns at tt_wcs and tt_bcs once the line took the drawn bank's
1550 um. The buffer is now 10 um / 5 um behind a 2 um / 1 um first inverter: 0.59 to 0.66 ns at
the crossed corners and 0.50 to 0.80 ns at the specification's (CI run of 2026-12-20).

**Strobe later than PH1E at ss, 1.32 V, -40 C.** The phase generator's rppd delay shrinks with
the supply, so PH1E rises 1.47 ns after CLK, while the strobe keeps the 1.5 ns budget of the slow
corner at 1.14 V. The gate lines glitched to 44 mV and the held sample did not move. A 31 um
rppd fixed the margin (+0.101 ns) but shortened the SE window at slow_cold, and with the 20 fF T
capacitors the track error there would have reached 0.0385%, so it was not taken. Once the phase
line estimates took the drawn bank's 1550 um instead of 700 um, PH1E came later and the margin
is +22 ps, met but thin. The flow will give the sequencer's own delay at that corner.

## Noise

**Noise estimate too close to its limit for the extracted bank.** The estimate read 358 uV at
fast_hot on the schematic, 294 of the 326 uV at tt from the follower's output noise into the
200 fF ADC load, and extraction lowers the share ratio and so raises every input-referred term
(344 uV at tt on a first extraction without the change below). The follower now carries 300 fF
of its own at each output, which narrows its noise band: 230, 209 and 257 uV at tt, slow_cold
and fast_hot on the schematic (`signoff sim signoff/correlator.toml noise`), and 242, 219 and
271 uV on the extracted bank in the CI run of 2026-12-20. The output still
settles within 0.3% of its held value 10 ns after share at slow_cold, 90 ns before HOLD
(function bench, schematic).

## Bank layout

The share_ratio row of signoff/bank.toml asks r >= 0.88 of the extracted bank at every corner.
Each attempt below was measured with `signoff run signoff/bank.toml -j 2` on the extracted layout.
The bank with the T capacitors drawn (22.5 um pitch, far-bus stubs 0.6 um apart) gave r of
0.8739 at tt, 0.8839 at slow_cold and 0.8614 at fast_hot, with bank.wiring_fF at 4077 and 72 fF
between BUSP and BUSN.

**Attempt 1, far-bus stubs apart.** The two far-bus stubs ran side by side on Metal2, 0.6 um
apart, over the 3.8 um between the buses. The BUSN stub now runs at 5.8 um and the BUSP stub at
7.6 um. The extraction gave 49 fF between the buses instead of 72 fF, and r rose to 0.8791 at
tt, 0.8888 at slow_cold and 0.8670 at fast_hot (bank.wiring_fF 4055). It helped, but tt and
fast_hot still miss.

**Attempt 2, VSS shield between the buses.** A 0.2 um Metal3 line at the middle of the cell,
tied to the VSS strip of every cell, runs between BUSP and BUSN. The extraction gave 30 fF
between the buses instead of 49 fF, but each bus gained 35 fF to VSS, so r rose by only 0.0005 to
0.8796 at tt, 0.8893 at slow_cold and 0.8675 at fast_hot (bank.wiring_fF 4114). The shield is
kept.

**Attempt 3, shorter B strap.** B rose to TopMetal1 next to the crossbar switches and ran up to
Cs on a 1.64 um TopMetal1 strap, over the BUSN stub. B now rises on a 0.2 um Metal4 line and meets
TopMetal1 at 7.0 um, just under Cs. B's wiring fell only from 4.3 to 4.2 fF, but r rose to
0.8813 at tt, 0.8908 at slow_cold and 0.8694 at fast_hot (bank.wiring_fF 4110). It helped, and tt
now passes. fast_hot still misses by 0.011, which the three attempts leave open.

**Attempt 4, narrower crossbar, and the bus's real load.** The four crossbar switches went from
0.5 um to 0.3 um wide, which takes junction and overlap capacitance off B and off each bus. At
0.3 um the kit's generator draws too little Metal1 on source and drain for M1.d, so each gets a
small Metal1 patch. With the 150 fF estimate r rose to 0.8881 at tt, 0.8971 at slow_cold and
0.8766 at fast_hot (bank.wiring_fF 4108). The bench then replaced that estimate with the bus's
load in the whole circuit: the follower itself with its 200 fF ADC loads, the 25 fF FOL wire
estimate and the other bank at rest with SEL off. r was then 0.9012 at tt, 0.9306 at slow_cold and
0.8846 at fast_hot, and the row passes at every corner. With the old 0.5 um switches the same
load gave 0.8937, 0.9209 and 0.8769 (ngspice on the CI run's extracted netlist, outside CI), so
the estimate had been high, and neither change alone would have met the row at fast_hot.

**A node named like a parameter.** The other bank's gates first took a node named vdrv, the same
as the corner's parameter. ngspice left 76 of that instance's 128 SE gates near 0.08 V, which
floated its B plates, and the operating point converged only by the transient fallback at
slow_cold. The on level now has a node of its own (gate_on), and dynamic gmin stepping converges.

## Simulation cost

**Time-step tolerance of 7.** The sequencer's XSPICE parts make ngspice cut trtol to 1 for the
whole circuit, and `.options xtrtol=N` sets it back. On the first cut the function bench at tt
(schematic) took 8,714 time points with the cut, 7,106 with xtrtol=3 and 6,515 with xtrtol=7.
At 7 the held output read 45.7675 mV against 45.6768 mV, 0.2% high, far beyond the 0.02% we
allow a solver setting to move a held output. The benches use xtrtol=3, which moved it by
0.0025% in the current design's run.

**Trapezoidal integration moved the held output.** The function bench at tt (schematic, with
xtrtol=3) was run with `method=trap` in place of Gear. It took 6,536 accepted and 273 rejected
time points against 7,102 and 589, and 17.8 CPU-minutes against 21.6, but the held output read
45.7805 mV against 45.6770 mV, 0.22% high. The benches stay on Gear.

**Time-step tolerance of 5.** With the time step capped at 2 ns, the function bench at tt
(schematic) was run with xtrtol=5. It took 6,200 accepted time points against 6,509 with
xtrtol=3 and 17.1 CPU-minutes against 19.2, but the held output read 45.7746 mV against
45.6746 mV, 0.22% high. The benches keep xtrtol=3.

**A 2 ns step cap moved the transfer bench's outputs.** Without a fourth argument to `.tran` the
0.5 ns print step caps the time step, and a diagnostic run showed steps of exactly 0.5 ns
between the clock edges. A 2 ns cap cut the function bench at tt (schematic, xtrtol=3) from
7,102 to 6,509 accepted time points and from 21.6 to 19.2 CPU-minutes, with the held output
within 0.006%, and the power figure moved from 0.8735 to 0.8725 mW. On the transfer bench at tt
it cut 44.6 to 40.1 CPU-minutes, but the four held outputs moved by -0.019%, -0.023%, -0.012%
and -0.005% against the xtrtol=3 run (182.693 to 182.659 mV on the +200 mV symbol), at or past
the 0.02% we allow. The transfer, orthogonal and supply benches, which hold outputs of up to
200 mV, keep the 0.5 ns cap. The function and power benches use 2 ns.

**Cheaper runs on the extracted bank.** In the CI run of commit d26d018, the first with the
extracted bank, function took 22.6 CPU-minutes at tt, transfer 52 to 55 and the whole `.ci/run`
82 minutes, against aims of 20, 40 and 75. Each trial below reran one bench at tt with ngspice
on that run's own deck and netlist, outside CI, with up to eleven trials sharing the eight
cores, and compared every figure that the bench prints with the CI run's. From here on a setting
is kept when each printed figure moves by less than a tenth of its margin, the bar of the
simulation budget, in place of the 0.02% on held outputs used above.

| Trial, function bench at tt | Newton iterations | Held output at 0.70 us (mV) |
|---|---|---|
| CI run: reltol 1e-3, xtrtol 3, 2 ns step cap | 36,570 | 43.8514 |
| abstol 1e-10 | 36,195 | 43.8514 |
| abstol 1e-9 | 35,835 | 43.8514 |
| vntol 1e-5 | 36,332 | 43.8514 |
| abstol 1e-10 and vntol 1e-5 | 35,871 | 43.8514 |
| reltol 2e-3 | 33,397 | 43.8918 |
| reltol 2e-3, xtrtol 4 | 32,171 | 43.8628 |
| reltol 2e-3, xtrtol 4, itl4 6 or 20 | 32,171 | 43.8628 |

abstol, vntol and itl4 changed almost nothing, so the rejected time points come from the
truncation-error test and not from Newton iterations that fail to converge. A 2 ns step cap
alone on the orthogonal bench (seed 1) cut its accepted time points from 7,913 to 7,542 but not
its Newton iterations (38,531 against 38,322). Every whole-circuit bench now runs with reltol
2e-3, xtrtol 4 and the 2 ns cap:

| Bench at tt | Newton iterations, before and after | Figures, before and after |
|---|---|---|
| function | 36,570 and 32,171 | both decisions correct in both |
| power | 36,570 and 32,171 | analog part 0.3194 and 0.3226 mW |
| orthogonal, seed 1 | 38,322 and 33,796 | residual 0.175% and 0.182% |
| supply | 49,506 and 41,941 | error 0.0995 and 0.1012 mV |
| transfer, read earlier as below | 85,564 and 63,225 | gain 0.8777 and 0.8780, linearity 0.036% and 0.052%, headroom 287.5 and 286.8 mV |

The transfer bench read each output where HOLD falls and so ran to 2.52 us. It now reads eight
chips into HOLD, as the orthogonal bench does, and stops at 2.22 us. On the CI run's own
waveforms the earlier read moved the gain by +0.0001 at tt and slow_cold and by +0.0010 at
fast_hot, where the output droops 0.13% over the rest of the HOLD window, and the linearity by at
most 0.01 points. That droop is no longer in the gain figure, and it is far inside the gain's
margin.

In the CI run of commit b486057, with the 0.3 um crossbar of attempt 4, function took 19.5
CPU-minutes at tt, transfer 37.4 to 39.0, supply 21.0 to 22.0 and the whole `.ci/run` 61.9
minutes. The trials had compared the figures at tt only. Rerun at slow_cold and fast_hot with the
older settings (ngspice on that CI run's decks, outside CI, up to eleven runs sharing the eight
cores), the function bench's held output at 0.70 us moved by 0.03% (44.6273 against 44.6393 mV
at slow_cold, 43.6564 against 43.6453 mV at fast_hot) and the supply error by at most 0.0011 mV
(0.0809 against 0.0801 mV, 0.1171 against 0.1160 mV). The transfer bench did not settle on one
reading:

| Transfer bench, settings | slow_cold: outputs (mV), gain, linearity (%) | fast_hot: outputs (mV), gain, linearity (%) |
|---|---|---|
| CI run: reltol 2e-3, xtrtol 4, 2 ns cap | outputs not kept; 0.8915, 0.191 | 171.49, -87.59, 40.81, -174.95; 0.8649, 0.395 |
| reltol 2e-3, xtrtol 4, 0.5 ns cap | | 171.97, -87.59, 41.28, -174.88; 0.8662, 0.317 |
| reltol 2e-3, xtrtol 3, 2 ns cap | | 172.24, -87.63, 40.95, -175.07; 0.8670, 0.495 |
| reltol 1e-3, xtrtol 4, 2 ns cap | 178.62, -88.97, 42.40, -178.88; 0.8918, 0.912 | 174.84, -87.63, 43.66, -175.11; 0.8749, 0.022 |
| reltol 1e-3, xtrtol 3, 2 ns cap | 178.36, -88.85, 44.35, -178.62; 0.8919, 0.214 | |
| reltol 1e-3, xtrtol 3, 0.5 ns cap | 175.91, -88.91, 44.30, -178.54; 0.8860, 0.414 | 174.84, -87.65, 43.65, -175.04; 0.8748, 0.031 |
| reltol 5e-4, xtrtol 3, 0.5 ns cap | 178.46, -88.92, 44.37, -178.63; 0.8922, 0.181 | 174.87, -87.66, 43.66, -175.06; 0.8749, 0.031 |

Bank B's outputs (the second and fourth) agreed within 0.4 mV, while one or the other of bank
A's fell 2 to 3 mV low with some settings and not with tighter or looser ones. That was no
tolerance to be chosen but the runt of the BANK race ("Sequencer and its simulation"), whose
height followed the time steps.

With BANK on the falling edge of chip 63 (commit b51c9fa), the CI run of 2026-12-21 (01:09), with
the CI settings, read 178.31, -88.83, 44.34 and -178.51 mV at slow_cold (gain 0.8915, linearity
0.193%) and 174.89, -87.60, 43.62 and -174.97 mV at fast_hot (0.8747, 0.028%), each output within
0.15 mV of the reltol 5e-4 runs in the table. That run's own decks, rerun outside CI with reltol
1e-3, xtrtol 3 and the 0.5 ns cap, read 178.40, -88.90, 44.35 and -178.54 mV at slow_cold (0.8918,
0.173%) and 174.84, -87.64, 43.65 and -175.04 mV at fast_hot (0.8748, 0.030%): within 0.1 mV of
the CI settings on every output, and the gain and linearity within 0.0004 and 0.021 points, far
inside a tenth of their margins. With reltol 5e-4 the slow_cold deck read 178.46, -88.92, 44.37
and -178.62 mV (0.8922, 0.183%), within 0.15 mV of the CI run. The transfer bench keeps reltol
2e-3, xtrtol 4 and the 2 ns cap.

**The other configurations beside the correlator.** With every solver change above, a CI run
started `signoff/bank.toml`, `signoff/crossed.toml` and the tests at a lower priority beside the
correlator, so that they would use the cores that its last runs leave idle. They slowed each
iteration of the correlator's runs by about 10% all the same (function at tt took 21.5
CPU-minutes for 32,127 iterations, against 19.5 in the next run), and the bank's share-ratio run
at slow_cold, starved of CPU, hit signoff's 30-minute wall-clock time-out, which failed the bank's
sign-off. That run was stopped. `.ci/run` now starts the three only once fewer than seven of the
correlator's simulations have been left for three polls in a row, at normal priority, and the
next run took 61.9 minutes with every configuration passing or open only on its pending rows.

**Settings chosen on the decision bench.** Every earlier comparison in this section was between
two runs that both carried chgtol=1e-12, so none of them could show the comparator's error. The
`decision` bench was run at its reference settings (reltol 1e-4, default chgtol, 0.1 ns step)
and again with the whole-circuit deck's step control (trtol 4, as xtrtol=4 sets it, and a 2 ns
step cap) at each setting below, at the three corners of `signoff/correlator.toml` and the four
of `signoff/crossed.toml`, with ngspice on the decks that `signoff sim` wrote (2026-12-21,
09:16 to 09:45, outside CI). A setting agrees with the reference when it makes the same nine
decisions at all seven corners and its regeneration time lies within 10% of the reference's,
because a step control that shortens the regeneration by a fifth no longer follows it.

| Settings | Wrong decisions (tt, slow_cold, fast_hot, ss 1.32 V -40 C, ff 1.14 V 85 C, tt wcs, tt bcs) | Regeneration time against the reference | Newton iterations at tt |
|---|---|---|---|
| reltol 1e-4, 0.1 ns step | 0, 0, 0, 0, 0, 0, 0 | 1.164 to 1.609 ns | 106,077 |
| reltol 2e-3, chgtol 1e-12 | 2, 5, 2, 5, 2, 2, 2 | -34.1% to +55.5% | 6,661 |
| reltol 1e-3, chgtol 1e-12 | 2, 4, 1, 2, 2, 2, 2 | -28.9% to +17.5% | 6,742 |
| reltol 2e-3, chgtol 1e-13 | 0, 0, 0, 4, 0, 0, 0 | -31.4% to +30.3% | 6,941 |
| reltol 1e-3, chgtol 1e-13 | 0, 0, 0, 0, 0, 0, 0 | -23.4% to -19.8% | 7,376 |
| reltol 1e-3, chgtol 3e-14 | 0, 0, 0, 0, 0, 0, 0 | -23.9% to -7.0% | 7,845 |
| reltol 5e-3 | 0, 0, 0, 0, 0, 0, 0 | -37.1% to -5.7% | 7,218 |
| reltol 2e-3, trtol 7 | 0, 0, 0, 0, 0, 0, 0 | -14.9% to -6.3% | 7,291 |
| reltol 2e-3 | 0, 0, 0, 0, 0, 0, 0 | -13.4% to -3.0% | 7,794 |
| reltol 1e-3, trtol 7 | 0, 0, 0, 0, 0, 0, 0 | -11.7% to -4.5% | 7,995 |
| reltol 1.5e-3 | 0, 0, 0, 0, 0, 0, 0 | -10.4% to -2.5% | 8,293 |
| reltol 1e-3 | 0, 0, 0, 0, 0, 0, 0 | -7.7% to -2.5% | 8,544 |
| reltol 1e-3, abstol 1e-10 | 0, 0, 0, 0, 0, 0, 0 | -7.7% to -2.5% | 8,500 |
| reltol 1e-3, 4 ns step cap | 0, 0, 0, 0, 0, 0, 0 | -7.7% to -2.5% | 6,130 |

The loosest setting that agrees is reltol 1e-3 with the default chgtol, so the function bench now
runs with reltol 1e-3, xtrtol 4 and the 2 ns cap, without chgtol. chgtol 1e-13, which had
decided the crossed corner's function run correctly, failed at ss, 1.32 V, -40 C here, and
reltol 1.5e-3 missed the 10% by 0.4 points at ff, 1.14 V, 85 C.

The function bench at tt was then run with plain ngspice on the deck that `signoff sim` wrote,
with three LP and LN probes added, once at the reference settings (reltol 1e-4, default chgtol,
the deck's other options unchanged, stopped at 0.64 us after the first decision), once at the
chosen settings and once at the old ones:

| Function bench at tt | Newton iterations | CPU (s) | OUTP - OUTN before the first clock, and 41 ns after (mV) | LP at half swing after the clock edge (ns) | BIT |
|---|---|---|---|---|---|
| reference, to 0.64 us | 89,325 | 1,614 | 44.1347, 44.1699 | 0.701 | 1 |
| reltol 1e-3, default chgtol, to 1.14 us | 77,018 | 1,375 | 44.1320, 44.1673 | 0.767 | 1, 0 |
| reltol 2e-3, chgtol 1e-12, to 0.64 us | 18,058 | 354 | 44.1404, 44.1702 | 0.825 | 1 |

LN stayed high in all three, so this decision was right even at the old settings, as it was in
every CI run at the locked corners. The chosen settings cost 2.4 times the Newton iterations of
the old ones (77,018 against 32,093 for the whole run). The function bench at the chosen settings
(`signoff sim`, 09:20 to 09:51, beside other runs) decided 2 of 2 at slow_cold (80,139
iterations, 1,805 s) and fast_hot (72,089, 1,633 s). The benches that read held outputs
(transfer, orthogonal, supply) and the power bench keep reltol 2e-3, chgtol 1e-12, xtrtol 4 and
the 2 ns cap, because their held output at those settings lay within 0.006 mV of the reference,
while a tenth of the gain's smallest margin (its spread at fast_hot, 4.9 points from the 6% bar)
is 0.2 mV on this output.

The model bench's comparison run (one extracted bank with its drivers, the sequencer under
d_cosim and the follower, 0.6 us) ran at reltol 1e-3 with the default chgtol until the traced
run below. Rerun at tt with reltol 1e-4 while the bench was written (outside CI), it read
-88.545 mV against -88.542 mV, for 689 CPU seconds and 81,392 Newton iterations against 326
and 39,318. Its block runs (share, follower, noise) run at
reltol 1e-4, because the share run at the whole-circuit settings read a gain of 0.910 instead of
0.886.

The transfer bench, whose linearity margin is smallest at slow_cold, was then run there with
plain ngspice on the CI run's deck, once at reltol 1e-4 with the default chgtol (2026-12-21,
10:22 to 12:46, 312,799 Newton iterations, 9,250 CPU seconds, much of it at the lowest priority
beside the CI runs) and once at reltol 1e-3 with the default chgtol:

| Transfer bench at slow_cold | Outputs (mV) | Gain | Linearity (%) |
|---|---|---|---|
| reference, reltol 1e-4, default chgtol | 178.570, -89.010, 44.371, -178.442 | 0.89214 | 0.146 |
| reltol 1e-3, default chgtol | 178.545, -88.967, 44.354, -178.472 | 0.89209 | 0.150 |
| CI settings: reltol 2e-3, chgtol 1e-12, xtrtol 4, 2 ns cap | 178.312, -88.831, 44.339, -178.505 | 0.89148 | 0.193 |

The CI settings read the gain 0.07% low and the linearity 0.047 points high, inside a tenth of
their margins (0.49% for the gain's spread, 0.081 points for the linearity), so the transfer
bench keeps them. The reference run loses 0.18 and 0.32 mV at -100 and +50 mV against the line
through its +/-200 mV points, so the small-amplitude loss of the transfer bench is in the
circuit and not in the solver ("Sampling path").

**Runs outside CI at a lower priority still took two cores.** Two transfer runs started from
their own shell sessions were reniced to 19 when the clean-clone CI run of 2026-12-21 (10:31)
began, yet each kept a whole core beside the eight sign-off runs, because the kernel shares the
CPU between session groups before it looks at a process's nice value. Writing 19 into each
run's `/proc/PID/autogroup` gave the sign-off runs their cores back six minutes into sign-off.

**CI time on a fast host, before the slow host was seen.** The clean-clone run of commit 40cde9f (started
2026-12-21 at 11:42, nothing else on the machine but one ngspice run outside CI at the lowest
priority) took 53.1 minutes on 8 cores, with every figure the same as in the run of commit 451e416: 2.2 for
the build (the sequencer's flow takes 130 s of it on two cores), 38.6 for the correlator's
sign-off runs, and 12.3 for its three planted faults, which signoff runs after every row. The
end is set by the model bench, which starts after the supply and power runs in the order of the
specification's rows, and then by the model fault, which reruns the model bench at all three
corners. `signoff/bank.toml`, `signoff/crossed.toml` and the tests run beside the correlator's
last runs. The run of commit 451e416 took 61.4 minutes, because two ngspice runs started outside CI
shared the machine for the first six minutes of its sign-off.

CPU time of one single-thread ngspice run (the total analysis time of ngspice's `rusage all` in
each run's log, or the model bench's own figures), in the run of commit 40cde9f:

| Bench | Runs in CI | One run (CPU-min) | Newton iterations (accepted points) at tt | CPU in CI (min) |
|---|---|---|---|---|
| function | 3 corners | 22.0 tt, 23.0 slow_cold, 20.0 fast_hot | 77,018 (15,995) | 64.9 |
| transfer | 3 corners | 16.9 tt, 17.8 slow_cold, 16.7 fast_hot | 63,100 (12,345) | 51.4 |
| orthogonal | 8 seeds at tt | 8.8 to 11.9 | 34,589 (6,617) at seed 2 | 84.2 |
| supply | 3 corners | 14.7 tt, 14.2 slow_cold, 15.0 fast_hot | 42,020 (7,577) | 43.9 |
| power | tt | 11.2, plus the routed sequencer in Icarus and OpenSTA | 32,093 (6,212) | 11.2 |
| model | 3 corners, and 3 more for its fault | 8.2 tt, 8.8 slow_cold, 7.9 fast_hot (the comparison run 6.2 to 6.8 of it) | | 24.9, and about as much in the fault |
| decision | 3 corners, and 4 crossed | 0.25 to 0.29 | 106,077 (51,286) | 0.8 |
| logic, flow bench | once each | under 0.1 | | |
| noise, comparator (30 seeds), track, strobe, bank_switch, droop, line | once each | not printed (the block decks do not call rusage) | | |

`signoff/bank.toml` took 117 s for DRC, 6 s for LVS and 190 s for its bench at three corners, and
`signoff/crossed.toml` 123 s for its benches. The function bench costs 2.4 times the Newton
iterations of its old settings, because the comparator's decision needs ngspice's default charge
tolerance, so it misses the design's own aim of 20
CPU-minutes a run (22.0 at tt). The other aims of the simulation budget are met: 40 for transfer,
20 for orthogonal, 25 for supply, 20 for power, 10 a corner for the model, 15 wall minutes for the
flow and 30 for the faults, and 90 minutes for the whole run.

**The model bench's comparison run with the sequencer's outputs as sources.** The comparison run
(bank A with its drivers and the follower, the sequencer under d_cosim, reltol 1e-3 with the
default chgtol) took 39,318 Newton iterations and 658 CPU seconds at tt in a `signoff sim` of the
model bench (2026-12-21, 17:01, beside other runs), and the model fault reruns it at every corner
after the rows. It now takes the sequencer's outputs from an Icarus trace of the RTL
(`verif/sequencer_trace.sv`, `signshare/sequencer_trace.py`), each output a PWL source that
leaves seq_delay plus the input bridge's 10 ps after its trace time, with the bridges' 100 ps
edges. With the same solver settings the traced run read -88.542 mV at chip 8, as the d_cosim
run did, in 32,434 iterations, because without XSPICE parts ngspice keeps its own trtol of 7.
The output is now read at chip 6, 22 ns after share and close to the share run's own read at
24 ns.

Each setting below was run with plain ngspice on the traced deck (2026-12-21, 17:05 to 18:20,
beside other runs) and read at chip 6 against a reference at reltol 1e-4 and the default chgtol,
at tt and at slow_cold, where the gain row has the least margin (0.25% against 2%, so a tenth
of it is 0.175%):

| Comparison run, traced | tt (mV) | Newton iterations, CPU (s) | slow_cold (mV) | Newton iterations, CPU (s) |
|---|---|---|---|---|
| reference, reltol 1e-4 | -88.5072 | 68,090, 976 | -89.2627 | 72,475, 996 |
| reltol 1e-3 | -88.5042 | 32,434, 515 | | |
| reltol 2e-3, chgtol 1e-12 | -88.5859 | 15,555, 215 | -89.1021 | 16,567, 230 |
| reltol 1e-3, chgtol 1e-12 | | | -89.0514 | 18,275, 257 |
| reltol 2e-3 | | | -89.2305 | 27,291, 413 |
| reltol 3e-3 | | | -89.2375 | 22,804, 336 |
| reltol 5e-3, chgtol 1e-13 | | | -89.1986 | 23,781, 333 |
| reltol 2e-3, chgtol 1e-13 | -88.5279 | 20,942, 304 | -89.2159 | 20,335, 307 |

chgtol 1e-12 read slow_cold 0.18% low, just past a tenth of the margin. The run now uses reltol
2e-3 with chgtol 1e-13, within 0.05% of the reference at both corners, for about half the
iterations of the d_cosim run. That is not the third that was aimed at: the run samples all 64
chips with about 47 time points a chip, and the looser settings that would cut more moved the
output too far.

**CI time against the slow host, commit ac920cc.** The clean-clone `.ci/run` of commit ac920cc
(2026-12-21, 18:28, empty HOME, nothing else on the machine) took 82.2 minutes: 4.5 for the
build (the sequencer's flow 267 s of it), 62.3 for the correlator's rows and 15.4 for its faults.
Its decision bench at tt took 26.4 CPU-seconds, a host factor of 1.504 against the slow host's
39.7, so the run scales to 123.7 minutes there, against 100 allowed. The rows' order was
unchanged, and the model bench's comparison run is about half as costly as before (269 to 286
CPU-seconds a corner in this run). The rest stands as follows:

- The whole-circuit runs hold 426 of the 508 CPU-minutes (orthogonal 135, function 118, transfer
  98, supply 59, power 15). Spread over eight cores they alone take 53 minutes here, 80 on the
  slow host.
- The faults' tail is set by the model fault. Each fault reruns its rows on two cores
  (`-j 2` in its command line), so the model fault's third corner ran after the other two: tt
  and slow_cold ended 7.4 minutes into the faults, fast_hot 15.3 minutes in.
- The orthogonal bench at bank level, the second lever that was planned, costs as much as the
  whole circuit and loses the follower's offset that sets the residual ("Noise floor and
  orthogonal residual"), so it was not taken.
- The decision bench's CPU at tt on this host read 30.9 s (16:59, machine idle), 20.3 s (18:05)
  and 26.4 s (in CI), so one reading of the host factor moves by about 20%.

What is left to try, each to be proven against reltol 1e-4 runs: trtol 7 for the benches that
read held outputs (the traced comparison run took 17% fewer iterations with it), and a run order
or fault split that gives the model fault's three corners a core each.

**A shorter tail and cheaper held-output runs.** The runs below were made outside CI on
2026-12-21 from 22:17, with plain ngspice on the decks of the CI run of ac920cc (the circuit has
not changed since) or with `signoff sim`, beside each other on the eight cores. Iterations are
compared rather than seconds, because the runs shared the machine.

- The model bench now starts its comparison run beside its block and mismatch runs, which
  together take less CPU than it does, and reads each run's CPU from that process alone.
  `signoff sim signoff/correlator.toml model --corner tt` (22:17) took 215 s of wall time, of
  which the comparison run was 196 CPU-seconds, and every figure it prints equals the CI run's
  (gain error 0.237%, residual 0.0546%, dynamic range 47.9 dB median). Its runs add up to 310
  CPU-seconds, the wall time the bench took when they ran one after another.
- The comparator bench trips the comparator 50 times along the same 12 mV ramp instead of 100,
  a step of 0.24 mV. Over its 30 seeds at tt it read a sigma of 1.593 mV against 1.621 mV with
  the old deck (`signoff sim`, 22:19 and 22:21, schematic follower and StrongARM), well inside a
  tenth of the 3.4 mV margin, and no seed moved by more than one step. signoff starts the power
  run, the last of the rows, only after the 30 comparator runs, which go one after another on
  the one core that the whole-circuit runs leave free at that point. In the CI run of ac920cc
  they took 5.5 minutes there.
- The orthogonal, supply and power benches were run with reltol 5e-3 and xtrtol 7 and compared
  with reltol 1e-4 runs at the default chgtol (the other options as in the deck), at tt and, for
  the supply, at fast_hot, where its margin is smallest. Seed 7 is the orthogonal bench's worst.

| Run | Newton iterations | Figure |
|---|---|---|
| orthogonal, seed 7 at tt, reference | 176,125 | residual 0.2405% (176.510 and -0.4245 mV) |
| orthogonal, CI settings (reltol 2e-3, xtrtol 4) | 35,610 | 0.2068% (176.520 and -0.3651 mV) |
| orthogonal, reltol 5e-3 | 30,807 | 0.1938% |
| orthogonal, xtrtol 7 | 31,896 | 0.2022% |
| orthogonal, reltol 5e-3 and xtrtol 7 | 29,195 | 0.1945% (176.742 and -0.3438 mV) |
| orthogonal, seed 1 at tt, reference | 175,827 | 0.1817% (176.580 and -0.3208 mV) |
| orthogonal, seed 1, CI settings | 35,343 | 0.1742% |
| orthogonal, seed 1, reltol 1e-3 | 41,074 | 0.1499% |
| orthogonal, seed 1, reltol 5e-3 and xtrtol 7 (CI run of 2b382fd) | 28,842 | 0.2978% |
| power at tt, reference | 166,853 | analog part 0.3232 mW |
| power, CI settings (CI run of ac920cc) | 33,762 | 0.3207 mW |
| power, reltol 5e-3 and xtrtol 7 | 27,486 | 0.3253 mW |
| supply at tt, reference | 224,564 | error 0.0954 mV |
| supply at tt, CI settings (CI run of ac920cc) | 44,370 | 0.0965 mV |
| supply at tt, reltol 5e-3 and xtrtol 7 | 36,444 | 0.0936 mV |
| supply at fast_hot, reference | 214,669 | 0.1162 mV |
| supply at fast_hot, CI settings (CI run of ac920cc) | 45,183 | 0.1150 mV |
| supply at fast_hot, reltol 5e-3 and xtrtol 7 | 33,648 | 0.1109 mV |

The power moves by 0.002 mW against a tenth of 0.22 mW, and the supply error by at most
0.005 mV against a tenth of 0.38 mV, so the supply and power decks now use reltol 5e-3 and
xtrtol 7, for 19 to 26% fewer iterations. The orthogonal output of a few tenths of a millivolt
is where the settings show. On seed 7 the CI settings read the residual 0.034 points below the
reference and reltol 5e-3 with xtrtol 7 0.046 points below, inside a tenth of the row's margin
(0.076 points), so that deck took the looser settings too. The CI run of commit 2b382fd then
read seed 1 at 0.2978%, its worst seed, where the CI run of ac920cc had read 0.1742%. Rerun
with plain ngspice on that deck (2026-12-22, 00:20), seed 1 read 0.1742% at the old settings and
0.1499% at reltol 1e-3, and its reference at reltol 1e-4 (00:20 to 02:15, stopped during the
CI run below) read 0.1817%. The looser settings moved it by 0.116 points, more than a tenth of
the margin, and one seed's reference had not been enough for a bench of eight. The orthogonal bench keeps reltol
2e-3 and xtrtol 4, which read seed 1 0.008 points and seed 7 0.034 points below their
references.

- `.ci/run` runs the sequencer's flow (267 s in the CI run of ac920cc, on two threads) beside
  the correlator's first runs. Only the flow and power benches read the routed sequencer, and
  signoff starts them after every whole-circuit run has started, about 40 minutes in.
- signoff gives each of its three planted faults a third of its cores, so with eight it gave
  the model fault two, and that fault's third corner ran after the other two. `.ci/run` now
  gives signoff nine slots on the eight cores, so that each fault gets three. The rows are
  bound by CPU either way, because every slot holds a single-threaded run.

**CI time against the slow host, commits 2b382fd and 3d21206.** The clean-clone `.ci/run` of
commit 2b382fd (started 2026-12-21, 23:36, the orthogonal bench at the looser settings)
took 41.0 minutes with a decision bench of 17.3 CPU-seconds, 94.1 minutes scaled to the slow
host. After the orthogonal bench went back to its old settings, the clean-clone run of commit
3d21206 (2026-12-22, 00:36, empty HOME, nothing else on the machine but the seed-1 reference
above, stopped for the whole run) took 50.6 minutes: 46.2 for the correlator's rows, 4.4 for
its faults and under a minute before them. Its decision bench at tt took 21.5 CPU-seconds, a
host factor of 1.851, so the run scales to 93.7 minutes on the slow host, against 100 allowed.
The host was about a fifth slower per iteration than in the run of 2b382fd, and the scaled
times of the two runs agree within half a minute. The model fault's three corners started
together and ended within 4.1 minutes. The sequencer's flow took 264 s beside the first runs.
Every figure of the correlator's rows equals that of the run of ac920cc except the supply
error, the power and the comparator's sigma, as the trials above predicted.

**The host factor reads elapsed time.** ngspice's "Total analysis time", which
`signshare/ci_time.py` reads as each run's CPU, counts elapsed time. The decision deck run on
one core beside a busy loop (2026-12-22, 02:18) reported 43.2 s of analysis time for 21.8
CPU-seconds, and the seed-1 reference above, stopped for the 51 minutes of the CI run, reported
6,931 s for 59 CPU-minutes. In the run of 3d21206 the decision bench at tt ran from 40.5 to 40.9
minutes into the rows beside orthogonal seeds 7 and 8, the three supply runs, the power run,
the model bench at fast_hot and a droop run, nine simulations or ten with the model bench's
second process, on eight cores. Its 21.5 s may therefore be up to a quarter above its CPU, and
the factor of 1.851 low. Corrected for nine, the factor is 2.08 and the run scales to 105
minutes. The whole-circuit runs give a second estimate. At the same Newton iterations they took
0.88 (function at tt), 0.87 (orthogonal seed 1) and 0.83 (transfer at tt) of their time in the
run of ac920cc, whose decision bench ran with no more simulations than cores. Corrected for the
ninth slot, that puts the factor at 1.92 to 2.03 and the scaled time at 97 to 103 minutes. The
budget of 100 minutes is therefore met only by the CI run's own print, and not yet by a
measurement that is free of the shared cores. The next step is to read the decision bench's
own CPU (for example from /proc of its ngspice process) and to check whether the ninth slot
pays for itself once the factor is read that way.

## Noise floor and orthogonal residual

The runs in this section were made outside CI on 2026-12-21 to find what sets the model's
floor and the transistors' orthogonal residual. Nothing in the design was changed after them.
For the stretch row's 55 dB the wanted amplitude at a rate of 1e-3 is 0.36 mV, which leaves
about 0.11 mV rms input-referred for everything but the signal. We split that as 80 uV of noise,
50 uV of code-dependent offset, 50 uV of leak from three users of about 66 mV (0.043% a row
pair) and at most 20 uV of static offset.

**Random mismatch of one cell is inside its budget.** The model bench's cell runs put one
sample cell (schematic) and its driver slice with the kit's mismatch through seeds 1 to 50.
Each seed samples +200, -200 and 0 mV through its slice and shares onto a fixed 6.4 pF load
without mismatch, once with XP and once with XN. The model bench runs at each corner (`signoff
sim signoff/correlator.toml model --corner CORNER`, tt and slow_cold started at 17:56, fast_hot
at 18:04) read:

| Cell, 50 seeds | tt | slow_cold | fast_hot |
|---|---|---|---|
| sigma of the gain error e_i (%) | 0.0905 | 0.0905 | 0.0907 |
| correlation of e_i between XP and XN | 0.99998 | 0.99999 | 1.0000 |
| sigma of the offset o_i, input-referred (uV) | 194 | 139 | 291 |
| correlation of o_i between XP and XN | 0.55 | 0.45 | 0.62 |
| mean of o_i with XP and with XN (uV) | -27 and -14 | -17 and -6 | -40 and -24 |

The gain error is the MIM capacitor's own mismatch and follows the cell whichever side shares.
About half of the offset comes with the cell on both sides (the bottom-plate switches) and the
rest with each crossbar pair. Over a 64-chip code these give a leak of sigma_e / 8 = 0.011% of
another user a row pair and a code-dependent offset of sigma_o / 8 = 17 to 36 uV rms, inside
the 0.043% and 50 uV of that split.

**The follower pair's offset sets the orthogonal residual.** The orthogonal bench's transistors
read a median of 0.11% and a worst of 0.214% over eight seeds in the CI run of 451e416. The
same whole-circuit deck, that of commit 02c1330, without mismatch (`signoff sim
signoff/correlator.toml orthogonal --corner tt --samples 0`, 17:05, extracted bank, 34,306
Newton iterations, 1,042 CPU seconds) read 176.905 mV matched and +0.021 mV on row 37, a
residual of 0.012%. Rows 5 and 37 differ by
Walsh pattern 32, the two halves of the bank, so a gradient along the bank would show here, and
no gradient of note is at work. The cells' random terms above give about 0.011% each. What the
cell runs leave out is the follower pair's own offset, which the orthogonal bench reads with
the output. The model bench's comparator runs (follower, StrongARM and loads with mismatch,
seeds 1 to 30) read it at zero input: sigma 0.228, 0.218 and 0.237 mV at the output at tt,
slow_cold and fast_hot, 0.13% of a matched 177 mV. The model now draws it for every die, and its
residual over eight model seeds at tt is 0.055% median and 0.196% worst, beside the
transistors' 0.11% and 0.214%. Input-referred, the follower's offset (0.26 mV sigma) is more
than twice the whole 0.11 mV rms, and the split above has no line for it.

**An orthogonal bench of one bank loses the follower's offset.** The orthogonal bench was tried
at bank level, with bank A alone (its slices, the phase generator, the line buffers, the
follower and the comparator), the sequencer's outputs as sources from its trace, the matched
symbol sampled in symbol 0 and the row-37 user in symbol 2 on the same cells. Seeds 1 and 2 at
tt (`signoff sim ... orthogonal --corner tt --samples 2`, 17:07, extracted bank, 46,815 and
46,381 Newton iterations, 794 and 790 CPU seconds) read residuals of 0.0032% and 0.0027%, an
orthogonal output of +5.6 and -4.7 uV. The whole circuit with the same traced sources read
0.153% and 0.040% for the same seeds (33,952 and 33,886 iterations, 900 and 895 CPU seconds),
as the d_cosim deck does. With the matched symbol's input at zero, that whole-circuit deck still
read -0.356 and -0.102 mV on bank A and -0.403 and -0.208 mV on bank B (seeds 1 and 2, 929 and
918 CPU seconds), so the residual is an offset of the read path and not a leak of the matched
symbol. A DC sweep of the follower pair alone with the kit's mismatch (seeds 1 to 6) read
offsets of -0.288, -0.006, +0.529, +0.109, -0.235 and -0.043 mV at the output, the scale of that
offset. Why the one-bank netlist showed almost none of it was not found: its followers do carry
their draws (ngspice's expanded listing of that netlist at seed 1 gives the two follower devices
a delvto of -0.242 and -0.030 mV). The bank-level bench
was not kept: it costs more than the whole circuit (a third symbol is needed), and the
orthogonal bench stays the whole circuit under d_cosim.

**The share run's 0 mV pass is not the static offset to 20 uV.** At reltol 1e-4 the model
bench's share run (extracted bank, tt) read -0.043 mV on its 0 mV pass after a -50 mV pass and
-0.112 mV with the -50 and +50 mV passes swapped. At reltol 1e-5 the two orders read -0.073 and
-0.082 mV (17:37, 108 and 102 CPU seconds), and a zero-input pass alone from the operating point
at 1e-5 read -0.0727 mV (17:38, 8.7 CPU seconds). The model bench now takes the static offset
from that single pass: -0.0727, -0.0628 and -0.0872 mV at the output at tt, slow_cold and
fast_hot (runs above), against a budget of 20 uV. Its source has not been looked for yet.

**The hold term falls as 1/sqrt(C).** The noise bench at fast_hot (`signoff sim
signoff/correlator.toml noise --corner fast_hot`, 17:26, extracted bank) was copied and rerun
with plain ngspice with the kit's cap_cmim added at OUTP and OUTN, 36.46 um and 63.19 um square
(2 and 6 pF at typical, 1.80 and 5.40 pF at bcs). An AC probe of each deck read the output node's
capacitance, and the estimate's terms were taken with `signshare.noise`:

| Added a side | Output node (pF) | Hold term (uV) | 1/sqrt(C) from the first row (uV) | Estimate (uV) | CPU (s) |
|---|---|---|---|---|---|
| none | 0.597 | 260.7 | | 264.4 | 3.2 |
| 2 pF | 2.398 | 126.0 | 130.1 | 133.6 | 2.9 |
| 6 pF | 6.000 | 80.8 | 82.2 | 92.2 | 3.0 |

The hold term follows 1/sqrt(C) within 3%, slightly below it, so sizing the output capacitance
by that scaling holds at fast_hot. With 6 pF the estimate is 92 uV, of which the sampled kT/C is
41 uV and the reset term 16 uV. An estimate of 80 uV needs a hold term of 66 uV, about 9.2 pF at
the output node by the same scaling, or less sampled kT/C from a larger Cs. The probe read an
output conductance of 0.72 mS a side, which with 6 pF gives a time constant of 8.3 ns and 76 ns
to settle to 0.01%, inside the 101 ns from share to HOLD. The comparator's read at 39 ns after
share was not simulated with the added capacitance.
