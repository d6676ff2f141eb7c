# signsharecorrelator

signsharecorrelator is a 64-chip differential passive correlator for the despreading path of a
direct-sequence CDMA receiver on IHP SG13G2. It takes one baseband rail (I or Q) at 128 Mchip/s
and gives a held correlation output for an ADC plus a data-bit decision. Every chip is sampled on
its own pair of cap_cmim capacitors, and at the end of the symbol the 64 pairs are tied together,
so the capacitors average the signed chips themselves and no opamp is needed. Two banks of 64
cells alternate: one samples while the other shares, holds and resets. A PMOS follower pair drives
the 200 fF ADC load, a StrongARM comparator decides the bit, and a SystemVerilog sequencer
(16-stage LFSR and Walsh row) runs every phase.

```
 INP,INN ──┬──────────────► bank A (64 cells) ──BUSA──┐ SEL_A
 (CM 0.25) └──────────────► bank B (64 cells) ──BUSB──┤ SEL_B
 VCM ─────────────────────► both banks                ▼
 CLK,RST_N,ROW[5:0] ─► sequencer ─► switch drivers    FOL ─► PMOS follower pair ─► OUTP,OUTN (200 fF each)
                        ▲   (logic)   (VDRV supply)                 │
                        └── BIT ◄──── StrongARM ◄───────────────────┘    IBIAS ─► mirror bias
```

## Results

Every figure below comes from one run, `bash .ci/run` in a clean clone with empty HOME, started
on 2026-12-21 at 01:09 (commit b51c9fa), which ran `signoff run` on `signoff/correlator.toml`,
`signoff/bank.toml` and `signoff/crossed.toml`. In the whole-circuit benches (function,
transfer, orthogonal, supply, power) and the noise bench, both banks are the drawn bank's
C-only extraction and every other block is its schematic with estimated wire loads; the table
marks these "extracted bank". The block benches (comparator, track, strobe, bank_switch, droop, line) use
schematics only. Nothing comes from the real-number model, which is not built yet. signoff's
own tables call every row "schematic" because the blocks beside the bank stay schematic.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| decisions correct of two, four users at +/-50 mV | 2 | 2 | 2 | 2 | function | extracted bank |
| correlation gain G (V/V) | >= 0.75, +/-6% of tt | 0.885 | 0.891 (+0.8%) | 0.875 (-1.1%) | transfer | extracted bank |
| deviation from a line (% of full scale) | <= 1 | 0.054 | 0.193 | 0.028 | transfer | extracted bank |
| follower source VSD - VDSAT at +200 mV (mV) | >= 100 (own) | 289 | 179 | 474 | transfer | extracted bank |
| orthogonal residual (% of matched), 8 seeds | <= 1 | worst 0.21, median 0.11 | | | orthogonal | extracted bank, mismatch |
| supply error with VDRV ripple (mV) | <= 0.5 | 0.097 | 0.080 | 0.116 | supply | extracted bank |
| input-referred noise, estimate (uV rms) | <= 400 | 242 | 219 | 270 | noise | extracted bank |
| comparator offset at the output, 30 seeds (mV) | sigma <= 5 | sigma 1.62 | | | comparator | schematic, mismatch |
| power with the sequencer (mW) | <= 1.5 | 0.949 | | | power | extracted bank |
| settling of one cell (%) | <= 0.05 (own) | 0.00004 | 0.0284 | 0.000002 | track | schematic |
| strobe margin before PH1E (ns) | >= 0 (own) | 0.426 | 0.342 | 0.255 | strobe | schematic |
| old bank's cell 0 gates at the bank switch, BANK 1 ns late (mV) | <= 100 (own) | 0.21 | 0.13 | 0.37 | bank_switch | schematic |
| held-sample loss, cell 0 less cell 63 (% of full scale) | <= 0.1 (own) | 0.0003 | 0 | 0.040 | droop | schematic |
| ZERO line to 90% (ns) | <= 1 (own) | 0.657 | 0.804 | 0.501 | line | schematic |
| bank's share ratio r (V/V) | >= 0.88 (own) | 0.901 | 0.931 | 0.885 | bank_ratio | extracted bank |
| extracted gain, stretch (V/V) | >= 0.9 | 0.885 | 0.891 | 0.875 | transfer | extracted bank |

