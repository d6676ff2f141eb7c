# signsharecorrelator

signsharecorrelator is a 64-chip differential passive correlator for the despreading path of a
direct-sequence CDMA receiver on IHP SG13G2. It takes one baseband rail (I or Q) at 128 Mchip/s
and gives a held correlation output for an ADC plus a data-bit decision. Every chip is sampled on
its own pair of cap_cmim capacitors, and at the end of the symbol the 64 pairs are tied together,
so the capacitors average the signed chips themselves and no opamp is needed. Two banks of 64
cells alternate: one samples while the other shares, holds and resets. A PMOS follower pair drives
the 200 fF ADC load, a StrongARM comparator decides the bit, and a SystemVerilog sequencer
(16-stage LFSR and Walsh row) runs every phase. `doc/datasheet.md` describes the operation, the
ports and every figure.

```
 VDD ─► follower, comparator, sequencer        VDRV ─► switch drivers        VSS
 INP,INN ──┬──────────────► bank A (64 cells) ──BUSA──┐ SEL_A
 (CM 0.25) └──────────────► bank B (64 cells) ──BUSB──┤ SEL_B
 VCM ─────────────────────► both banks                ▼
 CLK,RST_N,ROW[5:0] ─► sequencer ─► switch drivers    FOL ─► PMOS follower pair ─► OUTP,OUTN (200 fF each)
                        │ ▲   (logic)                                     │         IBIAS ─► mirror bias
   BIT,BIT_VALID,HOLD ◄─┘ └─── CMP_Q ◄──── StrongARM ◄───────────────────┘
```

## Results

Every figure below comes from one run, `bash .ci/run` in a clean clone with an empty HOME,
started on 2026-12-22 at 00:36 (commit 3d21206), which ended green with SIGNOFF PASS on
`signoff/correlator.toml`, `signoff/bank.toml` and `signoff/crossed.toml` and 362 tests passed.
"Extracted bank" means both banks from the drawn bank's C-only extraction with every other block
its schematic. signoff's own tables call those rows "schematic" because the blocks beside the bank
stay schematic.

| Row | Specification | tt | slow_cold | fast_hot | Bench | Source |
|---|---|---|---|---|---|---|
| correct decisions of two, four users at +/-50 mV | 2 | 2 | 2 | 2 | function | extracted bank |
| correlation gain G (V/V) | >= 0.75, +/-6% of tt | 0.885 | 0.891 (+0.7%) | 0.875 (-1.1%) | transfer | extracted bank |
| deviation from a line (% of full scale) | <= 1 | 0.054 | 0.248 | 0.043 | transfer | extracted bank |
| orthogonal residual (% of matched), 8 seeds | <= 1 | worst 0.207, median 0.104 | | | orthogonal | extracted bank, mismatch |
| supply error with VDRV ripple (mV) | <= 0.5 | 0.094 | 0.078 | 0.111 | supply | extracted bank |
| input-referred noise, estimate (uV rms) | <= 400 | 237 | 215 | 264 | noise | extracted bank |
| comparator offset at the output, 30 seeds (mV) | sigma <= 5 | sigma 1.59 | | | comparator | schematic, mismatch |
| power with the sequencer (mW) | <= 1.5 | 1.279 | | | power | extracted bank, routed sequencer |
| model against transistors on gain (%) | <= 2 | 0.24 | 0.37 | 0.19 | model | model and extracted bank |
| logic bench failures, symbols checked | 0, >= 16 | 0, 24 | | | logic | RTL and model |
| sequencer setup and hold slack (ns), routing violations | >= 0, >= 0, 0 | 0.244, 0.134, 0 | | | flow | routed netlist, slow and fast Liberty |
| wrong decisions of the decision bench (own) | 0 | 0 | 0 | 0 | decision | schematic |
| follower source VSD - VDSAT at +200 mV (mV, own) | >= 100 | 289 | 179 | 474 | transfer | extracted bank |
| settling of one cell (%, own) | <= 0.05 | 0.00004 | 0.0284 | 0.000002 | track | schematic |
| strobe margin before PH1E (ns, own) | >= 0 | 0.426 | 0.342 | 0.255 | strobe | schematic |
| old bank's cell 0 gates at the bank switch, BANK 1 ns late (mV, own) | <= 100 | 0.21 | 0.13 | 0.37 | bank_switch | schematic |
| cell 63's held chip with BANK early (% of full scale, own) | <= 0.05 | 0.033 | 0.034 | 0.025 | bank_early | schematic |
| held-sample loss, cell 0 less cell 63 (% of full scale, own) | <= 0.1 | 0.0003 | 0 | 0.040 | droop | schematic |
| ZERO line to 90% (ns, own) | <= 1 | 0.657 | 0.804 | 0.501 | line | schematic |
| bank's share ratio r (V/V, own) | >= 0.88 | 0.892 | 0.901 | 0.880 | bank_ratio | extracted bank |
| extracted gain, stretch (V/V) | >= 0.9 | 0.885 | 0.891 | 0.875 | transfer | extracted bank |
| dynamic range on the model, median and worst of 8 dies, stretch (dB) | >= 55 | 47.9, 45.1 | 48.6, 46.2 | 47.5, 43.4 | model | model |

