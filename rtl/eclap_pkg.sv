// eclap_pkg: named constants of Eclap's control logic (eclap_ctrl).
//
// The gain trim's table and target below are set by the loop-gain analysis (the
// linear loop model and its gain table); the values here are the starting point
// from today's PAC (analog/pac.sp): I_PAC = 2.5 uA x (1 + g4) x (16 + g[3:0]), so
// the relative gain of code c is (1 + c[4]) x (16 + c[3:0]) units (code 0 = 16,
// code 16 = 32, code 31 = 62), and a target that puts K_VCO = 4.4 GHz/V at N = 28
// on code 8 (24 units). The loop-gain analysis updates these numbers.
//
// All times are in reference cycles of ref_buf (250 MHz, 4 ns).
`timescale 1ps/1fs
package eclap_pkg;

  // ---------------------------------------------------------------- widths
  localparam int BAND_W  = 4;   // b[3:0]: 16 bands, 0 the fastest
  localparam int GAIN_W  = 5;   // g[4:0]: 32 gain codes
  localparam int PRE_W   = 4;   // p[3:0]: 16 precharge levels
  localparam int M_W     = 5;   // m[4:0]: divider ratio N
  localparam int CNT_W   = 12;  // div counts (modulo 4096; a window holds at most 1126)
  localparam int TIMER_W = 12;  // the sequencer's cycle timer

  localparam int NUM_BANDS = 1 << BAND_W;
  localparam int NUM_GAINS = 1 << GAIN_W;
  localparam int NUM_PRES  = 1 << PRE_W;

  // ---------------------------------------------------------------- channel
  localparam int N_MIN     = 20;  // 5.0 GHz
  localparam int N_MAX     = 28;  // 7.0 GHz
  localparam int N_DEFAULT = 28;  // the channel after reset

  // ---------------------------------------------------------------- precharge
  // Precharge code whose level is nearest the middle of the control window
  // (0.35 V; the codes' levels are 0.20 V + 20 mV x code at typical).
  localparam int P_MID = 7;
  // Nominal precharge step (the ladder's levels are fractions of vdd, 20 mV at 0.70 V).
  localparam longint PRE_LSB_UV = 20000;
  // Default settle time of the precharge, in units of PRE_TIME_UNIT cycles (register
  // PRE_TIME): 32 x 8 = 256 cycles, 1.02 us, about 2.8 time constants of R1-C1 with the
  // precharge's source resistance at typical (analog/prechg.sp header).
  localparam int PRE_TIME_UNIT    = 8;
  localparam int PRE_TIME_DEFAULT = 32;
  // Short precharge before acquisition (from the trim's last point to the lock code)
  // and on wake (the level is held through standby): the fast part of the step.
  localparam int PRE_ACQ_CYCLES  = 64;
  localparam int PRE_WAKE_CYCLES = 8;

  // ---------------------------------------------------------------- band search
  // Window of the band search: div is counted over BS_WIN reference cycles with the
  // control voltage at P_MID; a ring at N x 250 MHz gives a count of BS_WIN.
  localparam int BS_WIN   = 64;
  // Cycles after a band or enable change before a window opens: the ring settles at
  // once, the div count's synchroniser needs three cycles.
  localparam int GUARD_CYCLES = 4;

  // ---------------------------------------------------------------- gain trim
  // K_VCO is measured between two precharge codes, div counted over TRIM_WIN cycles
  // at each: dC = count(TRIM_P_HI) - count(TRIM_P_LO) = K_VCO x dV x TRIM_WIN /
  // (N x 250 MHz), dV = (TRIM_P_HI - TRIM_P_LO) x PRE_LSB. The first point is the band
  // search's own level, already settled, which saves a settle of the precharge (1 us of
  // the cold start). So K_VCO is the chord from 0.34 to 0.48 V (typical), the upper half
  // of the control window: where a band's curve bends, the loop-gain analysis sets the
  // target for the slope at the lock point against this chord.
  localparam int TRIM_WIN  = 256;
  localparam int TRIM_P_LO = P_MID;  // 0.34 V at typical: the band search's level
  localparam int TRIM_P_HI = 14;   // 0.48 V at typical
  localparam int TRIM_DP   = TRIM_P_HI - TRIM_P_LO;
  // Smallest dC accepted (a smaller one: the ring does not tune; cal_err).
  localparam int KCNT_MIN  = 4;

  // Relative gain of each code, in units of the PAC's unit leg (I_PAC / 2.5 uA).
  function automatic int rel_gain(input int code);
    return (1 + ((code >> 4) & 1)) * (16 + (code & 15));
  endfunction

  // Target of rel_gain(code) x K_VCO / N, set by a reference design point: K_VCO =
  // KVCO_REF_MHZ_PER_V at N = N_REF on code GAIN_REF_CODE.
  localparam longint KVCO_REF_MHZ_PER_V = 4400;
  localparam longint N_REF              = 28;
  localparam int     GAIN_REF_CODE      = 8;
  localparam longint F_REF_HZ           = 250_000_000;
  // Since dC is proportional to K_VCO / N, holding rel_gain x K_VCO / N at its target
  // is holding rel_gain(code) x dC at TRIM_PRODUCT, the product at the design point:
  // rel_gain(GAIN_REF_CODE) x KVCO_REF x TRIM_WIN x TRIM_DP x PRE_LSB / (N_REF x F_REF)
  // (541 with the values above: dC = 22.5 counts on 24 units).
  localparam longint TRIM_PRODUCT =
      (longint'(rel_gain(GAIN_REF_CODE)) * KVCO_REF_MHZ_PER_V * TRIM_WIN * TRIM_DP *
       PRE_LSB_UV + (N_REF * F_REF_HZ) / 2) / (N_REF * F_REF_HZ);

  // The channel lies outside the chosen band's control window when the precharge code
  // nearest its control voltage is an end code and the channel's count still misses
  // that code's by more than PRE_REACH_STEPS code steps: cal_err.
  localparam int PRE_REACH_STEPS = 1;

  // ---------------------------------------------------------------- lock detection
  // Windows of LOCK_WIN cycles: lock after LOCK_GOOD windows in a row with the div
  // count exactly LOCK_WIN and no upd/dnd pulse; loss of lock in a window whose count
  // is off by more than LOL_TOL or that holds LOL_EVENTS pulses or more.
  localparam int LOCK_WIN   = 32;
  localparam int LOCK_GOOD  = 2;
  localparam int LOL_TOL    = 1;
  localparam int LOL_EVENTS = 2;
  // Acquisition that has not locked after ACQ_MAX cycles (16 us) fails: cal_err on the
  // first acquisition after calibration, a new calibration after a loss of lock.
  localparam int ACQ_MAX = 4000;
  // Ring and divider held stopped for RESTART_CYCLES before they restart in step.
  localparam int RESTART_CYCLES = 2;
  // Pairing slip: SLIP_WINS windows in a row with the div count within LOL_TOL of
  // LOCK_WIN (the frequency is right; a div edge next to a ref_buf edge makes the count
  // 31, 32 or 33) but SLIP_PULSES upd/dnd pulses or more (the divider's trigger edge is not the ring
  // edge nearest refd, so the aid loop holds the main loop off its lock point): the
  // divider alone is stopped for RESTART_CYCLES and restarted in step.
  localparam int SLIP_WINS = 2;
  // ... and a window holds at least SLIP_PULSES pulses (a standing fight pulses in most
  // cycles; a pulse or two left from the pull-in is no slip).
  localparam int SLIP_PULSES = 12;

  // ---------------------------------------------------------------- registers
  localparam logic [3:0] A_CTRL     = 4'h0;  // rw [0] standby [1] recal (strobe) [2] bypass
  localparam logic [3:0] A_CHAN     = 4'h1;  // rw [4:0] N, 20..28 (other values ignored)
  localparam logic [3:0] A_OVR      = 4'h2;  // rw [0] band [1] gain [2] precharge forced
  localparam logic [3:0] A_BAND_SET = 4'h3;  // rw [3:0] forced band
  localparam logic [3:0] A_GAIN_SET = 4'h4;  // rw [4:0] forced gain code
  localparam logic [3:0] A_PRE_SET  = 4'h5;  // rw [3:0] forced precharge code
  localparam logic [3:0] A_PRE_TIME = 4'h6;  // rw [7:0] precharge settle, x PRE_TIME_UNIT cycles
  localparam logic [3:0] A_STATUS   = 4'h8;  // r  [0] lock [1] lol (w1c) [2] cal_err [3] stopped [7:4] state
  localparam logic [3:0] A_BAND     = 4'h9;  // r  [3:0] chosen band
  localparam logic [3:0] A_GAIN     = 4'hA;  // r  [4:0] chosen gain code
  localparam logic [3:0] A_PRE      = 4'hB;  // r  [3:0] kept precharge code
  localparam logic [3:0] A_KCNT_LO  = 4'hC;  // r  dC [7:0]
  localparam logic [3:0] A_KCNT_HI  = 4'hD;  // r  dC [11:8]
  localparam logic [3:0] A_ID       = 4'hF;  // r  ID_VALUE
  localparam logic [7:0] ID_VALUE   = 8'hEC;

  localparam int CTRL_STANDBY = 0;
  localparam int CTRL_RECAL   = 1;
  localparam int CTRL_BYPASS  = 2;
  localparam int OVR_BAND     = 0;
  localparam int OVR_GAIN     = 1;
  localparam int OVR_PRE      = 2;
  localparam int ST_LOCK      = 0;   // STATUS bits
  localparam int ST_LOL       = 1;
  localparam int ST_CAL_ERR   = 2;
  localparam int ST_STOPPED   = 3;

  // ---------------------------------------------------------------- sequencer states
  typedef enum logic [3:0] {
    S_IDLE    = 4'd0,   // after reset, one cycle
    S_PRE0    = 4'd1,   // precharge to P_MID, ring and divider running
    S_BAND    = 4'd2,   // band search
    S_TRIM_LO = 4'd3,   // trim point TRIM_P_LO: settle, count
    S_TRIM_HI = 4'd4,   // trim point TRIM_P_HI: settle, count
    S_GAIN    = 4'd5,   // gain code scan
    S_PCODE   = 4'd6,   // precharge code scan, reach check
    S_PREACQ  = 4'd7,   // short precharge to the lock code
    S_RESTART = 4'd8,   // ring and divider stopped, then restarted in step
    S_ACQ     = 4'd9,   // aid loop on, lock detection
    S_LOCK    = 4'd10,  // locked, aid pump off, loss-of-lock watch
    S_STBY    = 4'd11,  // standby: ring and divider stopped, codes kept
    S_WAKE    = 4'd12,  // wake: precharge with the kept code
    S_ERR     = 4'd13,  // calibration failed: safe codes, cal_err
    S_REALIGN = 4'd14   // divider stopped, then restarted in step (pairing slip)
  } state_t;

endpackage
