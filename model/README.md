# Real-number model

`correlator_model.sv` stands in for the whole analog part (both banks, the switch drivers, the
follower pair and the StrongARM) and is driven by the sequencer's own outputs, so a testbench can
connect `sequencer` and `correlator_model` back to back with `cmp_q` closing the loop. It runs in
Icarus 13 with `iverilog -g2012`, which takes the `input real` and `output real` ports as
written.

A chip is sampled at the falling clock edge into the cell whose strobe is low, in bank A while
BANK is low and in bank B while it is high. When a bank's RST is off, its ZERO on and its
crossbar closed, its bus holds

    m = mean(c_i ((1 + e_i) x_i + o_i))

over its 64 cells, where XP_N low gives a cell the sign c_i = +1 and XN_N low c_i = -1, x_i is
the chip that the cell holds, e_i its gain error and o_i its charge error as a voltage on Cs.
SEL passes that bank to the follower, whose input holds its last value while neither SEL is on.
The output is

    out_diff = G (m + n) - L (m + n) (1 - ((m + n) / 0.2)^2) + static offset + follower offset
               + k_supply x ripple

with G = r x a_f and n one draw of the input-referred noise for each shared symbol. The
comparator sets `cmp_q` at the rising `cmp_clk` when `out_diff` is above its trip point. With
the sequencer, the held output of a symbol appears at chip 3 of the next symbol and stays until
chip 63.

Each model instance is one die. At time zero it draws e_i and o_i for all 128 cells, the
follower pair's offset and the comparator's trip point from Gaussians with the sigmas below,
on a stream of its own seed that the noise does not share. A cell's o_i has a part that both
crossbar sides share (its sampling switches) and a part of each side (its crossbar pair), mixed
to the correlation that the model bench measures. The static offset is the nominal circuit's
own, and the drawn terms spread around it.

| Parameter | Meaning | Block run of the model bench |
|---|---|---|
| SHARE_RATIO | r, bus over sampled differential | extracted bank sharing the code pattern of row 5 at +/-200 mV |
| FOLLOWER_GAIN | a_f, output over bus differential | follower with its loads, DC, at the full-scale bus level |
| SMALL_LOSS | L, gain lost by correlations below full scale (V/V) | bank and follower at +/-100 and +/-50 mV |
| STATIC_OFFSET | output with zero input (V) | the same share run's 0 mV pass |
| SUPPLY_GAIN | k_supply, output per volt of VDRV ripple | 50 mV VDRV step on the holding bank's gate lines |
| NOISE | input-referred rms of one correlation (V) | the noise bench's method |
| CELL_GAIN_SIGMA | sigma of e_i | one sample cell and its slice with mismatch, seeds 1 to 50 |
| CELL_OFFSET_SIGMA | sigma of o_i (V) | the same runs |
| CELL_OFFSET_CORRELATION | correlation of a cell's o_i between XP and XN, 0 to 1 | the same runs |
| FOLLOWER_SIGMA | sigma of the follower pair's offset at the output (V) | follower, comparator and loads with mismatch, seeds 1 to 30 |
| COMPARATOR_SIGMA | sigma of the comparator's trip point at the output (V) | the same runs |
| FULL_SCALE | correlation where the loss term vanishes | 0.2 V |
| SEED | the die and the noise of this instance | |

`params/CORNER.svh` holds the parameters that a model bench run wrote at each corner, and its
first line names the run. A testbench includes one and instantiates
`correlator_model #(`MODEL_PARAMS)`; without it the module's defaults are near the typical
figures and carry no mismatch. Three plusargs change a run: `+model_quiet` leaves the noise out,
`+model_matched` the mismatch, and `+cell_errors=FILE` takes the mismatch from a file (the trip
point and the follower's offset, then e_i, o_i for XP and o_i for XN of bank A's cells and then
bank B's), which the tests use.

`correlator_model_run.sv` runs the sequencer and MODEL_SEEDS instances (seeds 1 and up, 1
unless the compile sets it) on one chip list and writes every instance's held output, read
eight chips into HOLD as in the transfer bench, its decisions and its trip point. The first
instance closes the sequencer's loop. The model bench and `make ber` and `make dynamic_range`
use it with eight.

## Dynamic range

The dynamic range is the ratio of the full-scale 200 mV correlation to the smallest amplitude of
the wanted user (row 5) whose predicted bit-error rate on the held output is 1e-3, with three
other users on rows 19, 42 and 60 sharing the rest of the full scale and every user sending
random data. The rate is predicted from the signal, offset and rms noise of the held outputs at
each amplitude, assuming Gaussian noise, and interpolated between the amplitudes of the sweep.
Each of the eight model seeds gives its own figure; the model bench prints the median as
`dynamic_range_db` and the worst as `dynamic_range_worst_db`. It sweeps 0 to 66 dB below full
scale in 6 dB steps with 48 symbols each, and `make dynamic_range` 0 to 72 dB in 3 dB steps
with 200 symbols each.

`make dynamic_range` also gives the figure with one user and a pilot (row 0, no data) of equal
amplitude, as largest user amplitude (100 mV) over the smallest, and the range of BIT with the
comparator's trip point three sigma off zero. The model bench's `residual_pct` is the median
over the eight seeds of the output on row 37 against the matched output on row 5, read as the
orthogonal bench reads it, with the noise left out.
