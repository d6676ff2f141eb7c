# signsharecorrelator datasheet

signsharecorrelator despreads one baseband rail of a DS-CDMA receiver at 128 Mchip/s over
64-chip symbols. Two banks of 64 sampling cells alternate: while one samples symbol k, the other
shares, holds and resets symbol k-1. A PMOS follower pair drives the held correlation into a
200 fF ADC load, and a StrongARM comparator decides the data bit once a symbol.

Every figure below names the run that made it. In this release every figure comes from the
schematic (leaf cells netlisted from xschem, levels above in hand-written SPICE, estimated wire
loads) or from a block estimate. Nothing comes from an extracted layout or from the real-number
model yet, because neither exists. The specification asks several rows of the extracted bank;
those stand open in `signoff/pending`.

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
settled value. Bank B does not share in symbol 0, so the first decision comes at chip 12 of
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
(ff, 1.32 V, 85 C, bcs passives), from `signoff run signoff/correlator.toml` in a clean clone on
2026-12-19. The README gives each corner's value.

| Figure | Specification | Worst | Source |
|---|---|---|---|
| correct decisions, four users at +/-50 mV | 2 of 2 | 2 of 2 | schematic |
| correlation gain G | >= 0.75, within +/-6% of tt | 0.904 to 0.920 (tt 0.913) | schematic |
| linearity | <= 1% of full scale | 0.063% | schematic |
| orthogonal residual, untrimmed, 8 seeds | <= 1% | 0.43% | schematic, mismatch |
| supply error, 50 mVpp ripple on VDRV | <= 0.5 mV | 0.0001 mV (symmetric schematic) | schematic |
| input-referred noise | <= 400 uV rms | 358 uV rms | estimate on the schematic |
| comparator offset at the output, 30 seeds | sigma <= 5 mV | sigma 1.60 mV | schematic, mismatch |
| power at 128 Mchip/s, sequencer included | <= 1.5 mW | 0.874 mW at tt | schematic and synthesised netlist |
| follower source headroom at +200 mV | | 177 mV | schematic |
| dynamic range | >= 55 dB (stretch) | not measured | needs the model |

The gain figures are about 0.3% high because of the whole-circuit solver tolerances, as
`doc/failures.md` explains. The sequencer's share of the power comes from Yosys and OpenSTA on the
kit's typical Liberty with the activity of the same stimulus.
