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

Figures measured so far, all on the schematic (xschem leaf cells, hand-written levels above
them, estimated wire loads), from `signoff run signoff/correlator.toml` in a clean clone, started on
2026-12-19. Each row names the bench that made it. Nothing here comes from an extracted layout
or from the real-number model, which do not exist yet; the rows that the specification asks of
the extracted bank are open in `signoff/pending`.

| Row | Specification | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| decisions correct of two, four users at +/-50 mV | 2 | 2 | 2 | 2 | function |
| correlation gain G (V/V) | >= 0.75, +/-6% of tt | 0.913 | 0.920 (+0.7%) | 0.904 (-1.1%) | transfer |
| deviation from a line (% of full scale) | <= 1 | 0.004 | 0.063 | 0.047 | transfer |
| follower source VSD - VDSAT at +200 mV (mV) | >= 100 (own row) | 287 | 177 | 473 | transfer |
| orthogonal residual (% of matched), 8 seeds | <= 1 | worst 0.43, median 0.08 | | | orthogonal |
| supply error with VDRV ripple (mV) | <= 0.5 | 0.0000 | 0.0001 | 0.0000 | supply |
| input-referred noise, estimate (uV rms) | <= 400 | 326 | 302 | 358 | noise |
| comparator offset at the output, 30 seeds (mV) | sigma <= 5 | sigma 1.60 | | | comparator |
| power with the sequencer (mW) | <= 1.5 | 0.874 | | | power |
| settling of one cell (%) | <= 0.05 (own row) | 0.000005 | 0.0124 | 0.0000002 | track |

The supply bench reads about 0.1 uV because the schematic's two sides are symmetric: the ripple
moves both held outputs together by about 5 mV, and only mismatch or an unequal layout turns that
into a differential error. That is why the row counts only on the extracted bank, which is not
drawn yet. The power is 0.256 mW from VDD and VDRV in the bench and 0.618 mW for the synthesised
sequencer.

The matched output of the orthogonal bench was 182.6 mV for a 200 mV user (seed 1). The noise
estimate is the hold-phase .noise of one bank, the follower and its loads divided by the gain,
added in power to the kT/C of the sampling and reset openings; the follower alone takes
294 uV of the 326 uV at tt.

The whole-circuit decks run with a relative tolerance of 1e-3 and a charge tolerance of 1e-12 C.
On one cell these settings read the charge injected when SE opens 0.65 mV smaller than a 5 ps
reference on a 200 mV chip, so the gains above are about 0.3% high (see `doc/failures.md`).

## CPU time

CPU time of one run of each bench, measured as the elapsed time of its single-thread ngspice
run in the CI run above, with eight runs sharing the eight cores:

| Bench | One run (min) | Runs in CI | CPU in CI (min) |
|---|---|---|---|
| function | 30.4 at tt (31.2 slow_cold, 30.3 fast_hot) | 3 | 92 |
| transfer | 67.7 at tt (69.2, 66.5) | 3 | 203 |
| orthogonal | 37 (to 1.52 us) | 8 | 296 |
| supply | 32 at tt (32, 31) | 3 | 95 |
| power | 25 | 1 | 25 |
| noise | 0.1 to 0.4 | 3 | 1 |
| comparator | 0.3 | 30 | 9 |
| track | 0.3 | 3 | 1 |

The whole CI run took 102 minutes on 8 cores (697 CPU-minutes). The function run at tt takes
30 CPU-minutes, three times the
10 minutes planned, and all benches together about 700 CPU-minutes against 280. The time
goes into evaluating the PSP model of the 2,937 transistors (about 9 us a transistor a Newton
iteration, over 90% of the run) at about 100 time points a chip. The driver slices were cut from
20 to 12 devices, the print step no longer caps the time step, and the tolerances were eased
as far as the held values allow (`doc/failures.md`). Since that CI run the orthogonal bench reads
both outputs eight chips into HOLD and stops at 1.22 us, which cuts its runs by a fifth, and the
longest benches start first.

## Getting started

On a fresh machine of this kind (Debian with the open-source EDA tools and the IHP SG13G2 kit
under `$PDK_ROOT`), the first command runs the main job, the four-user function bench at typical,
printing both decisions and writing `build/function_tt.png` of the held outputs. The second
passes the tests. Both install the Python packages they need first.

```
make setup function
make setup test
```

The project needs the `signoff` command, the sign-off tool installed on the machine. CI runs
`signoff run signoff/correlator.toml` on every landing, and only a last line of SIGNOFF PASS is
signed off. While designing, `signoff sim signoff/correlator.toml BENCH --corner tt` runs one
bench at one corner. What is not met or not built yet is listed in `signoff/pending`, which every
run prints. CI also runs `signoff/crossed.toml`, each block's shortest bench at the
crossed corners (`doc/crossed_corners.md`), which takes about 4 CPU-minutes.

Other tools used as installed: ngspice 45 (with d_cosim and Icarus for the sequencer), xschem,
Icarus Verilog, Yosys with read_slang, and OpenSTA.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: sample_cell, driver_slice, phase_gen, line_buffer, follower, strongarm |
| `spice/` | hand-written levels above the leaf cells: bank, drivers, sequencer bridges, top level |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice benches, one a figure family |
| `signshare/` | stimulus and measurement scripts |
| `signoff/` | sign-off configuration, the specification's locked limits, the pending list |
| `doc/` | design review table and design failures |
| `tests/` | unit tests, the sequencer test in Icarus |

## Benches

Every whole-circuit bench runs the sequencer under d_cosim, whose outputs reach the drivers
1.1 ns after the clock edge with 100 ps edges. The inputs arrive through 100 ohm per side with
200 ps chip edges, VCM through 100 ohm and the clock through 50 ohm with 100 ps edges.

| Bench | Figures | Circuit and stimulus | Runs |
|---|---|---|---|
| function | correct | whole circuit, four users at +/-50 mV on rows 5, 19, 42 and 60; row 5 decoded, with data +1 then -1 | 3 corners |
| transfer | gain, linearity_pct, headroom_mv | whole circuit, one user on row 5 at +200, -100, +50 and -200 mV, each output taken at HOLD's falling edge | 3 corners |
| orthogonal | residual_pct | whole circuit, one user at +200 mV on row 5 (bank A, matched), then on row 37 (bank B, orthogonal) | 8 seeds at tt |
| supply | error_mv | whole circuit, zero input, 50 mVpp 10 MHz square wave with 100 ps edges on VDRV, one edge on bank A's share edge; worst output over both banks' HOLD windows | 3 corners |
| power | total_mw | whole circuit with the function stimulus, VDD and VDRV power from chip 0 on, plus the synthesised sequencer's power from OpenSTA with the same activity | tt |
| noise | input_uv | one bank in hold, the follower and its loads in .noise, plus the kT/C terms of the two switch openings; an estimate | 3 corners |
| comparator | offset_mv | follower, comparator and loads, slow ramp trip search | 30 seeds at tt |
| track | settle_error_pct | one cell with its driver slice and the phase generator, strobes 1.1 ns late, a full-scale chip after the opposite one | 3 corners |

The figures of `transfer.headroom_mv` (at least 100 mV) and `track.settle_error_pct` (at most
0.05%) are the project's own rows. The others are the specification's.
