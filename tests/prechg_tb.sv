// prechg_tb: model/prechg_model.sv (the precharge's level by code), for
// tests/test_model_params.py. Plusargs: +params=FILE (a parameter file), +p=P (the code),
// +pen=0 or 1 (pen from 100 ps on; low before), +tsu=0 or 1, +tsd=0 or 1 (the trim's steps, with pen). Output: "VPRE v" (the level at 300 ps),
// then "END assertions = N".
`timescale 1ps/1fs
module prechg_tb;
  import eclap_model_pkg::*;

  logic tick = 0, pen = 0, tsu = 0, tsd = 0;
  logic [3:0] p;
  real v_pre;

  prechg_model u_pre (.tick(tick), .pen(pen), .tsu(tsu), .tsd(tsd), .p(p), .v_pre(v_pre));

  always #(TICK_PS / 2.0) tick = ~tick;

  initial begin
    string pfile;
    int code, pen_v, tsu_v, tsd_v;
    if (!$value$plusargs("params=%s", pfile)) pfile = "";
    if (!$value$plusargs("p=%d", code)) code = 7;
    if (!$value$plusargs("pen=%d", pen_v)) pen_v = 1;
    if (!$value$plusargs("tsu=%d", tsu_v)) tsu_v = 0;
    if (!$value$plusargs("tsd=%d", tsd_v)) tsd_v = 0;
    p = 4'(code);
    if (load(pfile) != 0) begin
      $display("END assertions = %0d", n_assert);
      $finish;
    end
    #100.0 pen = (pen_v != 0);
    tsu = (tsu_v != 0);
    tsd = (tsd_v != 0);
    #200.0 $display("VPRE %.6f", v_pre);
    $display("END assertions = %0d", n_assert);
    $finish;
  end
endmodule
