// prechg_tb: model/prechg_model.sv (the precharge's level by code), for
// tests/test_model_params.py. Plusargs: +params=FILE (a parameter file), +p=P (the code),
// +pen=0 or 1 (pen from 100 ps on; low before), +ts=0 or 1 (the trim's step, with pen). Output: "VPRE v" (the level at 300 ps),
// then "END assertions = N".
`timescale 1ps/1fs
module prechg_tb;
  import eclap_model_pkg::*;

  logic tick = 0, pen = 0, ts = 0;
  logic [3:0] p;
  real v_pre;

  prechg_model u_pre (.tick(tick), .pen(pen), .ts(ts), .p(p), .v_pre(v_pre));

  always #(TICK_PS / 2.0) tick = ~tick;

  initial begin
    string pfile;
    int code, pen_v, ts_v;
    if (!$value$plusargs("params=%s", pfile)) pfile = "";
    if (!$value$plusargs("p=%d", code)) code = 7;
    if (!$value$plusargs("pen=%d", pen_v)) pen_v = 1;
    if (!$value$plusargs("ts=%d", ts_v)) ts_v = 0;
    p = 4'(code);
    if (load(pfile) != 0) begin
      $display("END assertions = %0d", n_assert);
      $finish;
    end
    #100.0 pen = (pen_v != 0);
    ts = (ts_v != 0);
    #200.0 $display("VPRE %.6f", v_pre);
    $display("END assertions = %0d", n_assert);
    $finish;
  end
endmodule
