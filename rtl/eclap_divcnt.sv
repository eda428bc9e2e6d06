// eclap_divcnt: counts rising edges of div (the aid divider's output) in div's own
// domain and passes the count safely into the ref_buf domain.
//
// div may run faster or slower than ref_buf (up to about 2.2 times during the band
// search), so it is counted by a Gray counter clocked by div itself; only one bit of
// a Gray count changes at each div edge, so two registers clocked by ref_buf sample
// either the old or the new value, never a mixture. The sampled Gray value is turned
// back into binary here; the logic counts over a window as the difference of two such
// values (modulo 2^CNT_W), which removes the synchroniser's latency.
`timescale 1ps/1fs
module eclap_divcnt
  import eclap_pkg::*;
(
  input  logic             clk,     // ref_buf
  input  logic             rst_n,   // asynchronous, active low (clears both domains)
  input  logic             div,     // the divider's output: its rising edges are counted
  output logic [CNT_W-1:0] count    // binary count of div edges, in the clk domain
);
  logic [CNT_W-1:0] bin_div;   // binary count, div domain
  logic [CNT_W-1:0] gray_div;  // its Gray code, registered in the div domain
  logic [CNT_W-1:0] gray_ref;  // Gray code sampled into the clk domain

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      bin_div  <= '0;
      gray_div <= '0;
    end else begin
      bin_div  <= bin_div + 1'b1;
      gray_div <= (bin_div + 1'b1) ^ ((bin_div + 1'b1) >> 1);
    end
  end

  eclap_sync #(.WIDTH(CNT_W)) u_sync (.clk(clk), .rst_n(rst_n), .d(gray_div), .q(gray_ref));

  // Gray to binary: bit i is the XOR of Gray bits i and above.
  always_comb begin
    count[CNT_W-1] = gray_ref[CNT_W-1];
    for (int i = CNT_W - 2; i >= 0; i--) count[i] = count[i+1] ^ gray_ref[i];
  end
endmodule
