// apd_pump_model: the main path, APD + PAC + amplitude-controlled pump (analog/apd.sp,
// pac.sp, pump.sp), as the net charge of one reference cycle against the phase error.
//
// At each refd edge t_r: dt = (the ring's rising edge nearest t_r) - t_r, so that
// -T/2 < dt <= T/2 with T the ring's period at that moment.
//   capture_early_s <= dt <= capture_late_s:   Q = clamp(G_t(g) x dt x T_ref, +-q_sat_c)
//   outside the capture, either side:          Q = q_sat_c with the sign of dt
//                                              (apd_outside_up = 0, the default:
//                                              today's APD), or +q_sat_c whichever
//                                              side (1: the first APD)
//   the ring stopped (no edge at all):         Q = +q_sat_c
// Today's APD (analog/apd.sp) gives the error's sign over the whole ring period outside
// its capture: a ring edge inside its aperture but outside the capture sets both PFD
// sides with the longer pulse on the error's side; an early edge before the aperture
// gives dn through side x, a late one after it up alone (bench apd: no wrong-sign point).
// So where the aperture ends makes no difference to the sign, and the model, which has
// one saturated charge, does not read the window (window_early_s and window_late_s are
// accepted and not read: model/README.md). Not modelled: the circuit's sign turns where
// the ring's falling edge meets refd, a few ps before T/2 (bench apd, tt, N = 28, run
// build/signoff/apd_tt28 in analog/apd.sp's header, schematic: between +60 and +70 ps,
// T/2 = 71.6 ps), so for dt within a few ps below +T/2 the circuit gives dn where the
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
// down outputs of two cycles at once), or an unknown gain code.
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
    real now, ph, x, q, qsat, gt_c;
    now = $realtime;
    if (now < pb) fail("both_sides", "the pump's pulse overlaps the next reference edge");
    q_done = q_done + pulse_q(pa, pb, pi, pb);
    qsat = need("q_sat_c");
    if ($isunknown(g)) begin
      fail("code_range", "gain code unknown");
      gt_c = gt[0];
    end else begin
      gt_c = gt[int'(g)];
    end
    edge_seen = 0;
    q = qsat;
    if (fr > 0.0) begin
      ph = ph0 + fr * (now - t0);
      x = ph - $floor(ph + 0.5);            // -0.5 .. 0.5: phase past the nearest edge
      dt_ps = -x / fr;
      edge_seen = 1;
      if (dt_ps >= ps("capture_early_s") && dt_ps <= ps("capture_late_s"))
        q = clamp(gt_c * dt_ps * 1e-12 * T_REF_PS * 1e-12, -qsat, qsat);
      else if (opt("apd_outside_up", 0.0) != 0.0)
        q = qsat;
      else
        q = (dt_ps < 0.0) ? -qsat : qsat;
    end else begin
      dt_ps = 0.0;
    end
    if (!pg) q = 0.0;
    pa = now + ps("pump_delay_s") - ps("td_s") / 2.0;
    pb = pa + ps("td_s");
    pi = q / ps("td_s");
    cycle = cycle + 1;
  end
endmodule
