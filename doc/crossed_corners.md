# Crossed corners

The specification's corners pair slow transistors with cold, a low supply and worst-case
passives, and fast transistors with hot, a high supply and best-case passives. Its ranges
also allow the crossed cases below, and each block's shortest bench is run at all four of them
through `signoff/crossed.toml`. Its rows are the project's own and it holds no locked limits,
so signoff's lock check passes it with the note that its limits are its own. CI runs it with
every other configuration in `signoff/`, and the whole run takes about 4 CPU-minutes.

| Corner | Transistors | VDD = VDRV | Temperature | res, cap, hbt | seq_delay |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -40 C | wcs | 1.5 ns |
| fast_hot_low | ff | 1.14 V | 85 C | bcs | 1.1 ns |
| tt_wcs | tt | 1.2 V | 27 C | wcs | 1.1 ns |
| tt_bcs | tt | 1.2 V | 27 C | bcs | 1.1 ns |

The sequencer's strobes arrive seq_delay after CLK: 1.5 ns with slow transistors or cold,
1.1 ns otherwise. `benches/strobe_delay.spice` picks it from the supply alone, which would give
fast_hot_low 1.5 ns, so every crossed corner sets seq_delay in its params. signoff places the
corner's params after the deck, where they override the included rule.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| track | one cell, its driver slice and the phase generator, estimated line loads | settle_error_pct |
| strobe | as track, strobe low in chip 1 only | ph1e_delay_ns, strobe_margin_ns, reopen_mv |
| droop | as strobe, held for 67 chips while the inputs alternate at full scale | loss_short_mv, loss_long_mv, droop_pct |
| line | line buffer driving one bank's ZERO line (128 zero-switch gates and 140 fF) | rise_ns, fall_ns, line_settle_ns |
| noise | one bank in hold, the follower and its 200 fF loads | input_uv |
| comparator | follower, StrongARM and loads, nominal (no mismatch) | offset_mv |

The strobe margin is the time from the strobe of chip 1 rising through half its swing to
PH1E_N of chip 2 falling through half of VDRV at the slice. A negative margin lets the cell
reopen at the start of the next chip, as in review item R2, and reopen_mv is the highest
level that S or SE then reaches.

The droop bench samples a +100 mV per side chip (200 mV differential) in chip 1 and reads the
voltage across the two capacitors, (Tp - Bp) - (Tn - Bn), 1 ns after S opens and then 4 and
67 chips after the sample instant. A cell shares at chip 3 of the next symbol, so cell 63
holds for about 4 chips and cell 0 for about 67. The bus is held at VCM as RST holds it, and
ZERO stays open. droop_pct is the difference of the two losses in % of the 200 mV, which is
the position-dependent part of the gain.

## Results

All figures are from the schematic (xschem leaf cells with estimated wire loads). The first
column of figures is the design as it stood when the crossed corners were first run, from
`signoff sim signoff/crossed.toml BENCH --corner CORNER` on each bench. The second gives the
design after the three mends below, from `signoff run signoff/crossed.toml -j 3` on
2026-12-20.

| Row (own) | Limit | Corner | First run | After the mends |
|---|---|---|---|---|
| track_settling (%) | <= 0.05 | worst, tt_wcs | 0.000043 | 0.00012 |
| strobe_margin (ns) | >= 0 | slow_cold_high | **-0.026** | **-0.026** |
| strobe_margin (ns) | >= 0 | fast_hot_low, tt_wcs, tt_bcs | 0.322, 0.462, 0.295 | 0.322, 0.462, 0.295 |
| reopen (mV) | <= 100 | worst, slow_cold_high | 45 | 44 |
| droop (% of full scale) | <= 0.1 | fast_hot_low | **0.647** | 0.042 |
| line_settling (ns) | <= 1 | slow_cold_high, fast_hot_low, tt_wcs, tt_bcs | **1.053, 1.000, 1.112, 1.112** | 0.772, 0.739, 0.814, 0.814 |
| noise (uV rms) | <= 400 | worst, fast_hot_low | 379 | 268 |
| noise_margin (uV rms) | <= 320 | fast_hot_low, tt_bcs | **379, 341** | 268, 243 |
| comparator_offset (mV) | -1 to 1 | worst | -0.0012 | -0.0025 |