Every row of the specification that is built is met, and so are the project's own rows. The
correlation gain meets the specification's 0.75 with room but not the stretch row's 0.9. It was
0.913 at tt on the first cut's schematic. The drawn bank's buses carry about 140 fF each to VSS
and 30 fF to each other, and the crossbar switches are 0.3 um wide to keep their junctions small
on B and the buses. The bank shares 0.885 to 0.931 of the sampled differential onto its load in
the whole circuit.

Until commit b51c9fa the sequencer switched BANK with the strobes, and the phase generator's
bank gate raced its clock window: at chip 0 of each symbol a runt on bank A's S and SE of cell 0
let that cell take part of the new chip (case S2 of `doc/design_review.rst`). Its height followed
the time steps, so bank A's outputs at slow_cold and fast_hot moved by 2 to 3 mV from one solver
setting to the next, and the CI run of commit b486057 read a linearity of 0.395% and a gain of
0.865 at fast_hot. BANK now switches on the falling edge of chip 63, half a chip before the new
bank's first window, and the `bank_switch` bench holds the old bank's gates under 0.4 mV with
BANK 1 ns later still. At fast_hot the CI run above read 174.89, -87.60, 43.62 and -174.97 mV on
the four symbols, where a run of the old deck with reltol 5e-4 (outside CI) had read 174.87,
-87.66, 43.66 and -175.06 mV, and the CI run's own slow_cold and fast_hot decks with reltol 1e-3,
xtrtol 3 and the 0.5 ns cap (outside CI) read every output within 0.1 mV of the CI run's.
`doc/failures.md` gives every trial.

