`timescale 1ns/1ps

// Runs the sequencer and MODEL_SEEDS models (seeds 1 and up) on a list of chips and writes
// each model's held outputs and decisions. Plusargs: +chips=FILE (a count, then one
// differential in volts a chip), +row=N, +out=FILE, and the model's own +model_quiet,
// +model_matched and +cell_errors=FILE. The model's parameters come from
// model_params.svh, found through -I.
`include "model_params.svh"

`ifndef MODEL_SEEDS
`define MODEL_SEEDS 1
`endif

module correlator_model_run;

  localparam real PERIOD = 7.8125;
  localparam int MODELS = `MODEL_SEEDS;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [5:0]  row = 6'd0;
  logic [63:0] strobe_n, xp_a_n, xn_a_n, xp_b_n, xn_b_n;
  logic        bank, zero_a, zero_b, rst_a, rst_b, sel_a, sel_b, cmp_clk;
  logic        bit_out, bit_valid, hold;
  real         in_diff = 0.0;
  real         ripple = 0.0;
  real         out_diff [MODELS];
  logic        cmp_q [MODELS];
  int          output_file;

  // The first model closes the sequencer's loop. The others decide on their own, and their
  // decisions are read where the sequencer captures BIT.
  sequencer sequencer (
    .clk, .rst_n, .row, .cmp_q(cmp_q[0]), .strobe_n, .bank, .xp_a_n, .xn_a_n, .xp_b_n, .xn_b_n,
    .zero_a, .zero_b, .rst_a, .rst_b, .sel_a, .sel_b, .cmp_clk, .bit_out, .bit_valid, .hold
  );

  for (genvar index = 0; index < MODELS; index++) begin : models
    correlator_model #(`MODEL_PARAMS, .SEED(index + 1)) model (
      .clk, .in_diff, .ripple, .strobe_n, .bank, .xp_a_n, .xn_a_n, .xp_b_n, .xn_b_n,
      .zero_a, .zero_b, .rst_a, .rst_b, .sel_a, .sel_b, .cmp_clk,
      .out_diff(out_diff[index]), .cmp_q(cmp_q[index])
    );

    initial #1 $fwrite(output_file, "trip %0d %.9e\n", index, model.comparator_trip);
  end

  always #(PERIOD / 2) clk = ~clk;

  // chip list
  real    chips [];
  int     count;
  string  path;


  initial begin
    int input_file;
    int row_value;
    real value;
    if (!$value$plusargs("chips=%s", path)) $fatal(1, "no +chips=FILE");
    input_file = $fopen(path, "r");
    if (input_file == 0) $fatal(1, "cannot read %s", path);
    if ($fscanf(input_file, "%d", count) != 1 || count <= 0 || count % 64 != 0)
      $fatal(1, "%s: first line must be a whole number of symbols in chips", path);
    chips = new[count];
    for (int index = 0; index < count; index++) begin
      if ($fscanf(input_file, "%f", value) != 1) $fatal(1, "%s: chip %0d is missing", path, index);
      chips[index] = value;
    end
    $fclose(input_file);
    if (!$value$plusargs("row=%d", row_value)) $fatal(1, "no +row=N");
    row = row_value[5:0];
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    output_file = $fopen(path, "w");
    if (output_file == 0) $fatal(1, "cannot write %s", path);
    #6 rst_n = 1'b1;
  end

  // Chip n's value follows the rising edge that starts it, as the benches' inputs do.
  int chip = 0;

  always @(posedge clk) begin
    #0.2;
    if (strobe_n !== '1) begin
      in_diff = chip < count ? chips[chip] : 0.0;
      chip++;
    end
  end

  // held outputs, eight chips into HOLD as in the transfer bench
  int held = 0;
  int decided = 0;

  always @(posedge hold) begin
    #(8 * PERIOD);
    for (int model = 0; model < MODELS; model++)
      $fwrite(output_file, "held %0d %0d %.9e\n", held, model, out_diff[model]);
    held++;
    if (held == count / 64) begin
      $fclose(output_file);
      $finish;
    end
  end

  always @(posedge clk)
    if (bit_valid === 1'b1) begin
      if (bit_out !== cmp_q[0]) $fatal(1, "BIT %b differs from the first model's decision %b", bit_out, cmp_q[0]);
      for (int model = 0; model < MODELS; model++)
        $fwrite(output_file, "bit %0d %0d %0d\n", decided, model, cmp_q[model]);
      decided++;
    end

endmodule
