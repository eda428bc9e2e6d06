// div_model: the aid path's programmable divider (analog/div.sp), N = m = 20..28.
//
// den's rise (on a ref_buf edge) starts the count from the divider's standby state,
// the state of every 2/3 cell at a div edge (analog/div.sp, "Standby"): the first
// trigger edge is the ring's N-th rising edge after den (the first rising edge after
// den counts as the first, as the circuit's clock latch passes den only while the ring
// is low), and every N-th edge after that; div rises div_delay_s after each trigger
// edge (div_delay_s at the channel) and stays high one ring period. den low stops the divider and clears div. The
// ring's edges are the integer crossings of its phase, taken from each piece that
// ring_model publishes, so div's edges come at their modelled times. A piece that
// begins before the last trigger edge scheduled (a bench's hand-over of the ring's phase,
// ring_model.sv) takes that edge back and schedules it again from the new piece; every
// other edge is scheduled once. A piece whose phase at its start is not where the last
// piece left it (a hand-over) must not move the phase across a trigger label, which
// would count that edge twice or not at all: assertion handover.
// Assertion code_range: m outside 20..28 (or unknown) while the divider runs.
`timescale 1ps/1fs
module div_model
  import eclap_model_pkg::*;
(
  input  logic       den,
  input  logic [4:0] m,
  input  real        t0,    // the ring's current piece of phase (ring_model)
  input  real        t1,
  input  real        ph0,
  input  real        fr,
  input  int         seq,
  output logic       div
);
  real kn;              // the phase (an integer) of the next trigger edge
  int  gen = 0;         // pulses scheduled under an older gen are dropped
  bit  running = 0;
  int  id = 0;          // the last pulse scheduled, its trigger edge's time (ps)
  real t_last_edge = -1.0;
  int  dropped = -1;    // a pulse taken back (its id)
  real p_t0 = 0.0, p_ph0 = 0.0, p_fr = 0.0;   // the last piece

  initial div = 1'b0;

  function automatic int ratio();
    if ($isunknown(m) || m < 5'd20 || m > 5'd28) begin
      fail("code_range", $sformatf("divider ratio m = %0d outside 20..28", m));
      return 28;
    end
    return int'(m);
  endfunction

  task automatic pulse_at(input real t_rise, input real width, input int g, input int k);
    fork
      begin
        #(t_rise - $realtime);
        if (g == gen && k != dropped) begin
          div = 1'b1;
          #(width);
          if (g == gen) div = 1'b0;
        end
      end
    join_none
  endtask

  // trigger edges of the current piece, from now on
  task automatic scan();
    real ph_end, tk;
    if (!running || fr <= 0.0) return;
    if (t_last_edge > t0 + 1e-6) begin
      // the last edge scheduled lies after this piece's start: schedule it again
      dropped = id;
      kn = kn - ratio();
      t_last_edge = -1.0;
    end
    ph_end = ph0 + fr * (t1 - t0);
    while (kn <= ph_end) begin
      tk = t0 + (kn - ph0) / fr;
      if (tk >= $realtime - 1e-6) begin
        id++;
        t_last_edge = tk;
        pulse_at(tk + chps("div_delay_s"), 1.0 / fr, gen, id);
      end
      kn = kn + ratio();
    end
  endtask

  always @(posedge den or negedge den) begin
    gen++;
    t_last_edge = -1.0;
    if (den) begin
      running = 1;
      // the ring's first rising edge after den is the first count; the N-th triggers
      kn = $ceil(ph0 + fr * ($realtime - t0)) + ratio() - 1;
      scan();
    end else begin
      running = 0;
      div = 1'b0;
    end
  end

  // a jump of the phase between pieces (a hand-over) across a trigger label
  always @(seq) begin
    real ph_was, lo, hi;
    ph_was = p_ph0 + p_fr * (t0 - p_t0);
    if (running && p_fr > 0.0 && fr > 0.0 && rabs(ph0 - ph_was) > 1e-9) begin
      lo = rmin(ph0, ph_was);
      hi = rmax(ph0, ph_was);
      if ((kn > lo && kn <= hi) || (kn - ratio() > lo && kn - ratio() <= hi))
        fail("handover", $sformatf("the ring's phase moved from %.4f to %.4f across a trigger edge (%.0f)",
                                   ph_was, ph0, (kn > lo && kn <= hi) ? kn : kn - ratio()));
    end
    p_t0 = t0;
    p_ph0 = ph0;
    p_fr = fr;
    scan();
  end
endmodule
