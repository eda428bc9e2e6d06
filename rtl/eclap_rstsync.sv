// eclap_rstsync: reset synchroniser. rst_n clears at once (asynchronously) and is
// released on the second rising edge of clk after it rises, so that every register
// of the ref_buf domain leaves reset on the same edge.
`timescale 1ps/1fs
module eclap_rstsync (
  input  logic clk,
  input  logic rst_n,      // asynchronous, active low
  output logic rst_n_sync  // active low, released in step with clk
);
  logic stage;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage      <= 1'b0;
      rst_n_sync <= 1'b0;
    end else begin
      stage      <= 1'b1;
      rst_n_sync <= stage;
    end
  end
endmodule
