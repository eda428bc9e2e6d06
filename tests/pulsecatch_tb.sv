// pulsecatch_tb: eclap_pulsecatch driven by a list of pulses, for
// tests/test_pulsecatch.py. ref_buf rises at k x 4 ns (k = 1, 2, ...); rst_n is low
// until 14 ns (between edges 3 and 4). +pulses=FILE holds one pulse a line, its start
// and width in ps, in any order (pulses must not overlap). 1 ps after each rising edge
// k the run prints "STROBE k" if strobe is high and "UNKNOWN k" if it is neither 0 nor
// 1 (from edge 4 on); last "END edges N".
`timescale 1ps/1fs
module pulsecatch_tb;
  localparam int EDGES = 80;
  logic clk = 1'b0, rst_n = 1'b0, pulse = 1'b0, strobe;
  string pfile;
  int fd, n, edge_k = 0;
  real t0, w, ta[0:63], wa[0:63], tmp;

  eclap_pulsecatch u_pc (.clk(clk), .rst_n(rst_n), .pulse(pulse), .strobe(strobe));

  initial begin
    repeat (EDGES) begin
      #(2000.0) clk = 1'b0;
      #(2000.0) clk = 1'b1;
    end
    #(10.0);
    $display("END edges %0d", edge_k);
    $finish;
  end

  always @(posedge clk) begin
    edge_k++;
    #(1.0);
    if (edge_k >= 4 && strobe !== 1'b0 && strobe !== 1'b1) $display("UNKNOWN %0d", edge_k);
    if (strobe === 1'b1) $display("STROBE %0d", edge_k);
  end

  initial #(14000.0) rst_n = 1'b1;

  initial begin
    if (!$value$plusargs("pulses=%s", pfile)) begin
      $display("ERROR no +pulses");
      $finish;
    end
    fd = $fopen(pfile, "r");
    n = 0;
    while (n < 64 && $fscanf(fd, "%f %f\n", t0, w) == 2) begin
      ta[n] = t0;
      wa[n] = w;
      n++;
    end
    for (int i = 1; i < n; i++)
      for (int j = i; j > 0 && ta[j - 1] > ta[j]; j--) begin
        tmp = ta[j]; ta[j] = ta[j - 1]; ta[j - 1] = tmp;
        tmp = wa[j]; wa[j] = wa[j - 1]; wa[j - 1] = tmp;
      end
    for (int i = 0; i < n; i++) begin
      #(ta[i] - $realtime) pulse = 1'b1;
      #(wa[i]) pulse = 1'b0;
    end
  end
endmodule
