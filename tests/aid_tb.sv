// aid_tb: model/aid_model.sv (aid PFD and dead-zone creator) driven with one offset a
// reference cycle, for tests/test_aid_model.py. Plusargs: +params=FILE (a parameter
// file), +offsets=FILE (one offset in ps a line: the divider's trigger ring edge minus
// refd), +double (each cycle a second div edge 60 ps after the first, while dn2 is set),
// +no_release (den rises 500 ps before the first row's refd edge, as on that cycle's
// ref_buf edge; without it a reference cycle with no div edge comes first, whose refd
// fall releases the PFD: analog/pfd.sp).
// Output: "ROW o up2_ps dn2_ps upd_ps dnd_ps both q_fc" a cycle (widths of the cycle's
// pulses, summed; both = 1 if upd and dnd were ever high at once; q_fc the aid pump's
// charge into icp over the cycle, fC, aen high throughout), then "END assertions = N".
`timescale 1ps/1fs
module aid_tb;
  import eclap_model_pkg::*;

  localparam real CYCLE_PS = 4000.0;
  logic refd = 0, div = 0, den = 0, aen = 1;
  logic up2, dn2, upd, dnd;
  real q_acc, run_i, t_on;
  real w_up2, w_dn2, w_upd, w_dnd, t_up2, t_dn2, t_upd, t_dnd;
  bit both;

  aid_model u_aid (.refd(refd), .div(div), .den(den), .aen(aen), .up2(up2), .dn2(dn2),
                   .upd(upd), .dnd(dnd), .q_acc(q_acc), .run_i(run_i), .t_on(t_on));

  always @(posedge up2) t_up2 = $realtime;
  always @(negedge up2) w_up2 += $realtime - t_up2;
  always @(posedge dn2) t_dn2 = $realtime;
  always @(negedge dn2) w_dn2 += $realtime - t_dn2;
  always @(posedge upd) t_upd = $realtime;
  always @(negedge upd) w_upd += $realtime - t_upd;
  always @(posedge dnd) t_dnd = $realtime;
  always @(negedge dnd) w_dnd += $realtime - t_dnd;
  always @(upd or dnd) if (upd && dnd) both = 1;

  initial begin
    string pfile, ofile, line;
    int fd, errs;
    real offs[$], o, t0, ring, q0;
    bit dbl, no_rel;
    if (!$value$plusargs("params=%s", pfile)) pfile = "";
    if (!$value$plusargs("offsets=%s", ofile)) ofile = "";
    dbl = $test$plusargs("double");
    no_rel = $test$plusargs("no_release");
    errs = load(pfile);
    if (errs != 0) begin
      $display("END assertions = %0d", n_assert);
      $finish;
    end
    fd = $fopen(ofile, "r");
    if (fd == 0) begin
      fail("param", {"cannot open offsets file ", ofile});
      $display("END assertions = %0d", n_assert);
      $finish;
    end
    while ($fgets(line, fd)) if ($sscanf(line, "%f", o) == 1) offs.push_back(o);
    $fclose(fd);
    ring = 1.0e12 / 7.0e9;
    #1000.0;
    den = 1;
    if (!no_rel) begin
      // the cycle of den's ref_buf edge: its refd passes unpaired, its fall releases
      #500.0 refd = 1;
      #(CYCLE_PS / 2) refd = 0;
      #(CYCLE_PS - 500.0 - CYCLE_PS / 2);
    end
    foreach (offs[k]) begin
      w_up2 = 0; w_dn2 = 0; w_upd = 0; w_dnd = 0; both = 0;
      q0 = q_acc + run_i * ($realtime - t_on);
      t0 = $realtime + 500.0;
      fork
        begin
          #500.0 refd = 1;
          #(CYCLE_PS / 2) refd = 0;
        end
        begin
          #(500.0 + offs[k] + ps("div_delay_s")) div = 1;
          #(ring) div = 0;
        end
        if (dbl) begin
          #(500.0 + offs[k] + ps("div_delay_s") + 60.0 + ring) div = 1;
          #(ring) div = 0;
        end
      join
      #(CYCLE_PS - 500.0 - CYCLE_PS / 2);
      $display("ROW %.3f %.3f %.3f %.3f %.3f %0d %.6f", offs[k], w_up2, w_dn2, w_upd, w_dnd, both,
               (q_acc + run_i * ($realtime - t_on) - q0) * 1e15);
    end
    $display("END assertions = %0d", n_assert);
    $finish;
  end
endmodule
