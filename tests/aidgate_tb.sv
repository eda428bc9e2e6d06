// aidgate_tb: model/aidgate_model.sv (the hand-over gate) driven with one event a reference
// cycle, for tests/test_aidgate_model.py. Plusargs: +rows=FILE, one cycle a line:
// "aen what at width": aen (0 or 1), set 1 ps before the cycle's rise of ref_buf and
// held through the cycle; what = up, dn or none (a pulse on upd or dnd), at (ps after
// ref_buf's rise, up to the next cycle) and width (ps). The reference: ref_buf rises
// every 4000 ps, refd 70 ps after it, both high for half a cycle. Output:
// "ROW k pg" a cycle, pg as it stands 300 ps after ref_buf's rise (where the pump
// pulse starts) and "LOW k t" for any change of pg while ref_buf is high (a pump pulse
// cut), then "END". +gate_w_ps=W and +gate_w_dn_ps=W set the catch widths gate_w_s and
// gate_w_dn_s (ps; without them the model's defaults apply).
`timescale 1ps/1fs
module aidgate_tb;
  import eclap_model_pkg::*;
  localparam real CYCLE_PS = 4000.0, REFD_PS = 70.0;
  logic ref_buf = 0, refd = 0, upd = 0, dnd = 0, aen = 0;
  logic pg;
  int k = 0;

  aidgate_model u_gate (.ref_buf(ref_buf), .refd(refd), .upd(upd), .dnd(dnd), .aen(aen), .pg(pg));

  always @(pg) if (ref_buf) $display("LOW %0d %.1f", k, $realtime);

  initial begin
    string rfile, line, what;
    int fd, a, n;
    real at, width, gw;
    if ($value$plusargs("gate_w_ps=%f", gw)) par["gate_w_s"] = gw * 1e-12;
    if ($value$plusargs("gate_w_dn_ps=%f", gw)) par["gate_w_dn_s"] = gw * 1e-12;
    if (!$value$plusargs("rows=%s", rfile)) rfile = "";
    fd = $fopen(rfile, "r");
    if (fd == 0) begin
      $display("ERROR cannot open rows file %s", rfile);
      $finish;
    end
    #1000.0;
    while ($fgets(line, fd)) begin
      n = $sscanf(line, "%d %s %f %f", a, what, at, width);
      if (n != 4) continue;
      aen = a[0];
      #1.0;
      // the aid pulse runs on its own (it may reach into the next cycle)
      if (what == "up" || what == "dn") begin
        fork
          begin
            automatic bit is_up = (what == "up");
            automatic real t_at = at, t_w = width;
            #(t_at);
            if (is_up) upd = 1; else dnd = 1;
            #(t_w);
            if (is_up) upd = 0; else dnd = 0;
          end
        join_none
      end
      fork
        begin
          ref_buf = 1;
          #(REFD_PS) refd = 1;
          #(CYCLE_PS / 2 - REFD_PS) ref_buf = 0;
          #(REFD_PS) refd = 0;
        end
        begin
          #300.0 $display("ROW %0d %b", k, pg);
        end
      join
      #(CYCLE_PS - CYCLE_PS / 2 - REFD_PS - 1.0);
      k++;
    end
    $fclose(fd);
    $display("END");
    $finish;
  end
endmodule
