// eclap_regs: Eclap's register block (clocked by ref_buf; writes on reg_we, reads
// combinational on reg_addr).
//
// Register map (address: bits, access, reset value; names of eclap_pkg):
//   0x0 CTRL     [0] standby: 1 stops ring and divider, codes kept; 0 runs (wake)  rw 0
//                [1] recal: writing 1 restarts the calibration (reads 0)           w
//                [2] bypass: (re)starts skip band search and trim, and use the      rw 0
//                    forced codes of BAND_SET, GAIN_SET, PRE_SET (bring-up, and the
//                    transistor loop bench's preset codes): ring and divider stay
//                    stopped (ren, den low) from the start through S_PREACQ (PRE_ACQ)
//                    and S_RESTART; read when a (re)start begins
//                [3] hold: with bypass, a (re)start leaves the precharge off (pen   rw 0
//                    low in S_PREACQ, S_RESTART and S_ARM), so that the loop starts
//                    from the control voltage its filter holds (bring-up, and the
//                    transistor loop bench's preset voltage, finer than the
//                    precharge's 20 mV steps); ignored without bypass; standby and
//                    wake use the precharge as without it. The stopped ring lets the
//                    main path pump up (eclap_seq's header): load a short PRE_ACQ
//   0x1 CHAN     [4:0] N, the channel (20..28; other values are ignored); a write  rw 28
//                of a valid N restarts the calibration
//   0x2 OVR      [0] band, [1] gain, [2] precharge code forced from *_SET          rw 0
//   0x3 BAND_SET [3:0] forced band                                                  rw 0
//   0x4 GAIN_SET [4:0] forced gain code                                             rw 0
//   0x5 PRE_SET  [3:0] forced precharge code                                        rw 7
//   0x6 PRE_TIME [7:0] precharge settle time, units of PRE_TIME_UNIT (8) cycles;    rw 48
//                0 reads as given and acts as 1
//   0x7 LOCK_WIN [7:0] the lock detector's window, reference cycles (the lock   rw 32
//                test and the acquisition's slip test count over it; the loss-of-
//                lock tests count over spans of their own, eclap_pkg); below 4 reads
//                as given and acts as 4. A window that is open keeps the length it
//                opened with. The product's value is the reset value; a transistor
//                loop bench may load a shorter one (the slip test needs
//                ceil(3 L / 8) cycles with a pulse in a window of L)
//   0x8 STATUS   [0] lock  [1] lol (sticky; write 1 to clear)  [2] cal_err          r/w1c
//                [3] stopped (ring and divider off)  [7:4] the sequencer's state.
//                lol (reset 0): a loss-of-lock test fired in S_LOCK or in an
//                acquisition re-armed from it (persistence: aid path re-armed, ring
//                running; count or stall: ring and divider restarted), or a re-armed
//                acquisition timed out (a new calibration); eclap_seq's header. A loss
//                in the same cycle as the write that clears it wins
//   0x9 BAND     [3:0] the band chosen by the band search                           r
//   0xA GAIN     [4:0] the gain code chosen by the trim                             r
//   0xB PRE      [3:0] the precharge code kept for wake                             r
//   0xC KCNT_LO  [7:0] the trim's count difference dC (K_VCO) ...                   r
//   0xD KCNT_HI  [3:0] ... its upper bits                                           r
//                [7:4] REALIGNS (reset 0): the events (each S_REALIGN: a slip, an
//                S_ARM without a divider edge, a confirmed loss of frequency by the
//                count or the stall test; and each re-arm from lock) since the latest
//                acquisition started after S_RESTART (calibration, bypass start,
//                wake), where it is cleared, less one for each FREQ_WIN (256) window
//                of lock with the div count exact; at most REALIGN_MAX (8): the next
//                event is S_ERR, cal_err
//   0xE PRE_ACQ  [7:0] the pre-acquisition wait (S_PREACQ: the precharge drives    rw 64
//                the lock code before the restart), reference cycles; the state
//                lasts PRE_ACQ + 1 cycles. The product's value is the reset value;
//                a transistor loop bench may load a shorter one
//   0xF ID       0xEC                                                               r
//   Every address is decoded: none reads unknown.
// The registers leave reset on the second ref_buf edge after rst_n rises (eclap_rstsync):
// writes before then are lost.
`timescale 1ps/1fs
module eclap_regs
  import eclap_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  // bus
  input  logic              reg_we,
  input  logic [3:0]        reg_addr,
  input  logic [7:0]        reg_wdata,
  output logic [7:0]        reg_rdata,
  // to the sequencer and the code outputs
  output logic              standby,
  output logic              bypass,
  output logic              hold,
  output logic              recal,      // one-cycle strobe: recal written, or a valid CHAN
  output logic [M_W-1:0]    chan,
  output logic              ovr_band,
  output logic              ovr_gain,
  output logic              ovr_pre,
  output logic [BAND_W-1:0] band_set,
  output logic [GAIN_W-1:0] gain_set,
  output logic [PRE_W-1:0]  pre_set,
  output logic [7:0]        pre_time,
  output logic [7:0]        lock_win,
  output logic [7:0]        pre_acq,
  output logic              lol,        // sticky loss of lock
  // from the sequencer
  input  logic              lol_event,  // one-cycle strobe: loss of lock detected
  input  logic              lock,
  input  logic              cal_err,
  input  logic              stopped,
  input  logic [3:0]        state,
  input  logic [BAND_W-1:0] band,
  input  logic [GAIN_W-1:0] gain,
  input  logic [PRE_W-1:0]  pre,
  input  logic [CNT_W-1:0]  kcnt,
  input  logic [3:0]        realigns
);
  logic wr_ctrl, wr_chan, chan_valid, lol_clear;

  assign wr_ctrl    = reg_we && (reg_addr == A_CTRL);
  assign wr_chan    = reg_we && (reg_addr == A_CHAN);
  assign chan_valid = (reg_wdata[M_W-1:0] >= M_W'(N_MIN)) && (reg_wdata[M_W-1:0] <= M_W'(N_MAX))
                      && (reg_wdata[7:M_W] == '0);
  assign lol_clear  = reg_we && (reg_addr == A_STATUS) && reg_wdata[ST_LOL];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      standby  <= 1'b0;
      bypass   <= 1'b0;
      hold     <= 1'b0;
      recal    <= 1'b0;
      chan     <= M_W'(N_DEFAULT);
      ovr_band <= 1'b0;
      ovr_gain <= 1'b0;
      ovr_pre  <= 1'b0;
      band_set <= '0;
      gain_set <= '0;
      pre_set  <= PRE_W'(P_MID);
      pre_time <= 8'(PRE_TIME_DEFAULT);
      lock_win <= 8'(LOCK_WIN);
      pre_acq  <= 8'(PRE_ACQ_CYCLES);
      lol      <= 1'b0;
    end else begin
      recal <= (wr_ctrl && reg_wdata[CTRL_RECAL]) || (wr_chan && chan_valid);
      if (wr_ctrl) begin
        standby <= reg_wdata[CTRL_STANDBY];
        bypass  <= reg_wdata[CTRL_BYPASS];
        hold    <= reg_wdata[CTRL_HOLD];
      end
      if (wr_chan && chan_valid) chan <= reg_wdata[M_W-1:0];
      if (reg_we && reg_addr == A_OVR) begin
        ovr_band <= reg_wdata[OVR_BAND];
        ovr_gain <= reg_wdata[OVR_GAIN];
        ovr_pre  <= reg_wdata[OVR_PRE];
      end
      if (reg_we && reg_addr == A_BAND_SET) band_set <= reg_wdata[BAND_W-1:0];
      if (reg_we && reg_addr == A_GAIN_SET) gain_set <= reg_wdata[GAIN_W-1:0];
      if (reg_we && reg_addr == A_PRE_SET)  pre_set  <= reg_wdata[PRE_W-1:0];
      if (reg_we && reg_addr == A_PRE_TIME) pre_time <= reg_wdata;
      if (reg_we && reg_addr == A_LOCK_WIN) lock_win <= reg_wdata;
      if (reg_we && reg_addr == A_PRE_ACQ)  pre_acq  <= reg_wdata;
      // a loss of lock in the same cycle as the clear wins: it is never lost
      if (lol_event)      lol <= 1'b1;
      else if (lol_clear) lol <= 1'b0;
    end
  end

  always_comb begin
    reg_rdata = '0;
    unique case (reg_addr)
      A_CTRL: begin
        reg_rdata[CTRL_STANDBY] = standby;
        reg_rdata[CTRL_BYPASS]  = bypass;
        reg_rdata[CTRL_HOLD]    = hold;
      end
      A_CHAN:     reg_rdata = 8'(chan);
      A_OVR: begin
        reg_rdata[OVR_BAND] = ovr_band;
        reg_rdata[OVR_GAIN] = ovr_gain;
        reg_rdata[OVR_PRE]  = ovr_pre;
      end
      A_BAND_SET: reg_rdata = 8'(band_set);
      A_GAIN_SET: reg_rdata = 8'(gain_set);
      A_PRE_SET:  reg_rdata = 8'(pre_set);
      A_PRE_TIME: reg_rdata = pre_time;
      A_LOCK_WIN: reg_rdata = lock_win;
      A_STATUS: begin
        reg_rdata[ST_LOCK]    = lock;
        reg_rdata[ST_LOL]     = lol;
        reg_rdata[ST_CAL_ERR] = cal_err;
        reg_rdata[ST_STOPPED] = stopped;
        reg_rdata[7:4]        = state;
      end
      A_BAND:     reg_rdata = 8'(band);
      A_GAIN:     reg_rdata = 8'(gain);
      A_PRE:      reg_rdata = 8'(pre);
      A_KCNT_LO:  reg_rdata = kcnt[7:0];
      A_KCNT_HI:  reg_rdata = {realigns, kcnt[CNT_W-1:8]};
      A_PRE_ACQ:  reg_rdata = pre_acq;
      A_ID:       reg_rdata = ID_VALUE;
      default:    reg_rdata = '0;
    endcase
  end
endmodule
