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
// Dead-zone creator (dzc.sp, the exclusive-pulse creator): first the exclusive parts
//   ue = up2 AND NOT dn2 and de = dn2 AND NOT up2, each lasting from the leading edge
//   to the lagging one (|o - pfd_offset_s| wide, whatever the PFD's reset width); then
//   upd = ue AND (ue delayed by d_up), dnd = de AND (de delayed by d_dn): upd rises d_up
//   after ue rises if ue is still high, and falls with ue. So upd is the part of the
//   exclusive pulse beyond the delay, and upd and dnd are never high together.
//   dead_zone_s (dead_zone_dn_s) is the offset magnitude at which upd (o > 0) (dnd,
//   o < 0) first passes, as the bench measures it; dead_zone_dn_s defaults to
//   dead_zone_s (a creator alike on both sides). upd passes for o - pfd_offset_s > d_up
//   and dnd for pfd_offset_s - o > d_dn, so d_up = dead_zone_s - pfd_offset_s and
//   d_dn = dead_zone_dn_s + pfd_offset_s, and the model passes upd for o > dead_zone_s
//   and dnd for o < -dead_zone_dn_s. pfd_rst_s does not enter the creator (the
//   exclusive part ends at the lagging edge, before the reset).
// Aid pump: sources aid_i_a into icp while upd is high, sinks it while dnd is high,
//   only while aen is high. Its charge up to any time: q_acc + (run: sign x i x (t -
//   t_on)), published as (q_acc, run_i, t_on).
// Assertion both_sides: upd and dnd high at once (the creator never makes both).
//   eclap_model_pkg's check() refuses a creator delay d_up or d_dn not above zero
//   (param: a dead zone that does not hold the balance point).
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
  int gen_pfd = 0, gen_ref = 0, gen_ue = 0, gen_de = 0;
  logic ue, de;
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

  // ---- dead-zone creator: exclusive parts, then each passed beyond its delay
  task automatic creator();
    logic ue_n, de_n;
    ue_n = up2 && !dn2;
    de_n = dn2 && !up2;
    if (ue_n && !ue) begin
      ue = 1'b1;
      gen_ue++;
      arm(1, gen_ue);
    end else if (!ue_n && ue) begin
      ue = 1'b0;
      gen_ue++;
      upd = 1'b0;
    end
    if (de_n && !de) begin
      de = 1'b1;
      gen_de++;
      arm(0, gen_de);
    end else if (!de_n && de) begin
      de = 1'b0;
      gen_de++;
      dnd = 1'b0;
    end
    pump();
  endtask

  // the output rises once its exclusive part has been high for the delay
  task automatic arm(input bit is_up, input int g);
    fork
      begin
        #(rmax(is_up ? d_up() : d_dn(), 0.0));
        if (is_up && g == gen_ue && ue) begin
          upd = 1'b1;
          pump();
        end
        if (!is_up && g == gen_de && de) begin
          dnd = 1'b1;
          pump();
        end
      end
    join_none
  endtask

  // ---- aid pump: bring the charge up to now, then take the new current
  task automatic pump();
    real now;
    now = $realtime;
    q_acc = q_acc + run_i * (now - t_on);
    t_on = now;
    if (upd && dnd) fail("both_sides", "upd and dnd high at once");
    if (!aen)      run_i = 0.0;
    else if (upd)  run_i = need("aid_i_a") * 1e-12;
    else if (dnd)  run_i = -need("aid_i_a") * 1e-12;
    else           run_i = 0.0;
  endtask

  always @(aen) pump();
endmodule
