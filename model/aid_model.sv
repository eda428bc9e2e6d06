// aid_model: the frequency-locked aid path after the divider: aid PFD (analog/pfd.sp),
// dead-zone creator (dzc.sp) and aid pump (pump2.sp).
//
// PFD: up2 rises at the reference edge as the PFD sees it, refd delayed by the
//   divider's replica (div_delay_s + pfd_offset_s), dn2 at div's rising edge; once
//   both are high they clear together pfd_rst_s later. So up2 is (div's trigger edge
//   - refd - pfd_offset_s) + pfd_rst_s wide when div is late, and dn2 likewise when it
//   is early. The PFD is held in reset while den is low: it starts in step with the
//   divider; with pfd_reset_by_aen = 1 also while aen is low (then it watches nothing
//   in lock). (Today's pfd.sp has no reset input; the model assumes one.)
// Dead-zone creator: upd = up2 AND (up2 delayed by dead_zone_s + pfd_rst_s), so a
//   pulse passes only the part by which the error exceeds dead_zone_s; dnd alike.
// Aid pump: sources aid_i_a into icp while upd is high, sinks it while dnd is high,
//   only while aen is high. Its charge up to any time: q_acc + (run: sign x i x (t -
//   t_on)), published as (q_acc, run_i, t_on).
// Assertion both_sides: upd and dnd high at once.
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
  int gen_up = 0, gen_dn = 0, gen_ref = 0;

  initial begin
    up2 = 0; dn2 = 0; upd = 0; dnd = 0;
    q_acc = 0.0; run_i = 0.0; t_on = 0.0;
  end

  // ---- PFD
  // the reference edge reaches the set stage through the replica's delay
  always @(posedge refd) begin
    automatic int g = gen_ref;
    fork
      begin
        #(ps("div_delay_s") + opt("pfd_offset_s", 0.0) * 1e12);
        if (pfd_on() && g == gen_ref) set_up();
      end
    join_none
  end

  always @(posedge div) if (pfd_on()) set_dn();

  // the PFD's reset: den low, or aen low with pfd_reset_by_aen
  function automatic bit pfd_on();
    return den && (aen || opt("pfd_reset_by_aen", 0.0) == 0.0);
  endfunction

  always @(negedge den) begin
    gen_ref++;
    clear();
  end

  always @(negedge aen) begin
    if (opt("pfd_reset_by_aen", 0.0) != 0.0) begin
      gen_ref++;
      clear();
    end
  end

  task automatic set_up();
    up2 = 1'b1;
    gen_up++;
    dz_arm(1, gen_up);
    if (dn2) reset_later();
  endtask

  task automatic set_dn();
    dn2 = 1'b1;
    gen_dn++;
    dz_arm(0, gen_dn);
    if (up2) reset_later();
  endtask

  task automatic reset_later();
    automatic int gu = gen_up, gd = gen_dn;
    fork
      begin
        #(opt("pfd_rst_s", 45e-12) * 1e12);
        if (gu == gen_up && gd == gen_dn) clear();
      end
    join_none
  endtask

  task automatic clear();
    gen_up++;
    gen_dn++;
    up2 = 1'b0;
    dn2 = 1'b0;
    upd = 1'b0;
    dnd = 1'b0;
    pump();
  endtask

  // ---- dead-zone creator: the output rises once its input has been high for the delay
  task automatic dz_arm(input bit is_up, input int g);
    fork
      begin
        #(ps("dead_zone_s") + opt("pfd_rst_s", 45e-12) * 1e12);
        if (is_up && g == gen_up && up2) begin
          upd = 1'b1;
          pump();
        end
        if (!is_up && g == gen_dn && dn2) begin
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
