`timescale 1ns/1fs

// Timed trace of every sequencer output, for benches that take the sequencer's outputs
// as their own sources. CLK and RST_N cross mid-supply at the instants of the benches'
// analog sources (benches/common.spice), and each line of the trace gives the time in
// femtoseconds and all 331 outputs, written whenever one of them changes.
module sequencer_trace;

  localparam real FIRST_EDGE = 2.05;
  localparam real HALF_PERIOD = 3.90625;
  localparam real RESET_RELEASE = 6.05;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [5:0] row;
  logic [63:0] strobe_n, xp_a_n, xn_a_n, xp_b_n, xn_b_n;
  logic bank, zero_a, zero_b, rst_a, rst_b, sel_a, sel_b, cmp_clk, bit_out, bit_valid, hold;
  int file;
  int row_value;
  int stop_ns;
  string trace;

  sequencer dut (
    .clk(clk), .rst_n(rst_n), .row(row), .cmp_q(1'b0), .strobe_n(strobe_n), .bank(bank),
    .xp_a_n(xp_a_n), .xn_a_n(xn_a_n), .xp_b_n(xp_b_n), .xn_b_n(xn_b_n),
    .zero_a(zero_a), .zero_b(zero_b), .rst_a(rst_a), .rst_b(rst_b), .sel_a(sel_a),
    .sel_b(sel_b), .cmp_clk(cmp_clk), .bit_out(bit_out), .bit_valid(bit_valid), .hold(hold)
  );

  wire [330:0] outputs = {strobe_n, bank, xp_a_n, xn_a_n, xp_b_n, xn_b_n, zero_a, zero_b,
                          rst_a, rst_b, sel_a, sel_b, cmp_clk, bit_out, bit_valid, hold};

  initial begin
    if (!$value$plusargs("row=%d", row_value) || !$value$plusargs("stop_ns=%d", stop_ns)
        || !$value$plusargs("trace=%s", trace)) begin
      $display("sequencer_trace: +row, +stop_ns and +trace are needed");
      $finish(1);
    end
    row = row_value[5:0];
    file = $fopen(trace, "w");
    if (file == 0) begin
      $display("sequencer_trace: cannot write %s", trace);
      $finish(1);
    end
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(HALF_PERIOD) clk = 1'b0;
      #(HALF_PERIOD);
    end
  end

  initial begin
    #(RESET_RELEASE) rst_n = 1'b1;
  end

  // one line at time zero, then one at every change
  initial begin
    #0 $fdisplay(file, "%0d %b", $realtime * 1e6, outputs);
    forever begin
      @(outputs);
      $fdisplay(file, "%0d %b", $realtime * 1e6, outputs);
    end
  end

  initial begin
    #(stop_ns * 1.0);
    $fclose(file);
    $finish;
  end

endmodule
