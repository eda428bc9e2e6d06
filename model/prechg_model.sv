// prechg_model: the precharge's level by code (analog/prechg.sp): a resistor ladder
// whose tap p drives icp through prechg_r_ohm while pen is high (the source itself is
// part of lpf_model's state update), and the gain trim's current steps: while tsu is
// high a copy of the bias current fed into the ladder's tap of code PRE_STEP_CODE raises
// that level by prechg_step_up_v, while tsd is high a copy drawn from it lowers it by
// prechg_step_dn_v (both measured at the corner, benches/model.py's precharge stage).
//   v_pre = prechg_v_<p> + tsu x prechg_step_up_v - tsd x prechg_step_dn_v
// Assertion code_range: an unknown precharge code, tsu or tsd while pen is high; param:
// a code whose level the set does not give (prechg_v_<p> is optional) while pen is
// high, once for each rise of pen or change of code, or tsu (tsd) high with no
// prechg_step_up_v (prechg_step_dn_v); step_code: tsu or tsd high with pen high at a
// code other than PRE_STEP_CODE for two ticks in a row (the steps were measured at that
// code alone; the circuit's currents move the other taps by other amounts), or both high.
`timescale 1ps/1fs
module prechg_model
  import eclap_model_pkg::*;
(
  input  logic       tick,     // re-reads the level on the model's grid
  input  logic       pen,
  input  logic       tsu,
  input  logic       tsd,
  input  logic [3:0] p,
  output real        v_pre
);
  int told = -1;     // the code whose missing level was last reported while pen is high
  bit uold = 0;      // a missing step up reported since tsu rose
  bit dold = 0;      // a missing step down reported since tsd rose

  initial v_pre = 0.0;

  always @(pen or p or tsu or tsd or posedge tick) begin
    if ($isunknown(p) || $isunknown(tsu) || $isunknown(tsd)) begin
      if (pen) fail("code_range", "precharge code, tsu or tsd unknown while pen is high");
      v_pre = 0.0;
    end else begin
      v_pre = pre_v[int'(p)];
      if (!pen) told = -1;
      else if (!pre_ok[int'(p)] && told != int'(p)) begin
        told = int'(p);
        fail("param", $sformatf("prechg_v_%0d missing while pen is high", p));
      end
      if (!tsu || !pen) uold = 0;
      else begin
        if (!pre_up_ok && !uold) fail("param", "prechg_step_up_v missing while tsu is high");
        uold = 1;
        v_pre = v_pre + pre_up;
      end
      if (!tsd || !pen) dold = 0;
      else begin
        if (!pre_dn_ok && !dold) fail("param", "prechg_step_dn_v missing while tsd is high");
        dold = 1;
        v_pre = v_pre - pre_dn;
      end
    end
  end

  // step_code, judged on the model's grid over two ticks in a row, so that the steps and
  // the code, registers of the logic that change on one clock edge, are not taken apart
  int off_ticks = 0;
  bit off_told = 0;
  always @(posedge tick) begin
    if (pen && (tsu === 1'b1 || tsd === 1'b1) && !$isunknown(p) &&
        (int'(p) != PRE_STEP_CODE || (tsu === 1'b1 && tsd === 1'b1))) begin
      off_ticks++;
      if (off_ticks >= 2 && !off_told) begin
        off_told = 1;
        fail("step_code", $sformatf("tsu %b tsd %b at precharge code %0d (the steps are at code %0d, one at a time)",
                                    tsu, tsd, p, PRE_STEP_CODE));
      end
    end else begin
      off_ticks = 0;
      if (!(pen && (tsu === 1'b1 || tsd === 1'b1))) off_told = 0;
    end
  end
endmodule