Every row of the specification is met, and so are the project's own rows. The two stretch rows
are missed. The gain misses by 1 to 3%, because the drawn bank's buses and crossbar junctions take
part of the sampled charge. The dynamic range misses by about 7 dB on the median die, because the
noise of one correlation (215 to 264 uV rms) and the follower pair's offset (0.23 mV sigma at the
output) sit close to the 0.8 mV amplitude that decides with a bit-error rate of 1e-3
(`doc/datasheet.md`). `signoff/pending` holds one row of the project's own, the CI time on
the slowest host (below). The decisions also hold at the two
temperature-crossed corners (`make crossed_function`, `doc/crossed_corners.md`), and the decision
bench at all four crossed corners.

## CI time

The specification aims CI at 30 minutes. The clean-clone run above took 50.6 minutes on 8
cores, because the 18 whole-circuit runs (function, transfer, orthogonal, supply and power) hold
365 of its 380 CPU-minutes, in single-threaded runs of 12 to 36 CPU-minutes each.
Its decision bench at tt read 21.5 s, so this host was 1.85 times as fast as the slowest host
of the machine kind (39.7 s), and the run scales to 93.7 minutes there, against the 100 that
the design allows itself for landing on any host. That figure is not yet a sure pass, because
ngspice's analysis time counts elapsed time, and the decision bench ran beside eight other
simulations on the eight cores. Corrected for that share, or judged by the whole-circuit runs'
time per iteration against the run of commit ac920cc, the run scales to 97 to 105 minutes
(`doc/failures.md`, "Simulation cost"). `.ci/run` prints the host factor and the scaled time at
its end.

CPU of each bench in that run, from ngspice's `rusage` in each run's log or the model bench's
own figures (block benches that call no `rusage` are in the total only):

| Bench | Runs | CPU (min) |
|---|---|---|
| orthogonal | 8 seeds at tt | 120.7 |
| function | 3 corners | 103.3 |
| transfer | 3 corners | 82.9 |
| supply | 3 corners | 45.8 |
| model | 3 corners, and 3 more for its planted fault | 17.9, and about as much in the fault |
| power | tt | 11.9 |
| decision, bank_early | 3 corners each | 1.0 and 0.8 |
| every process of `.ci/run`, faults, `bank.toml`, `crossed.toml` and tests included | | 380.0 |

## Getting started

