// rh_cal: power-up offset trim of Robin-Hold (1.2 V logic, sg13g2_stdcell).
//
// The OTA becomes a comparator while cal = 1. In the second cycle of each bit (clk = 1, trk_r) the
// replica gate samples vref onto the hold node and the OTA's first stage is equalised (the analog side
// drives both from trk_r); from that hold edge on, the open-loop OTA integrates the held sample,
// pedestal included, against vref for 4.5 cycles (560 ns) before cmp is taken. cmp = 1 means the
// output sits high, so the trial code is too high.
//
// Sequence (clk = 8 MHz, 125 ns a cycle):
//   RESET  rst_n low: code 32, cal 0, ready 0.
//   WAIT   8 cycles after the synchronised bias_ok rises; normal mode at code 32.
//   TRIM   6 bits MSB first, 8 cycles a bit: the trial bit is set at the bit's first rising edge; the
//          replica samples in the bit's second track phase; cmp is taken at the bit's seventh rising
//          edge, passes the two-flop cmp synchroniser, and decides the bit at the next bit's first
//          rising edge. The comparator so integrates for 560 ns from an equalised start; with 4
//          cycles a bit (58 ns) the trim ended 13 LSB low, with 8 cycles 6 LSB, and 0..1 LSB once
//          Cc's free end left vref (docs/design-notes.md); 4 cycles were not tried again after that.
//   CLOSE  4 cycles in normal mode with the final code, so the loop is closed and settled.
//   RUN    ready = 1.
//   bias_ok falling (synchronised) in any state returns to WAIT with code 32 (R1); an unknown bias_ok
//   counts as low.
// A cmp that reads neither 0 nor 1 keeps the trial bit (an `if` on X takes the else branch), so the code
// stays known (R4); in silicon the synchroniser resolves it.
//
// trk = clk & !cal and trk_r = clk & samp. cal and samp change only while clk is low (falling-edge
// flops), so neither gate output glitches when they change.

`timescale 1ns / 1ps

module rh_cal (
    input  logic       clk,      // 8 MHz, 1 = track, 0 = hold; the hold edge is the falling edge
    input  logic       rst_n,    // asynchronous reset, active low
    input  logic       cmp,      // OTA comparator output through rh_lsdn: 1 = out high
    input  logic       bias_ok,  // rh_bias current and supply good, through rh_lsdn
    output logic       trk,      // main sampling gate: on while tracking in normal mode
    output logic       trk_r,    // replica gate and first-stage equaliser: once a bit while trimming
    output logic       cal,      // trim mode to the analog side (Scn, Sfb, Scc, half-LSB unit)
    output logic [5:0] trim,     // trim code; higher moves the output up
    output logic       ready     // trimmed and the loop closed again
);

  localparam logic [5:0] MID = 6'd32;
  localparam int WAIT_CYCLES = 8;
  localparam int BIT_CYCLES = 8;
  localparam int CLOSE_CYCLES = 4;

  typedef enum logic [1:0] {
    S_WAIT  = 2'd0,
    S_TRIM  = 2'd1,
    S_CLOSE = 2'd2,
    S_RUN   = 2'd3
  } state_t;

  // Reset synchroniser: asserts at once, releases on the second rising edge.
  logic rst_meta, rst_sync_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
    else {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

  // Two-flop synchronisers for the analog side's outputs.
  logic cmp_meta, cmp_s, ok_meta, ok_s;
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) {cmp_s, cmp_meta, ok_s, ok_meta} <= 4'b0000;
    else {cmp_s, cmp_meta, ok_s, ok_meta} <= {cmp_meta, cmp, ok_meta, bias_ok};

  state_t state;
  logic [3:0] count;     // cycles within WAIT, a bit, or CLOSE
  logic [2:0] bit_idx;   // bit under trial, 5 down to 0
  logic [5:0] code;
  logic       cal_p;     // trim mode, rising-edge domain

  // Waiting at mid-code in normal mode: after reset, and whenever bias_ok is low (or unknown).
  task automatic restart();
    state   <= S_WAIT;
    count   <= '0;
    bit_idx <= 3'd5;
    code    <= MID;
    cal_p   <= 1'b0;
    ready   <= 1'b0;
  endtask

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) restart();
    else if (ok_s) begin
      case (state)
        S_WAIT:
          if (count == 4'(WAIT_CYCLES - 1)) begin
            state   <= S_TRIM;
            count   <= '0;
            bit_idx <= 3'd5;
            code    <= 6'b100000;  // first trial: MSB set, the rest clear
            cal_p   <= 1'b1;
          end else count <= count + 4'd1;
        S_TRIM:
          if (count == 4'(BIT_CYCLES - 1)) begin
            count <= '0;
            // Decide the bit under trial, then set the next trial bit.
            if (cmp_s) code[bit_idx] <= 1'b0;
            if (bit_idx == 3'd0) begin
              state <= S_CLOSE;
              cal_p <= 1'b0;
            end else begin
              code[bit_idx-3'd1] <= 1'b1;
              bit_idx <= bit_idx - 3'd1;
            end
          end else count <= count + 4'd1;
        S_CLOSE:
          if (count == 4'(CLOSE_CYCLES - 1)) begin
            state <= S_RUN;
            ready <= 1'b1;
          end else count <= count + 4'd1;
        default: ready <= 1'b1;  // S_RUN
      endcase
    end else restart();

  // cal and samp are moved to the falling edge: they change only while clk = 0, when both gates are
  // off. samp is set in the first cycle of each bit and so opens the replica in the second.
  logic samp;
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) {cal, samp} <= 2'b00;
    else {cal, samp} <= {cal_p, cal_p && state == S_TRIM && count == 4'd0};

  assign trim  = code;
  assign trk   = clk & ~cal;
  assign trk_r = clk & samp;

endmodule
