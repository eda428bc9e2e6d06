// aidgate_model: the hand-over gate (analog/aidgate.sp) between the aid path and the main
// pump: while aen is high, a reference cycle in which upd or dnd passed holds the main
// pump's next pulse off, through wingen's pump gate input pg.
//
// As the circuit (analog/aidgate.sp):
//   catcher  set by an upd (dnd) that has stayed high for gate_w_s (gate_w_dn_s) while aen
//            is high, outside the clear window; cleared while aen is low and in the clear
//            window, from ref_buf's rise to refd's rise (after the latch below has closed,
//            before any aid pulse of the cycle can end: every dnd ends at the aid PFD's up2
//            edge, div_delay_s + pfd_offset_s after refd, every upd starts after it). A
//            pulse still high at the window's end that has lasted its catch width by then
//            sets it at once; one that has not sets it once it has.
//   latch    transparent while ref_buf is low: pg = NOT (caught AND aen); held while
//            ref_buf is high, so that pg is steady over the pump pulse (which wingen starts
//            after ref_buf's rise and ends before its fall).
// The catch width: the circuit's gate takes a pulse only once it has lasted w_g, its width
// filter's delay plus the catcher's own minimum (analog/aidgate.sp: 26.9 / 35.2 / 20.8 ps at
// tt / ss / ff in bench pstretch); bench model's aid deck gives gate_w_up_ps and
// gate_w_dn_ps of 27.06 / 26.56 (tt), 34.83 / 34.74 (ss) and 20.88 / 20.63 ps (ff) (runs
// build/signoff/m2_C on commit 71aec7d, schematic; the catcher alone, before the filter,
// took 3.9 to 7.0 ps in runs m36_C on commit 871f73b). gate_w_s (up) and
// gate_w_dn_s (down, default gate_w_s) are optional (default 0: any pulse sets the
// catcher at its rise, the gate before the parameter); eclap_model_pkg's check() refuses
// a negative value. Bench model measures each side's as the midpoint between the widest
// pulse that did not set the gate and the narrowest that did (benches/model.py,
// stage_aid, the aid deck with the gate on its own clocks).
// So an aid pulse between one rise of ref_buf and the next that lasts its catch width
// holds the pump pulse of the next reference cycle (apd_pump_model: the charge of a cycle
// whose refd edge finds pg low is zero); a narrower one holds nothing. pg starts high (the
// circuit's latch follows the cleared catcher in the first low half of ref_buf) and goes
// high at the next fall of ref_buf once aen is low.
`timescale 1ps/1fs
module aidgate_model
  import eclap_model_pkg::*;
(
  input  logic ref_buf,
  input  logic refd,
  input  logic upd,
  input  logic dnd,
  input  logic aen,
  output logic pg
);
  logic caught = 1'b0;
  logic clear_win = 1'b0;
  bit   upd_q = 1'b0, dnd_q = 1'b0;   // the pulse now high has lasted its catch width
  int   gen_u = 0, gen_d = 0;

  initial pg = 1'b1;

  // the catch widths (ps)
  function automatic real gw_up();
    return opt("gate_w_s", 0.0) * 1e12;
  endfunction
  function automatic real gw_dn();
    return opt("gate_w_dn_s", opt("gate_w_s", 0.0)) * 1e12;
  endfunction

  // the latch follows the catcher while ref_buf is low
  task automatic follow();
    if (!ref_buf) pg = !(caught && aen);
  endtask

  task automatic try_set();
    if (aen && !clear_win && (upd_q || dnd_q)) caught = 1'b1;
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

  // each input counts once it has been high for its catch width
  always @(posedge upd) begin
    automatic int g;
    gen_u++;
    g = gen_u;
    if (gw_up() <= 0.0) begin
      upd_q = 1'b1;
      try_set();
    end else
      fork
        begin
          #(gw_up());
          if (g == gen_u && upd) begin
            upd_q = 1'b1;
            try_set();
          end
        end
      join_none
  end
  always @(negedge upd) begin
    gen_u++;
    upd_q = 1'b0;
  end

  always @(posedge dnd) begin
    automatic int g;
    gen_d++;
    g = gen_d;
    if (gw_dn() <= 0.0) begin
      dnd_q = 1'b1;
      try_set();
    end else
      fork
        begin
          #(gw_dn());
          if (g == gen_d && dnd) begin
            dnd_q = 1'b1;
            try_set();
          end
        end
      join_none
  end
  always @(negedge dnd) begin
    gen_d++;
    dnd_q = 1'b0;
  end

  always @(aen) begin
    if (!aen) caught = 1'b0;
    else try_set();
    follow();
  end
endmodule
