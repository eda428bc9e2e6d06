// reset_tb: Eclap's logic after reset, in Icarus Verilog, for bench reset.
//
// One run a pattern (+pattern=K, benches/reset/run.py): every register starts unknown
// (X, as Icarus starts them), the inputs other than ref_buf and rst_n are held at the
// levels of pattern K, and rst_n is low. The outputs are judged at four points:
//   A  rst_n low, ref_buf held low, no clock edge yet (the asynchronous reset alone)
//   B  rst_n low, after 4 ref_buf cycles
//   C  4 ref_buf cycles after rst_n rises
//   D  64 ref_buf cycles after rst_n rises
// Each output bit that is X or Z at a point counts one; the run prints
// "RESULT pattern=K unknown=N" and, for each unknown bit, "UNKNOWN point name[bit]".
`timescale 1ps/1fs
module reset_tb;
  localparam real T_REF = 4000.0;  // ps, 250 MHz
  localparam int  NIN   = 16;      // div, upd, dnd, reg_we, reg_addr[3:0], reg_wdata[7:0]

  logic ref_buf = 1'b0;
  logic rst_n;               // unknown until the first ps, then low: a real edge
  logic [NIN-1:0] held;
  logic [7:0] reg_rdata;
  logic [3:0] b;
  logic [4:0] g;
  logic [3:0] p;
  logic [4:0] m;
  logic pen, ren, den, aen, lock, lol, cal_err;
  int   pattern, unknown;
  bit   clock_on = 0;

  eclap_ctrl u_ctrl (
    .ref_buf(ref_buf), .rst_n(rst_n), .div(held[0]), .upd(held[1]), .dnd(held[2]),
    .reg_we(held[3]), .reg_addr(held[7:4]), .reg_wdata(held[15:8]),
    .reg_rdata(reg_rdata), .b(b), .g(g), .p(p), .pen(pen), .m(m), .ren(ren), .den(den),
    .aen(aen), .lock(lock), .lol(lol), .cal_err(cal_err));

  always #(T_REF / 2.0) if (clock_on) ref_buf = ~ref_buf;

  // Pattern K: 0 all inputs low, 1 all high, 2 + i input i alone high, 2 + NIN + i
  // input i alone low.
  function automatic logic [NIN-1:0] levels(input int k);
    if (k == 0) return '0;
    if (k == 1) return '1;
    if (k < 2 + NIN) return NIN'(1) << (k - 2);
    return ~(NIN'(1) << (k - 2 - NIN));
  endfunction

  task automatic judge_bits(input string point, input string name, input logic [7:0] v,
                            input int width);
    for (int i = 0; i < width; i++)
      if (v[i] !== 1'b0 && v[i] !== 1'b1) begin
        unknown++;
        $display("UNKNOWN %s %s[%0d]", point, name, i);
      end
  endtask

  task automatic judge(input string point);
    judge_bits(point, "reg_rdata", reg_rdata, 8);
    judge_bits(point, "b", 8'(b), 4);
    judge_bits(point, "g", 8'(g), 5);
    judge_bits(point, "p", 8'(p), 4);
    judge_bits(point, "m", 8'(m), 5);
    judge_bits(point, "pen", 8'(pen), 1);
    judge_bits(point, "ren", 8'(ren), 1);
    judge_bits(point, "den", 8'(den), 1);
    judge_bits(point, "aen", 8'(aen), 1);
    judge_bits(point, "lock", 8'(lock), 1);
    judge_bits(point, "lol", 8'(lol), 1);
    judge_bits(point, "cal_err", 8'(cal_err), 1);
  endtask

  initial begin
    if (!$value$plusargs("pattern=%d", pattern)) begin
      $display("ERROR no +pattern");
      $finish;
    end
    if (pattern < 0 || pattern >= 2 + 2 * NIN) begin
      $display("ERROR pattern %0d out of range", pattern);
      $finish;
    end
    unknown = 0;
    held = levels(pattern);
    #1 rst_n = 1'b0;
    #(T_REF);
    judge("A");
    clock_on = 1;
    repeat (4) @(posedge ref_buf);
    #(T_REF / 4.0);
    judge("B");
    @(negedge ref_buf);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_buf);
    #(T_REF / 4.0);
    judge("C");
    repeat (60) @(posedge ref_buf);
    #(T_REF / 4.0);
    judge("D");
    $display("RESULT pattern=%0d unknown=%0d", pattern, unknown);
    $finish;
  end
endmodule
