// Power-up offset trim of Robin-Hold, by successive approximation with the OTA as comparator.

`timescale 1ns / 1ps

module rh_cal #(
    parameter int WAIT_CYCLES  = 4,
    parameter int BIT_CYCLES   = 4,
    parameter int CLOSE_CYCLES = 4
) (
    input  logic       clk,      // 8 MHz, 1 = track, 0 = hold
    input  logic       rst_n,    // asynchronous, active low
    input  logic       cmp,      // 1 = OTA output high
    input  logic       bias_ok,
    input  logic       pd,       // power-down while 1, the trim code kept
    input  logic       cal_req,  // fresh trim, held for two clk periods
    output logic       trk,      // main sampling gate
    output logic       trk_r,    // replica gate and second-stage equaliser
    output logic       cal,      // trim mode
    output logic [5:0] trim,     // higher moves the output up
    output logic       ready
);

  localparam logic [5:0] MID = 6'd32;

  typedef enum logic [1:0] {
    S_WAIT  = 2'd0,
    S_TRIM  = 2'd1,
    S_CLOSE = 2'd2,
    S_RUN   = 2'd3
  } state_t;

  // RESET SYNCHRONISER
  logic rst_meta, rst_sync_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
    else {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

  // INPUT SYNCHRONISERS
  logic cmp_meta, cmp_s, ok_meta, ok_s;
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) {cmp_s, cmp_meta, ok_s, ok_meta} <= 4'b0000;
    else {cmp_s, cmp_meta, ok_s, ok_meta} <= {cmp_meta, cmp, ok_meta, bias_ok};

  // SEQUENCER
  state_t state;
  logic [3:0] count;
  logic [2:0] bit_idx;
  logic [5:0] code;
  logic       cal_p;

  task automatic restart();
    state   <= S_WAIT;
    count   <= '0;
    bit_idx <= 3'd5;
    code    <= MID;
    cal_p   <= 1'b0;
    ready   <= 1'b0;
  endtask

  // An unknown bias_ok restarts like a low one, since an `if` on x takes the else branch.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) restart();
    else if (ok_s) begin
      case (state)
        S_WAIT:
          if (count == 4'(WAIT_CYCLES - 1)) begin
            state   <= S_TRIM;
            count   <= '0;
            bit_idx <= 3'd5;
            code    <= 6'b100000;
            cal_p   <= 1'b1;
          end else count <= count + 4'd1;
        S_TRIM:
          if (count == 4'(BIT_CYCLES - 1)) begin
            count <= '0;
            // An unknown cmp keeps the trial bit, so the code stays known.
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
        default: ready <= 1'b1;
      endcase
    end else restart();

  // GATE CONTROLS
  // These change only while clk is low, so trk and trk_r never glitch. The replica samples, and the
  // second stage is equalised, in the first track phase of each bit: samp rises on the falling edge
  // before the bit starts. The main gate stays off until bias_ok is in, so that no level shifter's
  // input moves while avdd may be absent.
  logic bit_next, samp, track;
  assign bit_next = ok_s && ((state == S_WAIT && count == 4'(WAIT_CYCLES - 1)) ||
                             (state == S_TRIM && count == 4'(BIT_CYCLES - 1) && bit_idx != 3'd0));

  // An unknown ok_s must close the gates like a low one, so it takes the else branch here too.
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) {cal, samp, track} <= 3'b000;
    else if (ok_s) begin
      cal   <= cal_p || bit_next;
      samp  <= bit_next;
      track <= !(cal_p || bit_next);
    end else {cal, samp, track} <= 3'b000;

  assign trim  = code;
  assign trk   = clk & track;
  assign trk_r = clk & samp;

endmodule
