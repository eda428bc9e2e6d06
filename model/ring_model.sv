// ring_model: the ring oscillator with its band bank (analog/ring.sp), as its phase.
//
//   d(phase)/dt = f_b(vctl)      phase in cycles; a rising edge at every integer
//
// f_b is the table of the parameter file (linear between points). The phase is
// advanced on the TICK grid with the frequency held over each tick at its value for
// the control voltage at the tick's start; each tick the model publishes the piece
// (t0, ph0, fr) that holds until t1, the next tick, so that the divider and the APD
// take the ring's edge times from it. ren low stops the ring (fr = 0); ren's rise (on
// a ref_buf edge) puts the first rising edge ring_start_s after refd, which follows
// ref_buf by refd_delay_s. f_scale is a bench hook (a step
// of the ring's frequency, as a supply or temperature step would give).
// Assertions: vctl_window (vctl outside [vctl_min_v, vctl_max_v] while the ring runs
// and the precharge is off); code_range (an unknown band code).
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
  output real        t0,       // ps: the piece of phase that holds from t0 to t1
  output real        t1,
  output real        ph0,      // cycles at t0
  output real        fr,       // cycles a ps
  output int         seq       // changes at every new piece
);
  logic ren_seen = 1'b0;
  int   n_win = 0;

  initial begin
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
    return ring_hz(int'(b), vctl) * f_scale * 1e-12;
  endfunction

  always @(posedge tick or posedge ren or negedge ren) begin
    real now, ph;
    now = $realtime;
    ph  = ph0 + fr * (now - t0);
    if (ren && !ren_seen) begin
      // start: the first rising edge ring_start_s after ren's rise
      fr = freq_now();
      ph = $ceil(ph) - fr * (ps_opt("refd_delay_s", 55e-12) + ps_opt("ring_start_s", 30e-12));
    end else if (ren) begin
      fr = freq_now();
    end else begin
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

  function automatic real ps_opt(input string name, input real dflt);
    return opt(name, dflt) * 1e12;
  endfunction
endmodule
