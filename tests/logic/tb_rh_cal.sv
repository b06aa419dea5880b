// Self-checking testbench of rh_cal around the real-number model rh_tah, one case a run.

`timescale 1ns / 1ps

module tb_rh_cal;

  localparam real CLK_NS = 125.0;   // 8 MHz, the IP's only clock rate, so also its slowest
  localparam real VREF = 1.9;
  localparam real T_NOV = 4.0;
  localparam real READY_LIMIT_NS = 15000.0;
  localparam int  SYNC_CYCLES = 3;  // bias_ok to rh_cal's outputs: two flops and the falling edge
  localparam real PD_CLEAR_NS = 2.0;         // pd to trk, trk_r, cal and ready low
  localparam real WAKE_LIMIT_NS = 3000.0;    // pd's fall to ready on the kept code
  localparam real HELD_LIMIT = 2.0e-3;       // row function, 55 ns after the hold edge
  localparam real OFFSET_LIMIT = 1.5e-3;     // row offset_trimmed
  localparam real PD_NS = 2000.0;            // length of each power-down

  // SUPPLY, SOURCES AND ADC
  real  avdd = 0.0, vin = 0.0, vref = 0.0, cdac = 0.0;
  logic cdac_on = 1'b0;
  logic follow = 1'b1;              // vin sits at vref
  logic adc_on = 1'b0;
  logic clk = 1'b0, clk_run = 1'b1;
  logic rst_n;                      // unknown until the logic supply is up
  logic cmp_x = 1'b0;
  logic ok_x = 1'b0;
  logic ok_high = 1'b0;             // rh_cal's bias_ok held high, as a shifter stuck or racing
  logic pd = 1'b0, cal_req = 1'b0;
  real  dvdd = 1.2;
  logic logic_off = 1'b0;           // rh_cal unpowered: the model sees its outputs unknown

  // DEVICES
  wire        trk, trk_r, cal, ready, cmp_model, bias_ok;
  wire  [5:0] trim;
  wire        cmp = cmp_x ? 1'bx : cmp_model;
  wire        ok_in = ok_x ? 1'bx : (ok_high ? 1'b1 : bias_ok);
  wire        trk_m = logic_off ? 1'bx : trk;
  wire        trk_r_m = logic_off ? 1'bx : trk_r;
  wire        cal_m = logic_off ? 1'bx : cal;
  wire  [5:0] trim_m = logic_off ? 6'bx : trim;
  real        out;

  rh_cal dut (
      .clk(clk), .rst_n(rst_n), .cmp(cmp), .bias_ok(ok_in), .pd(pd), .cal_req(cal_req),
      .trk(trk), .trk_r(trk_r), .cal(cal), .trim(trim), .ready(ready)
  );

  rh_tah #(.PARAM_FILE("params.txt")) model (
      .avdd(avdd), .dvdd(dvdd), .vin(vin), .vref(vref), .cdac(cdac), .cdac_on(cdac_on),
      .trk(trk_m), .trk_r(trk_r_m), .cal(cal_m), .trim(trim_m), .pd(pd),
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
  real p_vos, p_lsb, p_vth, p_ped, p_a0, p_wake;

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
  localparam int CHECKS = 22;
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
      13: return "pd_clear";
      14: return "pd_code";
      15: return "off_model";
      16: return "wake_time";
      17: return "wake_code";
      18: return "full_trim";
      19: return "ready_blip";
      20: return "held_error";
      21: return "retrim";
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
  real  t_in_fall = -1.0e9;
  real  t_cal_rise = 0.0, cal_length = 0.0;
  real  t_trim_start = -1.0e9;      // start of the last whole trim
  int   ready_rises = 0;
  real  t_ready_rise = -1.0;
  int   cmp_x_sampled = 0;

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    ok_seen = 1'b0;
  end

  // trk waits for the bias_ok that rh_cal is given, and ready for the model's own.
  always @(bias_ok) if (bias_ok !== 1'b1) t_ok_fall = $realtime;
  always @(ok_in) if (ok_in !== 1'b1) t_in_fall = $realtime;
  always @(posedge clk) if (ok_in === 1'b1 && rst_n === 1'b1) ok_seen = 1'b1;

  always @(trk or trk_r or cal or trim or ready or clk)
    if (reset_seen && $realtime > 0.0) begin
      #0.01;
      if (unknown({trk, trk_r, cal, trim, ready}))
        fail("known", $sformatf("trk %b trk_r %b cal %b trim %b ready %b", trk, trk_r, cal, trim,
                                ready));
      if (trk === 1'b1 && trk_r === 1'b1) fail("trk_trk_r", "trk and trk_r both high");
    end

  // rst_n and pd are asynchronous, so either may drop cal at any time.
  always @(cal) begin
    if (clk !== 1'b0 && rst_n !== 1'b0 && pd !== 1'b1 && reset_seen)
      fail("cal_clk_low", $sformatf("cal went %b while clk is %b", cal, clk));
    if (cal === 1'b1) t_cal_rise = $realtime;
    else if (cal === 1'b0) begin
      cal_length = $realtime - t_cal_rise;
      if (cal_length >= (6 * dut.BIT_CYCLES - 1) * CLK_NS) t_trim_start = t_cal_rise;
    end
  end

  always @(posedge trk)
    if (reset_seen && (!ok_seen || (ok_in !== 1'b1 &&
                                     $realtime - t_in_fall > SYNC_CYCLES * CLK_NS)))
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

  // POWER-DOWN MONITORS
  // From PD_CLEAR_NS after pd rises, for as long as it stays high, trk, trk_r, cal and ready are
  // low, clocked or not. The code is kept from SYNC_CYCLES periods after pd rises (the sequencer's
  // way into S_OFF) until pd falls, unless rst_n fell in between.
  real        t_pd_rise = -1.0e9;
  logic [5:0] code_in_pd;
  logic       rst_in_pd = 1'b0;

  task automatic check_cleared();
    if ({trk, trk_r, cal, ready} !== 4'b0000)
      fail("pd_clear", $sformatf("%0.1f ns into pd: trk %b trk_r %b cal %b ready %b",
                                 $realtime - t_pd_rise, trk, trk_r, cal, ready));
  endtask

  always @(posedge pd) begin
    t_pd_rise = $realtime;
    rst_in_pd = 1'b0;
    #(PD_CLEAR_NS) if (pd === 1'b1) check_cleared();
    #(SYNC_CYCLES * CLK_NS - PD_CLEAR_NS) code_in_pd = trim;
  end

  always @(trk or trk_r or cal or ready)
    if (pd === 1'b1 && $realtime - t_pd_rise >= PD_CLEAR_NS) check_cleared();

  always @(negedge rst_n) if (pd === 1'b1) rst_in_pd = 1'b1;

  always @(negedge pd)
    if (!rst_in_pd && $realtime - t_pd_rise > SYNC_CYCLES * CLK_NS && trim !== code_in_pd)
      fail("pd_code", $sformatf("code %0d at pd's fall, %0d in pd", trim, code_in_pd));

  // The model in power-down (pd or dvdd absent): bias_ok and cmp low from PD_CLEAR_NS on, and out
  // left where it was while the ADC is idle.
  real  t_down = -1.0e9;
  real  out_down;
  logic out_kept = 1'b0;            // out_down taken in this power-down

  task automatic check_model_off();
    if (bias_ok !== 1'b0 || cmp_model !== 1'b0)
      fail("off_model", $sformatf("model in power-down: bias_ok %b cmp %b", bias_ok, cmp_model));
  endtask

  always @(posedge model.down) begin
    t_down = $realtime;
    #(PD_CLEAR_NS) if (model.down) begin
      check_model_off();
      out_down = out;
      out_kept = 1'b1;
    end
  end

  always @(bias_ok or cmp_model)
    if (model.down && $realtime - t_down >= PD_CLEAR_NS) check_model_off();

  always @(negedge model.down) begin
    if (out_kept && !adc_on && magnitude(out - out_down) > 1e-9)
      fail("off_model", $sformatf("out moved %0.4f mV in power-down", (out - out_down) * 1e3));
    out_kept = 1'b0;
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

  real error;                       // held output less vin at the last check_residual

  // The held output at vin = vref, 3 ns before the end of a hold phase, against the bound. The
  // closed loop's static error vin / (1 + a0) is not the trim's and is allowed beside it.
  task automatic check_residual();
    real bound, loop_error;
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

  // Trimmed, and holding vin = vref for the ADC, as tah after its power-up.
  task automatic trimmed_part(real vdd, real t_ramp, real t_start);
    power_up(vdd, t_ramp, t_start);
    wait_ready(t_start + t_ramp, READY_LIMIT_NS + 1000.0);
    cdac = vref;
    adc_on = 1'b1;
    repeat (8) @(posedge clk);
  endtask

  // pd from the middle of a track phase, with the ADC idle.
  task automatic pd_rise();
    @(posedge clk) #20;
    adc_on = 1'b0;
    pd = 1'b1;
  endtask

  task automatic power_down();
    pd_rise();
    #(PD_NS) pd = 1'b0;
  endtask

  // cal_req for two clock periods from the middle of a hold phase.
  real t_request;

  task automatic request();
    @(negedge clk) #20;
    t_request = $realtime;
    cal_req = 1'b1;
    #(2 * CLK_NS) cal_req = 1'b0;
  endtask

  // ready at most limit after t_event (pd's fall, dvdd's return or the request).
  task automatic ready_after(string event_name, real t_event, real limit, string check);
    fork
      wait (ready === 1'b1 && t_ready_rise >= t_event);
      #(t_event + limit + 1000.0 - $realtime);
    join_any
    disable fork;
    if (ready !== 1'b1 || t_ready_rise < t_event) begin
      fail(check, $sformatf("no ready %0.1f us after %s", (limit + 1000.0) / 1000.0, event_name));
      finish();
    end
    $display("t_after_us %s %0.4f", event_name, (t_ready_rise - t_event) / 1000.0);
    if (t_ready_rise - t_event > limit)
      fail(check, $sformatf("ready %0.3f us after %s", (t_ready_rise - t_event) / 1000.0,
                            event_name));
  endtask

  // After a power-down that ended at t_end: ready on the kept code within WAKE_LIMIT_NS and no trim
  // in between, or ready after a whole trim that started after t_end.
  task automatic check_wake(string event_name, real t_end, logic kept, logic [5:0] code_before);
    ready_after(event_name, t_end, kept ? WAKE_LIMIT_NS : READY_LIMIT_NS, "wake_time");
    if (kept) begin
      if (trim !== code_before)
        fail("wake_code", $sformatf("code %0d after the wake, %0d before", trim, code_before));
      if (t_cal_rise > t_end) fail("wake_code", "a trim ran on the kept code");
    end else if (t_trim_start < t_end)
      fail("full_trim", $sformatf("no whole trim after %s", event_name));
  endtask

  // A re-trim: ready within READY_LIMIT_NS of the request, after a whole trim started after it.
  task automatic check_retrim();
    if (t_ready_rise - t_request > READY_LIMIT_NS)
      fail("retrim", $sformatf("ready %0.3f us after the request",
                               (t_ready_rise - t_request) / 1000.0));
    if (t_trim_start < t_request) fail("full_trim", "no whole trim after the request");
  endtask

  task automatic check_offset();
    cdac = vref;
    adc_on = 1'b1;
    check_residual();
    if (magnitude(error) > OFFSET_LIMIT)
      fail("retrim", $sformatf("offset %0.4f mV after the re-trim", error * 1e3));
  endtask

  task automatic check_blip(int rises_before);
    if (ready_rises - rises_before != 1)
      fail("ready_blip", $sformatf("ready rose %0d times", ready_rises - rises_before));
  endtask

  // Conversions with 1 V steps both ways and the CDAC reset 1 V away: the held output 55 ns after
  // each hold edge against vin at that edge.
  task automatic check_held(int count);
    real held, worst = 0.0;
    adc_on = 1'b1;
    follow = 1'b0;
    for (int i = 0; i < count; i++) begin
      @(posedge clk) #1;
      vin  = i % 2 ? 1.4 : 2.4;
      cdac = i % 2 ? 2.4 : 1.4;
      @(negedge clk) held = vin;
      #55.0;
      if (magnitude(out - held) > worst) worst = magnitude(out - held);
    end
    $display("held_error_mv %0.4f", worst * 1e3);
    if (worst > HELD_LIMIT)
      fail("held_error", $sformatf("held output %0.4f mV from vin", worst * 1e3));
    follow = 1'b1;
    vin = vref;
    cdac = vref;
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
    real vdd, t_ramp, t_start, t_end, t_back;
    logic [5:0] code_before;
    int rises;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_rh_cal: no +case=");
    p_vos = parameter_value("vos");
    p_lsb = parameter_value("lsb");
    p_vth = parameter_value("vth_cmp");
    p_ped = parameter_value("ped");
    p_a0  = parameter_value("a0");
    p_wake = parameter_value("t_wake") * 1e9;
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
    // POWER-DOWN
    // pd from a trimmed part: the kept code within WAKE_LIMIT_NS of pd's fall.
    end else if (case_name == "pd_run") begin
      trimmed_part(vdd, t_ramp, t_start);
      code_before = trim;
      rises = ready_rises;
      power_down();
      check_wake("pd's fall", $realtime, 1'b1, code_before);
      check_held(4);
      check_running();
      check_blip(rises);

    // A trimmed part restarts on a bias_ok loss and goes down in WAIT, before bias_ok returns.
    end else if (case_name == "pd_wait_ok_lost") begin
      trimmed_part(vdd, t_ramp, t_start);
      rises = ready_rises;
      ramp(2.0, 200.0);
      wait (bias_ok !== 1'b1);
      repeat (SYNC_CYCLES) @(posedge clk);
      #1 check_restart("restart");
      pd_rise();
      ramp(vdd, 200.0);
      #(PD_NS - 200.0) pd = 1'b0;
      check_wake("pd's fall", $realtime, 1'b0, 6'd0);
      check_blip(rises);
      cdac = vref;
      adc_on = 1'b1;
      check_residual();
      check_held(4);
      check_running();

    // A trimmed part asked for a trim goes down in the WAIT that the request started.
    end else if (case_name == "pd_wait_cal_req") begin
      trimmed_part(vdd, t_ramp, t_start);
      rises = ready_rises;
      request();
      wait (ready === 1'b0);
      pd_rise();
      #(PD_NS) pd = 1'b0;
      check_wake("pd's fall", $realtime, 1'b0, 6'd0);
      check_retrim();
      check_blip(rises);
      check_offset();
      check_held(4);
      check_running();

    // pd in CLOSE, and in the third bit, of the first trim or of a re-trim of a trimmed part.
    end else if (case_name == "pd_close" || case_name == "pd_mid_trim" ||
                 case_name == "pd_close_retrim" || case_name == "pd_mid_retrim") begin
      if (case_name == "pd_close" || case_name == "pd_mid_trim") begin
        power_up(vdd, t_ramp, t_start);
        rises = 0;
      end else begin
        trimmed_part(vdd, t_ramp, t_start);
        rises = ready_rises;
        adc_on = 1'b0;
        request();
      end
      wait (cal === 1'b1);
      if (case_name == "pd_close" || case_name == "pd_close_retrim") begin
        wait (cal === 1'b0);
        #10 pd = 1'b1;
      end else begin
        bit_start(3);
        @(posedge clk) #10 pd = 1'b1;
      end
      #(PD_NS) pd = 1'b0;
      check_wake("pd's fall", $realtime, 1'b0, 6'd0);
      check_blip(rises);
      cdac = vref;
      adc_on = 1'b1;
      check_residual();
      check_held(4);
      check_running();

    // rst_n low for three periods in the middle of a power-down.
    end else if (case_name == "pd_rst") begin
      trimmed_part(vdd, t_ramp, t_start);
      rises = ready_rises;
      pd_rise();
      #(PD_NS / 4.0) rst_n = 1'b0;
      #1 check_restart("restart");
      #(3 * CLK_NS) rst_n = 1'b1;
      #(t_pd_rise + PD_NS - $realtime) pd = 1'b0;
      check_wake("pd's fall", $realtime, 1'b0, 6'd0);
      check_blip(rises);
      cdac = vref;
      adc_on = 1'b1;
      check_residual();
      check_held(4);
      check_running();

    // rh_cal's bias_ok held high through pd and most of the wake time, as a shifter that kept its
    // level, or high for 200 ns well before the bias is back.
    end else if (case_name == "pd_ok_stuck" || case_name == "pd_ok_pulse") begin
      trimmed_part(vdd, t_ramp, t_start);
      code_before = trim;
      rises = ready_rises;
      if (case_name == "pd_ok_stuck") ok_high = 1'b1;
      power_down();
      t_back = $realtime;
      if (case_name == "pd_ok_stuck") #(0.8 * p_wake) ok_high = 1'b0;
      else begin
        #(0.4 * p_wake) ok_high = 1'b1;
        #200.0 ok_high = 1'b0;
      end
      check_wake("pd's fall", t_back, 1'b1, code_before);
      check_held(4);
      check_running();
      check_blip(rises);

    // The clock stopped high, with trk high, before pd rises, and back 200 ns after pd falls.
    end else if (case_name == "pd_clk_stopped") begin
      trimmed_part(vdd, t_ramp, t_start);
      code_before = trim;
      rises = ready_rises;
      @(posedge clk) #10 clk_run = 1'b0;
      adc_on = 1'b0;
      #100 pd = 1'b1;
      #(PD_NS) pd = 1'b0;
      t_back = $realtime;
      #200 clk_run = 1'b1;
      check_wake("pd's fall", t_back, 1'b1, code_before);
      check_held(4);
      check_running();
      check_blip(rises);

    // dvdd lost with avdd up: rst_n low, rh_cal's outputs unknown at the model. On its return rst_n
    // is released 250 ns later and the part trims in full.
    end else if (case_name == "dvdd_absent") begin
      trimmed_part(vdd, t_ramp, t_start);
      rises = ready_rises;
      @(posedge clk) #20 adc_on = 1'b0;
      logic_off = 1'b1;
      rst_n = 1'b0;
      dvdd = 0.0;
      #(PD_NS);
      dvdd = 1.2;
      logic_off = 1'b0;
      t_back = $realtime;
      #250 rst_n = 1'b1;
      check_wake("dvdd's return", t_back, 1'b0, 6'd0);
      check_blip(rises);
      cdac = vref;
      adc_on = 1'b1;
      check_residual();
      check_held(4);
      check_running();

    // RE-TRIM
    // A request from RUN: ready falls, and a whole trim follows.
    end else if (case_name == "cal_req_run") begin
      trimmed_part(vdd, t_ramp, t_start);
      rises = ready_rises;
      request();
      #((SYNC_CYCLES + 1) * CLK_NS);
      if (ready !== 1'b0) fail("retrim", "ready still high after the request");
      ready_after("the request", t_request, READY_LIMIT_NS, "retrim");
      check_retrim();
      check_blip(rises);
      check_offset();
      check_held(4);
      check_running();

    // A request during pd is kept for the wake, which then trims in full.
    end else if (case_name == "cal_req_pd") begin
      trimmed_part(vdd, t_ramp, t_start);
      rises = ready_rises;
      pd_rise();
      #(PD_NS / 4.0) request();
      #(t_pd_rise + PD_NS - $realtime) pd = 1'b0;
      check_wake("pd's fall", $realtime, 1'b0, 6'd0);
      check_retrim();
      check_blip(rises);
      check_offset();
      check_held(4);
      check_running();

    // A request in the third bit of the first trim: a second trim follows it with no ready between.
    end else if (case_name == "cal_req_mid_trim") begin
      power_up(vdd, t_ramp, t_start);
      wait (cal === 1'b1);
      bit_start(3);
      request();
      ready_after("the request", t_request, READY_LIMIT_NS, "retrim");
      check_retrim();
      check_blip(0);
      check_offset();
      check_held(4);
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
