// eclap_seq: Eclap's start-up sequencer, band search, gain trim, lock and
// loss-of-lock detection, standby and wake (clocked by ref_buf).
//
// Sequence after reset (times in reference cycles, constants of eclap_pkg):
//   S_IDLE     IDLE_CYCLES cycles, nothing running (a register written on the first
//              edge out of reset, CTRL's bypass, hold or standby, acts before the start).
//   S_PRE0     ring and divider run (ren, den), the precharge drives the filter to
//              P_MID, the middle of the control window (pen); PRE_TIME x 8 cycles.
//   S_BAND     binary search over the 16 bands: each band is given GUARD_CYCLES, then
//              div is counted over BS_WIN cycles; a ring at N x 250 MHz counts BS_WIN.
//              The search ends between the last band faster than the channel and the
//              first slower one, both counted on the way; the one whose count lies
//              nearer BS_WIN is chosen (the band whose frequency at the window's
//              middle is nearest N x 250 MHz).
//   S_TRIM_LO, S_TRIM_HI  div is counted over TRIM_WIN at precharge code TRIM_P (P_MID,
//              0.341 V at typical, the band search's level) twice: cA with the
//              precharge's current step down on (tsd), after half the precharge's settle
//              (settle >> 1, 192 cycles at the default PRE_TIME: the step is half the
//              chord, about 64 mV), then cB with the step up on (tsu), after the whole
//              settle (PRE_TIME x 8 cycles: the whole chord). tsd and tsu are registers of
//              the state, each high from the cycle after its state begins until the cycle
//              after it ends. dC = cB - cA is K_VCO x S x TRIM_WIN / (N x 250 MHz), S the
//              two steps together: copies of the bias currents I0 and I0p drawn from and
//              fed into the ladder's tap of code 7, 124.2 mV at typical, 150.4 mV at ss and
//              100.7 mV at ff (analog/prechg.sp), so that the count carries the bias current
//              times a resistor of R1's kind, not the supply. The chord, 0.277 to 0.402 V at
//              typical, brackets the lock points (0.29 to 0.39 V), where the former chord
//              (codes 7 to 14, 0.341 to 0.481 V) lay above them
//              (docs/failures/trim-chord-slope.md). Why half a settle for cA: the cold
//              start's budget (10 us, 8.53 us worst before at ss) has no room for a second
//              whole settle (1.54 us); by one time constant of the precharge into the
//              filter (bench bias's settling: about 390 ns at tt and 1.4 times that at
//              ss), half a chord's step leaves about 2.5 % of the chord in cA's window at
//              typical and about 5 % at ss (estimates, not run apart), which the
//              real-number model, whose filter and precharge source take the same settle,
//              carries (bench model): dC reads low, the trim's gain high.
//   S_GAIN     the usable gain code whose relative gain trim_rel(c) x dC lies nearest,
//              in ratio, to TRIM_PRODUCT, which holds G_t x K_VCO x R1 / N (beta x
//              K_VCO x R1) at its target: the scan over the 32 codes takes the first
//              code for which trim_take(c, dC) holds, else TRIM_CODE_MAX (32 cycles):
//              dC against the code's entry of eclap_pkg's table of smallest counts
//              (TRIM_DC_MIN), one comparison a cycle and no multiplier.
//   S_PCODE    the precharge code whose predicted count (cA + cB) / 2 + (p - TRIM_P) x
//              dC x PRE_LSB / S is nearest TRIM_WIN, the channel (the control voltage of
//              lock, from the trim's two points, whose middle lies at code TRIM_P's level
//              within (S_up - S_dn) / 2; 16 cycles); kept for wake. S / PRE_LSB, the
//              chord in ladder codes, is taken at typical (TRIM_SCAN_Q / TRIM_SCAN_SC = 25 /
//              4 = 6.25; 6.21 at typical): the ladder's code is 18.7 mV at ss and 21.2
//              mV at ff, the chord 8.03 and 4.76 codes there, so the count's slope a code
//              is taken 28 % high at ss and 24 % low at ff, and a lock point k codes from
//              code 7 is placed 0.22 k codes too near it at ss and 0.31 k too far at ff; the lock points lie within
//              about 3 codes of code 7, so that this stays below half a code but at the
//              window's ends (docs/failures/trim-step-tracking.md). The residual
//              TRIM_SCAN_Q x (cA + cB - 2 TRIM_WIN) + 2 TRIM_SCAN_SC x (p - TRIM_P) x dC
//              (cA + cB = 2 cA + dC) is an accumulator, set for p = 0 as the scan starts
//              and stepped by 2 TRIM_SCAN_SC x dC a code (the same integers as the product
//              form, in 22 bits with the sign).
// Area (yosys read_slang, synth -top eclap_ctrl, generic cells): 3578 cells and 408
// flip-flops in bench logic's rtl_synthesis of run build/signoff/lol30b_logic (the
// loss-of-lock rule with the hush, before the current-step trim; 3644 and 410 on commit
// d06b474, with the fight and clean-lock counters). The trim's table and accumulator
// stand in for the product forms of trim_take and the precharge residual, whose
// multipliers were most of the 4258 cells of the RTL of commit cb22e85.
//   S_PREACQ   the precharge drives that code for PRE_ACQ + 1 cycles (register PRE_ACQ,
//              reset value PRE_ACQ_CYCLES = 64); a bypass start enters here (below).
//   S_RESTART  ring and divider stopped for RESTART_CYCLES; then ren and den rise on
//              one ref_buf edge (the divider starts in step with the reference), with
//              aen still low and pen still high (the precharge holds the lock code).
//   S_ARM      the aid pump waits for the divider: aen rises, and pen falls, on the
//              first ref_buf edge at which the synchronised div count differs from its
//              value on den's edge, i.e. once the divider's first edge after den has
//              come (two to three cycles after it, the synchroniser's latency).
//              The start of the aid path, one behaviour in analog/div.sp, analog/pfd.sp
//              and here: ren and den rise together on ref_buf edge k (S_RESTART's
//              end); the divider starts from its standby state, the state at a div
//              edge, so its first edge comes on the ring's N-th rising edge after den,
//              one reference period of ring edges later, in step with the reference;
//              the aid PFD is released at the first falling edge of refd after den
//              (en at the top is den), so its first pairing is refd(k+1) with the
//              divider's first edge, whichever comes first, for any start within
//              about half a reference period. aen waits here until that first edge
//              has been counted, so the aid pump acts only on pairings of a divider
//              that has counted. Which ring edge the divider triggers on stays the
//              circuit's; a wrong one shows as a slip, below. No edge within
//              ARM_CYCLES: a realign (below), counted as one. Bench loop shows this
//              start on transistors with this logic acting (benches/loop.py).
//   S_ACQ      the aid loop acquires (aen high). Windows of L cycles (register
//              LOCK_WIN, reset value LOCK_WIN = 32; below LOCK_WIN_MIN acts as
//              LOCK_WIN_MIN): LOCK_GOOD windows in a row with a div count of exactly L
//              and no cycle with an upd/dnd pulse give lock. Slip: SLIP_WINS windows in
//              a row with a count within LOL_TOL of L but ceil(3 L / 8) cycles with a
//              pulse or more (SLIP_PULSES = 12 for L = 32): the divider's trigger edge is
//              not the ring edge nearest refd, and the aid loop holds the main loop off
//              its lock point. S_REALIGN then stops the ring and the divider for
//              RESTART_CYCLES, aen low (the filter holds vctl), and restarts both
//              together on a ref_buf edge, as S_RESTART does, through S_ARM again: the
//              ring's first rising edge comes ring-start after ren and the divider's
//              first trigger edge, its N-th, where the design's own start puts it, near
//              refd(k+1). The divider restarted alone with the ring running would count
//              the ring edge that refd(k) meets first (it comes after den for any lock
//              point above about -25 ps), so its N-th edge would lie one ring period
//              before refd(k+1): a slip made, not mended
//              (docs/failures/logic-realign-first-count.md).
//              An acquisition re-armed from lock (S_LOCK, below) has no slip test: a
//              short LOCK_WIN (a transistor bench loads 4) would take a captured hit's
//              few pulses for one, and a re-arm must not restart ring and divider on
//              the aid pulses alone. There the count test of S_LOCK runs on; the
//              acquisition ends in lock, in a restart by the count or the stall test
//              (a confirmed loss of frequency, lol), or in the time-out (below, lol).
//              Stall, in every acquisition: the synchronised div count unchanged in
//              DIV_STALL (3) cycles in a row, a stopped divider or ring (no running
//              divider with a period below two reference periods gives more than 2):
//              S_REALIGN, as a slip, DIV_STALL + 3 edges after the stop at most.
//              Hush, in every acquisition: aen falls at the first cycle whose
//              synchronised div count did not advance while the aid PFD's up side
//              pulsed (a missing divider edge leaves up2 high, and the aid pump's
//              current through R1 lifts vctl at once), and rises again at the next
//              cycle whose count advanced; a cycle with no count and no up pulse (a
//              running divider whose edge lies next to a ref_buf edge) leaves aen as it
//              is. A stopped divider's aid pump then runs about 12 ns (up2's rise to
//              the third ref_buf edge after it, the synchroniser's two and the
//              sequencer's: none can act sooner) in place of about 20 ns; after the
//              stall's restart S_ARM raises aen as at any start. Time-out: no lock within
//              ACQ_MAX cycles of S_RESTART's end or of the re-arm: S_ERR after the
//              first acquisition of a calibration, else a new calibration (lol set if
//              the acquisition was re-armed from lock).
//   Events     each S_REALIGN (a slip, an S_ARM without a divider edge, a confirmed
//              loss of frequency by the count or the stall test) and each re-arm from
//              lock counts one (realigns, register KCNT_HI [7:4]). The count is cleared
//              when an acquisition starts after S_RESTART (a calibration, a bypass
//              start, a wake) and falls by one at the end of each frequency window
//              (FREQ_WIN, 256 cycles) of S_LOCK with the div count exactly FREQ_WIN,
//              the lock test's criterion, whatever pulses the window held (fewer than
//              the persistence test's); with REALIGN_MAX (8) spent, the next event is
//              S_ERR, cal_err: lock, loss and relock can't cycle for ever faster than
//              one event in each 1.024 us of lock, and sporadic losses, or pulses now
//              and then in a lock that keeps its count, do not walk the count there.
//   S_LOCK     lock high, aen low: the aid pump is powered down; the divider, the aid
//              PFD and the dead-zone creator keep running, so that upd/dnd and the div
//              count keep watching. Two loss-of-lock tests (eclap_pkg gives their numbers
//              and reasons), both running on through an acquisition re-armed from here:
//              persistence, cycles with a pulse in LOL_PULSES of the last LOL_SPAN (8 of
//              16): a phase hit that the main loop has not taken back, or a drift. lol
//              (sticky) is set and the aid path re-armed: S_ACQ with aen high, ring and
//              divider running, nothing stopped; the aid pump starts on the aid PFD's
//              running pairing. Count: the div count off the cycles since the frequency
//              window opened by FREQ_TOL (2) or more, judged in every cycle, the window
//              reopened every FREQ_WIN (256) cycles, and the stall test (above): a
//              confirmed loss of frequency, or a stopped divider. lol is set, and ring
//              and divider (and with them the aid PFD) are restarted together as in
//              S_REALIGN, the pump on through S_ARM on a fresh pairing. When both fire
//              in one cycle the count test's answer is taken. These are the only
//              restarts from lock: a phase hit, captured or not, restarts nothing (a
//              captured one pulses in a few cycles and moves the divider's edge by far
//              less than a reference period; one beyond the main loop's capture is
//              re-armed and left to the aid loop).
// lock and cal_err are registers: lock is high in the cycle after each cycle in
// S_LOCK, cal_err in the cycle after each cycle in S_ERR (one ref_buf edge after the
// state, which STATUS [7:4] shows without that delay).
// Standby (CTRL.standby, from any state but S_ERR, below): ren, den, aen low (ring and
// divider stopped), band, gain and precharge codes kept; pen stays high with the kept
// precharge code, so the filter holds the control voltage at that code's level, the
// nearest to the lock voltage, through standby (the ladder
// draws about 67 uA, analog/prechg.sp). Wake: PRE_WAKE_CYCLES more of precharge,
// then S_RESTART and S_ACQ, no band search (a cold start if no calibration was kept).
// The kept codes, and lock itself, hold the channel only near the temperature and
// supply of their calibration: after a move toward the other end of either range the
// kept band may not reach the channel, and the wake's acquisition then ends only at
// its ACQ_MAX time-out, in a new calibration (from lock: a loss of lock, then the
// acquisition's time-out and a new calibration). CTRL.recal after such a move avoids it.
// Calibration that can't succeed (dC below KCNT_MIN; the channel's control voltage
// beyond an end precharge code by more than PRE_REACH_STEPS steps, i.e. no band
// reaches the channel; no lock within ACQ_MAX cycles of the first acquisition; or the
// events spent, above):
// S_ERR, cal_err high, and the codes left safe: ring and divider stopped (no clock of
// a wrong frequency goes out), aid pump off, the precharge holding P_MID (the control
// voltage inside its window), gain code 0 (the lowest loop gain), the band the search
// found nearest (reported for diagnosis). It stays there until recal or a CHAN write.
// Standby in S_ERR: the state stays S_ERR (cal_err stays) and pen goes low (ring,
// divider and aid pump are already off), so that the ladder's current (about 67 uA)
// is not drawn; with standby low again pen is high again. The filter then floats: the
// main path, with the ring stopped, pumps it up by its saturated charge a cycle (0.052
// mV a cycle in the model's nominal set), which the next start's precharge (S_PRE0)
// removes. recal or a CHAN write with standby high goes to S_STBY, as from any state.
// An acquisition after a loss of lock that does not lock within ACQ_MAX starts a new
// calibration.
// Bypass start (CTRL.bypass, read when a (re)start begins: reset, recal, a CHAN write,
// a wake with no calibration kept, an acquisition after a loss of lock that timed
// out): no S_PRE0, band search or trim. The start goes straight to S_PREACQ with the
// forced codes of BAND_SET, GAIN_SET and PRE_SET (band_k, gain_k, pre_k and cal_valid
// set there; first_acq set, so a failed acquisition is S_ERR), ren and den low (the
// ring and divider stay stopped: without a band search nothing needs them to run, and
// S_PRE0's precharge to PRE_SET only duplicated S_PREACQ's), PRE_ACQ + 1 cycles, then
// S_RESTART and S_ARM as after a calibration. With CTRL.hold as well, pen stays low in
// S_PREACQ, S_RESTART and S_ARM: the loop starts from the control voltage its filter
// holds (bring-up, and the transistor loop bench's preset voltage, finer than the
// ladder's 20 mV steps). Without bypass hold is ignored; standby and wake use the
// precharge as without it (S_WAKE's S_RESTART has pen high). With hold the filter is
// not held while the ring is stopped: the main path sees no ring edge and pumps its
// saturated charge up each cycle (the model's apd_pump_model, ring stopped), 0.052 mV a
// cycle with the nominal set's 1.5 fC and 28.8 pF (3.5 mV over the 68 stopped cycles of
// PRE_ACQ = 64; bench logic, check bypass_hold, model); a bench that presets the
// voltage with hold loads a short PRE_ACQ.
`timescale 1ps/1fs
module eclap_seq
  import eclap_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  // registers
  input  logic              standby,
  input  logic              bypass,
  input  logic              hold,      // CTRL.hold: a bypass start leaves the precharge off
  input  logic              recal,
  input  logic [7:0]        pre_time,
  input  logic [7:0]        lock_win,  // lock detector's window, cycles (register LOCK_WIN)
  input  logic [7:0]        pre_acq,   // pre-acquisition wait, cycles (register PRE_ACQ)
  input  logic [BAND_W-1:0] band_set,
  input  logic [GAIN_W-1:0] gain_set,
  input  logic [PRE_W-1:0]  pre_set,
  // measurements
  input  logic [CNT_W-1:0]  dcount,    // div count, synchronised (eclap_divcnt)
  input  logic              up_ev,     // upd pulse strobe
  input  logic              dn_ev,     // dnd pulse strobe
  // codes and enables
  output logic [BAND_W-1:0] band,
  output logic [GAIN_W-1:0] gain,
  output logic [PRE_W-1:0]  pre,
  output logic              pen,
  output logic              tsd,       // the trim's current step down (S_TRIM_LO)
  output logic              tsu,       // the trim's current step up (S_TRIM_HI)
  output logic              ren,
  output logic              den,
  output logic              aen,
  // status
  output logic              lock,
  output logic              cal_err,
  output logic              lol_event,
  output logic [3:0]        state_o,
  output logic [BAND_W-1:0] band_k,    // chosen band
  output logic [GAIN_W-1:0] gain_k,    // chosen gain code
  output logic [PRE_W-1:0]  pre_k,     // kept precharge code
  output logic [CNT_W-1:0]  kcnt,      // dC of the trim
  output logic [3:0]        realigns   // events since the latest S_RESTART, less the decay
);
  localparam int WL_W = 9;  // window length counter (TRIM_WIN = 256 at most)
  localparam int EV_W = 8;  // cycles with a pulse counted in a window (saturating)
  localparam int HN_W = $clog2(LOL_SPAN + 1);     // cycles with a pulse in the record
  localparam int FW_W = $clog2(FREQ_WIN + 1);     // cycles of the frequency window
  localparam int ST_W = $clog2(DIV_STALL + 1);    // cycles in a row with no div count
  // The precharge scan's residual: TRIM_SCAN_Q x (cA + cB - 2 TRIM_WIN) + 2 TRIM_SCAN_SC
  // x (p - TRIM_P) x dC, below 2^20 in magnitude for any 12-bit dC and counts: 22 bits
  // with the sign.
  localparam int ERR_W = 22;
  typedef logic signed [ERR_W-1:0] err_t;
  localparam err_t ERR_MAX = {1'b0, {(ERR_W-1){1'b1}}};

  state_t state;
  logic   meas;                         // 0: settling on the timer, 1: window open
  logic [TIMER_W-1:0] timer;
  logic [TIMER_W-1:0] acq_timer;
  logic [WL_W-1:0]    win_left;
  logic [CNT_W-1:0]   win_c0;
  logic [EV_W-1:0]    win_ev;
  logic               cal_valid;        // band, gain and precharge codes are kept
  logic               hold_run;         // this start is a bypass start with CTRL.hold
  logic               first_acq;        // the acquisition right after calibration
  logic [1:0]         good;             // good lock windows in a row
  logic [1:0]         slip;             // windows in a row with the right count but pulses
  logic [WL_W-1:0]    win_len;          // length of the window that is open
  logic [CNT_W-1:0]   arm_c0;           // the div count when den rose (S_ARM)
  // loss-of-lock tests (S_LOCK, and an acquisition re-armed from it)
  logic               rearmed;          // this acquisition was re-armed from lock
  logic [LOL_SPAN-1:0] hist;            // cycles with a pulse, the latest in bit 0
  logic [HN_W-1:0]    hist_n;           // ones in hist
  logic [FW_W-1:0]    fw_n;             // cycles counted by the frequency window
  logic [CNT_W-1:0]   fw_c0;            // the div count when it opened
  logic [CNT_W-1:0]   stall_c;          // the div count as it last changed
  logic [ST_W-1:0]    stall_n;          // cycles in a row since then with no change
  // band search
  logic [BAND_W:0]    bs_lo, bs_hi;     // 0..16
  logic [CNT_W-1:0]   c_fast, c_slow;
  // trim
  logic [CNT_W-1:0]   c_lo;
  logic [GAIN_W:0]    scan;             // scan index (0..32)
  err_t               best_err;
  logic [GAIN_W-1:0]  best_code;
  logic               gain_found;       // the gain scan has taken its code

  logic [CNT_W-1:0]   win_count;        // count over the window that ends now
  logic [EV_W-1:0]    win_pulses;       // pulses in it, this cycle's included
  logic               win_done;
  logic [BAND_W:0]    bs_mid;
  logic [TIMER_W-1:0] settle;
  logic [WL_W-1:0]    lwin;             // the lock window from its register
  logic [EV_W-1:0]    slip_thr;         // cycles with a pulse that make a slip window
  logic               ev;               // a pulse in this cycle (upd or dnd)
  logic [HN_W-1:0]    hist_now;         // cycles with a pulse in the last LOL_SPAN
  logic               persist_hit;      // the persistence test: LOL_PULSES of LOL_SPAN
  logic               fw_on;            // the frequency window runs
  logic [CNT_W-1:0]   fw_diff;          // div count less cycles since it opened
  logic               freq_lost;        // the count test: off by FREQ_TOL or more
  logic               div_stalled;      // no div count in DIV_STALL cycles in a row
  logic               div_moved;        // the div count changed in this cycle
  logic               fw_clean;         // a frequency window ends with the count exact

  assign win_count = dcount - win_c0;
  assign win_done  = meas && (win_left == '0);
  assign win_pulses = (win_ev != '1 && (up_ev || dn_ev)) ? win_ev + 1'b1 : win_ev;
  assign bs_mid    = (bs_lo + bs_hi) >> 1;
  assign settle    = (pre_time == 8'd0) ? TIMER_W'(PRE_TIME_UNIT)
                                        : TIMER_W'(pre_time) * TIMER_W'(PRE_TIME_UNIT);
  assign state_o   = state;
  assign lwin      = (lock_win < 8'(LOCK_WIN_MIN)) ? WL_W'(LOCK_WIN_MIN) : WL_W'(lock_win);
  // ceil(L x SLIP_PULSES / LOCK_WIN), LOCK_WIN a power of two (a shift): 12 for L = 32
  assign slip_thr  = EV_W'((14'(lwin) * 14'(SLIP_PULSES) + 14'(LOCK_WIN - 1)) >> $clog2(LOCK_WIN));
  // the persistence record, this cycle's pulse included, and the count test: the div
  // count since the frequency window opened against the cycles since then (modulo
  // 2^CNT_W, read with its sign)
  assign ev          = up_ev || dn_ev;
  assign hist_now    = hist_n + HN_W'(ev) - HN_W'(hist[LOL_SPAN-1]);
  assign persist_hit = (hist_now >= HN_W'(LOL_PULSES));
  assign fw_on       = (state == S_LOCK) || (state == S_ACQ && rearmed);
  assign fw_diff     = dcount - fw_c0 - CNT_W'(fw_n);
  assign freq_lost   = fw_on && ($signed(fw_diff) >= $signed(CNT_W'(FREQ_TOL)) ||
                                 $signed(fw_diff) <= -$signed(CNT_W'(FREQ_TOL)));
  // the stall test (S_ACQ and S_LOCK): the synchronised count has not changed in this
  // cycle nor in the DIV_STALL - 1 before it
  assign div_stalled = (state == S_ACQ || state == S_LOCK) && (dcount == stall_c) &&
                       (stall_n >= ST_W'(DIV_STALL - 1));
  // the synchronised count changed in this cycle (S_ACQ's aid pump follows it)
  assign div_moved   = (dcount != stall_c);
  // the decay of the event count: a frequency window of S_LOCK that ends with the div
  // count exactly FREQ_WIN, the lock test's own criterion
  assign fw_clean    = (state == S_LOCK) && (fw_n == FW_W'(FREQ_WIN)) && (fw_diff == '0);

  // the trim's current steps: registers of the state, tsd high in the cycles after each
  // cycle in S_TRIM_LO, tsu in those after each cycle in S_TRIM_HI (each state's settle,
  // which follows its entry, is longer than the one cycle)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tsd <= 1'b0;
      tsu <= 1'b0;
    end else begin
      tsd <= (state == S_TRIM_LO);
      tsu <= (state == S_TRIM_HI);
    end
  end

  // lock and cal_err are registers: the state's decode, one clk edge later
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock    <= 1'b0;
      cal_err <= 1'b0;
    end else begin
      lock    <= (state == S_LOCK);
      cal_err <= (state == S_ERR);
    end
  end

  // the precharge scan's residual TRIM_SCAN_Q x (cA + cB - 2 TRIM_WIN) + 2 TRIM_SCAN_SC
  // x (p - TRIM_P) x dC for the scan's code p (counts x half-quarter code steps), with
  // cA + cB = 2 cA + dC, as an accumulator: set for p = 0 as the scan starts (products
  // by constants), then 2 TRIM_SCAN_SC x dC added a code; its magnitude below is the
  // residual that the scan compares
  err_t pacc;
  err_t scan_err;
  logic gain_take;
  assign scan_err  = (pacc < 0) ? -pacc : pacc;
  assign gain_take = (scan < (GAIN_W+1)'(NUM_GAINS)) && trim_take(GAIN_W'(scan), kcnt);

  // open a window of len cycles now: it ends (win_done) len cycles later, with the
  // count of div over those len cycles and the pulses of its cycles after this one
  task automatic open_window(input logic [WL_W-1:0] len);
    meas     <= 1'b1;
    win_left <= len - 1'b1;
    win_len  <= len;
    win_c0   <= dcount;
    win_ev   <= '0;
  endtask

  // the ring and the divider stopped for RESTART_CYCLES and restarted together
  // (S_REALIGN), the aid pump off; or, once REALIGN_MAX events are spent, S_ERR
  task automatic realign_or_fail();
    meas    <= 1'b0;
    slip    <= '0;
    aen     <= 1'b0;
    rearmed <= 1'b0;
    if (realigns == 4'(REALIGN_MAX)) begin
      state <= S_ERR;
    end else begin
      realigns <= realigns + 1'b1;
      state    <= S_REALIGN;
      ren      <= 1'b0;
      den      <= 1'b0;
      timer    <= TIMER_W'(RESTART_CYCLES);
    end
  endtask

  // a loss of lock by the persistence test: the aid path re-armed (S_ACQ, aen high)
  // with ring and divider running, counted as an event; once REALIGN_MAX are spent, S_ERR
  task automatic rearm_or_fail();
    meas    <= 1'b0;
    slip    <= '0;
    good    <= '0;
    if (realigns == 4'(REALIGN_MAX)) begin
      state <= S_ERR;
      aen   <= 1'b0;
    end else begin
      realigns  <= realigns + 1'b1;
      state     <= S_ACQ;
      rearmed   <= 1'b1;
      aen       <= 1'b1;
      acq_timer <= TIMER_W'(ACQ_MAX);
      timer     <= '0;
    end
  endtask

  // S_RESTART: ring and divider stopped; the precharge holds the kept code (pen_on),
  // or stays off (a bypass start with CTRL.hold)
  task automatic start_restart(input logic pen_on);
    state   <= S_RESTART;
    meas    <= 1'b0;
    rearmed <= 1'b0;
    timer <= TIMER_W'(RESTART_CYCLES);
    ren   <= 1'b0;
    den   <= 1'b0;
    aen   <= 1'b0;
    pen   <= pen_on;
    pre   <= pre_k;
  endtask

  // a (re)start: a calibration from S_PRE0, or with CTRL.bypass straight to S_PREACQ
  // with the forced codes, ring and divider stopped (and with CTRL.hold, pen low)
  task automatic start_cold();
    meas      <= 1'b0;
    aen       <= 1'b0;
    rearmed   <= 1'b0;
    if (bypass) begin
      state     <= S_PREACQ;
      timer     <= TIMER_W'(pre_acq);
      ren       <= 1'b0;
      den       <= 1'b0;
      pen       <= !hold;
      hold_run  <= hold;
      pre       <= pre_set;
      band      <= band_set;
      gain      <= gain_set;
      band_k    <= band_set;
      gain_k    <= gain_set;
      pre_k     <= pre_set;
      cal_valid <= 1'b1;
      first_acq <= 1'b1;
    end else begin
      state     <= S_PRE0;
      timer     <= settle;
      cal_valid <= 1'b0;
      hold_run  <= 1'b0;
      ren       <= 1'b1;
      den       <= 1'b1;
      pen       <= 1'b1;
      pre       <= PRE_W'(P_MID);
      band      <= band_k;
      gain      <= gain_k;
    end
  endtask

  task automatic enter_standby();
    state   <= S_STBY;
    meas    <= 1'b0;
    rearmed <= 1'b0;
    ren   <= 1'b0;
    den   <= 1'b0;
    aen   <= 1'b0;
    pen   <= 1'b1;
  endtask

  // band search step on the window that ends now (band bs_mid has been counted; a
  // count below BS_WIN is slower than N x 250 MHz)
  logic              bs_slower;
  logic [BAND_W:0]   bs_new_lo, bs_new_hi;
  logic [CNT_W-1:0]  bs_cf, bs_cs;
  logic [BAND_W-1:0] bs_pick;
  always_comb begin
    bs_slower = (win_count < CNT_W'(BS_WIN));
    bs_new_lo = bs_slower ? bs_lo : bs_mid + 1'b1;
    bs_new_hi = bs_slower ? bs_mid : bs_hi;
    bs_cf     = bs_slower ? c_fast : win_count;
    bs_cs     = bs_slower ? win_count : c_slow;
    // at the end bs_new_lo is the first band slower than the channel (16: none); the
    // last faster one (bs_new_lo - 1) and it were both counted on the way
    if (bs_new_lo == (BAND_W+1)'(NUM_BANDS)) bs_pick = BAND_W'(NUM_BANDS - 1);
    else if (bs_new_lo == '0)              bs_pick = '0;
    else if ((bs_cf - CNT_W'(BS_WIN)) <= (CNT_W'(BS_WIN) - bs_cs))
      bs_pick = BAND_W'(bs_new_lo - 1'b1);
    else
      bs_pick = BAND_W'(bs_new_lo);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      meas      <= 1'b0;
      timer     <= TIMER_W'(IDLE_CYCLES - 1);
      acq_timer <= '0;
      win_left  <= '0;
      win_c0    <= '0;
      win_ev    <= '0;
      cal_valid <= 1'b0;
      hold_run  <= 1'b0;
      first_acq <= 1'b0;
      good      <= '0;
      slip      <= '0;
      win_len   <= '0;
      arm_c0    <= '0;
      rearmed   <= 1'b0;
      hist      <= '0;
      hist_n    <= '0;
      fw_n      <= '0;
      fw_c0     <= '0;
      stall_c   <= '0;
      stall_n   <= '0;
      realigns  <= '0;
      bs_lo     <= '0;
      bs_hi     <= '0;
      c_fast    <= '0;
      c_slow    <= '0;
      c_lo      <= '0;
      kcnt      <= '0;
      scan      <= '0;
      best_err  <= '0;
      best_code <= '0;
      pacc      <= '0;
      gain_found <= 1'b0;
      band      <= '0;
      gain      <= '0;
      pre       <= PRE_W'(P_MID);
      band_k    <= '0;
      gain_k    <= '0;
      pre_k     <= PRE_W'(P_MID);
      pen       <= 1'b0;
      ren       <= 1'b0;
      den       <= 1'b0;
      aen       <= 1'b0;
      lol_event <= 1'b0;
    end else begin
      lol_event <= 1'b0;
      // window bookkeeping (the states below read win_done and win_count)
      if (meas && win_left != '0) begin
        win_left <= win_left - 1'b1;
        if ((up_ev || dn_ev) && win_ev != '1) win_ev <= win_ev + 1'b1;
      end
      if (!meas && timer != '0) timer <= timer - 1'b1;
      // the persistence record, and the frequency window (reopened every FREQ_WIN)
      hist   <= {hist[LOL_SPAN-2:0], ev};
      // the stall test's record: the count as it last changed, and the cycles since
      if (dcount != stall_c) begin
        stall_c <= dcount;
        stall_n <= '0;
      end else if (stall_n != ST_W'(DIV_STALL)) begin
        stall_n <= stall_n + 1'b1;
      end
      hist_n <= hist_now;
      if (fw_on) begin
        if (fw_n == FW_W'(FREQ_WIN)) begin
          fw_c0 <= dcount;
          fw_n  <= FW_W'(1);
        end else begin
          fw_n <= fw_n + 1'b1;
        end
      end

      if (recal) begin
        if (standby) begin
          cal_valid <= 1'b0;
          enter_standby();
          pre <= PRE_W'(P_MID);
        end else begin
          start_cold();
        end
      end else if (standby && state != S_STBY && state != S_ERR) begin
        enter_standby();
        pre <= cal_valid ? pre_k : PRE_W'(P_MID);
      end else begin
        unique case (state)
          S_IDLE: if (timer == '0) start_cold();

          S_PRE0: if (timer == '0) begin
            state  <= S_BAND;
            bs_lo  <= '0;
            bs_hi  <= (BAND_W+1)'(NUM_BANDS);
            band   <= BAND_W'(NUM_BANDS / 2);
            timer  <= TIMER_W'(GUARD_CYCLES);
          end

          S_BAND: begin
            if (!meas && timer == '0) open_window(WL_W'(BS_WIN));
            if (win_done) begin
              meas   <= 1'b0;
              bs_lo  <= bs_new_lo;
              bs_hi  <= bs_new_hi;
              c_fast <= bs_cf;
              c_slow <= bs_cs;
              if (bs_new_lo == bs_new_hi) begin
                band_k <= bs_pick;
                band   <= bs_pick;
                state  <= S_TRIM_LO;
                pre    <= PRE_W'(TRIM_P);
                // the first trim point: the band search's level with the step down
                // (tsd), half of the chord below it: half the settle
                timer  <= settle >> 1;
              end else begin
                band  <= BAND_W'((bs_new_lo + bs_new_hi) >> 1);
                timer <= TIMER_W'(GUARD_CYCLES);
              end
            end
          end

          S_TRIM_LO: begin
            if (!meas && timer == '0) open_window(WL_W'(TRIM_WIN));
            if (win_done) begin
              meas  <= 1'b0;
              c_lo  <= win_count;
              state <= S_TRIM_HI;   // the same code, the step up on (tsu)
              timer <= settle;
            end
          end

          S_TRIM_HI: begin
            if (!meas && timer == '0) open_window(WL_W'(TRIM_WIN));
            if (win_done) begin
              meas <= 1'b0;
              kcnt <= win_count - c_lo;
              if ($signed(win_count - c_lo) < $signed(CNT_W'(KCNT_MIN))) begin
                state <= S_ERR;
              end else begin
                state      <= S_GAIN;
                scan       <= '0;
                best_code  <= GAIN_W'(TRIM_CODE_MAX);
                gain_found <= 1'b0;
              end
            end
          end

          S_GAIN: begin
            if (scan == (GAIN_W+1)'(NUM_GAINS)) begin
              gain_k    <= best_code;
              gain      <= best_code;
              state     <= S_PCODE;
              scan      <= '0;
              best_err  <= ERR_MAX;
              best_code <= '0;
              pacc      <= err_t'(TRIM_SCAN_Q) * (err_t'(2) * (err_t'(c_lo) - err_t'(TRIM_WIN)) +
                                                 err_t'(kcnt)) -
                           err_t'(2 * TRIM_SCAN_SC * TRIM_P) * err_t'(kcnt);
            end else begin
              if (!gain_found && gain_take) begin
                best_code  <= GAIN_W'(scan);
                gain_found <= 1'b1;
              end
              scan <= scan + 1'b1;
            end
          end

          S_PCODE: begin
            if (scan == (GAIN_W+1)'(NUM_PRES)) begin
              pre_k <= PRE_W'(best_code);
              if ((best_code == '0 || best_code == GAIN_W'(NUM_PRES - 1)) &&
                  best_err > err_t'(2 * PRE_REACH_STEPS * TRIM_SCAN_SC) * err_t'(kcnt)) begin
                state <= S_ERR;
              end else begin
                cal_valid <= 1'b1;
                first_acq <= 1'b1;
                state     <= S_PREACQ;
                pre       <= PRE_W'(best_code);
                timer     <= TIMER_W'(pre_acq);
              end
            end else begin
              if (scan_err < best_err) begin
                best_err  <= scan_err;
                best_code <= GAIN_W'(scan);
              end
              pacc <= pacc + err_t'(2 * TRIM_SCAN_SC) * err_t'(kcnt);
              scan <= scan + 1'b1;
            end
          end

          S_PREACQ: begin
            pre  <= pre_k;
            band <= band_k;
            gain <= gain_k;
            if (timer == '0) start_restart(!hold_run);
          end

          S_RESTART: if (timer == '0) begin
            // ring and divider start on this edge; the aid pump waits in S_ARM
            state     <= S_ARM;
            ren       <= 1'b1;
            den       <= 1'b1;
            arm_c0    <= dcount;
            acq_timer <= TIMER_W'(ACQ_MAX);
            realigns  <= '0;
            good      <= '0;
            slip      <= '0;
            timer     <= TIMER_W'(ARM_CYCLES);
          end

          S_ARM: begin
            if (acq_timer != '0) acq_timer <= acq_timer - 1'b1;
            if (dcount != arm_c0) begin
              // the divider's first edge after den has been seen: the aid PFD's pairing
              // that began before it is over, the aid pump and the loop filter go free
              state <= S_ACQ;
              aen   <= 1'b1;
              pen   <= 1'b0;
              good  <= '0;
              slip  <= '0;
              timer <= TIMER_W'(GUARD_CYCLES);
            end else if (timer == '0) begin
              realign_or_fail();
            end
          end

          S_ACQ: begin
            if (acq_timer == '0) begin
              // no lock within ACQ_MAX cycles; after a re-arm from lock a loss of lock
              lol_event <= rearmed;
              if (first_acq) state <= S_ERR;
              else           start_cold();
            end else if (freq_lost || div_stalled) begin
              // a confirmed loss of frequency (re-armed from lock: the count test) or a
              // stopped divider (any acquisition: the stall test) restarts ring and
              // divider; re-armed from lock, a loss of lock
              lol_event <= rearmed;
              acq_timer <= acq_timer - 1'b1;
              realign_or_fail();
            end else begin
              acq_timer <= acq_timer - 1'b1;
              // the hush (eclap_pkg, DIV_STALL): the aid pump off at the first cycle whose
              // synchronised div count did not advance while the aid PFD's up side
              // pulsed (a missing divider edge leaves up2 high), on again at the next
              // count; a cycle with no count and no up pulse leaves aen as it is
              if (div_moved)  aen <= 1'b1;
              else if (up_ev) aen <= 1'b0;
              if (!meas && timer == '0) open_window(lwin);
              if (win_done) begin
                open_window(lwin);
                slip <= '0;
                if (win_count == CNT_W'(win_len) && win_pulses == '0) begin
                  if (good == 2'(LOCK_GOOD - 1)) begin
                    // lock: the windows stop; the loss-of-lock tests start afresh
                    state     <= S_LOCK;
                    meas      <= 1'b0;
                    aen       <= 1'b0;
                    first_acq <= 1'b0;
                    rearmed   <= 1'b0;
                    hist      <= '0;
                    hist_n    <= '0;
                    fw_c0     <= dcount;
                    fw_n      <= FW_W'(1);
                  end
                  good <= good + 1'b1;
                end else begin
                  good <= '0;
                  if (!rearmed &&
                      win_count <= CNT_W'(win_len) + CNT_W'(LOL_TOL) &&
                      win_count >= CNT_W'(win_len) - CNT_W'(LOL_TOL) &&
                      win_pulses >= slip_thr) begin
                    slip <= slip + 1'b1;
                    if (slip == 2'(SLIP_WINS - 1)) realign_or_fail();
                  end
                end
              end
            end
          end

          S_REALIGN: begin
            if (acq_timer != '0) acq_timer <= acq_timer - 1'b1;
            if (timer == '0) begin
              // ring and divider together, as S_RESTART starts them
              state  <= S_ARM;
              ren    <= 1'b1;
              den    <= 1'b1;
              arm_c0 <= dcount;
              timer  <= TIMER_W'(ARM_CYCLES);
            end
          end

          S_LOCK: begin
            if (freq_lost || div_stalled) begin
              // a confirmed loss of frequency (the count test, or the stall test): ring
              // and divider (and with them the aid PFD) restart together, the pump goes
              // on through S_ARM
              lol_event <= 1'b1;
              acq_timer <= TIMER_W'(ACQ_MAX);
              good      <= '0;
              realign_or_fail();
            end else if (persist_hit) begin
              // a hit not taken back: the aid path re-armed, nothing stopped
              lol_event <= 1'b1;
              rearm_or_fail();
            end else if (fw_clean && realigns != '0) begin
              // a frequency window of lock with the count exact: one event less
              realigns <= realigns - 1'b1;
            end
          end

          S_STBY: begin
            pre <= cal_valid ? pre_k : PRE_W'(P_MID);
            if (!standby) begin
              state <= S_WAKE;
              timer <= TIMER_W'(PRE_WAKE_CYCLES);
            end
          end

          S_WAKE: if (timer == '0) begin
            if (cal_valid) begin
              first_acq <= 1'b0;
              hold_run  <= 1'b0;
              start_restart(1'b1);
            end else begin
              start_cold();
            end
          end

          S_ERR: begin
            // safe codes: see the header; standby turns the precharge off as well
            meas    <= 1'b0;
            rearmed <= 1'b0;
            ren  <= 1'b0;
            den  <= 1'b0;
            aen  <= 1'b0;
            pen  <= !standby;
            pre  <= PRE_W'(P_MID);
            gain <= '0;
            band <= band_k;
          end

          default: start_cold();
        endcase
      end
    end
  end
endmodule
