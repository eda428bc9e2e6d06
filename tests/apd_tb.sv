// apd_tb: model/apd_pump_model.sv (the main path's charge a reference cycle) driven with
// one ring offset a reference cycle, for tests/test_apd_model.py. Plusargs: +params=FILE
// (a parameter file), +rows=FILE (one cycle a line: "dt_ps code f_ghz pg", the ring's
// rising edge nearest refd minus refd, the gain code, the ring's frequency; f_ghz 0: the
// ring stopped), pg (0 or 1: the pump gate at the cycle's refd edge). Output: "ROW dt_ps
// code f_ghz q_fc dt_model_ps edge_seen pa_ps pb_ps" a cycle (q_fc the charge of the
// cycle's pump pulse, pa_ps and pb_ps its start and end after refd), then "END assertions
// = N". +chan=N: the channel of the per-channel values (none by default).
`timescale 1ps/1fs
module apd_tb;
  import eclap_model_pkg::*;

  localparam real CYCLE_PS = 4000.0;
  logic refd = 0;
  logic pg = 1;
  logic [4:0] g = 5'd16;
  real t0 = 0.0, ph0 = 0.0, fr = 0.0;
  real q_done, pa, pb, pi, dt_ps;
  bit edge_seen;
  int cycle;

  apd_pump_model u_apd (.refd(refd), .pg(pg), .g(g), .t0(t0), .ph0(ph0), .fr(fr), .q_done(q_done),
                        .pa(pa), .pb(pb), .pi(pi), .dt_ps(dt_ps), .edge_seen(edge_seen),
                        .cycle(cycle));

  initial begin
    string pfile, rfile, line;
    int fd, errs, code, pgv, got;
    real o, f_ghz;
    real offs[$], freqs[$];
    int codes[$], pgs[$];
    if (!$value$plusargs("params=%s", pfile)) pfile = "";
    if (!$value$plusargs("rows=%s", rfile)) rfile = "";
    if (!$value$plusargs("chan=%d", chan_sel)) chan_sel = 0;
    errs = load(pfile);
    if (errs != 0) begin
      $display("END assertions = %0d", n_assert);
      $finish;
    end
    fd = $fopen(rfile, "r");
    if (fd == 0) begin
      fail("param", {"cannot open rows file ", rfile});
      $display("END assertions = %0d", n_assert);
      $finish;
    end
    while ($fgets(line, fd)) begin
      got = $sscanf(line, "%f %d %f %d", o, code, f_ghz, pgv);
      if (got == 4) begin
        offs.push_back(o);
        codes.push_back(code);
        freqs.push_back(f_ghz);
        pgs.push_back(pgv);
      end
    end
    $fclose(fd);
    foreach (offs[k]) begin
      // the ring's phase is an integer (a rising edge) offs[k] ps after this cycle's refd
      #(CYCLE_PS / 2);
      g = codes[k][4:0];
      pg = pgs[k] != 0;
      fr = freqs[k] * 1e-3;
      t0 = $realtime + CYCLE_PS / 4;
      ph0 = -offs[k] * fr;
      #(CYCLE_PS / 4) refd = 1;
      #1.0;
      $display("ROW %.3f %0d %.3f %.6f %.3f %0d %.3f %.3f", offs[k], codes[k], freqs[k],
               pi * (pb - pa) * 1e15, dt_ps, edge_seen, pa - ($realtime - 1.0), pb - ($realtime - 1.0));
      #(CYCLE_PS / 4 - 1.0) refd = 0;
    end
    #(CYCLE_PS);
    $display("END assertions = %0d", n_assert);
    $finish;
  end
endmodule
