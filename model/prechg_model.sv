// prechg_model: the precharge's level by code (analog/prechg.sp): a resistor ladder
// whose tap p drives icp through prechg_r_ohm while pen is high (the source itself is
// part of lpf_model's state update).
//   v_pre = prechg_v_<p>
// Assertion code_range: an unknown precharge code while pen is high; param: a code whose
// level the set does not give (prechg_v_<p> is optional) while pen is high, once for each
// rise of pen or change of code.
`timescale 1ps/1fs
module prechg_model
  import eclap_model_pkg::*;
(
  input  logic       tick,     // re-reads the level on the model's grid
  input  logic       pen,
  input  logic [3:0] p,
  output real        v_pre
);
  int told = -1;     // the code whose missing level was last reported while pen is high

  initial v_pre = 0.0;

  always @(pen or p or posedge tick) begin
    if ($isunknown(p)) begin
      if (pen) fail("code_range", "precharge code unknown while pen is high");
      v_pre = 0.0;
    end else begin
      v_pre = pre_v[int'(p)];
      if (!pen) told = -1;
      else if (!pre_ok[int'(p)] && told != int'(p)) begin
        told = int'(p);
        fail("param", $sformatf("prechg_v_%0d missing while pen is high", p));
      end
    end
  end
endmodule
