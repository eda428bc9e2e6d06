// eclap_ctrl: Eclap's control logic, clocked by ref_buf (250 MHz).
//
// Start-up sequencer, band search, gain trim, lock and loss-of-lock detection,
// standby and wake (eclap_seq); the register block (eclap_regs, whose header holds
// the register map); the div count in div's own domain (eclap_divcnt) and the upd/dnd
// pulse catchers (eclap_pulsecatch). The forced codes of the registers (OVR) replace
// the sequencer's band, gain and precharge codes at the outputs. Every output to the
// analog blocks is a register, defined from reset on, so that none can glitch: b, g
// and p are registered here, one ref_buf edge after the choice of OVR between *_SET
// and the sequencer's code (a write of OVR, or a code and its override changing on
// the same edge, would otherwise pass a mixed code through the multiplexer); they
// reset to the sequencer's reset codes (band 0, gain code 0, precharge P_MID); m is
// register CHAN; pen, tsd, tsu, ren, den and aen are the sequencer's registers; lock and cal_err
// are registers of the sequencer's state, one ref_buf edge after it; lol is the
// register block's sticky flag. reg_rdata, the bus's read data, is the register
// block's read multiplexer on reg_addr.
//
// Ports (blocks and ports of the design notes): div (the aid divider's output, counted
// for band search and K_VCO), upd, dnd (the dead-zone creator's outputs: aid
// activity), rst_n (asynchronous, active low), the register bus; b (band), g (gain
// code), p (precharge code), pen (precharge on), tsd and tsu (the trim's current steps
// down and up on, in the precharge), m (divider ratio N), ren (ring on),
// den (divider on), aen (aid pump on), lock, lol (sticky loss of lock), cal_err.
//
// Clock domains and their crossings (for the timing constraints):
//   ref_buf  250 MHz: every register but those of div, upd and dnd below; the register
//            bus (reg_we, reg_addr, reg_wdata) is taken as synchronous to it.
//   div      the aid divider's output, up to the ring's highest frequency over N = 20
//            (11.1 GHz / 20 = 555 MHz at typical, during the band search): the Gray
//            counter of eclap_divcnt (CNT_W bits, and its binary copy). It crosses into
//            ref_buf through eclap_sync (two registers) as a Gray code only.
//   upd, dnd pulses of a few ps to a few ns, at most one a reference cycle each: each
//            sets a flag through its asynchronous set, which ref_buf clears and
//            samples into two registers (eclap_pulsecatch; its header gives the
//            minimum pulse it takes, 55 ps). No register is clocked by upd or dnd.
//   rst_n    asynchronous assertion everywhere; released in the ref_buf domain by
//            eclap_rstsync; the div registers and the catchers' sampling registers
//            take rst_n directly (the catchers' flags have none: ref_buf clears them).
// Nothing else crosses: the paths into the synchronisers' first registers (and from
// upd, dnd to the flags' set inputs) are the only ones between domains, and they are
// not timed as synchronous paths.
`timescale 1ps/1fs
module eclap_ctrl
  import eclap_pkg::*;
(
  input  logic              ref_buf,
  input  logic              rst_n,
  input  logic              div,
  input  logic              upd,
  input  logic              dnd,
  input  logic              reg_we,
  input  logic [3:0]        reg_addr,
  input  logic [7:0]        reg_wdata,
  output logic [7:0]        reg_rdata,
  output logic [BAND_W-1:0] b,
  output logic [GAIN_W-1:0] g,
  output logic [PRE_W-1:0]  p,
  output logic              pen,
  output logic              tsd,       // the gain trim's current step down (analog/prechg.sp)
  output logic              tsu,       // the gain trim's current step up
  output logic [M_W-1:0]    m,
  output logic              ren,
  output logic              den,
  output logic              aen,
  output logic              lock,
  output logic              lol,
  output logic              cal_err
);
  logic              rst_n_sync;
  logic [CNT_W-1:0]  dcount;
  logic              up_ev, dn_ev;
  logic              standby, bypass, hold, recal;
  logic [M_W-1:0]    chan;
  logic              ovr_band, ovr_gain, ovr_pre;
  logic [BAND_W-1:0] band_set, band_seq, band_k;
  logic [GAIN_W-1:0] gain_set, gain_seq, gain_k;
  logic [PRE_W-1:0]  pre_set, pre_seq, pre_k;
  logic [7:0]        pre_time, lock_win, pre_acq;
  logic [3:0]        realigns;
  logic              lol_event;
  logic [3:0]        state;
  logic [CNT_W-1:0]  kcnt;

  eclap_rstsync u_rst (.clk(ref_buf), .rst_n(rst_n), .rst_n_sync(rst_n_sync));

  // The counters of the div and upd/dnd domains clear on rst_n itself: their clocks
  // may be stopped during reset.
  eclap_divcnt u_divcnt (.clk(ref_buf), .rst_n(rst_n), .div(div), .count(dcount));
  eclap_pulsecatch u_up (.clk(ref_buf), .rst_n(rst_n), .pulse(upd), .strobe(up_ev));
  eclap_pulsecatch u_dn (.clk(ref_buf), .rst_n(rst_n), .pulse(dnd), .strobe(dn_ev));

  eclap_regs u_regs (
    .clk(ref_buf), .rst_n(rst_n_sync),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .standby(standby), .bypass(bypass), .hold(hold), .recal(recal), .chan(chan),
    .ovr_band(ovr_band), .ovr_gain(ovr_gain), .ovr_pre(ovr_pre),
    .band_set(band_set), .gain_set(gain_set), .pre_set(pre_set), .pre_time(pre_time),
    .lock_win(lock_win), .pre_acq(pre_acq), .lol(lol), .lol_event(lol_event), .lock(lock), .cal_err(cal_err), .stopped(~ren),
    .state(state), .band(band_k), .gain(gain_k), .pre(pre_k), .kcnt(kcnt),
    .realigns(realigns));

  eclap_seq u_seq (
    .clk(ref_buf), .rst_n(rst_n_sync),
    .standby(standby), .bypass(bypass), .hold(hold), .recal(recal), .pre_time(pre_time),
    .lock_win(lock_win), .pre_acq(pre_acq),
    .band_set(band_set), .gain_set(gain_set), .pre_set(pre_set),
    .dcount(dcount), .up_ev(up_ev), .dn_ev(dn_ev),
    .band(band_seq), .gain(gain_seq), .pre(pre_seq),
    .pen(pen), .tsd(tsd), .tsu(tsu), .ren(ren), .den(den), .aen(aen),
    .lock(lock), .cal_err(cal_err), .lol_event(lol_event), .state_o(state),
    .band_k(band_k), .gain_k(gain_k), .pre_k(pre_k), .kcnt(kcnt), .realigns(realigns));

  // the codes to the analog blocks, registered (see the header)
  always_ff @(posedge ref_buf or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      b <= '0;
      g <= '0;
      p <= PRE_W'(P_MID);
    end else begin
      b <= ovr_band ? band_set : band_seq;
      g <= ovr_gain ? gain_set : gain_seq;
      p <= ovr_pre  ? pre_set  : pre_seq;
    end
  end
  assign m = chan;
endmodule
