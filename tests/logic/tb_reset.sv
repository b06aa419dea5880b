// Reset test of rh_cal: every output known while rst_n is low, clocked or not.

`timescale 1ns / 1ps

module tb_reset;

  localparam real CLK_NS = 125.0;

  logic clk = 1'b0, clk_run = 1'b0;
  logic rst_n, cmp, bias_ok, pd, cal_req;   // unknown until driven, as before the supplies are up
  wire  trk, trk_r, cal, ready;
  wire  [5:0] trim;
  wire  [9:0] outputs = {trk, trk_r, cal, trim, ready};

  rh_cal dut (
      .clk(clk), .rst_n(rst_n), .cmp(cmp), .bias_ok(bias_ok), .pd(pd), .cal_req(cal_req),
      .trk(trk), .trk_r(trk_r), .cal(cal), .trim(trim), .ready(ready)
  );

  always #(CLK_NS / 2.0) if (clk_run) clk = !clk;

  // SAMPLING
  // Each output bit is sampled every 10 ns while rst_n is low, from 1 ns after it fell; its first
  // unknown sample is kept, else its last one.
  int unknowns = 0;

  task automatic hold_reset(string phase, real length_ns);
    logic [9:0] seen = '0;
    rst_n = 1'b0;
    #1;
    for (real t = 1.0; t < length_ns; t += 10.0) begin
      for (int i = 0; i < 10; i++)
        if (seen[i] === 1'b0 || seen[i] === 1'b1) seen[i] = outputs[i];
      #10;
    end
    report(phase, "trk", seen[9:9], 1);
    report(phase, "trk_r", seen[8:8], 1);
    report(phase, "cal", seen[7:7], 1);
    report(phase, "trim", seen[6:1], 6);
    report(phase, "ready", seen[0:0], 1);
  endtask

  task automatic report(string phase, string port, logic [5:0] value, int width);
    int n = 0;
    string bits = "";
    for (int i = width - 1; i >= 0; i--) begin
      if (value[i] !== 1'b0 && value[i] !== 1'b1) n++;
      bits = {bits, $sformatf("%b", value[i])};
    end
    unknowns += n;
    $display("RESET %s %s %s unknown=%0d", phase, port, bits, n);
  endtask

  // A trim under way, so that a reset has state to clear.
  task automatic run_to_trim();
    clk_run = 1'b1;
    #1;
    bias_ok = 1'b1;
    pd = 1'b0;
    cal_req = 1'b0;
    rst_n = 1'b1;
    repeat (12) @(posedge clk) cmp = !cmp;
    #1 $display("before reset: cal %b trim %b trk_r %b", cal, trim, trk_r);
  endtask

  // PHASES
  // Each phase is its own run, so that every one starts from the unknown state of power-up.
  initial begin
    string phase;
    if (!$value$plusargs("phase=%s", phase)) $fatal(1, "tb_reset: no +phase=");

    // rst_n and the inputs unknown, then rst_n low, the clock stopped or running from the start
    if (phase == "stopped_from_power_up") begin
      #50 hold_reset(phase, 500.0);
    end else if (phase == "running_from_power_up") begin
      clk_run = 1'b1;
      #50 hold_reset(phase, 1500.0);

    // A trim under way, then rst_n low with the clock running, stopped low or stopped high
    end else if (phase == "running_mid_trim") begin
      #50 rst_n = 1'b0;
      cmp = 1'b0;
      #50 run_to_trim();
      @(negedge clk) #10;
      cmp = 1'bx;
      bias_ok = 1'bx;
      pd = 1'bx;
      cal_req = 1'bx;
      hold_reset(phase, 1500.0);
    end else if (phase == "stopped_low_mid_trim") begin
      #50 rst_n = 1'b0;
      cmp = 1'b0;
      #50 run_to_trim();
      @(negedge clk) clk_run = 1'b0;
      #10 hold_reset(phase, 500.0);
    end else if (phase == "stopped_high_mid_trim") begin
      #50 rst_n = 1'b0;
      cmp = 1'b0;
      #50 run_to_trim();
      @(posedge clk) clk_run = 1'b0;
      #10 hold_reset(phase, 500.0);

    // pd high from power-up with the clock stopped; pd high over a trim under way, falling while
    // rst_n is low
    end else if (phase == "stopped_in_pd") begin
      #50 pd = 1'b1;
      hold_reset(phase, 500.0);
    end else if (phase == "running_pd_mid_trim") begin
      #50 rst_n = 1'b0;
      cmp = 1'b0;
      #50 run_to_trim();
      @(negedge clk) #10 pd = 1'b1;
      #300;
      fork
        hold_reset(phase, 1500.0);
        #700 pd = 1'b0;
      join
    end else $fatal(1, "tb_reset: unknown phase %s", phase);

    $display("RESET END unknowns=%0d", unknowns);
    $finish;
  end

endmodule
