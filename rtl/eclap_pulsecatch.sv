// eclap_pulsecatch: reports each rising edge of an asynchronous pulse (upd or dnd of
// the dead-zone creator, as narrow as a few ps) as a one-cycle strobe in the clk
// domain. The pulse clocks a toggle register of its own; the toggle is synchronised
// and its changes are the strobes. The dead-zone creator gives at most one pulse a
// reference cycle on each output, so a toggle never changes twice between samples.
`timescale 1ps/1fs
module eclap_pulsecatch (
  input  logic clk,     // ref_buf
  input  logic rst_n,   // asynchronous, active low
  input  logic pulse,   // asynchronous pulse; its rising edges are counted
  output logic strobe   // high for one clk cycle for each pulse
);
  logic toggle;
  logic toggle_sync;
  logic toggle_seen;

  always_ff @(posedge pulse or negedge rst_n) begin
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= ~toggle;
  end

  eclap_sync #(.WIDTH(1)) u_sync (.clk(clk), .rst_n(rst_n), .d(toggle), .q(toggle_sync));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) toggle_seen <= 1'b0;
    else        toggle_seen <= toggle_sync;
  end

  assign strobe = toggle_sync ^ toggle_seen;
endmodule
