// div_tb: model/div_model.sv (the aid path's divider) on a ring of fixed frequency, for
// tests/test_div_model.py. The ring's phase is 0 at t = 0 and rises f_ghz a ns, published
// in pieces of 50 ps as ring_model publishes it, so its rising edges come at k / f_ghz ns.
// Plusargs: +params=FILE (a parameter file: div_delay_s), +n=N (the ratio m), +f_ghz=F,
// +den_ps=T (den rises), +den_off_ps=T and +den_on_ps=T (optional: den falls, then rises
// again), +stop_ps=T (the run's end). Output: "DIV t_ps" at each rise of div, "FALL t_ps"
// at each fall, then "END assertions = N".
`timescale 1ps/1fs
module div_tb;
  import eclap_model_pkg::*;

  logic den = 0;
  logic [4:0] m;
  real t0 = 0.0, t1 = TICK_PS, ph0 = 0.0, fr = 0.0;
  int seq = 0;
  logic div;

  div_model u_div (.den(den), .m(m), .t0(t0), .t1(t1), .ph0(ph0), .fr(fr), .seq(seq), .div(div));

  always @(posedge div) $display("DIV %.4f", $realtime);
  always @(negedge div) $display("FALL %.4f", $realtime);

  real f_ghz, t_den, t_off, t_on, t_stop;
  int n;

  initial begin
    string pfile;
    if (!$value$plusargs("params=%s", pfile)) pfile = "";
    if (!$value$plusargs("n=%d", n)) n = 28;
    if (!$value$plusargs("f_ghz=%f", f_ghz)) f_ghz = 7.0;
    if (!$value$plusargs("den_ps=%f", t_den)) t_den = 1000.0;
    if (!$value$plusargs("den_off_ps=%f", t_off)) t_off = -1.0;
    if (!$value$plusargs("den_on_ps=%f", t_on)) t_on = -1.0;
    if (!$value$plusargs("stop_ps=%f", t_stop)) t_stop = 20000.0;
    if (!$value$plusargs("chan=%d", chan_sel)) chan_sel = 0;
    m = 5'(n);
    if (load(pfile) != 0) begin
      $display("END assertions = %0d", n_assert);
      $finish;
    end
    fr = f_ghz * 1e-3;
    fork
      forever begin
        // a new piece every tick, as ring_model publishes them
        #(TICK_PS);
        ph0 = ph0 + fr * ($realtime - t0);
        t0 = $realtime;
        t1 = t0 + TICK_PS;
        seq++;
      end
      begin
        #(t_den) den = 1;
        if (t_off > 0.0) begin
          #(t_off - t_den) den = 0;
          if (t_on > 0.0) #(t_on - t_off) den = 1;
        end
      end
    join_none
    #(t_stop);
    $display("END assertions = %0d", n_assert);
    $finish;
  end
endmodule
