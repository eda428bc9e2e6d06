// trim_tb: prints the gain code that the logic's trim takes for every count
// difference dC (eclap_pkg's trim_pick, the loop form of eclap_seq's S_GAIN scan, which
// calls the same trim_take code by code), for tests/test_trim.py.
// Output: "PRODUCT p", "SCANQ q" (TRIM_SCAN_Q, the precharge scan's step in quarter
// codes), one "PICK dc code" line for dc = 0 .. 2^CNT_W - 1, "END".
`timescale 1ps/1fs
module trim_tb;
  import eclap_pkg::*;
  initial begin
    $display("PRODUCT %0d", TRIM_PRODUCT);
    $display("SCANQ %0d", TRIM_SCAN_Q);
    for (int dc = 0; dc < (1 << CNT_W); dc++)
      $display("PICK %0d %0d", dc, trim_pick(CNT_W'(dc)));
    $display("END");
    $finish;
  end
endmodule
