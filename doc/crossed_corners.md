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

All figures are from the schematic (xschem leaf cells with estimated wire loads), one run each,
made with `signoff sim signoff/crossed.toml BENCH --corner CORNER` and repeated by
`signoff run signoff/crossed.toml -j 2`, which gave the same figures.

| Row (own) | Limit | slow_cold_high | fast_hot_low | tt_wcs | tt_bcs |
|---|---|---|---|---|---|
| track_settling (%) | <= 0.05 | 0.0000013 | 0.0000030 | 0.000043 | 0.0000013 |
| strobe_margin (ns) | >= 0 | **-0.026** | 0.322 | 0.462 | 0.295 |
| reopen (mV) | <= 100 | 45 | 12 | 12 | 12 |
| droop (% of full scale) | <= 0.1 | 0.000 | **0.647** | 0.017 | 0.021 |
| line_settling (ns) | <= 1 | **1.053** | **1.000** | **1.112** | **1.112** |
| noise (uV rms) | <= 400 | 268 | 379 | 313 | 341 |
| noise_margin (uV rms) | <= 320 | 268 | **379** | 313 | **341** |
| comparator_offset (mV) | -1 to 1 | -0.0010 | -0.0012 | -0.0012 | -0.0011 |

The droop row is judged at fast_hot_low only. The other three crossed corners are listed for
reference from the same bench. PH1E rises 1.474, 1.422, 1.561 and 1.395 ns after CLK at the
four corners. The held loss at fast_hot_low is 0.132 mV after 4 chips and 1.425 mV after
67 chips.

For comparison, the same benches at the specification's corners (a scratch configuration with
their corners and the same seq_delay rule, not committed) gave:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ph1e_delay_ns | 1.478 | 1.780 | 1.317 |
| strobe_margin_ns | 0.378 | 0.280 | 0.217 |
| droop_pct | | | 0.689 (loss 0.140 mV after 4 chips, 1.518 mV after 67) |
| line_settle_ns | 1.112 | 1.341 | 0.850 |
| settle_error_pct | | 0.0124 | |
| input_uv | | | 358 |

## What failed

**Strobe against PH1E at slow_cold_high.** The rppd delay of the phase generator shrinks with
the supply while the strobe keeps the slow budget of 1.5 ns, so PH1E rises 26 ps before the
strobe of the chip before has gone. S and SE glitch to 45 mV, far below any switch's threshold,
and the held sample does not move (the droop bench reads 0.0015 mV after 4 chips), but the
margin that the architecture asks for is gone. Two ways out were measured. An rppd of 31 um
instead of 27 um in the phase generator (in a scratch copy of its netlist) moves PH1E to
1.601 ns at slow_cold_high (margin +0.101 ns), 1.912 ns at slow_cold and 1.445 ns at fast_hot,
and the shorter SE window raises the track error at slow_cold from 0.0124% to 0.0205%. The
other way is to time the sequencer at a high-supply slow corner as well, since 1.5 ns is its
budget at 1.14 V. That needs the flow, which is not built yet. The row stays open.

**Held-sample droop at fast_hot_low.** When S opens, the charge of MS moves T and B together
down by 0.1 to 0.15 V, because the pair then floats on its parasitics alone. A probe run of the
droop deck at fast_hot_low, with a 100 ps step, read Tn at 0.05 V and Bp at 0.10 V a chip after the sample, where
the switches leak. The loss grows with position in the
bank: 0.647% of full scale between cell 63 and cell 0 at fast_hot_low, and 0.689% at fast_hot,
where the supply is higher. Both are above the 0.1% line, and fast_hot is a corner of the
specification. The note on hold leakage in `doc/failures.md` gives a smaller loss at fast_hot
(0.66 mV over 62 chips) from an earlier run whose bench is not kept, so the two are not
comparable. Swapping the capacitor plates back (T on the top plate) in a scratch copy gives
exactly the same droop figures, so the schematic does not see the plate orientation. A
capacitor from each T to VSS steadies the pair. Measured in a scratch copy of
the sample cell netlist:

| Trial | droop_pct fast_hot_low | droop_pct fast_hot | settle_error_pct slow_cold |
|---|---|---|---|
| as built | 0.647 | 0.689 | 0.0124 |
| 2 x cap_cmim 3.6 um x 3.6 um (about 20 fF) T to VSS | 0.042 | 0.045 | 0.0242 |
| 2 x cap_cmim 2.5 um x 2.5 um (about 10 fF) T to VSS | 0.102 | | 0.0173 |
| 20 fF and the 31 um rppd together | | | 0.0385 |

The 20 fF version meets the row with margin. Its cost is on the tracking cell, whose input
side now sees 120 fF instead of 100 fF, so the settling error at slow_cold doubles but stays at
half the 0.05% line. It adds 20 fF, about 3%, to the 640 fF on each input line and two 13 um^2 MIM
plates a cell. Together with the longer rppd the track error at slow_cold reaches 0.0385%,
which leaves little margin, so the two changes should not both be taken without another look
at the SE window. The row stays open until the cell changes.

**Line buffer on the ZERO line.** The 4 um / 2 um output stage takes 1.00 to 1.11 ns from the
sequencer's edge to 90% of the line at the crossed corners, and 1.34 ns at slow_cold, against
the 1 ns that this configuration allows the line within the chip. A 6 um / 3 um stage with the
same first inverter (scratch copy) gives 0.739 ns at fast_hot_low, 0.772 ns at slow_cold_high,
0.814 ns at tt_wcs and tt_bcs and 0.990 ns at slow_cold. The row stays open.

**Noise margin.** The noise estimate meets the specification's 400 uV at every crossed corner,
and misses the project's 320 uV at fast_hot_low (379 uV) and tt_bcs (341 uV), for the same
reason as at the specification's corners: the follower's output noise into the 200 fF load.
In a trial deck with 300 fF more per side at OUTP and OUTN (cap_cmim 14 um x 14 um), the
estimate is 269 uV at fast_hot_low, 243 uV at tt_bcs, 219 uV at tt_wcs and 257 uV at fast_hot.
The output settling with that load was not run here.

The comparator and the track rows hold at every crossed corner with no change.