The supply error is measured with one ripple edge on bank A's share edge, the CI run's one
phase. On the first cut's symmetric schematic it read about 0.1 uV, because the ripple moved both
held outputs together. The drawn bank is not exactly symmetric (for example, the far-bus stubs of
a cell's two halves sit at different heights), and the extracted bank reads 0.08 to 0.12 mV, a
quarter of the limit. `make supply_sweep` ran eight ripple phases at tt on the extracted bank of
the same commit (2026-12-20, 20:19) and read 0.0970 to 0.0973 mV, worst at 270 degrees from the
share edge (the datasheet has the table).

The power is 0.321 mW from VDD and VDRV in the bench (0.256 mW on the first cut's schematic) and
0.628 mW for the sequencer from its synthesised netlist (0.618 mW before BANK moved to the
falling edge, whose flip-flop now takes every falling edge). The matched output of the orthogonal
bench is 176.6 mV for a 200 mV user (seed 1, extracted bank), read eight chips into HOLD.

The noise estimate is the hold-phase .noise of one bank, the follower and its loads divided by
the gain, added in power to the kT/C of the sampling and reset openings, integrated from 1 kHz
to 100 GHz. With the follower's own 300 fF at each output it stays under the design's 320 uV
aim at every corner and at the crossed corners (262 uV worst at ff, 1.14 V, 85 C, schematic
bank).

The whole-circuit decks run with a relative tolerance of 2e-3, a charge tolerance of 1e-12 C,
xtrtol=4 and a 2 ns step cap. On one cell these settings read the held sample 0.11 to 0.18 mV
closer to the input than a 5 ps reference with a relative tolerance of 1e-4, on a 200 mV chip,
so the gains above are about 0.1% high (see `doc/failures.md`).

## CPU time

CPU time of one single-thread ngspice run of each bench (the total analysis time of ngspice's
`rusage all`, printed in each run's `run.log`), in the CI run above.

| Bench | Runs in CI | One run (CPU-min) | Newton iterations (accepted points) | CPU in CI (min) | Aim (CPU-min a run) |
|---|---|---|---|---|---|
| function | 3 corners | 21.8 tt, 22.6 slow_cold, 21.4 fast_hot | 32,093 (6,212) at tt | 66 | 20 at tt |
| transfer | 3 corners | 43.3 tt, 44.7 slow_cold, 42.4 fast_hot | 63,100 (12,345) at tt | 130 | 40 |
| orthogonal | 8 seeds at tt | 22.6 to 23.7 | 34,589 (6,617) at seed 2 | 186 | 20 |
| supply | 3 corners | 29.8 tt, 30.1 slow_cold, 31.0 fast_hot | 42,020 (7,577) at tt | 91 | 25 |
| power | tt | 23.3 | 32,093 (6,212) | 23 | 20 |
| bank_ratio (`signoff/bank.toml`) | 3 corners | 3.2 to 3.4 | | 10 | |
| noise, comparator (30 seeds), track, strobe, bank_switch, droop, line; crossed.toml | once each | not printed (the block decks do not call rusage) | | | |

The whole `.ci/run` took 76.9 minutes on 8 cores (01:09:47 to 02:26:39, from its start to the
end of its last run), over the aim of 75. The run of commit b486057 took 61.9 minutes with
the same Newton iterations to within 0.5% in every whole-circuit bench (function 32,127 at tt,
transfer 63,182, supply 41,962), so the CPU per iteration grew: by 12% in function at tt (40.7
against 36.4 ms) while the correlator's own runs had the machine to themselves, and by 42% in
supply at tt (42.6 against 30.0 ms). The three supply runs started 44 minutes in, ended last
(02:23 to 02:27) and set the end; they shared the machine with `signoff/bank.toml`,
`signoff/crossed.toml` and the tests from 02:02 to 02:10, and for their last 13 to 16 minutes
with three transfer runs started outside CI at 02:10. Every aim of a run is missed in this run, although
none of the iteration counts grew; the run of commit b486057 met all but the orthogonal one (its
table is in the git history of this file). The whole run is to be repeated with nothing else on
the machine. Its ngspice runs took 506 CPU-minutes, 497 of them in the whole-circuit benches.
`signoff/bank.toml` took 35 s for DRC, 33 s for LVS and 426 s for its bench at three corners.

signoff starts the runs in the order of the specification's rows, so the three supply runs start
last, after 38 to 44 minutes, and set the end. `.ci/run` starts `signoff/bank.toml`,
`signoff/crossed.toml` and the tests only once fewer than seven of the correlator's simulations
are left. Started beside the first wave at a lower priority, they still slowed each iteration
by about 10% (function at tt took 21.5 CPU-minutes for the same 32,127 iterations, in a run that
was then stopped), and they were starved until signoff's time-out failed a bank run.

Three changes cut the cost, each compared on every figure that its bench prints at tt with a
run of ngspice on the CI run's own deck (`doc/failures.md` has every trial and the refused
ones), and later at slow_cold and fast_hot for function, supply and transfer, where the
transfer bench's spread led to the BANK race above. The whole-circuit decks run with reltol 2e-3 instead of 1e-3 and xtrtol=4 instead of 3
(12 to 15% fewer Newton iterations), every one caps the time step at 2 ns instead of the 0.5 ns
print step, and the transfer bench reads its outputs eight chips into HOLD and stops at 2.22 us
instead of 2.52 us. The first cut's measurements put over 90% of the time in the PSP model of
the 2,977 transistors.

## Getting started

On a fresh machine of this kind (Debian with the open-source EDA tools and the IHP SG13G2 kit
under `$PDK_ROOT`), the first command runs the main job, the four-user function bench at typical,
printing both decisions and writing `build/function_tt.png` of the held outputs. The second
passes the tests. Both install the Python packages they need first, and both build the netlists,
the sequencer and the drawn bank's layout on the way.

```
make setup function
make setup test
```

The project needs the `signoff` command, the sign-off tool installed on the machine. Its last
line decides: only SIGNOFF PASS is signed off. CI (`.ci/run`) builds everything and runs
`signoff run` on every configuration in `signoff/`: `correlator.toml` (every row of the
specification and the project's own block rows), `bank.toml` (the drawn bank: DRC, LVS,
C-only extraction, its share-ratio row and the planted layout fault) and `crossed.toml` (each
block's shortest bench at the crossed corners, `doc/crossed_corners.md`). While designing,
`signoff sim signoff/correlator.toml BENCH --corner tt` runs one bench at one corner. What is not
met or not built yet is listed in `signoff/pending`, which every run prints.

Other tools used as installed: ngspice 45 (with d_cosim and Icarus for the sequencer), xschem,
Magic, Netgen and KLayout for the bank, Icarus Verilog, Yosys with read_slang, and OpenSTA.

## The drawn bank

`layout/bank.tcl` draws one bank in Magic with the kit's device generators, and `make layout`
writes `build/layout/bank.gds`, which is never committed. One half cell is drawn once and
mirrored for the other half, 64 cells sit at a 22.5 um pitch with a dummy cell at each end, and
the bank is 28 um by 1549 um. B is on the MIM top plate and T on Metal5, BUSP and BUSN run side
by side on Metal3 with a VSS shield between them, and the gate rows cross them on Metal4. The
script stops without a layout when a device generator fails or draws the wrong size.
`make layout_png` redraws `doc/layout.png`.

Every bench of `signoff/correlator.toml` that uses a bank simulates both banks from Magic's
C-only extraction of that layout, because `bank` is listed with its layout. signoff extracts it
anew from `build/layout/bank.gds` in each run, and `make` rebuilds that file whenever the script
changes. Without the file a bench gives no value and names the missing layout, and it never
falls back to the schematic bank. To see the extraction in a run folder, the cell file of any
whole-circuit run, such as `build/signoff/correlator/spec/function/tt/cells.spice`, starts the
bank with `* bank, extracted by Magic`. The driver slices, phase generator, line buffers,
follower, comparator and sequencer bridges stay schematic, with the estimated wire loads written
beside them, and the phase and ZERO line estimates use the drawn bank's 1550 um. The block
benches of one cell (track, strobe, droop) take the sample cell's schematic.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: sample_cell, driver_slice, phase_gen, line_buffer, follower, strongarm |
| `spice/` | hand-written levels above the leaf cells: bank (the drawn bank's schematic), drivers, sequencer bridges, top level |
| `layout/` | the bank's Magic script and the script of its picture |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice benches, one a figure family |
| `signshare/` | stimulus and measurement scripts |
| `signoff/` | sign-off configurations, the specification's locked limits, the pending list |
| `doc/` | datasheet, design review table, design failures, crossed corners, layout picture |
| `tests/` | unit tests, the sequencer test in Icarus, the planted layout fault |

## Benches

Every whole-circuit bench runs the sequencer under d_cosim, whose outputs reach the drivers
`seq_delay` after the clock edge with 100 ps edges: the strobe budget of the corner, 1.5 ns at
slow_cold and 1.1 ns at tt and fast_hot (`benches/strobe_delay.spice`). The inputs arrive through
100 ohm per side with 200 ps chip edges, VCM through 100 ohm and the clock through 50 ohm with
100 ps edges. Each whole-circuit deck prints ngspice's `rusage all` into its run log.

| Bench | Figures | Circuit and stimulus | Runs |
|---|---|---|---|
| function | correct | whole circuit, four users at +/-50 mV on rows 5, 19, 42 and 60; row 5 decoded, with data +1 then -1 | 3 corners |
| transfer | gain, linearity_pct, headroom_mv | whole circuit, one user on row 5 at +200, -100, +50 and -200 mV, each output read eight chips into HOLD | 3 corners |
| orthogonal | residual_pct | whole circuit, one user at +200 mV on row 5 (bank A, matched), then on row 37 (bank B, orthogonal) | 8 seeds at tt |
| supply | error_mv | whole circuit, zero input, 50 mVpp 10 MHz square wave with 100 ps edges on VDRV, one edge on bank A's share edge; worst output over both banks' HOLD windows | 3 corners |
| power | total_mw | whole circuit with the function stimulus, VDD and VDRV power from chip 0 on, plus the synthesised sequencer's power from OpenSTA with the same activity | tt |
| noise | input_uv | one bank in hold, the follower and its loads in .noise, plus the kT/C terms of the two switch openings; an estimate | 3 corners |
| comparator | offset_mv | follower, comparator and loads, slow ramp trip search | 30 seeds at tt |
| track | settle_error_pct | one cell with its driver slice and the phase generator, strobes `seq_delay` late, a full-scale chip after the opposite one | 3 corners |
| strobe | strobe_margin_ns, reopen_mv | as track, strobe in one chip only: PH1E of the next chip against the strobe's end | 3 corners |
| bank_switch | old_bank_mv | the phase generator and cell 0 of each bank with its slice: BANK hands chip 0 to the other bank and back, 1 ns later than its budget after the falling edge of the chip before | 3 corners |
| droop | droop_pct | as strobe, a 200 mV chip held for 4 and for 67 chips (cells 63 and 0) | 3 corners |
| line | line_settle_ns | line buffer driving one bank's ZERO line | 3 corners |
| bank_ratio | r | the drawn bank (`signoff/bank.toml`): 64 cells sample one pattern and share onto the bus's load in the whole circuit, the follower with its ADC loads, the FOL wire estimate and the other bank at rest | 3 corners |

`transfer.headroom_mv`, `track.settle_error_pct`, `strobe.strobe_margin_ns`,
`bank_switch.old_bank_mv`, `droop.droop_pct` and `line.line_settle_ns` are the project's own rows in `signoff/correlator.toml`, and
`bank_ratio.r` in `signoff/bank.toml`. The others are the specification's. `make supply_sweep`
runs the supply bench at eight ripple phases 12.5 ns apart and names the worst.
