# signsharecorrelator datasheet

signsharecorrelator despreads one baseband rail of a DS-CDMA receiver at 128 Mchip/s over
64-chip symbols. Two banks of 64 sampling cells alternate: while one samples symbol k, the other
shares, holds and resets symbol k-1. A PMOS follower pair drives the held correlation into a
200 fF ADC load, and a StrongARM comparator decides the data bit once a symbol.

Every figure below names the run that made it and its netlist. Both banks of the whole circuit
are the C-only extraction of the drawn bank, and every other block is its xschem schematic with
estimated wire loads. Block benches use schematics only. Nothing comes from the real-number
model yet, because it is not built.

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

HOLD ends one chip before the bank is reset, so an ADC that samples on HOLD's falling edge takes a
settled value. Inside, the sequencer hands the next symbol to the other bank on the
falling clock edge of chip 63, half a chip before that bank's first sampling window opens.
Bank B does not share in symbol 0, so the first decision comes at chip 12 of
symbol 1.

The code chip of row r at chip n is the PN bit XOR the parity of (r AND n), with 1 meaning +1.
The PN bit is bit 0 of a 16-stage Fibonacci LFSR (x^16 + x^14 + x^13 + x^11 + 1) that starts at
16'hACE1 after reset and advances once a chip across symbol boundaries. Chip 0 of symbol 0
starts at the third rising clock edge after RST_N rises.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V; follower, comparator and sequencer |
| VDRV | supply | 1.14 to 1.32 V; switch drivers only |
| INP, INN | in | baseband, 0.25 V common mode, up to +/-200 mV differential per chip |
| VCM | in | 0.25 V reference |
| IBIAS | in | 10 uA drawn from the bias diode |
| CLK | in | 128 MHz chip clock, 50% duty |
| RST_N | in | reset, active low, asserted asynchronously |
| ROW[5:0] | in | Walsh row, registered at reset release and at each symbol boundary |
| OUTP, OUTN | out | held correlation output, OUTP - OUTN = G x mean(c x (INP - INN)) |
| BIT, BIT_VALID | out | data decision (1 for a positive correlation) and its one-chip strobe |
| HOLD | out | output valid for the ADC |

## Figures

Worst value over tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, wcs passives) and fast_hot
(ff, 1.32 V, 85 C, bcs passives), from `bash .ci/run` in a clean clone started on 2026-12-21 at
01:09 (commit b51c9fa). The README gives each corner's value.

| Figure | Specification | Worst | Source |
|---|---|---|---|
| correct decisions, four users at +/-50 mV | 2 of 2 | 2 of 2 | extracted bank |
| correlation gain G | >= 0.75, within +/-6% of tt | 0.875 to 0.891 (tt 0.885) | extracted bank |
| linearity | <= 1% of full scale | 0.19% (slow_cold) | extracted bank |
| orthogonal residual, untrimmed, 8 seeds | <= 1% | 0.21% | extracted bank, mismatch |
| supply error, 50 mVpp ripple on VDRV | <= 0.5 mV | 0.12 mV (fast_hot), one ripple phase | extracted bank |
| input-referred noise | <= 400 uV rms | 270 uV rms (fast_hot) | estimate on the extracted bank |
| comparator offset at the output, 30 seeds | sigma <= 5 mV | sigma 1.62 mV | schematic, mismatch |
| power at 128 Mchip/s, sequencer included | <= 1.5 mW | 0.949 mW at tt | extracted bank and synthesised sequencer |
| follower source headroom at +200 mV | | 179 mV (slow_cold) | extracted bank |
| extracted gain (stretch) | >= 0.9 | 0.875, not met | extracted bank |
| dynamic range | >= 55 dB (stretch) | not measured | needs the model |

The gain figures are about 0.1% high because of the whole-circuit solver tolerances, as
`doc/failures.md` explains. Before commit b51c9fa a race between BANK and the phase generator's
clock window let bank A's cell 0 take part of the next chip, which put bank A's outputs 2 to 3 mV
off at slow_cold and fast_hot (the CI run of commit b486057 read a linearity of 0.40% and a gain of
0.865 at fast_hot); BANK now switches half a chip before the new bank's first window. The sequencer's share of the power comes from Yosys and OpenSTA on the
kit's typical Liberty with the activity of the same stimulus, not yet from a routed netlist.

