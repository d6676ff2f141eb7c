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
them, estimated wire loads), from `signoff run signoff/correlator.toml` in a clean clone on
2026-12-19. Each row names the bench that made it. Nothing here comes from an extracted layout
or from the real-number model, which do not exist yet; the rows that the specification asks of
the extracted bank are open in `signoff/pending`.

FIGURES_ROWS

The whole-circuit decks run with a relative tolerance of 1e-3 and a charge tolerance of 1e-12 C.
On one cell these settings read the charge injected when SE opens 0.65 mV smaller than a 5 ps
reference on a 200 mV chip, so the gains above are about 0.3% high (see `doc/failures.md`).

## CPU time

CPU_ROWS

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
run prints.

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