The droop row is judged at fast_hot_low only, because the held cell leaks only with fast
transistors and hot. PH1E rises 1.474, 1.422, 1.561 and 1.395 ns after CLK at the four
corners.

The same benches at the specification's corners are rows of `signoff/correlator.toml` too
(strobe_margin and droop, with track and noise already there). After the mends,
`signoff sim signoff/correlator.toml droop strobe --corner C` gave a strobe margin of 0.378,
0.280 and 0.217 ns and a droop of 0.0004, 0 and 0.045% at tt, slow_cold and fast_hot. Before
the mends the droop at fast_hot was 0.689%.

## What failed and what was done

**Held-sample droop at fast_hot_low (mended).** When S opens, the charge of MS moves T and B
together down by 0.1 to 0.15 V, because the pair then floats on its parasitics alone. A probe
run of the droop deck at fast_hot_low read Tn at 0.05 V and Bp at 0.10 V a chip after the
sample, where the switches leak. The loss grew with position in the bank: 0.647% of full
scale between cell 63 and cell 0 at fast_hot_low, and 0.689% at fast_hot, a corner of the
specification. Swapping the plates back (T on the top plate) in a scratch copy gave exactly
the same droop, so the schematic does not see the plate orientation. We tried a capacitor from
each T to VSS in a scratch copy of the cell:

| Trial | droop_pct fast_hot_low | droop_pct fast_hot | settle_error_pct slow_cold |
|---|---|---|---|
| as first built | 0.647 | 0.689 | 0.0124 |
| 2 x cap_cmim 3.6 um x 3.6 um (about 20 fF) T to VSS | 0.042 | 0.045 | 0.0242 |
| 2 x cap_cmim 2.5 um x 2.5 um (about 10 fF) T to VSS | 0.102 | | 0.0173 |
| 20 fF and a 31 um rppd together | | | 0.0385 |

The cell now carries the 20 fF pair (CTp, CTn). Its cost is on tracking: the input side sees
120 fF instead of 100 fF, so the settling error at slow_cold doubles but stays at half the
0.05% line, and each input line carries about 3% more.

**Line buffer on the ZERO line (mended).** The 4 um / 2 um output stage took 1.00 to 1.11 ns
from the sequencer's edge to 90% of the line at the crossed corners, and 1.34 ns at slow_cold,
against the 1 ns that the row allows the line within the chip. The output stage is now
6 um / 3 um with the same first inverter, which gives 0.74 to 0.81 ns at the crossed corners.
A scratch run at slow_cold gave 0.990 ns.

**Noise margin (mended).** The follower's output noise into the 200 fF load put the estimate
at 379 uV at fast_hot_low and 341 uV at tt_bcs. The follower now carries 300 fF of its own at
each output, and the estimate is 268 and 243 uV there.

**Strobe against PH1E at slow_cold_high (open).** The rppd delay of the phase generator
shrinks with the supply while the strobe keeps the slow budget of 1.5 ns, so PH1E rises 26 ps
before the strobe of the chip before has gone. S and SE glitch to 44 mV, far below any
switch's threshold, and the held sample does not move (the droop bench read 0.0015 mV after
4 chips), but the margin is gone. An rppd of 31 um instead of 27 um (scratch copy) moves PH1E
to 1.601 ns there (margin +0.101 ns), 1.912 ns at slow_cold and 1.445 ns at fast_hot, and the
shorter SE window raises the track error at slow_cold to 0.0205%, or 0.0385% with the 20 fF
pair, which leaves little margin on the track row. The 1.5 ns is the sequencer's budget at
1.14 V, and at 1.32 V its own delay is shorter. The flow, which is not built yet, will time the
sequencer at that corner. Until then the row stands in `signoff/pending` with its figure.

The comparator and the track rows hold at every crossed corner with no change.
