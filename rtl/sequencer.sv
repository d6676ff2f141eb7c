`timescale 1ns/1ps

// Chip sequencer of the two-bank charge-sharing correlator.
//
// A chip counter of two one-hot rings and a 16-stage Fibonacci LFSR step once
// per chip, and the code chip is the PN bit XOR the Walsh chip of the row.
// The bank that samples stores each code chip in its own sign register while
// the other bank shares, decides, holds and resets the symbol before, and the
// two swap at every symbol boundary. Phase outputs are registered from the
// next count so that they switch glitch-free on the clock edge. BANK alone
// switches on the falling edge of chip 63, half a chip early (see below).
module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  row,
  input  logic        cmp_q,
  output logic [63:0] strobe_n,
  output logic        bank,
  output logic [63:0] xp_a_n,
  output logic [63:0] xn_a_n,
  output logic [63:0] xp_b_n,
  output logic [63:0] xn_b_n,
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

  localparam logic [15:0] SEED = 16'hACE1;
  localparam int BANK_A_GATE = 0;
  localparam int BANK_B_GATE = 1;
  localparam int SYMBOL_GATE = 2;
  localparam int PHASE_GATE = 3;
  localparam int HIGH_GATE = 4;

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_release;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_release = reset_sync[1];

  // clock gates
  // Latch-based gates (latch open while the clock is low, then AND), the same
  // function as the kit's sg13g2_lgcp_1. Only the reset synchroniser, the
  // running flag, the low counter ring and the LFSR (27 flip-flops) see every
  // rising clock edge, and the BANK flip-flop every falling one.
  logic [4:0] gate_enable;
  logic [4:0] gated_clk;

  for (genvar gate = 0; gate < 5; gate++) begin : clock_gate
    logic enable;
    logic latched;

    assign enable = gate_enable[gate];

    always_latch
      if (!clk) latched <= enable;

    assign gated_clk[gate] = clk & latched;
  end

  // chip counter and PN generator
  // The counter is two one-hot rings of eight, for chip[2:0] and chip[5:3], so
  // that each strobe is a single NAND behind two flip-flops of fan-out eight.
  // Both rings are empty in reset and load chip 0 on the first running edge.
  logic        running;
  logic [7:0]  low_hot;
  logic [7:0]  high_hot;
  logic [15:0] lfsr;

  always_ff @(posedge clk or negedge reset_release)
    if (!reset_release) begin
      running <= 1'b0;
      low_hot <= 8'd0;
      lfsr    <= SEED;
    end else begin
      running <= 1'b1;
      low_hot <= running ? {low_hot[6:0], low_hot[7]} : 8'd1;
      if (running) lfsr <= {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
    end

  assign gate_enable[HIGH_GATE] = !running || low_hot[7];

  always_ff @(posedge gated_clk[HIGH_GATE] or negedge reset_release)
    if (!reset_release) high_hot <= 8'd0;
    else                high_hot <= running ? {high_hot[6:0], high_hot[7]} : 8'd1;

  // binary chip index
  function automatic logic [2:0] encode(input logic [7:0] hot);
    encode = {hot[4] | hot[5] | hot[6] | hot[7],
              hot[2] | hot[3] | hot[6] | hot[7],
              hot[1] | hot[3] | hot[5] | hot[7]};
  endfunction

  logic [5:0] chip;
  logic       symbol_end;

  assign chip       = {encode(high_hot), encode(low_hot)};
  assign symbol_end = high_hot[7] & low_hot[7];

  // strobes
  // Strobes and crossbar words are active low, because the driver slices gate
  // them with NOR gates and inverters. Where both rings step at once a strobe
  // can glitch for the skew between them, well before the drivers' PH1E_N
  // opens the sampling window.
  for (genvar index = 0; index < 64; index++) begin : strobe_decode
    assign strobe_n[index] = ~(high_hot[index / 8] & low_hot[index % 8]);
  end

  // row, bank and first-symbol flag, clocked at reset release and symbol ends
  logic [5:0] row_q;
  logic       primed;
  logic       bank_q;

  assign gate_enable[SYMBOL_GATE] = !running || symbol_end;

  always_ff @(posedge gated_clk[SYMBOL_GATE] or negedge reset_release)
    if (!reset_release) begin
      row_q  <= 6'd0;
      bank_q <= 1'b0;
      primed <= 1'b0;
    end else begin
      row_q <= row;
      if (running) begin
        bank_q <= ~bank_q;
        primed <= 1'b1;
      end
    end

  // PN chip is lfsr[0], and chip 0 of symbol 0 uses the seed state
  logic code;

  assign code = lfsr[0] ^ (^(row_q & chip));

  // state of the coming chip
  logic [5:0] chip_next;
  logic       bank_next;
  logic       primed_next;
  logic       a_shares;
  logic       b_shares;

  assign chip_next   = running ? chip + 6'd1 : 6'd0;
  assign bank_next   = bank_q ^ symbol_end;
  assign primed_next = primed | symbol_end;
  assign a_shares    = primed_next & bank_next;
  assign b_shares    = primed_next & ~bank_next;

  // The drivers' phase generator gates its clock window with BANK three stages
  // before PH1E, so BANK must settle well before chip 0's window opens. Switched
  // with the strobes, 1.5 ns after the rising edge at the slow corner, it raced
  // that window and left a runt on the old bank's S and SE of cell 0. On the
  // falling edge of chip 63 it comes after that chip's sample instant and half a
  // chip before chip 0's window.
  always_ff @(negedge clk or negedge reset_release)
    if (!reset_release) bank <= 1'b0;
    else                bank <= bank_next;

  // phase windows of the sharing bank
  logic select_window, reset_off_window, zero_window, share_window;
  logic compare_window, hold_window, capture;

  assign select_window    = chip_next <= 6'd62;
  assign reset_off_window = chip_next >= 6'd1  && chip_next <= 6'd62;
  assign zero_window      = chip_next >= 6'd2  && chip_next <= 6'd62;
  assign share_window     = chip_next >= 6'd3  && chip_next <= 6'd62;
  assign compare_window   = chip_next >= 6'd8  && chip_next <= 6'd11;
  assign capture          = chip_next == 6'd12;

  // HOLD falls one chip before RST closes, so the ADC never samples on the reset edge
  assign hold_window      = chip_next >= 6'd16 && chip_next <= 6'd61;

  // The phase registers are clocked only on the chips where a window opens or
  // closes. Any new window edge must be added to this list.
  logic phase_edge;

  always_comb
    case (chip_next)
      6'd0, 6'd1, 6'd2, 6'd3, 6'd8, 6'd12, 6'd13, 6'd16, 6'd62, 6'd63:
        phase_edge = 1'b1;
      default:
        phase_edge = 1'b0;
    endcase

  assign gate_enable[PHASE_GATE] = phase_edge;

  // phase registers
  always_ff @(posedge gated_clk[PHASE_GATE] or negedge reset_release)
    if (!reset_release) begin
      sel_a     <= 1'b0;
      sel_b     <= 1'b0;
      rst_a     <= 1'b1;
      rst_b     <= 1'b1;
      zero_a    <= 1'b0;
      zero_b    <= 1'b0;
      cmp_clk   <= 1'b0;
      hold      <= 1'b0;
      bit_valid <= 1'b0;
      bit_out   <= 1'b0;
    end else begin
      sel_a     <= a_shares & select_window;
      sel_b     <= b_shares & select_window;
      rst_a     <= ~(a_shares & reset_off_window);
      rst_b     <= ~(b_shares & reset_off_window);
      zero_a    <= a_shares & zero_window;
      zero_b    <= b_shares & zero_window;
      cmp_clk   <= primed_next & compare_window;
      hold      <= primed_next & hold_window;
      bit_valid <= primed_next & capture;
      if (primed_next & capture) bit_out <= cmp_q;
    end

  // sign registers
  // Each bank's 64 signs are eight shift registers of eight, and chip n's sign
  // lands in bit n. The bank's clock runs only while it samples, and a second
  // gate passes it to a group only during that group's eight chips. The signs
  // need no reset because the share registers mask XP and XN.
  logic [127:0] sign;

  assign gate_enable[BANK_A_GATE] = running && !bank_q;
  assign gate_enable[BANK_B_GATE] = running && bank_q;

  for (genvar group = 0; group < 16; group++) begin : sign_group
    logic       bank_clk;
    logic       enable;
    logic       latched;
    logic       group_clk;
    logic [7:0] bits;

    assign bank_clk = gated_clk[group / 8];
    assign enable   = high_hot[group % 8];

    always_latch
      if (!bank_clk) latched <= enable;

    assign group_clk = bank_clk & latched;

    always_ff @(posedge group_clk)
      bits <= {code, bits[7:1]};

    assign sign[8*group +: 8] = bits;
  end

  // crossbar gates
  // Every group of eight sign bits has its own copy of its bank's share
  // register, kept through synthesis, so that XP and XN stay one gate behind a
  // flip-flop with a fan-out of sixteen.
  logic [127:0] xp_n;
  logic [127:0] xn_n;

  for (genvar group = 0; group < 16; group++) begin : share_copy
    logic shares;

    (* keep *)
    always_ff @(posedge gated_clk[PHASE_GATE] or negedge reset_release)
      if (!reset_release) shares <= 1'b0;
      else                shares <= (group < 8 ? a_shares : b_shares) & share_window;

    assign xp_n[8*group +: 8] = ~({8{shares}} &  sign[8*group +: 8]);
    assign xn_n[8*group +: 8] = ~({8{shares}} & ~sign[8*group +: 8]);
  end

  assign xp_a_n = xp_n[63:0];
  assign xn_a_n = xn_n[63:0];
  assign xp_b_n = xp_n[127:64];
  assign xn_b_n = xn_n[127:64];

endmodule
