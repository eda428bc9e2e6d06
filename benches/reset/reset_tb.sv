// reset_tb: Eclap's logic after reset, in Icarus Verilog, for bench reset.
//
// One run a pattern (+pattern=K, benches/reset/run.py): every register starts unknown
// (X, as Icarus starts them), the inputs other than ref_buf and rst_n are held at the
// levels of pattern K, and rst_n is low. The outputs are judged at five points:
//   A  rst_n low, ref_buf held low, no clock edge yet (the asynchronous reset alone)
//   B  rst_n low, after 4 ref_buf cycles
//   C  4 ref_buf cycles after rst_n rises
//   D  64 ref_buf cycles after rst_n rises
//   E  after D, reg_we low, and div, upd and dnd toggling (div a 3.7 ns clock, upd a
//      5 ps pulse every cycle, dnd a 60 ps pulse every third cycle, each at its own
//      phase); E is judged 8 cycles after the band search's first window has ended,
//      the first use of the div count (from reset: S_PRE0's 385 cycles, the guard,
//      a 64-cycle window), or 700 cycles after rst_n rises if it has not: then the
//      run prints "ERROR", for the test has not reached what it is for.
// At A, D and E reg_rdata is also judged at each of the 16 addresses (reg_addr driven
// through 0 to 15, then back to the pattern's level; name reg_rdata@ADDR).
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
  logic pen, tsd, tsu, ren, den, aen, lock, lol, cal_err;
  int   pattern, unknown;
  bit   clock_on = 0;
  bit   sweeping = 0, toggling = 0;
  logic [3:0] sweep_addr = '0;
  logic div_t = 1'b0, upd_t = 1'b0, dnd_t = 1'b0;
  logic div_in, upd_in, dnd_in, we_in;
  logic [3:0] addr_in;
  bit   count_used = 0;
  int   cycles_after = 0;

  assign div_in  = toggling ? div_t : held[0];
  assign upd_in  = toggling ? upd_t : held[1];
  assign dnd_in  = toggling ? dnd_t : held[2];
  assign we_in   = toggling ? 1'b0  : held[3];
  assign addr_in = sweeping ? sweep_addr : held[7:4];

  eclap_ctrl u_ctrl (
    .ref_buf(ref_buf), .rst_n(rst_n), .div(div_in), .upd(upd_in), .dnd(dnd_in),
    .reg_we(we_in), .reg_addr(addr_in), .reg_wdata(held[15:8]),
    .reg_rdata(reg_rdata), .b(b), .g(g), .p(p), .pen(pen), .tsd(tsd), .tsu(tsu), .m(m), .ren(ren), .den(den),
    .aen(aen), .lock(lock), .lol(lol), .cal_err(cal_err));

  always #(T_REF / 2.0) if (clock_on) ref_buf = ~ref_buf;

  // point E's inputs: div a free clock, upd and dnd short pulses at their own phases
  always #(1850.0) if (toggling) div_t = ~div_t;
  always @(posedge ref_buf) if (toggling) begin
    #(150.0) upd_t = 1'b1;
    #(5.0)   upd_t = 1'b0;
  end
  int n_ref = 0;
  always @(posedge ref_buf) begin
    n_ref++;
    if (toggling && n_ref % 3 == 0) begin
      #(1300.0) dnd_t = 1'b1;
      #(60.0)   dnd_t = 1'b0;
    end
  end

  // the first use of the div count: the band search's first window ends
  always @(posedge ref_buf)
    if (u_ctrl.u_seq.state === eclap_pkg::S_BAND && u_ctrl.u_seq.win_done === 1'b1)
      count_used = 1;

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

  // reg_rdata at every address, then reg_addr back to the pattern's level
  task automatic sweep(input string point);
    sweeping = 1;
    for (int a = 0; a < 16; a++) begin
      sweep_addr = 4'(a);
      #(1.0);
      judge_bits(point, $sformatf("reg_rdata@%0h", a), reg_rdata, 8);
    end
    sweeping = 0;
    #(1.0);
  endtask

  task automatic judge(input string point);
    judge_bits(point, "reg_rdata", reg_rdata, 8);
    judge_bits(point, "b", 8'(b), 4);
    judge_bits(point, "g", 8'(g), 5);
    judge_bits(point, "p", 8'(p), 4);
    judge_bits(point, "m", 8'(m), 5);
    judge_bits(point, "pen", 8'(pen), 1);
    judge_bits(point, "tsd", 8'(tsd), 1);
    judge_bits(point, "tsu", 8'(tsu), 1);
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
    sweep("A");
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
    sweep("D");
    toggling = 1;
    cycles_after = 64;
    while (!count_used && cycles_after < 700) begin
      @(posedge ref_buf);
      cycles_after++;
    end
    repeat (8) @(posedge ref_buf);
    #(T_REF / 4.0);
    judge("E");
    sweep("E");
    if (!count_used)
      $display("ERROR pattern %0d: the band search's first window did not end within 700 cycles",
               pattern);
    $display("RESULT pattern=%0d unknown=%0d", pattern, unknown);
    $finish;
  end
endmodule
