// eclap_sync: two-register synchroniser of a WIDTH-bit bus into the clk domain. Only
// for buses of which at most one bit changes between samples (a Gray count, a toggle).
`timescale 1ps/1fs
module eclap_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,      // from another clock domain
  output logic [WIDTH-1:0] q       // d, two clk edges later
);
  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule
