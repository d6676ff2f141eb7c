`timescale 1ns/1ps

// Real-number model of the correlator's analog part: both banks, the drivers, the follower
// pair and the StrongARM, driven by the sequencer's own outputs.
//
// Each bank keeps the chip that it samples at the falling clock edge in the cell whose strobe
// is low. Once its RST is off, its ZERO on and its crossbar closed, its bus holds r times
// mean(c_i ((1 + e_i) x_i + o_i)), where XP_N low gives a cell the sign c_i = +1 and XN_N low
// c_i = -1, e_i is the cell's gain error and o_i its charge error as a voltage on Cs, taken
// for the crossbar side that the sign closes. The follower passes whichever bus SEL
// connects, and holds the last one while neither does, so that
//   out_diff = G (m + n) - loss (m + n) (1 - ((m + n) / full_scale)^2) + static offset
//              + follower offset + k_supply ripple
// with G = r a_f, m that signed mean and n one draw of the input-referred noise per shared
// symbol. The follower pair adds its own offset, and the comparator trips at its own.
module correlator_model #(
  parameter real SHARE_RATIO             = 0.8916,   // r, bus over sampled differential
  parameter real FOLLOWER_GAIN           = 0.9940,   // a_f, output over bus differential
  parameter real SMALL_LOSS              = -0.0007,  // gain lost at small correlations (V/V)
  parameter real STATIC_OFFSET           = -69e-6,   // output with zero input (V)
  parameter real SUPPLY_GAIN             = -78e-6,   // output per volt of VDRV ripple (V/V)
  parameter real NOISE                   = 242e-6,   // input-referred rms noise of one correlation (V)
  parameter real FULL_SCALE              = 0.2,      // correlation where the loss term vanishes (V)
  parameter real CELL_GAIN_SIGMA         = 0.0,      // sigma of e_i (V/V)
  parameter real CELL_OFFSET_SIGMA       = 0.0,      // sigma of o_i (V)
  parameter real CELL_OFFSET_CORRELATION = 1.0,      // of a cell's o_i between its two crossbar sides
  parameter real FOLLOWER_SIGMA          = 0.0,      // sigma of the follower pair's offset (V)
  parameter real COMPARATOR_SIGMA        = 0.0,      // sigma of the comparator's trip point (V)
  parameter int  SEED                    = 1
) (
  input  logic        clk,
  input  real         in_diff,
  input  real         ripple,
  input  logic [63:0] strobe_n,
  input  logic        bank,
  input  logic [63:0] xp_a_n, xn_a_n, xp_b_n, xn_b_n,
  input  logic        zero_a, zero_b, rst_a, rst_b, sel_a, sel_b,
  input  logic        cmp_clk,
  output real         out_diff,
  output logic        cmp_q
);

  localparam int CELLS = 64;
  localparam int BANK_A = 0;
  localparam int BANK_B = 1;
  localparam real GAIN = SHARE_RATIO * FOLLOWER_GAIN;

  // seeded draws, one standard normal each, in millionths
  // Noise and mismatch take separate streams, so that a model seed keeps its die when the
  // noise is left out.
  integer noise_seed = SEED;
  integer mismatch_seed = SEED + 1000003;
  bit     noise_on = 1'b1;

  function automatic real noise_draw();
    noise_draw = $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real mismatch_draw();
    mismatch_draw = $dist_normal(mismatch_seed, 0, 1000000) / 1.0e6;
  endfunction

  initial if ($test$plusargs("model_quiet")) noise_on = 1'b0;

  // mismatch of this instance
  // Each cell's offset has a part common to both crossbar sides (the sampling switches)
  // and a part of each side (its crossbar pair), mixed to the measured correlation.
  // +model_matched leaves every term out, and +cell_errors=FILE sets them from a file:
  // the comparator's trip point and the follower's offset, then e, o for XP and o for XN of
  // bank A's cells and then bank B's, in volts.
  real gain_error [2][CELLS];
  real offset_plus [2][CELLS];
  real offset_minus [2][CELLS];
  real comparator_trip = 0.0;
  real follower_offset = 0.0;

  initial begin
    string path;
    real   common, own;
    if (CELL_OFFSET_CORRELATION < 0.0 || CELL_OFFSET_CORRELATION > 1.0)
      $fatal(1, "CELL_OFFSET_CORRELATION of %f is outside 0 to 1", CELL_OFFSET_CORRELATION);
    if ($value$plusargs("cell_errors=%s", path)) read_errors(path);
    else if (!$test$plusargs("model_matched")) begin
      own = $sqrt(1.0 - CELL_OFFSET_CORRELATION);
      common = $sqrt(CELL_OFFSET_CORRELATION);
      for (int side = BANK_A; side <= BANK_B; side++)
        for (int index = 0; index < CELLS; index++) begin
          real shared;
          gain_error[side][index] = CELL_GAIN_SIGMA * mismatch_draw();
          shared = common * mismatch_draw();
          offset_plus[side][index] = CELL_OFFSET_SIGMA * (shared + own * mismatch_draw());
          offset_minus[side][index] = CELL_OFFSET_SIGMA * (shared + own * mismatch_draw());
        end
      comparator_trip = COMPARATOR_SIGMA * mismatch_draw();
      follower_offset = FOLLOWER_SIGMA * mismatch_draw();
    end
  end

  task automatic read_errors(input string path);
    integer file;
    real    trip, follower, gain, plus, minus;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read %s", path);
    if ($fscanf(file, "%f %f", trip, follower) != 2)
      $fatal(1, "%s: no comparator trip point and follower offset", path);
    comparator_trip = trip;
    follower_offset = follower;
    for (int side = BANK_A; side <= BANK_B; side++)
      for (int index = 0; index < CELLS; index++) begin
        if ($fscanf(file, "%f %f %f", gain, plus, minus) != 3)
          $fatal(1, "%s: cell %0d of bank %s is missing", path, index, side == BANK_A ? "A" : "B");
        gain_error[side][index] = gain;
        offset_plus[side][index] = plus;
        offset_minus[side][index] = minus;
      end
    $fclose(file);
  endtask

  // sampling
  // BANK low selects bank A, as the phase generator gates PH1E with it. Both BANK and the
  // strobes are read before the sequencer's own falling-edge update. The strobes are walked
  // as set bits, because a loop over all 64 of them every chip was most of the run time.
  real cell_a [CELLS];
  real cell_b [CELLS];

  initial
    for (int index = 0; index < CELLS; index++) begin
      cell_a[index] = 0.0;
      cell_b[index] = 0.0;
    end

  always @(negedge clk) begin
    bit [CELLS-1:0] low;
    low = ~strobe_n;
    while (low != 0) begin
      int index;
      index = $clog2(low & -low);
      if (bank === 1'b0) cell_a[index] = in_diff;
      else if (bank === 1'b1) cell_b[index] = in_diff;
      low &= low - 1;
    end
  end

  // sharing
  real mean_a = 0.0, mean_b = 0.0;
  real noise_a = 0.0, noise_b = 0.0;
  bit  shared_a = 1'b0, shared_b = 1'b0;

  function automatic int sign_of(input logic xp_n, input logic xn_n);
    sign_of = (xp_n === 1'b0 ? 1 : 0) - (xn_n === 1'b0 ? 1 : 0);
  endfunction

  function automatic real charge_of(input int side, input int index, input int sign, input real sample);
    real offset;
    offset = sign > 0 ? offset_plus[side][index] : offset_minus[side][index];
    charge_of = sign * ((1.0 + gain_error[side][index]) * sample + offset);
  endfunction

  always @(rst_a or zero_a or xp_a_n or xn_a_n) begin
    real sum;
    bit  closed;
    sum = 0.0;
    closed = 1'b0;
    for (int index = 0; index < CELLS; index++) begin
      int sign;
      sign = sign_of(xp_a_n[index], xn_a_n[index]);
      if (sign != 0) sum += charge_of(BANK_A, index, sign, cell_a[index]);
      closed |= xp_a_n[index] === 1'b0 || xn_a_n[index] === 1'b0;
    end
    if (rst_a !== 1'b0 || zero_a !== 1'b1 || !closed) begin
      mean_a = 0.0;
      shared_a = 1'b0;
    end else begin
      if (!shared_a) noise_a = noise_on ? NOISE * noise_draw() : 0.0;
      shared_a = 1'b1;
      mean_a = sum / CELLS;
    end
  end

  always @(rst_b or zero_b or xp_b_n or xn_b_n) begin
    real sum;
    bit  closed;
    sum = 0.0;
    closed = 1'b0;
    for (int index = 0; index < CELLS; index++) begin
      int sign;
      sign = sign_of(xp_b_n[index], xn_b_n[index]);
      if (sign != 0) sum += charge_of(BANK_B, index, sign, cell_b[index]);
      closed |= xp_b_n[index] === 1'b0 || xn_b_n[index] === 1'b0;
    end
    if (rst_b !== 1'b0 || zero_b !== 1'b1 || !closed) begin
      mean_b = 0.0;
      shared_b = 1'b0;
    end else begin
      if (!shared_b) noise_b = noise_on ? NOISE * noise_draw() : 0.0;
      shared_b = 1'b1;
      mean_b = sum / CELLS;
    end
  end

  // follower input
  // A bus in reset reads zero. With neither SEL on, the follower input holds its charge.
  real held = 0.0;

  always @(sel_a or sel_b or mean_a or mean_b or shared_a or shared_b)
    if (sel_a === 1'b1)      held = shared_a ? mean_a + noise_a : 0.0;
    else if (sel_b === 1'b1) held = shared_b ? mean_b + noise_b : 0.0;

  // output
  function automatic real transfer(input real correlation);
    real relative;
    relative = correlation / FULL_SCALE;
    transfer = GAIN * correlation - SMALL_LOSS * correlation * (1.0 - relative * relative);
  endfunction

  initial out_diff = STATIC_OFFSET;

  always @(held or ripple or follower_offset)
    out_diff = transfer(held) + STATIC_OFFSET + follower_offset + SUPPLY_GAIN * ripple;

  // comparator
  initial cmp_q = 1'b0;

  always @(posedge cmp_clk)
    cmp_q <= out_diff > comparator_trip;

endmodule
