// Self-checking testbench of rh_cal around the real-number model rh_tah, one case a run.

`timescale 1ns / 1ps

module tb_rh_cal;

  localparam real CLK_NS = 125.0;   // 8 MHz, the IP's only clock rate, so also its slowest
  localparam real VREF = 1.9;
  localparam real T_NOV = 4.0;
  localparam real READY_LIMIT_NS = 15000.0;
  localparam int  SYNC_CYCLES = 3;  // bias_ok to rh_cal's outputs: two flops and the falling edge

  // SUPPLY, SOURCES AND ADC
  real  avdd = 0.0, vin = 0.0, vref = 0.0, cdac = 0.0;
  logic cdac_on = 1'b0;
  logic follow = 1'b1;              // vin sits at vref
  logic adc_on = 1'b0;
  logic clk = 1'b0, clk_run = 1'b1;
  logic rst_n;                      // unknown until the logic supply is up
  logic cmp_x = 1'b0;
  logic ok_x = 1'b0;

  // DEVICES
  wire        trk, trk_r, cal, ready, cmp_model, bias_ok;
  wire  [5:0] trim;
  wire        cmp = cmp_x ? 1'bx : cmp_model;
  wire        ok_in = ok_x ? 1'bx : bias_ok;
  real        out;

  rh_cal dut (
      .clk(clk), .rst_n(rst_n), .cmp(cmp), .bias_ok(ok_in),
      .trk(trk), .trk_r(trk_r), .cal(cal), .trim(trim), .ready(ready)
  );

  rh_tah #(.PARAM_FILE("params.txt")) model (
      .avdd(avdd), .vin(vin), .vref(vref), .cdac(cdac), .cdac_on(cdac_on),
      .trk(trk), .trk_r(trk_r), .cal(cal), .trim(trim),
      .out(out), .cmp(cmp_model), .bias_ok(bias_ok)
  );

  always #(CLK_NS / 2.0) if (clk_run) clk = !clk;

  // The reference is a regulated one: it follows avdd up to 1.9 V and is flat from there.
  always @(avdd) begin
    vref = avdd < VREF ? avdd : VREF;
    if (follow) vin = vref;
  end

  // The ADC connects its CDAC t_nov after the hold edge, until 0.5 ns before the next track phase.
  always @(negedge clk)
    if (adc_on) begin
      #(T_NOV) cdac_on = 1'b1;
      #(CLK_NS / 2.0 - T_NOV - 0.5) cdac_on = 1'b0;
    end

  // PARAMETERS
  real p_vos, p_lsb, p_vth, p_ped, p_a0;

  function automatic real parameter_value(string name);
    int fd, n;
    string line, key;
    real value;
    fd = $fopen("params.txt", "r");
    if (fd == 0) $fatal(1, "tb_rh_cal: params.txt missing");
    while ($fgets(line, fd) > 0) begin
      n = $sscanf(line, "%s %f", key, value);
      if (n == 2 && key == name) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    $fatal(1, "tb_rh_cal: no %s in params.txt", name);
    return 0.0;
  endfunction

  // FAILURE RECORD
  localparam int CHECKS = 13;
  string case_name;
  int    fail_count[CHECKS];
  string fail_first[CHECKS];

  function automatic string check_name(int i);
    case (i)
      0 : return "known";
      1 : return "trk_trk_r";
      2 : return "cal_clk_low";
      3 : return "trk_until_ok";
      4 : return "ready_without_ok";
      5 : return "ready_after_trim";
      6 : return "ready_time";
      7 : return "code";
      8 : return "residual";
      9 : return "running";
      10: return "restart";
      11: return "time_limit";
      12: return "cmp_x";
      default: return "";
    endcase
  endfunction

  initial for (int i = 0; i < CHECKS; i++) fail_count[i] = 0;

  task automatic fail(string check, string message);
    int i = 0;
    while (i < CHECKS && check_name(i) != check) i++;
    if (i == CHECKS) $fatal(1, "tb_rh_cal: no check %s", check);
    if (fail_count[i] == 0) fail_first[i] = $sformatf("%s at %0.1f ns", message, $realtime);
    fail_count[i] += 1;
  endtask

  // Every failed check is one FAIL line, and the count on the END line is their number.
  task automatic finish();
    int failed = 0;
    for (int i = 0; i < CHECKS; i++)
      if (fail_count[i] > 0) begin
        $display("FAIL %s (%0d times): %s", check_name(i), fail_count[i], fail_first[i]);
        failed += 1;
      end
    $display("CASE %s END failures=%0d", case_name, failed);
    $finish;
  endtask

  // MONITORS
  // Icarus 13's $isunknown misreads a concatenation, so the reduction is used.
  function automatic logic unknown(logic [9:0] value);
    return (^value) === 1'bx;
  endfunction

  logic reset_seen = 1'b0;
  logic ok_seen = 1'b0;
  real  t_ok_fall = -1.0e9;
  real  t_cal_rise = 0.0, cal_length = 0.0;
  int   ready_rises = 0;
  real  t_ready_rise = -1.0;
  int   cmp_x_sampled = 0;

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    ok_seen = 1'b0;
  end

  always @(bias_ok) if (bias_ok !== 1'b1) t_ok_fall = $realtime;
  always @(posedge clk) if (bias_ok === 1'b1 && rst_n === 1'b1) ok_seen = 1'b1;

  always @(trk or trk_r or cal or trim or ready or clk)
    if (reset_seen && $realtime > 0.0) begin
      #0.01;
      if (unknown({trk, trk_r, cal, trim, ready}))
        fail("known", $sformatf("trk %b trk_r %b cal %b trim %b ready %b", trk, trk_r, cal, trim,
                                ready));
      if (trk === 1'b1 && trk_r === 1'b1) fail("trk_trk_r", "trk and trk_r both high");
    end

  // rst_n is asynchronous, so a reset may drop cal at any time.
  always @(cal) begin
    if (clk !== 1'b0 && rst_n !== 1'b0 && reset_seen)
      fail("cal_clk_low", $sformatf("cal went %b while clk is %b", cal, clk));
    if (cal === 1'b1) t_cal_rise = $realtime;
    else if (cal === 1'b0) cal_length = $realtime - t_cal_rise;
  end

  always @(posedge trk)
    if (reset_seen && (!ok_seen || (bias_ok !== 1'b1 &&
                                     $realtime - t_ok_fall > SYNC_CYCLES * CLK_NS)))
      fail("trk_until_ok", "trk rose with bias_ok low");

  always @(posedge clk) if (cmp === 1'bx && cal === 1'b1) cmp_x_sampled += 1;

  always @(posedge clk)
    if (ready === 1'b1 && bias_ok !== 1'b1 && $realtime - t_ok_fall > SYNC_CYCLES * CLK_NS)
      fail("ready_without_ok", "ready high with bias_ok low");

  // ready follows a whole trim of six bits and the loop closed again.
  always @(posedge ready) begin
    ready_rises += 1;
    t_ready_rise = $realtime;
    if (cal !== 1'b0) fail("ready_after_trim", "ready rose with cal high");
    if (cal_length < (6 * dut.BIT_CYCLES - 1) * CLK_NS)
      fail("ready_after_trim", $sformatf("ready after a trim of %0.1f ns", cal_length));
  end

  // STEPS
  task automatic ramp(real v_end, real t_ramp);
    real v_start = avdd;
    int  steps = int'(t_ramp / 5.0);
    if (steps < 1) steps = 1;
    for (int i = 1; i <= steps; i++) begin
      #(t_ramp / steps);
      avdd = v_start + (v_end - v_start) * i / steps;
    end
  endtask

  // dvdd, the clock and rst_n first, then avdd from t_start (the order of tah).
  task automatic power_up(real vdd, real t_ramp, real t_start);
    #20 rst_n = 1'b0;
    #230 rst_n = 1'b1;
    #(t_start - 250.0);
    ramp(vdd, t_ramp);
  endtask

  task automatic wait_ready(real t_ramp_end, real limit_ns);
    fork
      wait (ready === 1'b1);
      #(t_ramp_end + limit_ns - $realtime);
    join_any
    disable fork;
    if (ready !== 1'b1) begin
      fail("ready_time", $sformatf("no ready %0.1f us after the ramp's end", limit_ns / 1000.0));
      finish();
    end
    $display("t_ready_us %0.4f", (t_ready_rise - t_ramp_end) / 1000.0);
    if (t_ready_rise - t_ramp_end > READY_LIMIT_NS)
      fail("ready_time", $sformatf("ready %0.3f us after the ramp's end",
                                   (t_ready_rise - t_ramp_end) / 1000.0));
  endtask

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // The code against the model's own offset: within half an LSB of null, or the nearest end when
  // the offset is beyond the span, plus the trim-mode threshold's difference.
  function automatic real offset_at(int code);
    return p_vos + p_ped + p_lsb * (code - 32);
  endfunction

  function automatic real residual_bound();
    real best = 1.0e9;
    real half = magnitude(p_lsb) / 2.0;
    for (int c = 0; c < 64; c++) if (magnitude(offset_at(c)) < best) best = magnitude(offset_at(c));
    return (best > half ? best : half) + magnitude(p_vth);
  endfunction

  // The held output at vin = vref, 3 ns before the end of a hold phase, against the bound. The
  // closed loop's static error vin / (1 + a0) is not the trim's and is allowed beside it.
  task automatic check_residual();
    real bound, error, loop_error;
    repeat (4) @(negedge clk);
    #(CLK_NS / 2.0 - 3.0);
    bound = residual_bound();
    loop_error = magnitude(vin) / (1.0 + p_a0);
    error = out - vin;
    $display("code %0d offset_at_code_mv %0.4f residual_mv %0.4f bound_mv %0.4f loop_error_mv %0.4f",
             trim, offset_at(trim) * 1e3, error * 1e3, bound * 1e3, loop_error * 1e3);
    if (unknown({4'b0, trim})) fail("code", "trim unknown");
    else if (magnitude(offset_at(trim)) > bound + 1e-9)
      fail("code", $sformatf("code %0d leaves %0.4f mV, bound %0.4f mV", trim,
                             offset_at(trim) * 1e3, bound * 1e3));
    if (magnitude(error) > bound + loop_error)
      fail("residual", $sformatf("held output %0.4f mV from vin, bound %0.4f + %0.4f mV",
                                 error * 1e3, bound * 1e3, loop_error * 1e3));
  endtask

  // After ready: the loop closed, the main gate following clk, the code steady.
  task automatic check_running();
    logic [5:0] code = trim;
    repeat (3) begin
      @(posedge clk) #1;
      if (trk !== 1'b1 || trk_r !== 1'b0 || cal !== 1'b0 || ready !== 1'b1 || trim !== code)
        fail("running", $sformatf("track phase: trk %b trk_r %b cal %b ready %b trim %0d", trk,
                                  trk_r, cal, ready, trim));
      @(negedge clk) #1;
      if (trk !== 1'b0) fail("running", "trk high in a hold phase");
    end
  endtask

  // Outputs back at their restart values: mid-code, not ready, no trim mode, main gate off.
  task automatic check_restart(string check);
    if (trim !== 6'd32 || ready !== 1'b0 || cal !== 1'b0 || trk !== 1'b0 || trk_r !== 1'b0)
      fail(check, $sformatf("trim %0d ready %b cal %b trk %b trk_r %b", trim, ready, cal, trk,
                            trk_r));
  endtask

  // Four conversions with 1 V steps both ways and the CDAC reset 1 V away.
  task automatic convert(int count);
    adc_on = 1'b1;
    follow = 1'b0;
    for (int i = 0; i < count; i++) begin
      @(posedge clk) #1;
      vin  = i % 2 ? 1.4 : 2.4;
      cdac = i % 2 ? 2.4 : 1.4;
    end
  endtask

  task automatic bit_start(int n);
    repeat (n) @(negedge trk_r);
  endtask

  // CASES
  initial begin
    real vdd, t_ramp, t_start, t_end;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_rh_cal: no +case=");
    p_vos = parameter_value("vos");
    p_lsb = parameter_value("lsb");
    p_vth = parameter_value("vth_cmp");
    p_ped = parameter_value("ped");
    p_a0  = parameter_value("a0");
    vdd = 3.3;
    t_ramp = 1000.0;
    t_start = 625.0;
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("tramp_ns=%f", t_ramp));
    void'($value$plusargs("tstart_ns=%f", t_start));
    t_end = t_start + t_ramp;
    $display("case %s vdd %0.2f tramp_ns %0.1f vos_mv %0.4f lsb_mv %0.4f vth_cmp_mv %0.4f",
           case_name, vdd, t_ramp, p_vos * 1e3, p_lsb * 1e3, p_vth * 1e3);

    // Cases ending after a settled trim run in the same order as tah, cdac at the reference.
    if (case_name == "trim") begin
      power_up(vdd, t_ramp, t_start);
      wait_ready(t_end, READY_LIMIT_NS + 1000.0);
      cdac = vref;
      adc_on = 1'b1;
      if ($realtime < t_end) #(t_end - $realtime + 2000.0);
      if (ready_rises != 1) fail("restart", $sformatf("ready rose %0d times", ready_rises));
      check_residual();
      check_running();

    // An unknown decision keeps the trial bit: every output stays known.
    end else if (case_name == "cmp_unknown") begin
      fork
        power_up(vdd, t_ramp, t_start);
        begin
          wait (cal === 1'b1);
          bit_start(3);
          @(posedge clk);
          @(negedge clk) cmp_x = 1'b1;
          @(negedge clk) cmp_x = 1'b0;
        end
      join
      wait_ready(t_end, READY_LIMIT_NS + 1000.0);
      repeat (4) @(negedge clk);
      $display("code %0d", trim);
    if (cmp_x_sampled == 0) fail("cmp_x", "no clock edge saw cmp unknown");
      check_running();

    // bias_ok unknown for one clock period once it has risen, as a mid-level at the bridge.
    end else if (case_name == "ok_unknown") begin
      fork
        power_up(vdd, t_ramp, t_start);
        begin
          wait (bias_ok === 1'b1);
          @(posedge clk);
          @(negedge clk) ok_x = 1'b1;
          @(negedge clk) ok_x = 1'b0;
        end
      join
      wait_ready(t_end, READY_LIMIT_NS + 1000.0);
      repeat (4) @(negedge clk);
      $display("code %0d", trim);
      check_running();

    // rst_n low for three cycles from a track phase in the third bit.
    end else if (case_name == "rst_mid_trim") begin
      power_up(vdd, t_ramp, t_start);
      wait (cal === 1'b1);
      bit_start(3);
      @(posedge clk) #10;
      rst_n = 1'b0;
      #1 check_restart("restart");
      repeat (3) @(posedge clk);
      #1 check_restart("restart");
      @(negedge clk) rst_n = 1'b1;
      wait_ready(t_end, READY_LIMIT_NS + 1000.0);
      if (ready_rises != 1) fail("restart", $sformatf("ready rose %0d times", ready_rises));
      check_residual();
      check_running();

    // avdd dips to 2.0 V (bias_ok falls, vref stays) mid-trim or mid-conversion, then returns.
    end else if (case_name == "ok_lost_trim" || case_name == "ok_lost_conversion") begin
      power_up(vdd, t_ramp, t_start);
      if (case_name == "ok_lost_trim") begin
        wait (cal === 1'b1);
        bit_start(3);
      end else begin
        wait_ready(t_end, READY_LIMIT_NS + 1000.0);
        cdac = vref;
        convert(4);
      end
      ramp(2.0, 200.0);
      wait (bias_ok !== 1'b1);
      repeat (SYNC_CYCLES) @(posedge clk);
      #1 check_restart("restart");
      adc_on = 1'b0;
      follow = 1'b1;
      vin = vref;
      #1000.0;
      check_restart("restart");
      ramp(vdd, 200.0);
      t_end = $realtime;
      wait_ready(t_end, READY_LIMIT_NS + 1000.0);
      if (ready_rises != (case_name == "ok_lost_trim" ? 1 : 2))
        fail("restart", $sformatf("ready rose %0d times", ready_rises));
      cdac = vref;
      adc_on = 1'b1;
      check_residual();
      check_running();
    end else $fatal(1, "tb_rh_cal: unknown case %s", case_name);
    finish();
  end

  // A case that outlives any power-up, trim and check is stopped and failed.
  initial begin
    #(400000.0);
    fail("time_limit", "the case did not end");
    finish();
  end

endmodule
