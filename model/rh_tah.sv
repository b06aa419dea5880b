// Real-number model of Robin-Hold's analog IP, stepped in time (not for synthesis).
`timescale 1ns / 1ps

module rh_tah #(parameter string PARAM_FILE = "model/params/tt.txt") (
  input  real        avdd,
  input  real        dvdd = 1.2,         // absent (below DVDD_PRESENT) means power-down
  input  real        vin,
  input  real        vref,
  input  real        cdac,
  input  logic       cdac_on,
  input  logic       trk, trk_r, cal,
  input  logic [5:0] trim,
  input  logic       pd = 1'b0,
  output real        out,
  output logic       cmp,
  output logic       bias_ok
);

  localparam real DT = 10e-12;             // s, integration step
  localparam real DT_IDLE = 500e-12;       // s, step while bias_ok is low
  localparam real RSRC = 1000.0;           // Ohm, vin's source and the replica's matched path
  localparam real VREF_PRESENT = 1.3;      // V, vref level that rh_bias takes as present
  localparam real DVDD_PRESENT = 0.54;     // V, half the lowest dvdd
  localparam real PI = 3.141592653589793;

  // PARAMETERS
  real vos, lsb, a0, gb, p2, z1, sr_up, sr_dn, t_bit, vth_cmp, ped, ok_rise, ok_hyst, cload, chold;
  real sr_int, cout, ron, t_wake;

  localparam int COUNT = 19;
  localparam string NAMES = "vos lsb a0 gb p2 z1 sr_up sr_dn sr_int t_bit vth_cmp ped ok_rise ok_hyst cload chold cout ron t_wake";

  // Position of a name in NAMES, -1 when it is not there
  function automatic int name_index(input string name);
    if (name == "vos")     return 0;
    if (name == "lsb")     return 1;
    if (name == "a0")      return 2;
    if (name == "gb")      return 3;
    if (name == "p2")      return 4;
    if (name == "z1")      return 5;
    if (name == "sr_up")   return 6;
    if (name == "sr_dn")   return 7;
    if (name == "sr_int")  return 8;
    if (name == "t_bit")   return 9;
    if (name == "vth_cmp") return 10;
    if (name == "ped")     return 11;
    if (name == "ok_rise") return 12;
    if (name == "ok_hyst") return 13;
    if (name == "cload")   return 14;
    if (name == "chold")   return 15;
    if (name == "cout")    return 16;
    if (name == "ron")     return 17;
    if (name == "t_wake")  return 18;
    return -1;
  endfunction

  task automatic read_params();
    int file, count, hash, index;
    logic [COUNT-1:0] seen;
    real values[COUNT];
    string line, name, rest;
    real value;

    file = $fopen(PARAM_FILE, "r");
    if (file == 0) $fatal(1, "%s: cannot open the parameter file", PARAM_FILE);
    seen = '0;
    while ($fgets(line, file)) begin
      hash = -1;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#" && hash < 0) hash = i;
      if (hash == 0) line = "";
      else if (hash > 0) line = line.substr(0, hash - 1);
      name = "";
      rest = "";
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count <= 0 || name == "") continue;
      if (count != 2 || value != value)
        $fatal(1, "%s: line '%s' is not 'name value'", PARAM_FILE, line);
      index = name_index(name);
      if (index < 0) $fatal(1, "%s: unknown parameter '%s'", PARAM_FILE, name);
      if (seen[index]) $fatal(1, "%s: '%s' given twice", PARAM_FILE, name);
      seen[index] = 1'b1;
      values[index] = value;
    end
    $fclose(file);
    if (seen != '1) $fatal(1, "%s: a parameter is missing (needs %s)", PARAM_FILE, NAMES);

    vos = values[0];
    lsb = values[1];
    a0 = values[2];
    gb = values[3];
    p2 = values[4];
    z1 = values[5];
    sr_up = values[6];
    sr_dn = values[7];
    sr_int = values[8];
    t_bit = values[9];
    vth_cmp = values[10];
    ped = values[11];
    ok_rise = values[12];
    ok_hyst = values[13];
    cload = values[14];
    chold = values[15];
    cout = values[16];
    ron = values[17];
    t_wake = values[18];
    if (a0 <= 1 || gb <= 0 || p2 <= 0 || z1 == 0 || sr_up <= 0 || sr_dn <= 0 || sr_int <= 0 ||
        chold <= 0 || cload <= 0 || cout <= 0 || ron < 0 || t_bit < 0 || ok_rise <= 0 ||
        t_wake < 0 || t_wake > 1e-3)
      $fatal(1, "%s: a value is out of its range", PARAM_FILE);
  endtask

  // STATE
  real hold;        // hold node, V
  real integ;       // first stage (Miller integrator), V at the output's scale
  real vos_trim;    // input-referred offset at the present code
  logic decision;
  real t_read;      // ns, when the pending decision reaches cmp
  real w_p1, w_gb, w_p2, w_z1;
  real t_up;        // ns, last step spent in power-down

  function automatic real clamp(input real x, input real low, input real high);
    return x < low ? low : (x > high ? high : x);
  endfunction

  // Loop equations: e = v(+) + offset - out, d integ/dt = wgb e - wp1 integ (slew-limited by the
  // first stage's current), d out/dt = wp2 (integ - out) + (wp2/wz1) d integ/dt (the second stage's).
  function automatic real d_integ(input real vplus, input real x1, input real x2);
    return clamp(w_gb * (vplus - x2) - w_p1 * x1, -sr_int, sr_int);
  endfunction

  function automatic real d_out(input real x1, input real x2, input real dx1);
    return clamp(w_p2 * (x1 - x2) + w_p2 / w_z1 * dx1, -sr_dn, sr_up);
  endfunction

  initial begin
    read_params();
    w_gb = 2 * PI * gb;
    w_p1 = w_gb / a0;
    w_p2 = 2 * PI * p2;
    w_z1 = 2 * PI * z1;
    #0;
    vos_trim = $isunknown(trim) ? vos : vos + lsb * ($itor(trim) - 32.0);
    hold = vin;
    out = vin + vos;
    integ = out;
    cmp = 1'b0;
    decision = 1'b0;
    t_read = -1;
    t_up = -1.0e30;
    bias_ok = 1'b0;
  end

  // POWER-DOWN
  // pd (unknown counts as set) or dvdd absent turns every analog current off: bias_ok and cmp are
  // 0, the gates and the OTA are off and out floats, so it keeps its charge. bias_ok returns t_wake
  // after the power-down ends.
  logic down;
  assign down = pd !== 1'b0 || dvdd < DVDD_PRESENT;

  // TRIM CODE TO OFFSET
  always @(trim) if (!$isunknown(trim)) vos_trim = vos + lsb * ($itor(trim) - 32.0);

  // PEDESTAL AT EACH GATE'S OPENING, TRIM COMPARATOR
  // The replica's pedestal lands before the decision, in one block, so their order is fixed. While
  // trimming, the half-LSB unit on ml moves the balance down by half a step, which centres the search.
  always @(negedge trk) if (!trk_r) hold = hold + ped;
  always @(negedge trk_r) begin
    if (!trk) hold = hold + ped;
    if (cal === 1'b1) begin
      decision = (hold + vos_trim - lsb / 2 - vref + vth_cmp) > 0;
      t_read = $realtime + t_bit * 1e9;
    end
  end
  always @(posedge trk_r) t_read = -1;
  always @(cal) if (cal !== 1'b1) begin
    cmp = 1'b0;
    t_read = -1;
  end

  // CDAC CHARGE SHARING
  always @(posedge cdac_on) out = (cout * out + cload * cdac) / (cout + cload);

  // TIME STEP
  // While bias_ok is low nothing downstream decides on the output, so the step widens to 0.5 ns
  // (the ramp cases spend 90 us there). It narrows again on the step where bias_ok rises.
  real step = DT;

  always begin
    real tau, vplus, k1_integ, k1_out, k2_integ, k2_out, x1, x2, target, rate;

    #(step * 1e9);

    if (down) begin
      t_up = $realtime;
      cmp = 1'b0;
      t_read = -1;
    end else begin
      if (trk === 1'b1 || trk_r === 1'b1) begin
        tau = (RSRC + ron) * chold / ((trk === 1'b1) + (trk_r === 1'b1));
        target = (trk === 1'b1 && trk_r === 1'b1) ? (vin + vref) / 2 : (trk === 1'b1 ? vin : vref);
        hold = target + (hold - target) * $exp(-step / tau);
      end

      if (cal === 1'b1) begin
        target = trk_r === 1'b1 ? vref : (decision ? avdd : 0.0);
        rate = clamp((target - out) * w_gb, -sr_dn, sr_up);
        out = out + rate * step;
        integ = out;
        if (t_read >= 0 && $realtime >= t_read) begin
          cmp = decision;
          t_read = -1;
        end
      end else begin
        vplus = hold + vos_trim;
        k1_integ = d_integ(vplus, integ, out);
        k1_out = d_out(integ, out, k1_integ);
        x1 = integ + step * k1_integ;
        x2 = out + step * k1_out;
        k2_integ = d_integ(vplus, x1, x2);
        k2_out = d_out(x1, x2, k2_integ);
        integ = integ + step / 2 * (k1_integ + k2_integ);
        out = out + step / 2 * (k1_out + k2_out);
      end

      out = clamp(out, 0.0, avdd > 0 ? avdd : 0.0);
    end

    if (down || vref < VREF_PRESENT) bias_ok = 1'b0;
    else if (!bias_ok && ok_rise * avdd > vref && $realtime - t_up >= t_wake * 1e9) bias_ok = 1'b1;
    else if (bias_ok && avdd < vref / ok_rise - ok_hyst) bias_ok = 1'b0;
    step = bias_ok ? DT : DT_IDLE;
  end

endmodule
