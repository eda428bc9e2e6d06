// aidgate_model: the hand-over gate (analog/aidgate.sp) between the aid path and the main
// pump: while aen is high, a reference cycle in which upd or dnd passed holds the main
// pump's next pulse off, through wingen's pump gate input pg.
//
// As the circuit (analog/aidgate.sp):
//   catcher  set while (upd or dnd) and aen are high; cleared while aen is low and in the
//            clear window, from ref_buf's rise to refd's rise (after the latch below has
//            closed, before any aid pulse of the cycle can end: every dnd ends at the aid
//            PFD's up2 edge, div_delay_s + pfd_offset_s after refd, every upd starts after
//            it). A pulse still high at the window's end sets it again.
//   latch    transparent while ref_buf is low: pg = NOT (caught AND aen); held while
//            ref_buf is high, so that pg is steady over the pump pulse (which wingen starts
//            after ref_buf's rise and ends before its fall).
// So an aid pulse between one rise of ref_buf and the next holds the pump pulse of the
// next reference cycle (apd_pump_model: the charge of a cycle whose refd edge finds pg low
// is zero). pg starts high (the circuit's latch follows the cleared catcher in the first
// low half of ref_buf) and goes high at the next fall of ref_buf once aen is low.
`timescale 1ps/1fs
module aidgate_model (
  input  logic ref_buf,
  input  logic refd,
  input  logic upd,
  input  logic dnd,
  input  logic aen,
  output logic pg
);
  logic caught = 1'b0;
  logic clear_win = 1'b0;

  initial pg = 1'b1;

  // the latch follows the catcher while ref_buf is low
  task automatic follow();
    if (!ref_buf) pg = !(caught && aen);
  endtask

  task automatic try_set();
    if (aen && !clear_win && (upd || dnd)) caught = 1'b1;
    follow();
  endtask

  always @(posedge ref_buf) begin
    // the latch holds what it had; then the clear window opens
    clear_win = 1'b1;
    caught = 1'b0;
  end

  always @(posedge refd) begin
    clear_win = 1'b0;
    try_set();
  end

  always @(negedge ref_buf) follow();
  always @(posedge upd or posedge dnd) try_set();
  always @(aen) begin
    if (!aen) caught = 1'b0;
    else try_set();
    follow();
  end
endmodule
