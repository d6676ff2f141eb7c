`timescale 1ns/1ps

// Sequencer testbench: one trace line of every output at each falling CLK edge
module sequencer_tb;

  localparam real HALF_PERIOD = 3.90625;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [5:0]  row;
  logic        cmp_q = 1'b0;
  logic [63:0] strobe_n, xp_a_n, xn_a_n, xp_b_n, xn_b_n;
  logic        bank, zero_a, zero_b, rst_a, rst_b, sel_a, sel_b;
  logic        cmp_clk, bit_out, bit_valid, hold;

  sequencer dut (.*);

  // settings
  integer cycles = 300;
  integer first_row = 0, second_row = 0, row_cycle = -1;
  integer release_cycle = 2, release_ps = 2000;
  integer reset_cycle = -1, reset_ps = 1300, rerelease_cycle = -1, rerelease_ps = 2000;
  integer reset_look_ps = 10;
  integer seed = 1;
  integer trace;
  integer cycle = -1;
  reg [1023:0] trace_name;

  function automatic real edge_time(input integer index);
    edge_time = (2 * index + 1) * HALF_PERIOD;
  endfunction

  task automatic wait_until(input real moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  task automatic write_line(input string kind);
    $fdisplay(trace, "%s %0d %b %0d %b %h %b %h %h %h %h %b %b %b %b %b %b %b %b %b %b",
              kind, cycle, rst_n, row, cmp_q, strobe_n, bank, xp_a_n, xn_a_n, xp_b_n, xn_b_n,
              zero_a, zero_b, rst_a, rst_b, sel_a, sel_b, cmp_clk, bit_out, bit_valid, hold);
  endtask

  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("row=%d", first_row));
    void'($value$plusargs("row2=%d", second_row));
    void'($value$plusargs("row_cycle=%d", row_cycle));
    void'($value$plusargs("release=%d", release_cycle));
    void'($value$plusargs("release_ps=%d", release_ps));
    void'($value$plusargs("reset=%d", reset_cycle));
    void'($value$plusargs("reset_ps=%d", reset_ps));
    void'($value$plusargs("rerelease=%d", rerelease_cycle));
    void'($value$plusargs("rerelease_ps=%d", rerelease_ps));
    void'($value$plusargs("reset_look_ps=%d", reset_look_ps));
    void'($value$plusargs("seed=%d", seed));
    if (!$value$plusargs("trace=%s", trace_name)) trace_name = "sequencer_trace.txt";
    trace = $fopen(trace_name, "w");
    row = first_row[5:0];
  end

  // clock, first rising edge at HALF_PERIOD
  always #(HALF_PERIOD) clk = ~clk;

  always @(posedge clk) cycle <= cycle + 1;

  // reset sequence
  initial begin
    #0.001;
    wait_until(edge_time(release_cycle) + release_ps / 1000.0);
    rst_n = 1'b1;
    if (reset_cycle >= 0) begin
      wait_until(edge_time(reset_cycle) + reset_ps / 1000.0);
      rst_n = 1'b0;
      #(reset_look_ps / 1000.0) write_line("R");
      wait_until(edge_time(rerelease_cycle) + rerelease_ps / 1000.0);
      rst_n = 1'b1;
    end
  end

  // ROW and comparator stimulus change mid-chip, and the line shows the values
  // that the next rising edge will sample
  always @(negedge clk) begin
    if (cycle == row_cycle) row = second_row[5:0];
    cmp_q = $random(seed) & 1;
    write_line("C");
    if (cycle >= cycles - 1) begin
      $fclose(trace);
      $finish;
    end
  end

endmodule
