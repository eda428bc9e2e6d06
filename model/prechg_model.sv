// prechg_model: the precharge's level by code (analog/prechg.sp): a resistor ladder
// whose tap p drives icp through prechg_r_ohm while pen is high (the source itself is
// part of lpf_model's state update).
//   v_pre = prechg_v_<p>
// Assertion code_range: an unknown precharge code while pen is high.
`timescale 1ps/1fs
module prechg_model
  import eclap_model_pkg::*;
(
  input  logic       tick,     // re-reads the level on the model's grid
  input  logic       pen,
  input  logic [3:0] p,
  output real        v_pre
);
  initial v_pre = 0.0;

  always @(pen or p or posedge tick) begin
    if ($isunknown(p)) begin
      if (pen) fail("code_range", "precharge code unknown while pen is high");
      v_pre = 0.0;
    end else begin
      v_pre = pre_v[int'(p)];
    end
  end
endmodule
