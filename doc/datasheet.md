# signsharecorrelator datasheet

signsharecorrelator despreads one baseband rail of a DS-CDMA receiver at 128 Mchip/s over
64-chip symbols on IHP SG13G2. Each chip is sampled on its own pair of 100 fF cap_cmim
capacitors, signed by the code chip through a 2x2 crossbar, and at the end of the symbol the 64
pairs of a bank are tied to one bus, so the capacitors average the signed chips themselves and no
opamp is needed. A momentary zero switch on the input-side plates then pushes the stored charge
onto the bus and dumps the sampling switches' injection. Two banks alternate: while one samples
symbol k, the other shares, holds and resets symbol k-1. A PMOS source-follower pair drives the
held correlation into a 200 fF ADC load, and a StrongARM comparator decides the data bit once a
symbol. A SystemVerilog sequencer (16-stage LFSR and a Walsh row set on pins) runs every phase.

The bias current, the clock and VCM come from outside. No block is a feedback amplifier and none
starts itself from a self-biased loop, so the design has no stability or start-up figure.

## Operation

After reset, bank A samples symbol 0. In every symbol the sampling bank takes one chip a clock
on its own pair of capacitors, signed by the code chip, while the other bank runs this sequence:

| Chip of the symbol | Action of the sharing bank |
|---|---|
| 0 | SEL on (the other bank's SEL went off one chip earlier) |
| 1 | RST off |
| 2 | ZERO on |
| 3 | crossbar on by sign (share) |
| 8 to 11 | comparator clock high, Q captured into BIT at chip 12 with BIT_VALID |
| 16 to 61 | HOLD high for the ADC |
| 63 | SEL, crossbar and ZERO off, RST on |

Chip k must be applied at INP and INN from the rising CLK edge that starts it until the next
rising edge, as in every bench. The cell takes its sample when its bottom-plate switch opens,
shortly after the falling CLK edge in the middle of the chip, so an input whose chips change near
that falling edge is sampled in its transition, and the cell then holds mostly the neighbouring
chip.

HOLD ends one chip before the bank is reset, so an ADC that samples on HOLD's falling edge takes a
settled value. The sequencer hands the next symbol to the other bank on the falling clock edge of
chip 63, half a chip before that bank's first sampling window opens. Bank B does not share in
symbol 0, so the first decision comes at chip 12 of symbol 1.

The code chip of row r at chip n is the PN bit XOR the parity of (r AND n), with 1 meaning +1.
The PN bit is bit 0 of a 16-stage Fibonacci LFSR (x^16 + x^14 + x^13 + x^11 + 1) that starts at
16'hACE1 after reset and advances once a chip across symbol boundaries. Chip 0 of symbol 0
starts at the third rising clock edge after RST_N rises. ROW is taken at reset release and at
each symbol boundary, so a row changed in the middle of a symbol decodes from the next symbol on.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V; follower, comparator and sequencer |
| VDRV | supply | 1.14 to 1.32 V; switch drivers only |
| INP, INN | in | baseband, 0.25 V common mode, up to +/-200 mV differential per chip, each chip applied at the rising CLK edge that starts it (Operation) |
| VCM | in | 0.25 V reference |
| IBIAS | in | 10 uA drawn from the bias diode |
| CLK | in | 128 MHz chip clock, 50% duty |
| RST_N | in | reset, active low, asserted asynchronously and released through two flip-flops |
| ROW[5:0] | in | Walsh row, registered at reset release and at each symbol boundary |
| OUTP, OUTN | out | held correlation output, OUTP - OUTN = G x mean(c x (INP - INN)) |
| BIT, BIT_VALID | out | data decision (1 for a positive correlation) and its one-chip strobe |
| HOLD | out | output valid for the ADC |

## Figures

Every figure comes from `bash .ci/run` in a clean clone, started on 2026-12-22 at 00:36
(commit 3d21206), unless the text names another run. Its sign-off ended in SIGNOFF PASS for
`signoff/correlator.toml`, `signoff/bank.toml` and `signoff/crossed.toml`. "Extracted bank"
means both banks from the drawn bank's C-only extraction with every other block its xschem
schematic and estimated wire loads. The README gives each corner's value.

| Figure | Specification | Worst | Margin | Source |
|---|---|---|---|---|
| correct decisions, four users at +/-50 mV | 2 of 2 at every corner | 2 of 2 | none needed | extracted bank, function bench |
| correlation gain G | >= 0.75 | 0.875 (fast_hot) | 0.125 | extracted bank, transfer bench |
| gain spread against tt (0.885) | within +/-6% | -1.1% (fast_hot) | 4.9 points | extracted bank, transfer bench |
| linearity | <= 1% of full scale | 0.248% (slow_cold) | 0.75 points | extracted bank, transfer bench |
| orthogonal residual, untrimmed, 8 seeds | <= 1% of matched | 0.207% (seed 7) | 0.79 points | extracted bank with mismatch, orthogonal bench |
| supply error, 50 mVpp 10 MHz ripple on VDRV | <= 0.5 mV | 0.111 mV (fast_hot) | 0.39 mV | extracted bank, supply bench, one ripple phase |
| input-referred noise of one correlation | <= 400 uV rms | 264 uV rms (fast_hot) | 136 uV | estimate on the extracted bank, noise bench |
| comparator offset at the output, 30 seeds | sigma <= 5 mV | sigma 1.59 mV | 3.4 mV | schematic with mismatch, comparator bench |
| power at 128 Mchip/s, sequencer included | <= 1.5 mW at tt | 1.279 mW | 0.22 mW | extracted bank and routed sequencer, power bench |
| model against transistors on gain | <= 2% | 0.37% (slow_cold) | 1.63 points | model and extracted bank, model bench |
| logic bench | 0 failures, >= 16 symbols | 0 failures, 24 symbols | | RTL and model in Icarus, logic bench |
| sequencer setup slack, slow and fast corners, 5% derate | >= 0 | 0.244 ns (slow) | 0.244 ns | routed netlist, flow bench |
| sequencer hold slack | >= 0 | 0.134 ns (fast) | 0.134 ns | routed netlist, flow bench |
| routing violations | 0 | 0 | | routed netlist, flow bench |
| extracted gain (stretch) | >= 0.9 | 0.875, not met | -0.025 | extracted bank, transfer bench |
| dynamic range (stretch), median of 8 dies | >= 55 dB | 47.5 dB (fast_hot), not met | -7.5 dB | model, model bench |

Since the CI run of commit 451e416, the estimated loads on the lines between blocks (25 fF on
OUTP and OUTN, 40 fF on CMP_Q, 150 fF on every sequencer output) moved the linearity at
slow_cold from 0.193% to 0.248%, the noise from 242, 219 and 270 uV to 237, 215 and 264 uV and
the power from 1.280 to 1.275 mW. Reading the model bench's comparison run at chip 6 with its
new settings, and the model's new terms, moved the gain error at slow_cold from 0.25% to 0.37%.
Since the CI run of commit ac920cc, the supply and power benches run at reltol 5e-3 and xtrtol 7
after comparisons with reltol 1e-4 runs, which moved the supply error from 0.097, 0.078 and
0.115 mV to 0.094, 0.078 and 0.111 mV and the power from 1.275 to 1.279 mW, and the comparator
bench trips 50 times a seed along its ramp instead of 100, which moved its sigma from 1.62 to
1.59 mV (`doc/failures.md`, "Simulation cost"). Every other figure is the same in both runs.

The decision figures hold at the two temperature-crossed corners too: the function bench
decided 2 of 2 at ss, 1.32 V, -40 C and at ff, 1.14 V, 85 C (`make crossed_function`,
2026-12-21, 09:24, extracted bank, `doc/crossed_corners.md`).

![Held correlation output, HOLD, BIT_VALID and BIT of the function bench at tt](function_tt.png)

The function bench at tt above feeds four users at +/-50 mV per chip on rows 5, 19, 42 and 60
and decodes row 5, whose data is +1 then -1. The held output steps to +44.2 mV at chip 3 of
symbol 1 and to -44.3 mV in symbol 2, and BIT follows one decision a symbol (extracted bank,
CI run).

![Held output against the correlation input at three corners](transfer.png)

![Orthogonal residual of each mismatch seed at tt](orthogonal.png)

### Decisions

The comparator decides once a symbol after about 470 ns of idle. The `decision` bench gives the
follower and the StrongARM with their loads an input step a symbol before a single clock pulse
of four chips, at +2, -2, +50 and -50 mV, each from both previous latch states, at reltol 1e-4
with ngspice's default charge tolerance. In the CI run it made no wrong decision at tt,
slow_cold and fast_hot, and none at the four crossed corners, and Q reached half swing 1.31 to
1.79 ns after the clock's half swing (schematic, with the 40 fF CMP_Q wire estimate). The whole-circuit function bench runs at the
loosest solver settings whose decisions and regeneration time agreed with this bench's
reference at all seven corners (`doc/failures.md`, "Simulation cost").

### Supply rejection

The CI run's supply figure is taken with one ripple edge on bank A's share edge. `make
supply_sweep` runs the supply bench at eight ripple phases, counted from the share edge, at
every corner. Its run of 2026-12-21 (19:51 to 20:56, commit fbc8316, whose circuits and benches
are those of commit ac920cc, extracted bank) read:

| Phase (deg) | tt (mV) | slow_cold (mV) | fast_hot (mV) |
|---|---|---|---|
| 0 | 0.0965 | 0.0778 | 0.1150 |
| 45 | 0.0963 | 0.0779 | 0.1152 |
| 90 | 0.0963 | 0.0782 | 0.1147 |
| 135 | 0.0967 | 0.0799 | 0.1152 |
| 180 | 0.0967 | 0.0797 | 0.1155 |
| 225 | 0.0967 | 0.0798 | 0.1156 |
| 270 | 0.0968 | 0.0795 | 0.1154 |
| 315 | 0.0965 | 0.0777 | 0.1152 |
| worst | 0.0968 at 270 | 0.0799 at 135 | 0.1156 at 225 |

That sweep ran at the supply deck's earlier settings (reltol 2e-3, xtrtol 4), and its phase of
0 degrees is the CI run of ac920cc, which read the same figures there. At the present settings
the CI run reads 0.0936, 0.0775 and 0.1109 mV at that phase. An earlier sweep
at tt alone (commit 95e045a's supply deck, 2026-12-21, 09:52 to 10:30) read 0.0970 to 0.0973 mV.

The error hardly moves with the phase, which suggests that most of it is the extracted bank's
own offset with zero input rather than the ripple. The model's k_supply, from a VDRV step on a
holding bank, is below 0.1 uV per mV, so the ripple on a holding bank adds almost nothing. The
model does not carry the ripple's effect while a bank samples.

![Supply error against ripple phase at tt, from the sweep above](supply_phase.png)

## Real-number model

`model/correlator_model.sv` stands in for the whole analog part (both banks, the drivers, the
follower pair and the comparator) and is driven by the sequencer's own outputs, so the sequencer
and the model run back to back in Icarus. It keeps each sampled chip in its cell and, once a bank
shares, gives

    m = mean(c_i ((1 + e_i) x_i + o_i))
    OUTP - OUTN = G (m + n) - L (m + n) (1 - ((m + n) / 0.2 V)^2) + static offset
                  + follower offset + k_supply x ripple

with c_i the code sign of cell i, x_i its chip, G = r x a_f, and n one draw of the input-referred
noise for each shared symbol. L carries a loss of the smaller correlations against the line
through full scale, which vanishes at +/-200 mV. Each model instance is one die: it draws a gain
error e_i and an offset o_i for every cell of both banks (o_i for each crossbar side, with the
correlation between the sides that the cell runs measure), the follower pair's offset and the
comparator's trip point, each from a seeded Gaussian. The comparator decides whether the output
lies above its trip point at the rising comparator clock. `model/README.md` describes the
model's ports and its harness.

The `model` bench writes the parameters of each corner into `model/params/CORNER.svh` from block
runs at that corner:

| Parameter | Block run |
|---|---|
| r, L, k_supply | the extracted bank sharing the code pattern of row 5 onto its load at +/-200, +/-100, +/-50 and 0 mV, with a 50 mV step of VDRV on the holding bank's gate lines in the last pass |
| a_f | the follower with its loads, DC |
| static offset | the extracted bank sharing a zero input, one pass from the operating point at reltol 1e-5 |
| noise | the noise bench's method on the extracted bank |
| sigma of e_i and o_i, correlation of o_i between XP and XN | one sample cell and its driver slice (schematic) with the kit's mismatch, seeds 1 to 50, sampling +200, -200 and 0 mV and sharing onto a fixed 6.4 pF load with XP and with XN |
| sigma of the follower's offset and of the comparator's trip point | the follower, the StrongARM and their loads (schematic) with mismatch, seeds 1 to 30, a zero input and then a search of eight single decisions, each from the operating point |

In the share run the other bank at rest is replaced by the 2.54 fF that it presents to each FOL
line, because its idle devices took 40% of the run's CPU. The comparator runs draw the same dies
as the comparator bench, and at tt their trip points agreed with that bench's 30 seeds within
0.09 mV rms (sigma 1.60 against 1.62 mV, `signoff sim signoff/correlator.toml comparator --corner
tt`, 2026-12-21 17:32). The bench then runs the cheapest transistor circuit that keeps the real
sampling sequence (one extracted bank with its 64 driver slices, phase generator and line
buffers, the sequencer's outputs and the follower with its loads, row 5 matched at -100 mV and
read once the shared output has settled) and compares the model's gain on the same pattern with
it.

The table gives the model bench of the CI run of commit 3d21206, whose figures equal those of
commit ac920cc. Its block runs read the same
parameters as the runs of 2026-12-21 outside CI (`signoff sim signoff/correlator.toml model
--corner CORNER`, tt and slow_cold at 17:56, fast_hot at 18:04) that wrote `model/params/`; the
comparison run's settings changed after those runs.

| Model parameter (`model` bench) | tt | slow_cold | fast_hot |
|---|---|---|---|
| r, bus over sampled differential | 0.8916 | 0.9003 | 0.8811 |
| a_f, output over bus differential | 0.9940 | 0.9931 | 0.9945 |
| G = r x a_f | 0.8863 | 0.8941 | 0.8762 |
| L, small-correlation loss (V/V) | -0.00050 | -0.00097 | -0.00036 |
| static offset at the output (mV) | -0.073 | -0.063 | -0.087 |
| k_supply (V/V) | -7.7e-5 | -7.0e-5 | -8.6e-5 |
| input-referred noise (uV rms) | 236.6 | 215.1 | 264.4 |
| sigma of e_i (%) | 0.090 | 0.091 | 0.091 |
| sigma of o_i, input-referred (uV) | 194 | 139 | 291 |
| correlation of o_i between XP and XN | 0.55 | 0.45 | 0.62 |
| sigma of the follower's offset at the output (mV) | 0.228 | 0.218 | 0.237 |
| sigma of the comparator's trip point at the output (mV) | 1.60 | 1.68 | 1.58 |
| model's gain on the comparison pattern | 0.8874 | 0.8954 | 0.8774 |
| transistors' gain, comparison run | 0.8853 | 0.8922 | 0.8757 |
| gain error (%), specification <= 2 | 0.24 | 0.37 | 0.19 |

The block runs and the comparison run come from the extracted bank, the cell, follower and
comparator runs from schematics, and the model from these parameters. The planted fault
`model_sign_swap` swaps the crossbar words of slices 0 to 7 of bank A in the drivers, which the
block runs never see, and takes the comparison run's gain to about three quarters. In the CI
run's faults check the row read 33.6 to 33.8% at the three corners with the fault planted,
against 0.19 to 0.37% without it.

The transfer bench's smaller outputs fall short of the line through its +/-200 mV points. In the
CI run of commit 451e416 the -100 and +50 mV symbols lost 0.47 and 0.17 mV at slow_cold, 0.07 and 0.12 mV at tt,
and -0.09 and 0.08 mV at fast_hot. The model's block runs do not show that loss: they read the
smaller amplitudes slightly above the line, so L comes out small and negative. A transfer run at
slow_cold at reltol 1e-4 with the default chgtol (plain ngspice on that CI run's deck,
2026-12-21, 10:22 to 12:46, outside CI) read 178.57, -89.01, 44.37 and -178.44 mV, a loss of
0.18 and 0.32 mV, so the loss is no artefact of the solver settings. It comes with the real
drivers and sequencer, which the block runs replace by ideal 100 ps edges. The model does not
carry it yet, and it stands in the gain error above.

### Orthogonal residual

The model bench reads the model as the orthogonal bench reads the transistors: one user at
+200 mV matched on row 5 in bank A, then on row 37 in bank B read on row 5, one data sign, the
static offset included and the noise left out. Over eight model seeds:

| Orthogonal residual (% of matched) | Median | Worst | Source |
|---|---|---|---|
| transistors, 8 mismatch seeds | 0.104 | 0.207 | extracted bank with mismatch, orthogonal bench, CI run of 3d21206 as of ac920cc (0.11 and 0.214 in that of 451e416) |
| transistors without mismatch | 0.012 | | extracted bank, the whole-circuit orthogonal bench of commit 02c1330 with `--samples 0` at tt, 2026-12-21 17:05 |
| model, 8 seeds, tt | 0.055 | 0.196 | model, model bench run at tt above |
| model, 8 seeds, slow_cold | 0.056 | 0.179 | model, model bench run at slow_cold above |
| model, 8 seeds, fast_hot | 0.047 | 0.218 | model, model bench run at fast_hot above |

Most of the residual is the follower pair's offset, 0.23 mV sigma at the output or 0.13% of the
matched 177 mV, which the output carries whatever the row. The cells' leak and code-dependent
offset add about 0.01% each, and the bank without mismatch shows no gradient along its halves
(`doc/failures.md`, "Noise floor and orthogonal residual").

### Dynamic range and bit-error rate

The dynamic range is the ratio of the full-scale 200 mV correlation to the smallest amplitude of
the wanted user (row 5) whose bit-error rate on the held output is 1e-3, with three other users
on rows 19, 42 and 60 sharing the rest of the full scale and every user sending random data.
The rate is predicted from the signal, offset and rms noise of the model's held outputs at each
amplitude, assuming Gaussian noise, for each of eight model seeds with every term in. The
figure is the median seed, and the worst is given beside it.

`make dynamic_range` (model at tt with the parameters above, 200 symbols an amplitude, 0 to
72 dB below full scale in 3 dB steps, 2026-12-21 18:05) read:

| Model seed | Four users (dB) | One user and a pilot (dB) | BIT, comparator 3 sigma off (dB) |
|---|---|---|---|
| 1 | 47.0 | 40.9 | 30.0 |
| 2 | 48.0 | 42.1 | 31.0 |
| 3 | 49.0 | 42.9 | 30.6 |
| 4 | 48.0 | 41.5 | 30.0 |
| 5 | 49.8 | 42.6 | 31.0 |
| 6 | 47.8 | 41.5 | 30.4 |
| 7 | 46.1 | 39.1 | 29.9 |
| 8 | 48.4 | 41.8 | 30.5 |
| median | 48.0 | 41.7 | 30.5 |
| worst | 46.1 | 39.1 | 29.9 |

The second column takes the conditions of "A 75mW 128MHz DS-CDMA Baseband Correlator for
High-Speed Wireless Applications" (Experimental Results), one user and a pilot of equal power,
whose 54 dB is the ratio of the largest to the smallest user amplitude. Here the pilot is row 0
with no data, the largest user amplitude is 100 mV, where user and pilot together reach full
scale, and the smallest is again the one with a rate of 1e-3 on the held output. Like with like,
the model reads 41.7 dB against the paper's 54 dB. The third column is the range of the BIT
output on a die whose comparator trips 4.8 mV (three sigma) off zero, on the side that costs
more: the trip point, not the noise, then sets the smallest amplitude, near 6 mV.

The stretch row's 55 dB is missed by about 7 dB on the median seed and 9 dB on the worst,
because one correlation's input-referred noise (215 to 264 uV rms) is about a third of the
0.8 mV amplitude that gives a rate of 1e-3, and the follower's offset (0.26 mV sigma
input-referred) moves the threshold on every die. The mismatch terms cost 0.8 dB on the median
seed and 2.2 dB on the worst: the same eight seeds with the mismatch left out (`+model_matched`,
the same parameters and data, 2026-12-21 18:20) read 48.8 and 48.3 dB.

`make ber` (same parameters, four users, 2000 symbols an amplitude for each of the eight seeds,
2026-12-21 18:09) counted BIT against the rate predicted from the held outputs with each seed's
own trip point:

| Wanted amplitude (mV) | Below full scale (dB) | Held output's predicted BER, median seed | Worst seed | BIT errors | Expected from each seed's trip point | Decisions |
|---|---|---|---|---|---|---|
| 0.200 | 60.0 | 0.224 | 0.397 | 7378 | 7350 | 16000 |
| 0.283 | 57.0 | 0.153 | 0.338 | 7167 | 7137 | 16000 |
| 0.399 | 54.0 | 0.0677 | 0.239 | 6741 | 6752 | 16000 |
| 0.564 | 51.0 | 0.0181 | 0.124 | 6189 | 6196 | 16000 |
| 0.796 | 48.0 | 0.00119 | 0.0228 | 5378 | 5406 | 16000 |
| 1.002 | 46.0 | 5.09e-05 | 0.00278 | 4892 | 4886 | 16000 |
| 1.262 | 44.0 | 5.95e-07 | 0.000124 | 4418 | 4441 | 16000 |

![Bit-error rate of the wanted user against its amplitude, model at tt](ber.png)

The counted BIT errors agree with the count that the held outputs and each seed's trip point
predict within 1%. At these amplitudes the comparator's trip point (1.6 mV sigma) decides most
of BIT's errors. The model bench's shorter sweep (48 symbols an amplitude, 0 to 66 dB in 6 dB
steps) read a median of 47.9, 48.6 and 47.5 dB and a worst of 45.1, 46.2 and 43.4 dB at tt,
slow_cold and fast_hot in the runs above.

![Bit-error rate over the whole amplitude range, eight model seeds at tt](dynamic_range.png)

## Sequencer

The sequencer (`rtl/sequencer.sv`) is one SystemVerilog module: a 16-stage LFSR, a chip counter
of two one-hot rings of eight, the Walsh parity of the registered row, and 128 sign bits in
clock-gated shift registers of eight. `make flow` takes it through the stock OpenROAD flow on
ihp-sg13g2 with the kit's slow and fast Liberty and a 5% derate, and then times each corner
alone after routing with its own strobe budget:

| Corner (Liberty) | STROBE_N budget after CLK | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|
| slow (1.08 V, 125 C) | 1.5 ns | 0.244 | 0.317 |
| fast (1.32 V, -40 C) | 1.1 ns | 0.543 | 0.134 |

The figures are the CI run's flow bench, which read the reports of that run's own `make flow`.
The flow moves the high ring's clock gate and its enable latch onto the clock port and repairs to
0.2 ns of setup and 0.15 ns of hold margin. BANK leaves a flip-flop on CLK's falling edge of
chip 63 and has the same budgets from that edge. An early BANK was benched on cell 63 with
BANK on that edge and 0.1 ns after it: the chip that cell 63 holds moved by at most 0.034% of
full scale (`bank_early` row). The other outputs switch only at chips 0 to 3, 8, 12, 16 and 61 to 63 and have a chip less
2 ns. The detailed router left no violation. The block is 23,230 um^2 at 64% utilisation. Its
power with the power bench's activity, simulated on the routed netlist in Icarus and read by
OpenSTA with the flow's SPEF, was 0.959 mW at tt in the CI run of 451e416, 0.298 mW of it in
the clock tree, and 0.954 mW with the moved clock gate (`signshare.sequencer_power` with the
power bench's settings, outside CI).

The `logic` bench runs the sequencer around the model in Icarus: four users on rows 5, 22, 42
and 63 over 24 symbols, reset released at four phases of CLK (50 ps before and after a rising
edge among them) and three times again in the middle of a symbol, and ROW changed in the middle
of a symbol twice. It compares every output with its own LFSR, Walsh and phase reference and
counts any unknown output after reset. The CI run counted no failure. The planted LFSR-tap
fault counted 76.

## Drawn bank

![One bank, and one cell enlarged](layout.png)

One bank is drawn by `layout/bank.tcl` in Magic with the kit's device generators: 64 cells at a
22.5 um pitch and a dummy cell at each end, 28 um by 1549 um (43,378 um^2). Each cell's N half
is the mirror of its P half. B is the MIM's top plate and T its Metal5 plate, so T, which sits
at VCM in hold, lies between B and everything below it. BUSP and BUSN run side by side on Metal3
with a VSS shield between them, and the gate rows cross them on Metal4. Each dummy ties its
plates to VCM and its gates to VSS, in the schematic as in the layout, so no plate floats in an
operating point. The crossbar switches are 0.3 um wide, to keep their junction capacitance on B
and the buses small.

`signoff run signoff/bank.toml` in the CI run gave no DRC error in the kit's KLayout deck, an LVS
match and a C-only extraction, and the planted layout fault (a missing via in the half cell)
failed LVS. The share ratio of the extracted bank onto the bus's load in the whole circuit (the
follower with its 200 fF ADC loads, the 25 fF FOL wire estimate and the other bank at rest with
SEL off), read on the settled bus 40 ns after share, is:

| Corner | tt | slow_cold | fast_hot |
|---|---|---|---|
| r, bus over sampled differential | 0.892 | 0.901 | 0.880 |

The project's own limit is 0.88, set to keep the correlation gain at 0.85 or more with a follower
gain near 0.97. It is met at every corner, at fast_hot with almost nothing to spare. The
follower's gain is in fact 0.994 (model bench), so the correlation gain stays at 0.875 or more.

## Own rows

These rows are the project's, in `signoff/correlator.toml`, from the same CI run on schematics.

| Row | Limit | Worst | Bench |
|---|---|---|---|
| wrong decisions of the decision bench | 0 | 0 at every corner | decision |
| follower source VSD above VDSAT at +200 mV | >= 100 mV | 179 mV (slow_cold, extracted bank) | transfer |
| settling error of one cell | <= 0.05% | 0.028% (slow_cold) | track |
| strobe margin before the next chip's PH1E | >= 0 ns | 0.255 ns (fast_hot) | strobe |
| held-sample loss, cell 0 less cell 63 | <= 0.1% of full scale | 0.040% (fast_hot) | droop |
| ZERO line to 90% | <= 1 ns | 0.80 ns (slow_cold) | line |
| old bank's cell 0 gates at the bank switch, BANK 1 ns late | <= 100 mV | 0.37 mV (fast_hot) | bank_switch |
| cell 63's held chip, BANK on the falling edge of chip 63 or 0.1 ns after it | <= 0.05% of full scale | 0.034% (slow_cold) | bank_early |

Each block's shortest bench, the decision bench among them, also ran at the crossed corners (ss
at 1.32 V and -40 C, ff at 1.14 V and 85 C, tt with wcs and with bcs passives) through
`signoff/crossed.toml`, which passed in the CI run. `doc/crossed_corners.md` gives the figures.
