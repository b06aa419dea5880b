// Settle step of benches/settle.sp on the model: held 2.4 V with the CDAC reset to 1.4 V, then the reverse.
`timescale 1ns / 1ps

`ifndef PARAM_FILE
`define PARAM_FILE "model/params/tt.txt"
`endif

module tb_settle;

  localparam real T_NOV = 4.05;       // ns, CDAC connection after the hold edge (the deck's switch)
  localparam real WINDOW = 245.0;     // ns written after each hold edge
  localparam real LEAD = 100.0;       // ns simulated before the first hold edge

  real avdd, vin, vref, cdac, out;
  logic cdac_on, trk, trk_r, cal, cmp, bias_ok;
  logic [5:0] trim;
  real th1, th2, vdd, origin;
  string path;
  int file;

  rh_tah #(.PARAM_FILE(`PARAM_FILE)) dut (
    .avdd(avdd), .vin(vin), .vref(vref), .cdac(cdac), .cdac_on(cdac_on),
    .trk(trk), .trk_r(trk_r), .cal(cal), .trim(trim),
    .out(out), .cmp(cmp), .bias_ok(bias_ok)
  );

  // WAVEFORM WINDOWS
  // Times below are the deck's, less origin, so that the model starts settled LEAD before the first edge.
  always #0.01 if (($realtime >= th1 - 1 && $realtime <= th1 + WINDOW) || ($realtime >= th2 - 1 && $realtime <= th2 + WINDOW))
    $fwrite(file, "%.5f %.9f\n", $realtime + origin, out);

  initial begin
    if (!$value$plusargs("th1=%f", th1) || !$value$plusargs("th2=%f", th2) ||
        !$value$plusargs("vdd=%f", vdd) || !$value$plusargs("out=%s", path))
      $fatal(1, "tb_settle needs +th1= +th2= (ns) +vdd= and +out=");
    file = $fopen(path, "w");
    origin = th1 - LEAD;
    th1 = th1 - origin;
    th2 = th2 - origin;
    if (file == 0) $fatal(1, "%s: cannot write", path);

    avdd = vdd;
    vref = 1.9;
    vin = 2.4;
    cdac = 1.4;
    cdac_on = 0;
    trk = 1;
    trk_r = 0;
    cal = 0;
    trim = 6'd32;

    // held 2.4 V, CDAC reset to 1.4 V
    #(th1);
    trk = 0;
    #(T_NOV) cdac_on = 1;

    // track 1.4 V, CDAC reset to 2.4 V
    #(2312.15 - origin - $realtime) cdac_on = 0;
    #(2312.6 - origin - $realtime) trk = 1;
    #(2313.0 - origin - $realtime) begin
      vin = 1.4;
      cdac = 2.4;
    end

    // held 1.4 V
    #(th2 - $realtime) trk = 0;
    #(T_NOV) cdac_on = 1;

    #(WINDOW + 1);
    $fclose(file);
    $finish;
  end

endmodule
