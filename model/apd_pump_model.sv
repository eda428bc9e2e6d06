// apd_pump_model: the main path, APD + PAC + amplitude-controlled pump (analog/apd.sp,
// pac.sp, pump.sp), as the net charge of one reference cycle against the phase error.
//
// At each refd edge t_r: dt = (the ring's rising edge nearest t_r) - t_r, so that
// -T/2 < dt <= T/2 with T the ring's period at that moment. The charge Q of the cycle
// (eclap_model_pkg's q_main; model/README.md, "The main path"), at gain code g:
//   with the charge table (qmain_*): the table's charge at dt, linear between its
//     points and its end values beyond its ends, times G_t(g) / G_t(qmain_code) at
//     another code and gt_scale at the channel;
//   without it:
//   capture_early_s <= dt <= capture_late_s:   Q = clamp(G_t(g) x (dt - lock_offset(g))
//                                              x T_ref, -q_sat_dn_c, q_sat_c)
//   outside the capture, either side:          Q = the saturated charge with the sign of
//                                              dt (apd_outside_up = 0, the default:
//                                              today's APD), or +q_sat_c whichever
//                                              side (1: the first APD)
//   the ring stopped (ren low: no edge, the    Q = q_stopped_c at the channel, times
//   ring node held high):                      G_t(g) / G_t(q_stopped_code); without
//                                              it (sets written before the name)
//                                              +q_sat_c, or the table's late end
// G_t(g) includes gt_scale at the channel; the capture, td_s and pump_delay_s are the
// channel's (per-channel values, eclap_model_pkg's resolve).
// Today's APD (analog/apd.sp) gives the error's sign over the whole ring period outside
// its capture: a ring edge inside its aperture but outside the capture sets both PFD
// sides with the longer pulse on the error's side; an early edge before the aperture
// gives dn through side x, a late one after it up alone (bench apd: no wrong-sign point).
// So where the aperture ends makes no difference to the sign, and the model, which has
// one saturated charge a side, does not read the window (window_early_s and window_late_s
// are accepted and not read: model/README.md). Not modelled: the circuit's sign turns
// where the ring's falling edge meets refd, a few ps before T/2 (bench apd, tt, N = 28,
// run build/signoff/apd_tt28 in analog/apd.sp's header, schematic: between +60 and +70
// ps, T/2 = 71.6 ps), so for dt within a few ps below +T/2 the circuit gives dn where the
// model gives up.
// Q is delivered as a constant current Q / td_s from pump_delay_s - td_s/2 to
// pump_delay_s + td_s/2 after t_r (the pump's pulse of T_d, equal amplitudes VP/VN
// less the error). The model publishes the charge delivered up to any time through
// (q_done, pa, pb, pi): q_done + pulse_q(pa, pb, pi, t).
// Pump gate (pg, from the hand-over gate, model/aidgate_model.sv; wingen's pump gate input
// in the circuit): a cycle whose refd edge finds pg low delivers no charge, since the gate
// holds pg steady from ref_buf's rise over the whole pump pulse (analog/aidgate.sp). The
// cycle still counts, and dt_ps and edge_seen are still given.
// Assertion both_sides: a pulse still running when the next refd edge comes (up and
// down outputs of two cycles at once: a reference period shorter than pump_delay_s +
// td_s / 2, which a bench's reference edges can give, or a pulse placed wrong), or an
// unknown gain code (code_range); code_range also for a code whose G_t the set does not
// give (gt_code_only).
`timescale 1ps/1fs
module apd_pump_model
  import eclap_model_pkg::*;
(
  input  logic       refd,
  input  logic       pg,     // pump gate: low holds this cycle's pump pulse off
  input  logic [4:0] g,
  input  real        t0,     // the ring's current piece of phase
  input  real        ph0,
  input  real        fr,
  output real        q_done, // C delivered by pulses that have ended
  output real        pa,     // the current pulse: start, end (ps), current (C/ps)
  output real        pb,
  output real        pi,
  output real        dt_ps,  // the last cycle's offset (nan-free: 0 with no edge)
  output bit         edge_seen, // the ring ran at the last refd edge: dt_ps is its offset
  output int         cycle
);
  initial begin
    q_done = 0.0;
    pa = 0.0;
    pb = 0.0;
    pi = 0.0;
    dt_ps = 0.0;
    edge_seen = 0;
    cycle = 0;
  end

  always @(posedge refd) begin
    real now, ph, x, q;
    int  c;
    now = $realtime;
    if (now < pb) fail("both_sides", "the pump's pulse overlaps the next reference edge");
    q_done = q_done + pulse_q(pa, pb, pi, pb);
    if ($isunknown(g)) begin
      fail("code_range", "gain code unknown");
      c = 0;
    end else begin
      c = int'(g);
    end
    edge_seen = 0;
    if (fr > 0.0) begin
      if (gt_only >= 0) void'(gt_of(c));    // a code whose G_t is not given: code_range
      ph = ph0 + fr * (now - t0);
      x = ph - $floor(ph + 0.5);            // -0.5 .. 0.5: phase past the nearest edge
      dt_ps = -x / fr;
      edge_seen = 1;
      q = q_main(c, dt_ps);
    end else begin
      dt_ps = 0.0;
      q = q_stopped(c);
    end
    if (!pg) q = 0.0;
    pa = now + chps("pump_delay_s") - chps("td_s") / 2.0;
    pb = pa + chps("td_s");
    pi = q / chps("td_s");
    cycle = cycle + 1;
  end
endmodule
