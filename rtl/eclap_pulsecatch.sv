// eclap_pulsecatch: reports each reference cycle in which an asynchronous pulse
// input (upd or dnd of the dead-zone creator) was high as a one-cycle strobe in the
// clk (ref_buf) domain: a pulse-stretching catcher. No flop is clocked by the pulse.
//
// The pulse sets a flag through the flag's asynchronous set (a level, not an edge:
// a pulse sets it for as long as it lasts); the flag is cleared by the first clk edge
// at which the pulse is low, so it stretches any pulse that sets it to that edge. The
// clk domain samples the flag on the same edges (s1: the flag's value before the edge
// clears it, as in a shift register) and s2 resolves s1, which may go metastable when
// the flag rises next to a clk edge. strobe is s2: one cycle high for every clk edge
// at which the flag was set, two clk edges after it.
//
// What is counted: reference cycles with a pulse, at most one a cycle. A pulse shorter
// than a reference period that lies between two clk edges counts once; a pulse that is
// still high at a clk edge keeps the flag set through that edge and counts in each
// cycle it reaches (a standing fight of the aid PFD, up2 or dn2 high for most of every
// cycle, counts in every cycle). In lock the pulses start about 0.15 ns after ref_buf's
// edge (refd 55 ps, the PFD's replica of the divider, the creator's delay) and are far
// shorter than the cycle, so they count once. A pulse that rises within the sampling
// register's setup and hold about a clk edge counts in that cycle or the next, or,
// when it is also gone before that edge clears the flag, not at all.
//
// Minimum pulse: 55 ps. The flag must map to the kit's flop with asynchronous set and
// reset, DFFASRHQNx1_ASAP7_75t_R (its SETN active low: an inverter in front; RESETN
// tied high: the flag has no reset of its own, the clk edges clear it). The
// kit's library gives SETN a minimum pulse width of 52.3 to 55.0 ps at SS for input
// transitions of 5 to 20 ps (37.3 to 41.1 ps at TT, 25.3 to 30.5 ps at FF; with CLK
// high, the larger of its two cases; /opt/orfs/flow/platforms/asap7/lib/NLDM/
// asap7sc7p5t_SEQ_RVT_{SS,TT,FF}_nldm_220123.lib, read for this header, no simulation).
// A pulse of at least 55 ps sets the flag at every corner; a narrower one may set it,
// leave it unset or leave it metastable for s1 and s2 to resolve: it is counted or
// missed, never counted twice, and never reaches the sequencer as an unknown level.
// At the top the dead-zone creator's pulses (a few ps to tens of ps near its dead
// zone's edge) reach upd and dnd through the pulse stretchers (analog/pstretch.sp):
// every creator pulse that moves 0.1 fC or more through the aid pump comes out at
// least 112.8 / 155.1 / 84.5 ps wide at tt / ss / ff (bench pstretch, schematic; that
// cell's header names the runs), above this catcher's 55 ps, and ends within 0.21 ns of
// the creator's pulse, so it counts in one cycle. A creator pulse below the stretcher's
// minimum (6.1 to 6.5 ps at tt, 8.9 at ss, 4.6 to 5.5 at ff) gives no output that
// crosses vdd / 2 and is not counted: bench pstretch's narrowest pulses are that test,
// below the narrowest pulse that moves 0.1 fC (9.8 to 18.3 ps over the corners).
`timescale 1ps/1fs
module eclap_pulsecatch (
  input  logic clk,     // ref_buf
  input  logic rst_n,   // asynchronous, active low
  input  logic pulse,   // asynchronous pulse (active high)
  output logic strobe   // high for one clk cycle for each cycle with a pulse
);
  logic flag;   // set by the pulse's level, cleared by clk when the pulse is low
  logic s1, s2; // the flag sampled, and resolved

  // no reset: the clk edges clear the flag (ref_buf runs through reset, which
  // eclap_rstsync needs to release), and s1, s2 are reset
  always_ff @(posedge clk or posedge pulse) begin
    if (pulse) flag <= 1'b1;
    else       flag <= 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s1 <= 1'b0;
      s2 <= 1'b0;
    end else begin
      s1 <= flag;
      s2 <= s1;
    end
  end

  assign strobe = s2;
endmodule
