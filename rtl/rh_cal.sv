// Offset trim of Robin-Hold, at power-up and on request, with the OTA as comparator.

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

  typedef enum logic [2:0] {
    S_WAIT  = 3'd0,
    S_TRIM  = 3'd1,
    S_CLOSE = 3'd2,
    S_RUN   = 3'd3,
    S_OFF   = 3'd4
  } state_t;

  // RESET SYNCHRONISERS
  // rst_n resets the sequencer. rst_n or pd resets the flops behind trk, trk_r, cal and ready at
  // once, since the clock may already be stopped in power-down, and leaves the code alone.
  logic rst_meta, rst_seq_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_seq_n, rst_meta} <= 2'b00;
    else {rst_seq_n, rst_meta} <= {rst_meta, 1'b1};

  // The output flops are released on the third rising edge after pd falls. The sequencer is in S_OFF
  // by that edge, and the output flops run on the falling edge, so the first state they see is S_OFF.
  logic       off_n, rst_sync_n;
  logic [1:0] on_meta;
  assign off_n = rst_n & ~pd;
  always_ff @(posedge clk or negedge off_n)
    if (!off_n) {rst_sync_n, on_meta} <= 3'b000;
    else {rst_sync_n, on_meta} <= {on_meta, 1'b1};

  // INPUT SYNCHRONISERS
  logic cmp_meta, cmp_s, ok_meta, ok_s;
  always_ff @(posedge clk or negedge rst_seq_n)
    if (!rst_seq_n) {cmp_s, cmp_meta, ok_s, ok_meta} <= 4'b0000;
    else {cmp_s, cmp_meta, ok_s, ok_meta} <= {cmp_meta, cmp, ok_meta, bias_ok};

  // on_meta[0] stays low from pd's rise to the first rising edge after its fall, so off_s also
  // reports a power-down that came and went while the clock was stopped. A request counts once.
  logic req_meta, req_s, req_last, req_edge, off_meta, off_s;
  always_ff @(posedge clk or negedge rst_seq_n)
    if (!rst_seq_n) {req_last, req_s, req_meta, off_s, off_meta} <= 5'b00000;
    else {req_last, req_s, req_meta, off_s, off_meta} <=
             {req_s, req_meta, cal_req, off_meta, !on_meta[0]};
  assign req_edge = req_s && !req_last;

  // SEQUENCER
  state_t state;
  logic [3:0] count;
  logic [2:0] bit_idx;
  logic [5:0] code;
  logic       cal_p;
  logic       trimmed;  // code from a whole search and its CLOSE
  logic       wake;     // bias_ok seen low since the power-down
  logic       request;  // cal_req seen, its trim not started yet
  logic       asked, full, trim_start;

  assign asked = request || req_edge;
  assign full  = !trimmed || asked;
  assign trim_start = ok_s && !off_s && state == S_WAIT && count == 4'(WAIT_CYCLES - 1) && full;

  // A low bias_ok during pd is captured without the clock, which may be stopped through the whole
  // power-down while the bias falls and comes back. armed is cleared at once while pd is high and
  // bias_ok low, holds until the sequencer has been through S_OFF, and is set again only when no
  // power-down is on its way through the off chain; its D equals its Q whenever the clear can release.
  logic clear_n, armed, seen_meta, seen_s;
  assign clear_n = !(pd && !bias_ok);
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) armed <= 1'b0;
    else if (state != S_OFF && on_meta[0] && !off_meta && !off_s) armed <= 1'b1;

  always_ff @(posedge clk or negedge rst_seq_n)
    if (!rst_seq_n) {seen_s, seen_meta} <= 2'b00;
    else {seen_s, seen_meta} <= {seen_meta, !armed};

  task automatic restart();
    state   <= S_WAIT;
    count   <= '0;
    bit_idx <= 3'd5;
    code    <= MID;
    cal_p   <= 1'b0;
    trimmed <= 1'b0;
    wake    <= 1'b0;
  endtask

  // An unknown bias_ok restarts like a low one, since an `if` on x takes the else branch. In S_OFF
  // it counts as low, and in the WAIT that follows a power-down its loss returns to S_OFF with the
  // code kept. A low bias_ok counts from the first edge of the power-down on: the bias can be back
  // within a clk period of pd's fall, before off_s has fallen.
  always_ff @(posedge clk or negedge rst_seq_n)
    if (!rst_seq_n) restart();
    else if (off_s) begin
      state <= S_OFF;
      count <= '0;
      cal_p <= 1'b0;
      if (state != S_OFF) wake <= !ok_s;
      else if (!ok_s) wake <= 1'b1;
    end else if (state == S_OFF) begin
      if (ok_s) begin
        if (wake || seen_s) state <= S_WAIT;
      end else wake <= 1'b1;
    end else if (ok_s) begin
      case (state)
        S_WAIT:
          if (count == 4'(WAIT_CYCLES - 1)) begin
            count <= '0;
            wake  <= 1'b0;
            if (full) begin
              state   <= S_TRIM;
              bit_idx <= 3'd5;
              code    <= 6'b100000;
              cal_p   <= 1'b1;
              trimmed <= 1'b0;
            end else state <= S_CLOSE;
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
        // A request that came during the trim starts the next one here, so ready does not blip.
        S_CLOSE:
          if (count == 4'(CLOSE_CYCLES - 1)) begin
            count   <= '0;
            trimmed <= 1'b1;
            if (asked) state <= S_WAIT;
            else state <= S_RUN;
          end else count <= count + 4'd1;
        S_RUN:
          if (asked) begin
            state <= S_WAIT;
            count <= '0;
          end
        default: restart();
      endcase
    end else if (wake) begin
      state <= S_OFF;
      count <= '0;
    end else restart();

  // A request is kept through a power-down and a trim under way, until a trim starts after it.
  always_ff @(posedge clk or negedge rst_seq_n)
    if (!rst_seq_n) request <= 1'b0;
    else if (req_edge) request <= 1'b1;
    else if (trim_start) request <= 1'b0;

  // GATE CONTROLS AND READY
  // These change only while clk is low, so trk and trk_r never glitch. The replica samples, and the
  // second stage is equalised, in the first track phase of each bit: samp rises on the falling edge
  // before the bit starts. The main gate stays off until bias_ok is in, so that no level shifter's
  // input moves while avdd may be absent, and in S_OFF until the bias is back.
  logic bit_next, samp, track;
  assign bit_next = trim_start || (ok_s && !off_s && state == S_TRIM &&
                                   count == 4'(BIT_CYCLES - 1) && bit_idx != 3'd0);

  // An unknown ok_s must close the gates like a low one, so it takes the else branch here too.
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      {cal, samp, track} <= 3'b000;
      ready <= 1'b0;
    end else begin
      ready <= state == S_RUN;
      if (ok_s && !off_s && state != S_OFF) begin
        cal   <= cal_p || bit_next;
        samp  <= bit_next;
        track <= !(cal_p || bit_next);
      end else {cal, samp, track} <= 3'b000;
    end

  assign trim  = code;
  assign trk   = clk & track;
  assign trk_r = clk & samp;

endmodule
