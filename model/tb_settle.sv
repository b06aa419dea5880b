// Settle steps of the model bench's copy of benches/settle.sp on the model, conversion by conversion.
`timescale 1ns / 1ps

`ifndef PARAM_FILE
`define PARAM_FILE "model/params/tt.txt"
`endif

module tb_settle;

  localparam real T_NOV = 4.05;       // ns, CDAC connection after the hold edge (the deck's switch)
  localparam real WINDOW = 245.0;     // ns written after each hold edge
  localparam real LEAD = 100.0;       // ns simulated before the first hold edge
  localparam real PERIOD = 312.5;     // ns, the deck's track phase and hold phase
  localparam real SECOND = 2312.15;   // ns, the deck's CDAC release before the second track phase
  localparam int MAX = 4;

  // Held level and CDAC reset level of each conversion, as in the deck
  function automatic real level(input int k);
    return k == 0 ? 2.4 : (k == 1 ? 1.4 : (k == 2 ? 2.3 : 1.5));
  endfunction

  function automatic real reset_level(input int k);
    return k == 0 ? 1.4 : (k == 1 ? 2.4 : (k == 2 ? 1.6 : 2.2));
  endfunction

  real avdd, vin, vref, cdac, out;
  logic cdac_on, trk, trk_r, cal, cmp, bias_ok;
  logic [5:0] trim;
  real th[MAX];
  real vdd, origin, hold_edge;
  int count;
  string path, name;
  int file;
  logic writing;

  rh_tah #(.PARAM_FILE(`PARAM_FILE)) dut (
    .avdd(avdd), .vin(vin), .vref(vref), .cdac(cdac), .cdac_on(cdac_on),
    .trk(trk), .trk_r(trk_r), .cal(cal), .trim(trim),
    .out(out), .cmp(cmp), .bias_ok(bias_ok)
  );

  // WAVEFORM WINDOWS
  // Times below are the deck's, less origin, so that the model starts settled LEAD before the first edge.
  always #0.01 begin
    writing = 1'b0;
    for (int k = 0; k < count; k++)
      if ($realtime >= th[k] - 1 && $realtime <= th[k] + WINDOW) writing = 1'b1;
    if (writing) $fwrite(file, "%.5f %.9f\n", $realtime + origin, out);
  end

  initial begin
    count = 0;
    if (!$value$plusargs("count=%d", count) || count < 1 || count > MAX ||
        !$value$plusargs("vdd=%f", vdd) || !$value$plusargs("out=%s", path))
      $fatal(1, "tb_settle needs +count= (1..%0d) +th1= .. (ns) +vdd= and +out=", MAX);
    for (int k = 0; k < count; k++) begin
      name = $sformatf("th%0d=%%f", k + 1);
      if (!$value$plusargs(name, hold_edge)) $fatal(1, "tb_settle: no +th%0d=", k + 1);
      th[k] = hold_edge;
    end
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "%s: cannot write", path);
    origin = th[0] - LEAD;
    for (int k = 0; k < count; k++) th[k] = th[k] - origin;

    avdd = vdd;
    vref = 1.9;
    vin = level(0);
    cdac = reset_level(0);
    cdac_on = 0;
    trk = 1;
    trk_r = 0;
    cal = 0;
    trim = 6'd32;

    // FIRST CONVERSION
    #(th[0]);
    trk = 0;
    #(T_NOV) cdac_on = 1;

    // LATER CONVERSIONS
    // Each track phase starts with the CDAC released, the gate closed and the levels changed, at
    // the deck's own times.
    for (int k = 1; k < count; k++) begin
      #(SECOND + (k - 1) * PERIOD - origin - $realtime) cdac_on = 0;
      #(SECOND + 0.45 + (k - 1) * PERIOD - origin - $realtime) trk = 1;
      #(SECOND + 0.85 + (k - 1) * PERIOD - origin - $realtime) begin
        vin = level(k);
        cdac = reset_level(k);
      end
      #(th[k] - $realtime) trk = 0;
      #(T_NOV) cdac_on = 1;
    end

    #(WINDOW + 1);
    $fclose(file);
    $finish;
  end

endmodule
