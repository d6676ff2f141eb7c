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
| line | line buffer driving one bank's ZERO line (128 zero-switch gates and 310 fF of wire) | rise_ns, fall_ns, line_settle_ns |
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
run is the design as it stood when the crossed corners were first run, from
`signoff sim signoff/crossed.toml BENCH --corner CORNER` on each bench. The final figures are
from `signoff run signoff/crossed.toml` in the clean-clone CI run of 2026-12-22 (00:36, commit
3d21206), which ended in SIGNOFF PASS. Its figures are those of the CI run of commit ac920cc
(2026-12-21, 18:28) except the comparator's nominal offset, which moved from -0.0025 to
-0.0052 mV when the comparator bench's ramp went from 100 trips to 50. The CI runs of commits
b486057 (2026-12-20, 19:15) and
b51c9fa (2026-12-21, 01:09) read the same figures except the noise, which the 25 fF output wire
estimates of commit ac920cc lowered from 262 and 237 uV at fast_hot_low and tt_bcs. Between the
first run and the final one, the three mends below went in, the
phase and ZERO line estimates grew from 700 um to the drawn bank's 1550 um, and the crossbar
switches narrowed from 0.5 um to 0.3 um.

| Row (own) | Limit | Corner | First run | Final |
|---|---|---|---|---|
| track_settling (%) | <= 0.05 | worst, tt_wcs | 0.000043 | 0.00018 |
| strobe_margin (ns) | >= 0 | slow_cold_high | **-0.026** | 0.022 |
| strobe_margin (ns) | >= 0 | fast_hot_low, tt_wcs, tt_bcs | 0.322, 0.462, 0.295 | 0.368, 0.509, 0.343 |
| reopen (mV) | <= 100 | worst, slow_cold_high | 45 | 17 |
| droop (% of full scale) | <= 0.1 | fast_hot_low | **0.647** | 0.038 |
| line_settling (ns) | <= 1 | slow_cold_high, fast_hot_low, tt_wcs, tt_bcs | **1.053, 1.000, 1.112, 1.112** | 0.624, 0.595, 0.657, 0.657 |
| noise (uV rms) | <= 400 | worst, fast_hot_low | 379 | 256 |
| noise_margin (uV rms) | <= 320 | fast_hot_low, tt_bcs | **379, 341** | 256, 232 |
| early_bank (% of full scale) | <= 0.05 | slow_cold_high, fast_hot_low, tt_wcs, tt_bcs | | 0.034, 0.030, 0.030, 0.036 |
| comparator_offset (mV) | -1 to 1 | worst | -0.0012 | -0.0052 |

The bank_switch bench came with commit b51c9fa, after the crossed corners had first been run. It
is not in `signoff/crossed.toml`; a copy of that file with the bench added, run with
`signoff sim ... bank_switch --corner CORNER` outside CI, read the old bank's cell 0 gates at
0.24, 0.24, 0.20 and 0.22 mV at slow_cold_high, fast_hot_low, tt_wcs and tt_bcs, with BANK 1 ns
later than its budget (limit 100 mV, as in `signoff/correlator.toml`).

The droop row is judged at fast_hot_low only, because the held cell leaks only with fast
transistors and hot. The noise bench here uses the bank's schematic, because this configuration
lists the sample cell and not the drawn bank.

The same block benches run at the specification's corners in `signoff/correlator.toml`
(strobe_margin, droop, line_settling and early_bank next to track and noise), and the README
gives their figures from the same CI run. Before the mends the droop at fast_hot was 0.689%.

## Decisions

The `decision` bench (the follower, the StrongARM and their loads at reltol 1e-4 with ngspice's
default chgtol, nine decisions at +/-2 and +/-50 mV after a symbol of idle, each level from both
previous latch states) is part of `signoff/crossed.toml`. In the CI runs of commits ac920cc and 3d21206 it made no wrong decision at any crossed
corner, with the regeneration taking 1.310 ns at slow_cold_high, 1.776 ns at fast_hot_low,
1.610 ns at tt_wcs and 1.608 ns at tt_bcs from the clock's half swing to Q's (schematic, with
the 40 fF CMP_Q wire estimate; 1.164 to 1.562 ns without it, `signoff sim`, 2026-12-21, 09:16).

The whole-circuit function bench (both banks extracted, four users at +/-50 mV) runs at the two
temperature-crossed corners through `make crossed_function`, outside CI, at the function deck's
settings (reltol 1e-3, default chgtol, xtrtol 4, 2 ns step cap). The run of 2026-12-21 (09:24 to
09:54, commit 95e045a's deck) gave:

| Corner | Correct decisions | First held output (mV) | Newton iterations | CPU (s) |
|---|---|---|---|---|
| ss, 1.32 V, -40 C, wcs, 1.5 ns strobes | 2 of 2 | 44.618 | 86,552 | 1,805 |
| ff, 1.14 V, 85 C, bcs, 1.1 ns strobes | 2 of 2 | 43.632 | 70,919 | 1,480 |

With chgtol=1e-12 the first of these had held +44.70 and -44.82 mV and decided both symbols
wrongly (`doc/failures.md`, "Comparator").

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

The cell now carries the 20 fF pair (CTp, CTn), drawn in the bank too. Its cost is on tracking:
the input side sees 120 fF instead of 100 fF, so the settling error at slow_cold grew to 0.028%
with the longer phase lines, still under the 0.05% line.

**Line buffer on the ZERO line (mended).** The 4 um / 2 um output stage took 1.00 to 1.11 ns
from the sequencer's edge to 90% of the line at the crossed corners, and 1.34 ns at slow_cold,
against the 1 ns that the row allows the line within the chip. A 6 um / 3 um stage was enough
for 700 um of line but gave 1.03 ns at tt_wcs and tt_bcs once the line took the drawn bank's
1550 um. The buffer is now 10 um / 5 um behind a 2 um / 1 um first inverter.

**Noise margin (mended).** The follower's output noise into the 200 fF load put the estimate
at 379 uV at fast_hot_low and 341 uV at tt_bcs. The follower now carries 300 fF of its own at
each output.

**Strobe against PH1E at slow_cold_high (met after the line estimates grew).** The rppd delay
of the phase generator shrinks with the supply while the strobe keeps the slow budget of
1.5 ns, so with 700 um of phase line PH1E rose 26 ps before the strobe of the chip before had
gone. S and SE glitched to 45 mV, far below any switch's threshold, and the held sample did not
move. With the drawn bank's 1550 um the phase lines are slower and the margin is +22 ps, which
is thin. An rppd of 31 um instead of 27 um (scratch copy, 700 um lines) gave +0.101 ns but a
track error of 0.0385% at slow_cold with the 20 fF pair, so it was not taken. The 1.5 ns is the
sequencer's budget at the flow's slow corner, where the routed sequencer meets it with 0.244 ns
to spare (CI run of ac920cc, 0.024 ns before the flow's clock-gate move), and at 1.32 V its own
delay is shorter.

The comparator and the track rows held at every crossed corner with no change.