On a fresh machine of this kind (Debian with the open-source EDA tools, OpenROAD-flow-scripts
under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`), the first command runs the main
job, the four-user function bench at typical, printing both decisions and writing
`build/function_tt.png` of the held outputs. The second passes the tests. Both install the
Python packages they need first, and both build the netlists, the drawn bank's layout and the
routed sequencer on the way.

```
make setup function
make setup test
```

The project needs the `signoff` command, the sign-off tool installed on the machine. Its last
line decides: only SIGNOFF PASS is signed off. CI (`.ci/run`) builds everything and runs
`signoff run` on every configuration in `signoff/`: `correlator.toml` (every row of the
specification, the project's own rows and three planted faults), `bank.toml` (the drawn bank:
DRC, LVS, C-only extraction, its share-ratio row and the planted layout fault) and
`crossed.toml` (each block's shortest bench at the crossed corners, `doc/crossed_corners.md`).
While designing, `signoff sim signoff/correlator.toml BENCH --corner tt` runs one bench at one
corner. What is not met or not built yet is listed in `signoff/pending`, which every run prints.

Other tools used as installed: ngspice 45 (with d_cosim and Icarus for the sequencer), xschem,
Magic, Netgen and KLayout for the bank, Icarus Verilog, Yosys with read_slang, OpenROAD and
OpenSTA. Longer runs are make targets outside CI, with their results in the datasheet:
`make crossed_function`, `make supply_sweep`, `make ber`, `make dynamic_range` and `make plots`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: sample_cell, driver_slice, phase_gen, line_buffer, follower, strongarm |
| `spice/` | hand-written levels above the leaf cells: bank (the drawn bank's schematic), drivers, sequencer bridges, top level |
| `layout/` | the bank's Magic script and the script of its picture |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `model/` | the real-number model of the analog part and its Icarus harness |
| `verif/` | the sequencer's self-checking testbench around the model, and its timed trace for benches that take its outputs as sources |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints, post-route timing |
| `benches/` | ngspice benches, one a figure family, and the model's block decks |
| `signshare/` | stimulus, measurement, model and report scripts |
| `signoff/` | sign-off configurations, the specification's locked limits, the pending list |
| `doc/` | datasheet, design review table, design failures, crossed corners, plots |
| `tests/` | unit tests, the sequencer test in Icarus, the planted faults |

## Benches

Every whole-circuit bench runs the sequencer under d_cosim, whose outputs reach the drivers
`seq_delay` after the clock edge with 100 ps edges: the strobe budget of the corner, 1.5 ns at
slow_cold and 1.1 ns at tt and fast_hot (`benches/strobe_delay.spice`). The inputs arrive through
100 ohm per side with 200 ps chip edges at the rising CLK edge, VCM through 100 ohm and the clock
through 50 ohm with 100 ps edges. Both banks are the drawn bank's C-only extraction, and every
other block is its schematic with the estimated wire loads written beside it.

| Bench | Figures | Circuit and stimulus | Runs |
|---|---|---|---|
| function | correct | whole circuit, four users at +/-50 mV on rows 5, 19, 42 and 60; row 5 decoded, with data +1 then -1 | 3 corners |
| transfer | gain, linearity_pct, headroom_mv | whole circuit, one user on row 5 at +200, -100, +50 and -200 mV, each output read eight chips into HOLD | 3 corners |
| orthogonal | residual_pct | whole circuit, one user at +200 mV on row 5 (bank A, matched), then on row 37 (bank B, orthogonal) | 8 seeds at tt |
| supply | error_mv | whole circuit, zero input, 50 mVpp 10 MHz square wave with 100 ps edges on VDRV, one edge on bank A's share edge; worst output over both banks' HOLD windows | 3 corners |
| power | total_mw | whole circuit with the function stimulus, VDD and VDRV power from chip 0 on, plus the routed sequencer's power from OpenSTA with its parasitics and the same activity | tt |
| decision | wrong_decisions, regen_ns | follower, StrongARM and loads, nine decisions at +/-2 and +/-50 mV a symbol after each step, each level from both previous latch states, at reltol 1e-4 | 3 corners |
| noise | input_uv | one bank in hold, the follower and its loads in .noise, plus the kT/C terms of the two switch openings; an estimate | 3 corners |
| comparator | offset_mv | follower, comparator and loads, slow ramp trip search | 30 seeds at tt |
| model | gain_error_pct, residual_pct, dynamic_range_db, dynamic_range_worst_db | block runs for the model's parameters (a 50-seed Monte Carlo of one cell with its slice and a 30-seed run of the follower and comparator among them), one extracted bank with its drivers, the sequencer's traced outputs and the follower for the transistor gain, and eight model dies in Icarus | 3 corners |
| logic | failures, symbols_checked | the sequencer and the model in Icarus, four users over 24 symbols, reset released at four clock phases and mid-symbol, ROW changed mid-symbol | once |
| flow | setup_slack_ns, hold_slack_ns, route_violations | the sequencer's reports from `make flow`, each corner timed alone after routing | once |
| track | settle_error_pct | one cell with its driver slice and the phase generator, strobes `seq_delay` late, a full-scale chip after the opposite one | 3 corners |
| strobe | strobe_margin_ns, reopen_mv | as track, strobe in one chip only: PH1E of the next chip against the strobe's end | 3 corners |
| bank_switch | old_bank_mv | the phase generator and cell 0 of each bank with its slice: BANK hands chip 0 to the other bank and back, 1 ns later than its budget after the falling edge of the chip before | 3 corners |
| bank_early | early_bank_pct | the phase generator, cell 63 and its slice: the chip that cell 63 holds with BANK on the falling edge of chip 63 and 0.1 ns after it, against BANK at its budget | 3 corners |
| droop | droop_pct | as strobe, a 200 mV chip held for 4 and for 67 chips (cells 63 and 0) | 3 corners |
| line | line_settle_ns | line buffer driving one bank's ZERO line | 3 corners |
| bank_ratio | r | the drawn bank (`signoff/bank.toml`): 64 cells sample one pattern and share onto the bus's load in the whole circuit | 3 corners |

`transfer.headroom_mv`, `decision.wrong_decisions`, `track.settle_error_pct`,
`strobe.strobe_margin_ns`, `bank_switch.old_bank_mv`, `bank_early.early_bank_pct`, `droop.droop_pct`
and `line.line_settle_ns` are the project's own rows in `signoff/correlator.toml`, and `bank_ratio.r`
in `signoff/bank.toml`. The others are the specification's.

The function bench runs at reltol 1e-3 with ngspice's default chgtol, the loosest setting whose
decisions and regeneration time agreed with the decision bench's reference at seven corners. The
transfer and orthogonal benches, which read held outputs, run at reltol 2e-3, chgtol 1e-12,
xtrtol 4 and a 2 ns step cap, and the supply and power benches at reltol 5e-3 and xtrtol 7 with
the same chgtol and cap. Against runs at reltol 1e-4 with the default chgtol, the function
bench's held output at tt agreed within 0.006 mV, the transfer bench at slow_cold read the gain
0.07% low and the linearity 0.047 points high, the orthogonal bench's worst seed read 0.034
points low, and the supply error and the power moved by at most 0.005 mV and 0.002 mW. `doc/failures.md` gives
every comparison. The model bench's comparison run takes the sequencer's outputs from its
Icarus trace (`verif/sequencer_trace.sv`) with the same delays and edges as d_cosim, and runs at
reltol 2e-3 with chgtol 1e-13, within 0.05% of a reltol 1e-4 run at tt and slow_cold.
