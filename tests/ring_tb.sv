// ring_tb: model/ring_model.sv (the ring's phase) started by ren, for
// tests/test_ring_model.py. Plusargs: +params=FILE (a parameter file), +band=B,
// +vctl=V (held), +ren_ps=T (ren rises, as on a ref_buf edge), +stop_ps=T. Output:
// "FREQ f_ghz" (the band's frequency at vctl from the set's table), "EDGE t_ps" at each
// rising edge of the ring (each integer crossing of its phase, from the pieces it
// publishes), then "END assertions = N".
`timescale 1ps/1fs
module ring_tb;
  import eclap_model_pkg::*;

  logic tick = 0, ren = 0, pen = 0;
  logic [3:0] b;
  real vctl, f_scale = 1.0;
  real t0, t1, ph0, fr;
  int seq;
  real k_next = -1.0;

  ring_model u_ring (.tick(tick), .vctl(vctl), .b(b), .ren(ren), .pen(pen), .f_scale(f_scale),
                     .t0(t0), .t1(t1), .ph0(ph0), .fr(fr), .seq(seq));

  always #(TICK_PS / 2.0) tick = ~tick;

  // the edges of each new piece (as div_model scans them)
  always @(seq) begin
    real ph_end, tk;
    #(0.0001);
    if (fr > 0.0) begin
      if (k_next < 0.0) k_next = $ceil(ph0);
      ph_end = ph0 + fr * (t1 - t0);
      while (k_next <= ph_end) begin
        tk = t0 + (k_next - ph0) / fr;
        if (tk >= t0 - 1e-6) $display("EDGE %.4f", tk);
        k_next = k_next + 1.0;
      end
    end
  end

  initial begin
    string pfile;
    int band;
    real t_ren, t_stop;
    if (!$value$plusargs("params=%s", pfile)) pfile = "";
    if (!$value$plusargs("band=%d", band)) band = 5;
    if (!$value$plusargs("vctl=%f", vctl)) vctl = 0.35;
    if (!$value$plusargs("ren_ps=%f", t_ren)) t_ren = 1000.0;
    if (!$value$plusargs("stop_ps=%f", t_stop)) t_stop = 2000.0;
    if (!$value$plusargs("chan=%d", chan_sel)) chan_sel = 0;
    b = 4'(band);
    if (load(pfile) != 0) begin
      $display("END assertions = %0d", n_assert);
      $finish;
    end
    $display("FREQ %.9f", ring_hz(band, vctl) * 1e-9);
    #(t_ren) ren = 1;
    #(t_stop - t_ren);
    $display("END assertions = %0d", n_assert);
    $finish;
  end
endmodule
