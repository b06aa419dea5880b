// Known-answer stimulus for model/rh_tah.sv: a step on vin, a code, or one trim decision.
`timescale 1ns / 1ps

`ifndef PARAM_FILE
`define PARAM_FILE "tests/cases/model_linear.txt"
`endif

module tb_model_cases;

  real avdd, dvdd, vin, vref, cdac, out;
  logic cdac_on, trk, trk_r, cal, cmp, bias_ok, pd;
  logic [5:0] trim;
  real vin0, vin1, stop;
  int code, file, trim_mode;
  string path;

  rh_tah #(.PARAM_FILE(`PARAM_FILE)) dut (
    .avdd(avdd), .dvdd(dvdd), .vin(vin), .vref(vref), .cdac(cdac), .cdac_on(cdac_on),
    .trk(trk), .trk_r(trk_r), .cal(cal), .trim(trim), .pd(pd),
    .out(out), .cmp(cmp), .bias_ok(bias_ok)
  );

  always #0.1 if (file) $fwrite(file, "%.4f %.9f %0d %0d\n", $realtime, out, cmp, bias_ok);

  initial begin
    if (!$value$plusargs("vin0=%f", vin0) || !$value$plusargs("vin1=%f", vin1) ||
        !$value$plusargs("code=%d", code) || !$value$plusargs("stop=%f", stop) ||
        !$value$plusargs("out=%s", path))
      $fatal(1, "needs +vin0= +vin1= +code= +stop= +out=");
    if (!$value$plusargs("trim_mode=%d", trim_mode)) trim_mode = 0;
    file = $fopen(path, "w");
    avdd = 3.3;
    dvdd = 1.2;
    pd = 0;
    vref = 1.9;
    vin = vin0;
    cdac = 1.9;
    cdac_on = 0;
    trk = 1;
    trk_r = 0;
    cal = 0;
    trim = code;

    // a step on vin at 100 ns, a hold edge (trim_mode 2), a trim decision against vref (1), or the
    // step 1 ns into a power-down from 100 to 300 ns by pd (3) or by dvdd absent (4)
    #100;
    if (trim_mode >= 3) begin
      if (trim_mode == 3) pd = 1;
      else dvdd = 0.0;
      #1 vin = vin1;
      #199 pd = 0;
      dvdd = 1.2;
    end else if (trim_mode == 2) begin
      trk = 0;
      #1 vin = vin1;
    end else if (trim_mode) begin
      trk = 0;
      cal = 1;
      #10 trk_r = 1;
      #20 trk_r = 0;
    end else
      vin = vin1;
    #(stop - $realtime);
    $fclose(file);
    $finish;
  end

endmodule
