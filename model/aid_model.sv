// aid_model: the frequency-locked aid path after the divider: aid PFD (analog/pfd.sp),
// dead-zone creator (dzc.sp) and aid pump (pump2.sp).
//
// Offset o: the divider's trigger ring edge minus refd (div rises div_delay_s after that
//   edge), as bench model (benches/model.py, stage_aid) measures the aid path.
// PFD: up2 rises at the reference edge as the PFD sees it, refd delayed by the
//   divider's replica (div_delay_s + pfd_offset_s), dn2 at div's rising edge; once
//   both are high they clear together pfd_rst_s later. A rising edge on a side that is
//   already set does nothing (pfd.sp's set stage: y is already low, and the reset's
//   delay runs on). So the side that leads rises |o - pfd_offset_s| before the other,
//   and up2 and dn2 are equally wide at o = pfd_offset_s. The PFD is held in reset
//   while den is low (pfd.sp's en port, at the top joined to den) and released at the
//   first falling edge of refd after den rose (pfd.sp's release latches), so that the
//   refd edge of the cycle on whose ref_buf edge den rose, refd(k), passes unpaired and
//   the first pairing is refd(k+1) with the divider's first edge (the ring's N-th
//   rising edge after den, div_model.sv); with pfd_reset_by_aen = 1 also while aen is
//   low (then it watches nothing in lock).
// Dead-zone creator (dzc.sp, the exclusive-pulse creator), each side from its own inputs
//   as in the circuit: the exclusive parts ue = up2 AND NOT dn2 (up side) and
//   de = dn2 AND NOT up2 (down side), each lasting from the leading edge to the lagging
//   one (|o - pfd_offset_s| wide, whatever the PFD's reset width); then upd = ue AND (ue
//   delayed by d_up), dnd = de AND (de delayed by d_dn): upd rises d_up after ue rises if
//   ue is still high, and falls with ue. So upd is the part of the exclusive pulse beyond
//   the delay; the two sides share no state, and a correct pair never has both high.
//   dead_zone_s (dead_zone_dn_s) is the offset magnitude at which upd (o > 0) (dnd,
//   o < 0) first passes, as the bench measures it; dead_zone_dn_s defaults to
//   dead_zone_s (a creator alike on both sides). upd passes for o - pfd_offset_s > d_up
//   and dnd for pfd_offset_s - o > d_dn, so d_up = dead_zone_s - pfd_offset_s and
//   d_dn = dead_zone_dn_s + pfd_offset_s, and the model passes upd for o > dead_zone_s
//   and dnd for o < -dead_zone_dn_s. pfd_rst_s does not enter the creator (the
//   exclusive part ends at the lagging edge, before the reset).
// The creator's first width aid_w0_s (up) and aid_w0_dn_s (down, default aid_w0_s;
//   both default 0): in the circuit each side's exclusive part takes the lagging input
//   through its lag path (dzc.sp: three inverters into the exclusive NAND), so it ends
//   L_g after the lagging edge, and a pulse that passes reaches vdd/2 only some ps wide
//   (its gates' own edges): 20 ps and more past the edge upd and dnd are 8.0 to 15.6 ps
//   wider than the offset's excess (bench model's aid_w0_up_ps and aid_w0_dn_ps over the
//   corners, runs build/signoff/m36_C on commit 871f73b, schematic), the first pulses
//   past it 0.7 to 5.3 ps wide, growing 2 to 5 ps a ps of offset
//   (docs/failures/model-aid-creator-width.md). The model keeps the pass rule above
//   (the output rises d_up after ue if ue is still high: the dead zone, where pulses
//   first pass, does not move) and ends the output aid_w0 after the lagging
//   edge (upd: dn2's rise; dnd: up2's), or at once if the PFD's reset comes first (up2
//   and dn2 low: the exclusive NAND's input, as in the circuit). So a passing pulse is
//   aid_w0 + (|o| - dead zone) wide, ending aid_w0 after the lagging edge; with
//   aid_w0 = 0 it falls with ue, as before the parameter. Bench model measures aid_w0
//   a side as the mean of the width less the excess over the rows 20 ps or more past
//   the dead zone (benches/model.py, stage_aid).
// Aid pump: sources aid_i_a into icp while its up switch is on, sinks it while its down
//   switch is on (no net current with both), only while aen is high. The up switch
//   goes on aid_wp_s after upd's rise if upd is still high, and off at upd's fall; the
//   down switch alike on dnd with aid_wp_dn_s (default aid_wp_s; both default 0: the
//   switch follows its input). So a pulse w wide moves aid_i_a x max(0, w - aid_wp).
//   In the circuit (pump2.sp) the switch drive does not turn the 12-fin switch on for
//   the narrowest pulses (nothing below 9 to 17 ps over the corners, the same runs);
//   past that its charge rises 0.18 to 0.26 fC a ps of pulse until it joins about I2 x w
//   further out, so the model has the circuit's onset and less than its charge for wide
//   pulses
//   (docs/failures/model-aid-pump-onset.md). Bench model measures aid_wp a side as the
//   zero of the line of charge against width through the rows that move 0.1 fC or more,
//   from the narrowest such to 3 ps wider (benches/model.py, stage_aid). An aen
//   rise while a pulse is high counts from the pulse's rise, not from aen's. Its charge
//   up to any time: q_acc + run_i x (t - t_on), published as (q_acc, run_i, t_on).
// Assertion both_sides: upd rising while dnd is high, or dnd while upd is (a correct
//   creator never makes both; tests/faults/ holds a planted bug that does).
//   eclap_model_pkg's check() refuses a creator delay d_up or d_dn not above zero
//   (param: a dead zone that does not hold the balance point), and a negative aid_w0_s,
//   aid_w0_dn_s, aid_wp_s or aid_wp_dn_s.
`timescale 1ps/1fs
module aid_model
  import eclap_model_pkg::*;
(
  input  logic refd,
  input  logic div,
  input  logic den,
  input  logic aen,
  output logic up2,
  output logic dn2,
  output logic upd,
  output logic dnd,
  output real  q_acc,   // C delivered by the aid pump up to t_on
  output real  run_i,   // C/ps flowing into icp since t_on (+ source, - sink, 0 off)
  output real  t_on
);
  int gen_pfd = 0, gen_ref = 0, gen_ue = 0, gen_de = 0, gen_su = 0, gen_sd = 0;
  logic ue, de;
  bit up_on = 0, dn_on = 0;   // the aid pump's switches (on aid_wp after their input's rise)
  bit released = 0;     // den has seen a falling edge of refd (pfd.sp's release)

  initial begin
    up2 = 0; dn2 = 0; ue = 0; de = 0; upd = 0; dnd = 0;
    q_acc = 0.0; run_i = 0.0; t_on = 0.0;
  end

  // the creator's delays (ps), from the measured dead zone (header)
  function automatic real d_up();
    return ps("dead_zone_s") - opt("pfd_offset_s", PFD_OFFSET_DEFAULT_S) * 1e12;
  endfunction
  function automatic real d_dn();
    return opt("dead_zone_dn_s", need("dead_zone_s")) * 1e12 + opt("pfd_offset_s", PFD_OFFSET_DEFAULT_S) * 1e12;
  endfunction
  // the creator's first width (ps): its output ends this long after the lagging edge
  function automatic real w0_up();
    return opt("aid_w0_s", 0.0) * 1e12;
  endfunction
  function automatic real w0_dn();
    return opt("aid_w0_dn_s", opt("aid_w0_s", 0.0)) * 1e12;
  endfunction
  // the aid pump's lost width (ps): its switch goes on this long after its input's rise
  function automatic real wp_up();
    return opt("aid_wp_s", 0.0) * 1e12;
  endfunction
  function automatic real wp_dn();
    return opt("aid_wp_dn_s", opt("aid_wp_s", 0.0)) * 1e12;
  endfunction

  // ---- PFD
  // the reference edge reaches the set stage through the replica's delay
  always @(posedge refd) begin
    automatic int g = gen_ref;
    fork
      begin
        #(chps("div_delay_s") + opt("pfd_offset_s", PFD_OFFSET_DEFAULT_S) * 1e12);
        if (pfd_on() && g == gen_ref) set_up();
      end
    join_none
  end

  always @(posedge div) if (pfd_on()) set_dn();

  // the PFD's reset: den low or not yet released, or aen low with pfd_reset_by_aen
  function automatic bit pfd_on();
    return den && released && (aen || opt("pfd_reset_by_aen", 0.0) == 0.0);
  endfunction

  // the release: the first falling edge of refd after den rose
  always @(negedge refd) if (den) released = 1;

  always @(negedge den) begin
    released = 0;
    gen_ref++;
    clear();
  end

  always @(negedge aen) begin
    if (opt("pfd_reset_by_aen", 0.0) != 0.0) begin
      gen_ref++;
      clear();
    end
  end

  // a side that is already set ignores its input's edge
  task automatic set_up();
    if (up2) return;
    up2 = 1'b1;
    if (dn2) reset_later();
    creator();
  endtask

  task automatic set_dn();
    if (dn2) return;
    dn2 = 1'b1;
    if (up2) reset_later();
    creator();
  endtask

  // both sides set: clear pfd_rst_s later, unless a reset (den, aen) came first
  task automatic reset_later();
    automatic int g = gen_pfd;
    fork
      begin
        #(opt("pfd_rst_s", PFD_RST_DEFAULT_S) * 1e12);
        if (g == gen_pfd) clear();
      end
    join_none
  endtask

  task automatic clear();
    gen_pfd++;
    up2 = 1'b0;
    dn2 = 1'b0;
    creator();
  endtask

  // ---- dead-zone creator (analog/dzc.sp): each side from its own inputs, as the
  // circuit's up side (lag path, exclusive NAND, starved delay, AND: Nul*, Nuc*, Nue*,
  // Nua*) and down side (Ndl*, Nde*, Nda*) each take up2 and dn2 themselves:
  //   up:   ue = up2 AND NOT dn2,   upd = ue AND (ue delayed by d_up)
  //   down: de = dn2 AND NOT up2,   dnd = de AND (de delayed by d_dn)
  // with the output's end moved aid_w0 past the lagging edge (the lag path; header), cut
  // at once by the PFD's reset. Nothing joins the two sides, so a wrong side can raise
  // its output while the other's is high; both_sides watches for it at every rise of
  // upd or dnd.
  task automatic creator();
    up_side();
    dn_side();
  endtask

  task automatic up_side();
    logic ue_n;
    ue_n = up2 && !dn2;
    if (ue_n && !ue) begin
      ue = 1'b1;
      gen_ue++;
      arm_up(gen_ue);
    end else if (!ue_n && ue) begin
      ue = 1'b0;
      gen_ue++;
      // the lagging edge (dn2 with up2 still high): upd ends aid_w0 later
      if (up2 && w0_up() > 0.0) lag_up(gen_ue);
      else set_upd(1'b0);
    end
    // the PFD's reset (up2 low) ends upd at once
    if (!up2 && upd) set_upd(1'b0);
  endtask

  task automatic dn_side();
    logic de_n;
    de_n = dn2 && !up2;
    if (de_n && !de) begin
      de = 1'b1;
      gen_de++;
      arm_dn(gen_de);
    end else if (!de_n && de) begin
      de = 1'b0;
      gen_de++;
      if (dn2 && w0_dn() > 0.0) lag_dn(gen_de);
      else set_dnd(1'b0);
    end
    if (!dn2 && dnd) set_dnd(1'b0);
  endtask

  // an output's end aid_w0 after the lagging edge, unless a new exclusive part began
  task automatic lag_up(input int g);
    fork
      begin
        #(w0_up());
        if (g == gen_ue && upd) set_upd(1'b0);
      end
    join_none
  endtask

  task automatic lag_dn(input int g);
    fork
      begin
        #(w0_dn());
        if (g == gen_de && dnd) set_dnd(1'b0);
      end
    join_none
  endtask

  // each output rises once its exclusive part has been high for its delay
  task automatic arm_up(input int g);
    fork
      begin
        #(rmax(d_up(), 0.0));
        if (g == gen_ue && ue) set_upd(1'b1);
      end
    join_none
  endtask

  task automatic arm_dn(input int g);
    fork
      begin
        #(rmax(d_dn(), 0.0));
        if (g == gen_de && de) set_dnd(1'b1);
      end
    join_none
  endtask

  task automatic set_upd(input logic v);
    if (v && !upd && dnd) fail("both_sides", "upd rose while dnd was high");
    if (v != upd) begin
      upd = v;
      gen_su++;
      if (!v) up_on = 1'b0;
      else if (wp_up() <= 0.0) up_on = 1'b1;
      else switch_up(gen_su);
    end
    pump();
  endtask

  task automatic set_dnd(input logic v);
    if (v && !dnd && upd) fail("both_sides", "dnd rose while upd was high");
    if (v != dnd) begin
      dnd = v;
      gen_sd++;
      if (!v) dn_on = 1'b0;
      else if (wp_dn() <= 0.0) dn_on = 1'b1;
      else switch_dn(gen_sd);
    end
    pump();
  endtask

  // a switch goes on aid_wp after its input's rise, if the input is still high
  task automatic switch_up(input int g);
    fork
      begin
        #(wp_up());
        if (g == gen_su && upd) begin
          up_on = 1'b1;
          pump();
        end
      end
    join_none
  endtask

  task automatic switch_dn(input int g);
    fork
      begin
        #(wp_dn());
        if (g == gen_sd && dnd) begin
          dn_on = 1'b1;
          pump();
        end
      end
    join_none
  endtask

  // ---- aid pump (analog/pump2.sp): its up switch sources aid_i_a while on, its down
  // switch sinks it while on (both at once: no net current), while aen is high; bring
  // the charge up to now, then take the new current
  task automatic pump();
    real now;
    now = $realtime;
    q_acc = q_acc + run_i * (now - t_on);
    t_on = now;
    if (!aen) run_i = 0.0;
    else      run_i = ((up_on ? 1.0 : 0.0) - (dn_on ? 1.0 : 0.0)) * need("aid_i_a") * 1e-12;
  endtask

  always @(aen) pump();
endmodule
