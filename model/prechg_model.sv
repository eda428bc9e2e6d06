// prechg_model: the precharge's level by code (analog/prechg.sp): a resistor ladder
// whose tap p drives icp through prechg_r_ohm while pen is high (the source itself is
// part of lpf_model's state update), and the gain trim's current step: while ts is high
// a copy of the bias current into the ladder's tap of code PRE_STEP_CODE raises that
// level by prechg_step_v (measured at the corner, benches/model.py's precharge stage).
//   v_pre = prechg_v_<p> + ts x prechg_step_v
// Assertion code_range: an unknown precharge code while pen is high; param: a code whose
// level the set does not give (prechg_v_<p> is optional) while pen is high, once for each
// rise of pen or change of code, or ts high with no prechg_step_v; step_code: ts high
// with pen high at a code other than PRE_STEP_CODE (the step was measured at that code
// alone; the circuit's current moves the other taps by other amounts).
`timescale 1ps/1fs
module prechg_model
  import eclap_model_pkg::*;
(
  input  logic       tick,     // re-reads the level on the model's grid
  input  logic       pen,
  input  logic       ts,
  input  logic [3:0] p,
  output real        v_pre
);
  int told = -1;     // the code whose missing level was last reported while pen is high
  bit sold = 0;      // the step's trouble reported since ts rose

  initial v_pre = 0.0;

  always @(pen or p or ts or posedge tick) begin
    if ($isunknown(p) || $isunknown(ts)) begin
      if (pen) fail("code_range", "precharge code or ts unknown while pen is high");
      v_pre = 0.0;
    end else begin
      v_pre = pre_v[int'(p)];
      if (!pen) told = -1;
      else if (!pre_ok[int'(p)] && told != int'(p)) begin
        told = int'(p);
        fail("param", $sformatf("prechg_v_%0d missing while pen is high", p));
      end
      if (!ts || !pen) sold = 0;
      else begin
        if (!pre_step_ok && !sold) fail("param", "prechg_step_v missing while ts is high");
        sold = 1;
        v_pre = v_pre + pre_step;
      end
    end
  end
  // step_code, judged on the model's grid over two ticks in a row, so that ts and the
  // code, registers of the logic that change on one clock edge, are not taken apart
  int off_ticks = 0;
  bit off_told = 0;
  always @(posedge tick) begin
    if (pen && ts === 1'b1 && !$isunknown(p) && int'(p) != PRE_STEP_CODE) begin
      off_ticks++;
      if (off_ticks >= 2 && !off_told) begin
        off_told = 1;
        fail("step_code", $sformatf("ts high at precharge code %0d (the step is at code %0d)",
                                    p, PRE_STEP_CODE));
      end
    end else begin
      off_ticks = 0;
      if (!(pen && ts === 1'b1)) off_told = 0;
    end
  end
endmodule