The CI run's supply figure is taken with one ripple edge on bank A's share edge (phase 0 below).
`make supply_sweep` ran the supply bench at eight ripple phases at tt on the extracted bank
(2026-12-20, 20:19, commit b486057, before BANK moved to the falling edge; the CI run above read
the same 0.0972 mV at phase 0), with the phase counted from the share edge:

| Corner | ripple_shift (s) | Phase (deg) | Figure (mV) |
|---|---|---|---|
| tt | 0 | 0.0 | 0.0972 |
| tt | 1.25e-08 | 45.0 | 0.0971 |
| tt | 2.5e-08 | 90.0 | 0.0971 |
| tt | 3.75e-08 | 135.0 | 0.0971 |
| tt | 5e-08 | 180.0 | 0.0971 |
| tt | 6.25e-08 | 225.0 | 0.0970 |
| tt | 7.5e-08 | 270.0 | 0.0973 |
| tt | 8.75e-08 | 315.0 | 0.0973 |

Worst: 0.0973 mV at tt, ripple_shift = 7.5e-08 s.

The error hardly moves with the phase, 0.0970 to 0.0973 mV, which suggests that most of it is the
extracted bank's own offset with zero input rather than the ripple. The worst phases are 270 and
315 degrees, 0.1 uV above the CI run's phase. The first drawn bank (commit d26d018, 0.5 um
crossbar, older solver settings) read 0.0995 to 0.0999 mV in the same sweep. signoff's tables
call these rows "schematic" because the blocks beside the bank stay schematic; the bank in each
of these runs is the extracted one.

## Drawn bank

![One bank, and one cell enlarged](layout.png)

One bank is drawn by `layout/bank.tcl` in Magic with the kit's device generators: 64 cells at a
22.5 um pitch and a dummy cell at each end, 28 um by 1549 um (43,378 um^2). Each cell's N half
is the mirror of its P half. B is the MIM's top plate and T its Metal5 plate, so T, which sits
at VCM in hold, lies between B and everything below it. BUSP and BUSN run side by side on Metal3
with a VSS shield between them, and the gate rows cross them on Metal4. Each dummy ties its
plates to VCM and its gates to VSS, in the schematic as in the layout, so no plate floats in an
operating point. The crossbar switches are 0.3 um wide, to keep their junction capacitance on B
and the buses small. `signoff run signoff/bank.toml` in the CI run above gave no DRC error in the kit's
KLayout deck, an LVS match, and a C-only extraction. The share ratio of the extracted bank onto
the bus's load in the whole circuit (the follower with its 200 fF ADC loads, the 25 fF FOL wire
estimate and the other bank at rest with SEL off) is:

| Corner | tt | slow_cold | fast_hot |
|---|---|---|---|
| r, bus over sampled differential | 0.901 | 0.931 | 0.885 |

The project's own limit is 0.88, set to keep the correlation gain at 0.85 or more with a follower
gain near 0.97. It is met at every corner. The first drawn bank, with 0.5 um crossbar switches
and an estimated 150 fF in place of the follower, shared 0.869 at fast_hot, and
`doc/failures.md` records the four attempts.

## Own rows

These rows are the project's, in `signoff/correlator.toml`, from the same CI run on schematics.

| Row | Limit | Worst | Bench |
|---|---|---|---|
| settling error of one cell | <= 0.05% | 0.028% (slow_cold) | track |
| strobe margin before the next chip's PH1E | >= 0 ns | 0.255 ns (fast_hot) | strobe |
| held-sample loss, cell 0 less cell 63 | <= 0.1% of full scale | 0.040% (fast_hot) | droop |
| ZERO line to 90% | <= 1 ns | 0.80 ns (slow_cold) | line |
| old bank's cell 0 gates at the bank switch, BANK 1 ns late | <= 100 mV | 0.37 mV (fast_hot) | bank_switch |

Each block's shortest bench also ran at the crossed corners (ss at 1.32 V and -40 C, ff at
1.14 V and 85 C, tt with wcs and with bcs passives) through `signoff/crossed.toml`, which passed
in the CI run above. `doc/crossed_corners.md` gives the figures.
