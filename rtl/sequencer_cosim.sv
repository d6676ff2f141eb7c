`timescale 1ns/1ps

// ngspice d_cosim wrapper of the sequencer
//
// d_cosim joins the wrapper's input ports into one input vector and its output
// ports into one output vector, in declaration order, and the first node listed
// for a port is that port's MSB. Icarus passes at most 32 bits a port (ivlng
// keeps one VPI vecval each), so the 64-bit outputs are split into halves. The
// instance therefore lists 9 input nodes and 331 output nodes:
//   inputs:  clk rst_n row5 .. row0 cmp_q
//   outputs: strobe_n63 .. strobe_n0 bank xp_a_n63 .. xp_a_n0
//            xn_a_n63 .. xn_a_n0 xp_b_n63 .. xp_b_n0 xn_b_n63 .. xn_b_n0
//            zero_a zero_b rst_a rst_b sel_a sel_b cmp_clk bit_out
//            bit_valid hold
module sequencer_cosim (
  input  logic [8:0]  in_bus,
  output logic [31:0] strobe_n_high,
  output logic [31:0] strobe_n_low,
  output logic        bank,
  output logic [31:0] xp_a_n_high,
  output logic [31:0] xp_a_n_low,
  output logic [31:0] xn_a_n_high,
  output logic [31:0] xn_a_n_low,
  output logic [31:0] xp_b_n_high,
  output logic [31:0] xp_b_n_low,
  output logic [31:0] xn_b_n_high,
  output logic [31:0] xn_b_n_low,
  output logic        zero_a,
  output logic        zero_b,
  output logic        rst_a,
  output logic        rst_b,
  output logic        sel_a,
  output logic        sel_b,
  output logic        cmp_clk,
  output logic        bit_out,
  output logic        bit_valid,
  output logic        hold
);

  sequencer core (
    .clk       (in_bus[8]),
    .rst_n     (in_bus[7]),
    .row       (in_bus[6:1]),
    .cmp_q     (in_bus[0]),
    .strobe_n  ({strobe_n_high, strobe_n_low}),
    .bank      (bank),
    .xp_a_n    ({xp_a_n_high, xp_a_n_low}),
    .xn_a_n    ({xn_a_n_high, xn_a_n_low}),
    .xp_b_n    ({xp_b_n_high, xp_b_n_low}),
    .xn_b_n    ({xn_b_n_high, xn_b_n_low}),
    .zero_a    (zero_a),
    .zero_b    (zero_b),
    .rst_a     (rst_a),
    .rst_b     (rst_b),
    .sel_a     (sel_a),
    .sel_b     (sel_b),
    .cmp_clk   (cmp_clk),
    .bit_out   (bit_out),
    .bit_valid (bit_valid),
    .hold      (hold)
  );

endmodule
