// ring_model: the ring oscillator with its band bank (analog/ring.sp), as its phase.
//
//   d(phase)/dt = f_b(vctl)      phase in cycles; a rising edge at every integer
//
// f_b is the table of the parameter file (linear between points). The phase is
// advanced on the TICK grid with the frequency held over each tick at its value for
// the control voltage at the tick's start; each tick the model publishes the piece
// (t0, ph0, fr) that holds until t1, the next tick, so that the divider and the APD
// take the ring's edge times from it. ren low stops the ring (fr = 0): the circuit's
// stopped ring is held high (analog/ring.sp: stage 1 is NAND(ring, ren)). ren's rise (on
// a ref_buf edge) puts the first rising edge t_s after refd, which follows ref_buf by
// refd_delay_s: t_s = ring_start_s if the set gives it, else one ring period at the
// frequency the ring starts at (the held-high ring falls once, then rises: its first
// rising edge comes about a period after ren, so that the divider's N-th edge comes
// near refd(k+1), as the circuit's own start gives it: model/README.md). A start more
// than half a period away is modelled as the held ring's first fall half a period
// before the first rise, the ring stopped until then (no edge for the divider or the
// APD before it). f_scale is a bench hook (a step of the ring's frequency, as a supply
// or temperature step would give).
// Hand-over (scenario bench of eclap_model_top.sv): a rise of hv moves the running
// ring's phase by less than half a cycle so that its next rising edge comes at hv_edge
// (ps), at the frequency of the control voltage then: that edge is the model's own edge
// nearest hv_edge (its label, the integer the phase crosses there, kept), so the edges
// keep their labels and the divider counts none twice or not at all (div_model.sv
// checks that no trigger label lies in the move); hv_shift is how far that edge moved
// (ps, positive later) from its own time at the model's own frequency. An hv_edge not
// after the hand-over, or a period or more after it at the new frequency, or a ring not
// running, is an assertion (handover).
// Assertions: vctl_window (vctl outside [vctl_min_v, vctl_max_v] while the ring runs
// and the precharge is off); code_range (an unknown band code, or with ring_band_only a
// band whose table the set does not give, asked while the ring runs); handover (above).
`timescale 1ps/1fs
module ring_model
  import eclap_model_pkg::*;
(
  input  logic       tick,
  input  real        vctl,     // V
  input  logic [3:0] b,
  input  logic       ren,
  input  logic       pen,
  input  real        f_scale,  // 1.0 but for a bench's frequency step
  input  logic       hv,       // a bench's hand-over of the phase (header)
  input  real        hv_edge,  // ps: where the next rising edge is to come
  output real        hv_shift, // ps: how far the model's own next edge was moved
  output real        t0,       // ps: the piece of phase that holds from t0 to t1
  output real        t1,
  output real        ph0,      // cycles at t0
  output real        fr,       // cycles a ps
  output int         seq       // changes at every new piece
);
  logic ren_seen = 1'b0;
  int   n_win = 0;
  bit   pending = 0;      // ren is high and the held ring has not fallen yet
  real  k_start = 0.0;    // the phase (an integer) of the first rising edge after ren
  logic go = 1'b0;        // pulses when a pending start begins
  int   gen_go = 0;
  real  hv_t = -1.0;      // the hand-over's instant (one a run)

  initial begin
    hv_shift = 0.0;
    t0 = 0.0;
    t1 = TICK_PS;
    ph0 = 0.0;
    fr = 0.0;
    seq = 0;
  end

  function automatic real freq_now();
    if ($isunknown(b)) begin
      fail("code_range", "band code unknown");
      return 0.0;
    end
    if (band_only >= 0 && int'(b) != band_only) begin
      fail("code_range", $sformatf("band %0d asked while running, but only band %0d's table is given (ring_band_only)",
                                   b, band_only));
      return ring_hz(band_only, vctl) * f_scale * 1e-12;
    end
    return ring_hz(int'(b), vctl) * f_scale * 1e-12;
  endfunction

  always @(posedge tick or posedge ren or negedge ren or posedge go or posedge hv) begin
    real now, ph, f, t_first, k_next, t_own;
    now = $realtime;
    ph  = ph0 + fr * (now - t0);
    if (hv && hv_t < 0.0 && ren && ren_seen && !pending && fr > 0.0) begin
      // the hand-over: the phase nearest its own whose next edge comes at hv_edge
      hv_t = now;
      f = freq_now();
      if (!(hv_edge > now && f > 0.0 && f * (hv_edge - now) < 1.0)) begin
        fail("handover", $sformatf("next edge at %.3f ps asked at %.3f ps: not after it, or a period (%.3f ps) or more after it",
                                   hv_edge, now, (f > 0.0) ? 1.0 / f : 0.0));
      end else begin
        k_next = $floor(ph + f * (hv_edge - now) + 0.5);   // the label of the edge moved
        t_own = now + (k_next - ph) / fr;
        hv_shift = hv_edge - t_own;
        fr = f;
        ph = k_next - f * (hv_edge - now);
      end
    end else if (hv && hv_t < 0.0) begin
      hv_t = now;
      fail("handover", "the ring is not running at the hand-over");
      fr = ren && !pending ? freq_now() : 0.0;
    end else if (ren && !ren_seen) begin
      // start: the first rising edge t_s after refd (header)
      f = freq_now();
      k_start = $ceil(ph);
      t_first = now + ps_opt("refd_delay_s", 55e-12) +
                (given_any("ring_start_s") ? chps("ring_start_s") : ((f > 0.0) ? 1.0 / f : 0.0));
      if (f > 0.0 && t_first - now > 0.5 / f) begin
        // the held ring falls half a period before its first rise
        pending = 1;
        fr = 0.0;
        gen_go++;
        start_at(t_first - 0.5 / f, gen_go);
      end else begin
        pending = 0;
        fr = f;
        ph = k_start - f * (t_first - now);
      end
    end else if (ren && pending) begin
      if (go) begin
        pending = 0;
        fr = freq_now();
        ph = k_start - 0.5;
      end else begin
        fr = 0.0;
      end
    end else if (ren) begin
      fr = freq_now();
    end else begin
      pending = 0;
      gen_go++;
      fr = 0.0;
    end
    ren_seen = ren;
    if (tick && now >= t1 - 1e-6) t1 = now + TICK_PS;
    ph0 = ph;
    t0  = now;
    seq = seq + 1;
    if (ren && !pen && (vctl < need("vctl_min_v") || vctl > need("vctl_max_v"))) begin
      n_win++;
      if (n_win == 1 || n_win % 10000 == 0)
        fail("vctl_window", $sformatf("vctl = %.4f V outside the control window", vctl));
    end
  end

  // the pending start's moment: a pulse on go (dropped if ren fell meanwhile)
  task automatic start_at(input real t, input int g);
    fork
      begin
        #(t - $realtime);
        if (g == gen_go && pending) begin
          go = 1'b1;
          #(0.001);
          go = 1'b0;
        end
      end
    join_none
  endtask

  function automatic real ps_opt(input string name, input real dflt);
    return opt(name, dflt) * 1e12;
  endfunction
endmodule
