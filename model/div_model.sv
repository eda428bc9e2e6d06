// div_model: the aid path's programmable divider (analog/div.sp), N = m = 20..28.
//
// den's rise (on a ref_buf edge) starts the count from the divider's standby state,
// the state of every 2/3 cell at a div edge (analog/div.sp, "Standby"): the first
// trigger edge is the ring's N-th rising edge after den (the first rising edge after
// den counts as the first, as the circuit's clock latch passes den only while the ring
// is low), and every N-th edge after that; div rises div_delay_s after each trigger
// edge and stays high one ring period. den low stops the divider and clears div. The
// ring's edges are the integer crossings of its phase, taken from each piece that
// ring_model publishes, so div's edges come at their modelled times.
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

  initial div = 1'b0;

  function automatic int ratio();
    if ($isunknown(m) || m < 5'd20 || m > 5'd28) begin
      fail("code_range", $sformatf("divider ratio m = %0d outside 20..28", m));
      return 28;
    end
    return int'(m);
  endfunction

  task automatic pulse_at(input real t_rise, input real width, input int g);
    fork
      begin
        #(t_rise - $realtime);
        if (g == gen) begin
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
    ph_end = ph0 + fr * (t1 - t0);
    while (kn <= ph_end) begin
      tk = t0 + (kn - ph0) / fr;
      if (tk >= $realtime - 1e-6)
        pulse_at(tk + ps("div_delay_s"), 1.0 / fr, gen);
      kn = kn + ratio();
    end
  endtask

  always @(posedge den or negedge den) begin
    gen++;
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

  always @(seq) scan();
endmodule
