// eclap_pkg: named constants of Eclap's control logic (eclap_ctrl).
//
// The gain trim's table of relative gain by code, the codes it may use and its
// target are generated from the loop-gain analysis (model/loop_gain.py) by
// rtl/make_trim_pkg.py into the marked section below; the rest is written by hand.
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
  // Nominal precharge step (the ladder's levels are fractions of vdd, 20 mV at 0.70 V;
  // the precharge scan's unit against the trim's current step, TRIM_SCAN_Q).
  localparam longint PRE_LSB_UV = 20000;
  // Default settle time of the precharge, in units of PRE_TIME_UNIT cycles (register
  // PRE_TIME): 48 x 8 = 384 cycles, 1.54 us. The precharge charges C1 through R1 and its
  // own source resistance (about 6 kohm at typical, 7.5 kohm at ss, 5 kohm at ff,
  // analog/prechg.sp header): (6 + 6) kohm x 28 pF = 336 ns at typical, 480 ns at ss
  // and 245 ns at ff with R and C spread 15 %. The trim's second point is the whole
  // chord up (124 mV at typical, 150 mV at ss) and its dC is K_VCO x the step actually
  // reached: 1.54 us is 4.6 time constants at typical by that estimate, 3.2 at ss, 6.3
  // at ff (bench bias's settling of the chord into the filter to within 1 mV, 1878 /
  // 2370 / 1189 ns at tt / ss / ff, analog/prechg.sp, is longer: about 1.5 % of the
  // chord is left at typical as the window opens). The earlier 1.02 us left a 140 mV
  // step 5 % short at typical and 12 % at ss, which the trim took for a lower K_VCO
  // (docs/failures/trim-precharge-settle.md).
  localparam int PRE_TIME_UNIT    = 8;
  localparam int PRE_TIME_DEFAULT = 48;
  // Short precharge before acquisition (from the trim's last point to the lock code)
  // and on wake (the level is held through standby): the fast part of the step.
  // PRE_ACQ_CYCLES is the reset value of register PRE_ACQ (the product's wait; a
  // transistor-level bench may load a shorter one), PRE_WAKE_CYCLES is fixed.
  localparam int PRE_ACQ_CYCLES  = 64;
  // PRE_WAKE_CYCLES (8, 32 ns): not derived from a need. Through standby the precharge
  // holds the filter at the kept code's level (pen high in S_STBY), so on wake there is
  // nothing left for it to settle, and S_RESTART's RESTART_CYCLES follow with pen still
  // high. The 8 cycles are a margin that no measurement sets; they cost 32 ns of the
  // relock's 1.5 us (the logic bench's relocks 0.354 to 0.962 us, model; the run is
  // named under lock detection below).
  localparam int PRE_WAKE_CYCLES = 8;

  // ---------------------------------------------------------------- band search
  // Window of the band search: div is counted over BS_WIN reference cycles with the
  // control voltage at P_MID; a ring at N x 250 MHz gives a count of BS_WIN.
  localparam int BS_WIN   = 64;
  // Cycles after a band or enable change before a window opens: the ring settles at
  // once, the band code's output register (eclap_ctrl) takes one cycle and the div
  // count's synchroniser three.
  localparam int GUARD_CYCLES = 4;

  // ---------------------------------------------------------------- gain trim
  // K_VCO x I x R is measured at the band search's code P_MID (0.341 V at typical),
  // div counted over TRIM_WIN cycles twice: first with the precharge's current step down
  // on (tsd: copies of the bias current I0 drawn from the ladder's tap of code TRIM_P,
  // analog/prechg.sp), cA, then with the step up on (tsu: copies of I0p fed into it),
  // cB: dC = cB - cA = K_VCO x S x TRIM_WIN / (N x 250 MHz), S = S_down + S_up, each a
  // copy of the bias current into resistors of R1's kind, so that S follows the bias
  // current times R1 over the corners (not the supply, as the ladder's levels do), and
  // with it the PAC's current that sets beta in part: holding dC x trim_rel(code)
  // constant holds beta x K_VCO x R1 more nearly than a ladder step would
  // (analog/prechg.sp's header has the figures). The chord runs from 0.277 to 0.402 V
  // at typical (S = TRIM_STEP_UV below, about half of it each side of P_MID's level),
  // about the lock points' 0.29 to 0.39 V, so that its slope brackets the local slope
  // at lock, and its middle lies at P_MID's level, where the precharge scan anchors.
  // The first point is half the chord below P_MID's settled level: its settle is half
  // the precharge's (settle >> 1 in eclap_seq: 192 cycles at the default PRE_TIME,
  // eclap_seq's header says why it is enough); the second, the whole chord up, gets the
  // whole settle with the code unchanged.
  localparam int TRIM_WIN = 256;
  localparam int TRIM_P   = P_MID;   // the trim's code: the band search's level
  // Smallest dC accepted (a smaller one: the ring does not tune; cal_err).
  localparam int KCNT_MIN  = 4;

  // The gain code: the trim takes the usable code (TRIM_USABLE) whose relative gain
  // trim_rel(code) x dC lies nearest, in ratio, to TRIM_PRODUCT, which holds
  // G_t x K_VCO x R1 / (N x 250 MHz) (beta x K_VCO x R1) at the target of the loop-gain
  // analysis: since dC is K_VCO x dV x TRIM_WIN / (N x 250 MHz), the product of the
  // relative gain and dC carries N. The lowest usable code c with trim_thr(c) x dC >=
  // TRIM_PRODUCT is taken (trim_take), else TRIM_CODE_MAX. The numbers below are
  // generated from the loop-gain analysis (rtl/make_trim_pkg.py says how, and how the
  // target accounts for the chord against the local slope at the lock point).
  // BEGIN trim constants generated by `python3 rtl/make_trim_pkg.py`: do not edit
  // From model/loop_gain.py: RELATIVE_GAIN (G_t(code) / G_t(16) at typical, bench
  // pacpump, schematic), usable_codes, GT_REF = 7.8813 nA/ps, TRIM_TARGET = 2 pi x 4.350 MHz,
  // R1 = 6.000 kohm (analog/lpf.sp);
  // RHO = K_local / K_chord = 1.0084 (bench vco at tt, 25 C, schematic, run build/signoff/trim30_vco_tt: 0.914 to 1.053 over N = 20 to 28);
  // the current step S at typical (bench bias at tt, schematic, run build/signoff/trim30_bias2_tt: prechg_ts_v7 0.3410 V, prechg_ts_dn_mv 63.55, prechg_ts_up_mv 60.64).
  // Relative gain in fixed point: value x 2^14, in TRIM_REL_W bits.
  localparam int TRIM_REL_W = 15;
  // Codes the trim may use (bit c: code c), and the highest of them.
  localparam logic [31:0] TRIM_USABLE = 32'hffff7fff;
  localparam int TRIM_CODE_MAX = 31;
  // TRIM_TARGET x 2^14 / (GT_REF x R1 x RHO), per volt of the step S.
  localparam longint TRIM_TARGET_PER_V = 9391;
  // The trim's current step S at typical, microvolts.
  localparam longint TRIM_STEP_UV = 124190;
  // Relative gain of each code (0: not usable).
  function automatic int trim_rel(input int code);
    case (code)
       0: return 6370;
       1: return 6975;
       2: return 7597;
       3: return 8238;
       4: return 8895;
       5: return 9568;
       6: return 10258;
       7: return 10964;
       8: return 11685;
       9: return 12375;
      10: return 13074;
      11: return 13785;
      12: return 14506;
      13: return 15185;
      14: return 15870;
      15: return 0;
      16: return 16384;
      17: return 17547;
      18: return 18720;
      19: return 19902;
      20: return 21091;
      21: return 22023;
      22: return 22951;
      23: return 23873;
      24: return 24791;
      25: return 25416;
      26: return 26031;
      27: return 26635;
      28: return 27233;
      29: return 27822;
      30: return 28402;
      31: return 28975;
      default: return 0;
    endcase
  endfunction
  // Boundary in ratio between usable code c and the next usable one (0: not
  // usable, or the highest usable code).
  function automatic int trim_thr(input int code);
    case (code)
       0: return 6666;
       1: return 7279;
       2: return 7911;
       3: return 8560;
       4: return 9225;
       5: return 9907;
       6: return 10605;
       7: return 11319;
       8: return 12025;
       9: return 12720;
      10: return 13425;
      11: return 14141;
      12: return 14842;
      13: return 15523;
      14: return 16125;
      15: return 0;
      16: return 16956;
      17: return 18124;
      18: return 19302;
      19: return 20488;
      20: return 21552;
      21: return 22482;
      22: return 23407;
      23: return 24328;
      24: return 25102;
      25: return 25722;
      26: return 26331;
      27: return 26933;
      28: return 27526;
      29: return 28110;
      30: return 28687;
      31: return 0;
      default: return 0;
    endcase
  endfunction
  // END trim constants

  // The precharge scan (eclap_seq, S_PCODE): the step S in ladder codes at typical, in
  // quarters (TRIM_SCAN_SC), rounded: 25 for 124.19 mV over 20 mV.
  localparam int TRIM_SCAN_SC = 4;
  localparam int TRIM_SCAN_Q  = int'((TRIM_SCAN_SC * TRIM_STEP_UV + PRE_LSB_UV / 2) / PRE_LSB_UV);
  // The wanted trim_rel x dC: TRIM_TARGET_PER_V x S x TRIM_WIN, S in volts (the step at
  // typical, TRIM_STEP_UV), rounded.
  localparam longint TRIM_PRODUCT =
      (TRIM_TARGET_PER_V * TRIM_WIN * TRIM_STEP_UV + 500_000) / 1_000_000;

  // Gain code `code` is taken for the count difference dc: it is usable and the
  // wanted relative gain, TRIM_PRODUCT / dc, lies at or below its upper boundary, i.e.
  // trim_thr(code) x dc >= TRIM_PRODUCT. For positive integers that is dc >=
  // ceil(TRIM_PRODUCT / trim_thr(code)), so the logic holds a table of those smallest
  // counts (TRIM_DC_MIN, computed here at elaboration from the generated boundaries)
  // and compares dc with one entry a cycle, with no multiplier: the same codes as the
  // product's test for every dc (tests/test_trim.py runs trim_pick for dc = 0 to 4095
  // against the product form of rtl/make_trim_pkg.py). A code that is not usable, or
  // the highest usable one (boundary 0), has the entry 2^CNT_W: never taken.
  localparam int DCMIN_W = CNT_W + 1;
  function automatic logic [DCMIN_W-1:0] trim_dc_min_of(input int code);
    logic [TRIM_REL_W-1:0] thr;   // the boundary, in the relative gain's fixed point
    thr = TRIM_REL_W'(trim_thr(code));
    if (!TRIM_USABLE[code] || thr == '0) return DCMIN_W'(1) << CNT_W;
    return DCMIN_W'((TRIM_PRODUCT + longint'(thr) - 1) / longint'(thr));
  endfunction
  function automatic logic [NUM_GAINS*DCMIN_W-1:0] trim_dc_table();
    logic [NUM_GAINS*DCMIN_W-1:0] t;
    for (int c = 0; c < NUM_GAINS; c++) t[c*DCMIN_W +: DCMIN_W] = trim_dc_min_of(c);
    return t;
  endfunction
  localparam logic [NUM_GAINS*DCMIN_W-1:0] TRIM_DC_MIN = trim_dc_table();

  function automatic logic trim_take(input logic [GAIN_W-1:0] code,
                                     input logic [CNT_W-1:0] dc);
    return {1'b0, dc} >= TRIM_DC_MIN[int'(code)*DCMIN_W +: DCMIN_W];
  endfunction

  // The code the trim takes for dc (the scan of eclap_seq, written as one loop; for tests).
  function automatic int trim_pick(input logic [CNT_W-1:0] dc);
    for (int c = 0; c < NUM_GAINS; c++)
      if (trim_take(GAIN_W'(c), dc)) return c;
    return TRIM_CODE_MAX;
  endfunction

  // The channel lies outside the chosen band's control window when the precharge code
  // nearest its control voltage is an end code and the channel's count still misses
  // that code's by more than PRE_REACH_STEPS code steps: cal_err.
  localparam int PRE_REACH_STEPS = 1;

  // ---------------------------------------------------------------- lock detection
  // The figures of the logic bench quoted in this section and below: `signoff sim
  // signoff/eclap.toml logic --corner tt -j 1`, run build/signoff/logic24 on the working
  // tree after commit d06b474 (model: the real-number loop with this RTL).
  // Lock: windows of LOCK_WIN cycles; LOCK_GOOD windows in a row with the div count
  // exactly LOCK_WIN and no cycle with an upd/dnd pulse. LOCK_WIN is the reset value of
  // register LOCK_WIN (the product's window; a transistor-level bench may load a
  // shorter one); a value below LOCK_WIN_MIN acts as LOCK_WIN_MIN. The loss-of-lock
  // tests below count over spans of their own, whatever the register holds.
  localparam int LOCK_WIN     = 32;
  localparam int LOCK_WIN_MIN = 4;
  // LOCK_GOOD (2): lock, and with it the aid pump off, asks for two clean windows in a
  // row (64 cycles, 256 ns at LOCK_WIN = 32): one clean window can come in the pull-in's
  // tail while the error swings through the aid's dead zone, the second shows that it
  // stays there (at the 4.75 MHz target bandwidth the main loop's time constant is
  // about 34 ns, so the second window adds nearly four of them). Why 2 and not 3 is not
  // measured: no run has counted false locks against LOCK_GOOD; each window more adds
  // 128 ns to every lock (the relock limit is 1.5 us).
  localparam int LOCK_GOOD  = 2;
  // LOL_TOL (1): the div count of a window with the right frequency is its length
  // within 1 (a div edge next to a ref_buf edge falls on either side of it in the
  // count's synchroniser); the slip test of S_ACQ takes such a count as right.
  localparam int LOL_TOL    = 1;
  // Loss of lock in S_LOCK, two tests with two answers (eclap_seq):
  //  - persistence (a phase hit not taken back, or a drift): upd/dnd pulses in at
  //    least LOL_PULSES of the last LOL_SPAN reference cycles, a sliding record of
  //    cycles. Answer: lol, and the aid path re-armed (aen high, S_ACQ) with ring and
  //    divider running: the loop tracks the hit, nothing is restarted, and nothing
  //    that follows from the persistence record alone restarts them later.
  //  - count (a confirmed loss of frequency): the div count since a frequency window
  //    opened off the cycles since then by FREQ_TOL or more, judged in every cycle;
  //    the window reopens every FREQ_WIN cycles; or no div count at all for DIV_STALL
  //    cycles (the stall test, below). Answer: lol, and ring and divider restarted
  //    together (S_REALIGN, as a slip), the aid pump on through S_ARM.
  // The count test runs in S_LOCK and on through an acquisition re-armed from it, the
  // stall test in every acquisition and in S_LOCK; a count or stall test wins when it
  // fires in the same cycle as the persistence test. These two are the only ways from
  // lock to a restart of ring and divider; the one other way out of a re-armed
  // acquisition is its time-out (ACQ_MAX: a new calibration, with lol).
  // LOL_PULSES of LOL_SPAN (8 of 16): in lock the error lies inside the aid path's
  // dead zone and no cycle pulses. A phase hit that the main loop captures pulses only
  // while its error lies beyond the dead zone, in its first cycles: bench loop's 30 ps
  // reference step (0.2 UI at 7 GHz; the design notes, section "The reference phase
  // step of bench loop") gives 2 cycles with a pulse in the model with today's aid path
  // (set bench_tt28, dead zones 16 and 28 ps), and on transistors (bench loop, tt,
  // N = 28, run l3_tt28 on commit d197673) at least the 2 that the former test took.
  // The count is also held as low as that allows: a lost lock pulses in every cycle
  // and fires the test 8 cycles after its first pulse plus the catchers' two, while the
  // aid PFD, running on with the pump off, gathers the phase the loop loses (80 ps a
  // cycle after a 2 % step of the ring); the re-armed pump starts on that pairing and
  // pulls vctl down with it. With today's aid path (71 uA, set bench_tt28, N = 28) a
  // 2 % step's re-arm took vctl from 0.2997 V down by 71 mV with 8, by 94 mV with 12
  // (to 0.2054 V, and out of the control window for a moment), by 59 mV with 6; the
  // former test's restart, by 34 mV (model, scenario full: scratch builds of the
  // working tree after commit d06b474 with each count, and of commit d06b474's RTL
  // with this bench). The record does not depend on LOCK_WIN: a bench that
  // loads LOCK_WIN = 4 judges a step as the product does. Hysteresis against the lock
  // test: lock asks LOCK_GOOD windows with no pulse at all; 1 to 7 cycles with a pulse
  // in 16 keep lock.
  localparam int LOL_SPAN   = 16;
  localparam int LOL_PULSES = 8;
  // FREQ_TOL (2) over FREQ_WIN (256): while the loop is locked the div count over any
  // span equals the reference cycles within 1 (as LOL_TOL); 2 means a whole reference
  // period of the divided clock gained or lost, 4 ns of phase, beyond any hit the main
  // loop captures (its capture is below one ring period, 143 to 200 ps), so the test
  // never fires on a phase hit. Judged in every cycle, a stopped divider is seen
  // within about four cycles (two without a count, then the synchroniser's two), before
  // the persistence test could turn the aid pump on against a divider that is not
  // there. The window bounds how slow a drift it confirms: 2 counts within 256 cycles
  // (1.024 us) is a frequency error of at least 1/256 to 3/256 (0.4 to 1.2 %); a
  // smaller one is the persistence test's, which re-arms the aid loop to pull it in.
  // Hysteresis against the lock test: lock asks a count of exactly LOCK_WIN in each
  // window.
  localparam int FREQ_WIN   = 256;
  localparam int FREQ_TOL   = 2;
  // DIV_STALL (3): the stall test, judged in every cycle of S_ACQ (every acquisition:
  // after S_RESTART, after S_REALIGN, re-armed from lock) and of S_LOCK: the
  // synchronised div count unchanged in DIV_STALL cycles in a row is a stopped divider
  // or ring (the divider counts the ring's edges), a confirmed loss of frequency; the
  // answer is S_REALIGN (ring and divider restarted together, the aid pump off until
  // S_ARM sees the divider's first edge), counted as an event; with lol if the
  // acquisition was re-armed from lock or the state is S_LOCK. An ordinary acquisition
  // has no count test (its frequency is not yet right), so without this test a divider
  // stopped there left the aid pump on for ACQ_MAX cycles. A running divider's count
  // shows a change at the first or second ref_buf edge after each div edge (an edge
  // next to a ref_buf edge is taken on either side), so with a div period below two
  // reference periods (a ring above half the channel's frequency, far beyond what any
  // acquisition swings: the band search puts the channel inside the chosen band's
  // window) no more than 2 cycles in a row show no change; 3 is the least that no
  // running divider gives. A stopped divider is restarted DIV_STALL + 3 edges after it
  // stopped at most (its last edge's two in the synchroniser, then the edge that acts).
  // The hush (S_ACQ): a missing divider edge leaves the aid PFD's up2 high from refd on,
  // and the aid pump's current through the filter's R1 lifts vctl at once (aid_i_a x R1:
  // 71 uA x 6 kohm = 0.43 V in set bench_tt28), so the aid pump can't wait for the
  // confirmation. aen falls at the first cycle of S_ACQ whose synchronised div count did
  // not advance while the aid PFD's up side pulsed (up_ev), and rises again at the next
  // cycle whose count advanced; after the stall's restart S_ARM raises it, as at any
  // start. The up pulse is needed as well: a running divider whose edge lies next to a
  // ref_buf edge is taken on either side of it, so a cycle with no count comes with a
  // running divider too. In bench logic (model) the count alone hushed 1 to 9 cycles of
  // each full run besides the stopped divider's two, all in acquisitions (ordinary or
  // re-armed) whose divider had taken the ring edge about one ring period before the
  // main loop's: refd's and the divider's delays (101.6 to 144.5 ps over the sets) then
  // put div within about 12 ps of ref_buf's edge, and no up pulse came in those cycles;
  // with the up pulse the hush acted only on the stopped divider of case
  // acq_div_stopped, and every run's trace matched the former logic's up to that case
  // (runs named in the design notes' loss-of-lock section). The aid pump's
  // run on a stopped divider falls from about 20 ns (five ref_buf edges: DIV_STALL + 2)
  // to about 12 ns: up2 rises at refd, and the third ref_buf edge after it, the first at
  // which the sequencer sees the missing count through the synchroniser's two
  // registers, drops aen. No register that reads the synchronised count can act sooner.
  // vctl still leaves the control window in most of those cases: in bench logic it
  // crossed 0.50 V 2.9 to 11.2 ns after up2 rose (set bench_tt28: 0.27 V to a peak of
  // 0.61 V at N = 24, 0.69 V before the hush), before any such register can act; that
  // excursion is the aid pump's proportional step against the lock voltage's margin to
  // the window's edge, not a count test's delay. In S_LOCK the count test sees a
  // stopped divider first (about four cycles) with the aid pump off. Elsewhere the time
  // a ring and a divider run is bounded too: S_ARM by ARM_CYCLES; a calibration (S_PRE0
  // to S_PCODE) by its own length, where a stopped divider counts 0 in every window and
  // the trim's dC below KCNT_MIN is S_ERR.
  localparam int DIV_STALL = 3;
  // Decay of the event count (register KCNT_HI [7:4], REALIGN_MAX below): each
  // frequency window (FREQ_WIN, 256 cycles, 1.024 us) that ends in S_LOCK with the div
  // count exactly FREQ_WIN, the lock test's own criterion of a right frequency, takes
  // one event off the count, whatever pulses the window held below the persistence
  // test's LOL_PULSES. The windows restart at each entry to S_LOCK, so a window that
  // ends in S_LOCK lies wholly in lock. So the count reaches REALIGN_MAX only while
  // events come faster than one in each 1.024 us of lock: lock, loss and relock that
  // cycle for ever still end in S_ERR, but sporadic losses with lock between them, or a
  // lock that pulses now and then (up to 7 cycles with a pulse in 16) but keeps its
  // count, decay. The former rule (the count cleared only after 256 cycles of lock with
  // no pulse at all) let such a lock hold its count for ever and walk it to S_ERR.
  // FREQ_WIN serves as the window since the count test keeps it already (no counter
  // more); one event per window is the rate that a lock as long as the count test's
  // window can bear, about four times the lock test's two windows at the product's
  // LOCK_WIN.
  // Acquisition that has not locked after ACQ_MAX cycles (16 us) fails: cal_err on the
  // first acquisition after calibration, a new calibration after a loss of lock.
  // ACQ_MAX (4000): the 12-bit timer's largest round count (4095 at most). It lies far
  // above what an acquisition needs: the logic bench's relocks take 89 to 241 cycles
  // (0.354 to 0.962 us, model), and REALIGN_MAX realigns add at most 8 x (2 + 8 + 2 x 32)
  // = 592 cycles (RESTART_CYCLES, ARM_CYCLES and two windows each), about 830 in all;
  // a re-arm from lock has no restart of its own, so its acquisition ends in lock, in a
  // restart by the count or stall test, or in this time-out (a new calibration, lol);
  // and 16 us is past the cold start's limit of 10 us, so an acquisition that reaches it
  // has failed the specification in any case. A smaller bound (1000 cycles, 4 us) would
  // report cal_err sooner; none is needed by the loop, and no run has tried one.
  localparam int ACQ_MAX = 4000;
  // Ring and divider held stopped for RESTART_CYCLES before they restart in step.
  // RESTART_CYCLES (2): set by the div count's synchroniser (eclap_divcnt, two ref_buf
  // registers). S_ARM takes the synchronised count on den's rising edge (arm_c0) and
  // waits for it to change; den is low from the edge that starts S_RESTART or
  // S_REALIGN to RESTART_CYCLES + 1 edges later. The divider's last edge before it
  // stopped comes at most just after den's falling edge; the synchroniser passes it two
  // edges later, so with 2 the count taken on den's rise is the stopped divider's final
  // count, and the first change that S_ARM sees is the restarted divider's first edge.
  // With 1, a late last edge could show up after den rose and arm the aid pump on the
  // PFD's stale pairing (check aen_after_div of bench logic). For the ring itself
  // (S_RESTART stops it too: its first stage a NAND with ren, analog/ring.sp) no
  // figure here says how long it must rest; the count's two edges set the number.
  localparam int RESTART_CYCLES = 2;
  // IDLE_CYCLES: after reset the sequencer waits this many ref_buf edges in S_IDLE
  // before its cold start, so that a register write taken on the first edge out of
  // reset (the register block leaves reset with the sequencer, eclap_rstsync) acts
  // before the ring or the precharge starts: a bypass start with CTRL.hold (bench
  // loop's preset), or standby, written first, starts neither. With 1 the cold start
  // began on that first edge, with the ring running and the precharge driving P_MID
  // for one cycle before the written CTRL's recal stopped them. 2: the write's edge,
  // and the edge at which its recal strobe acts.
  localparam int IDLE_CYCLES = 2;
  // Pairing slip: SLIP_WINS windows in a row with the div count within LOL_TOL of
  // LOCK_WIN (the frequency is right; a div edge next to a ref_buf edge makes the count
  // 31, 32 or 33) but SLIP_PULSES upd/dnd pulses or more (the divider's trigger edge is
  // not the ring edge nearest refd, so the aid loop holds the main loop off its lock
  // point): ring and divider are stopped for RESTART_CYCLES and restarted in step
  // (S_REALIGN). Only in an acquisition that began after S_RESTART or S_REALIGN, not
  // in one re-armed from lock: there a standing fight is left to the aid loop, which
  // must win it (the design notes' start of the aid path), and to ACQ_MAX.
  localparam int SLIP_WINS = 2;
  // ... and a window holds at least SLIP_PULSES cycles with a pulse (a standing fight
  // pulses in most cycles; a pulse or two left from the pull-in is no slip). SLIP_PULSES
  // is for a window of LOCK_WIN cycles; a window of L cycles (register LOCK_WIN) takes
  // ceil(L x SLIP_PULSES / LOCK_WIN) = (3 L + 7) / 8 (eclap_seq).
  // SLIP_PULSES (12 of 32, 3/8): a slip of one ring period puts the aid path's error
  // about a ring period (143 to 200 ps over N = 20 to 28) beyond its dead zone (78 ps in
  // the nominal set), so that it pulses in nearly every cycle while the main loop holds
  // the other way; the pull-in's leftovers are a few pulses that die out as the error
  // enters the dead zone. 12 sits between: a window of at least 3 pulses in 8 cycles,
  // twice in a row (SLIP_WINS), is a fight. The number is a choice between those two
  // cases, not a measured boundary: no run has counted the pulses of a window in a slip
  // against those of a pull-in's tail (the logic bench's realign scenario injects a
  // pulse every cycle, the far side of it).
  localparam int SLIP_PULSES = 12;
  // REALIGN_MAX (8): the acquisition's trouble events (register KCNT_HI [7:4]): each
  // S_REALIGN (a slip, an S_ARM without a divider edge, a confirmed loss of frequency
  // by the count or the stall test) and each re-arm from lock by the persistence test.
  // The count is cleared when an acquisition starts after S_RESTART (calibration,
  // bypass start, wake) and falls by one with each frequency window of lock with the
  // count exact (the decay above); the event after REALIGN_MAX is a failure
  // (S_ERR, cal_err), so that lock, loss and relock can't cycle for ever faster than
  // one event in each 1.024 us of lock. The logic bench's acquisitions take 0 to 5
  // (model, run named under lock detection above).
  localparam int REALIGN_MAX = 8;
  // S_ARM: the aid pump is turned on (aen) only once the synchronised div count shows
  // the divider's first edge after den rose; if none comes within ARM_CYCLES (a
  // reference cycle for the first count, the synchroniser's two and margin), the
  // divider is restarted as in a realign, and the attempt counts as one.
  localparam int ARM_CYCLES = 8;

  // ---------------------------------------------------------------- registers
  localparam logic [3:0] A_CTRL     = 4'h0;  // rw [0] standby [1] recal (strobe) [2] bypass [3] hold
  localparam logic [3:0] A_CHAN     = 4'h1;  // rw [4:0] N, 20..28 (other values ignored)
  localparam logic [3:0] A_OVR      = 4'h2;  // rw [0] band [1] gain [2] precharge forced
  localparam logic [3:0] A_BAND_SET = 4'h3;  // rw [3:0] forced band
  localparam logic [3:0] A_GAIN_SET = 4'h4;  // rw [4:0] forced gain code
  localparam logic [3:0] A_PRE_SET  = 4'h5;  // rw [3:0] forced precharge code
  localparam logic [3:0] A_PRE_TIME = 4'h6;  // rw [7:0] precharge settle, x PRE_TIME_UNIT cycles
  localparam logic [3:0] A_LOCK_WIN = 4'h7;  // rw [7:0] lock detector's window, cycles
  localparam logic [3:0] A_PRE_ACQ  = 4'hE;  // rw [7:0] pre-acquisition wait, cycles
  localparam logic [3:0] A_STATUS   = 4'h8;  // r  [0] lock [1] lol (w1c) [2] cal_err [3] stopped [7:4] state
  localparam logic [3:0] A_BAND     = 4'h9;  // r  [3:0] chosen band
  localparam logic [3:0] A_GAIN     = 4'hA;  // r  [4:0] chosen gain code
  localparam logic [3:0] A_PRE      = 4'hB;  // r  [3:0] kept precharge code
  localparam logic [3:0] A_KCNT_LO  = 4'hC;  // r  dC [7:0]
  localparam logic [3:0] A_KCNT_HI  = 4'hD;  // r  [3:0] dC [11:8], [7:4] realigns
  localparam logic [3:0] A_ID       = 4'hF;  // r  ID_VALUE
  localparam logic [7:0] ID_VALUE   = 8'hEC;

  localparam int CTRL_STANDBY = 0;
  localparam int CTRL_RECAL   = 1;
  localparam int CTRL_BYPASS  = 2;
  localparam int CTRL_HOLD    = 3;
  localparam int OVR_BAND     = 0;
  localparam int OVR_GAIN     = 1;
  localparam int OVR_PRE      = 2;
  localparam int ST_LOCK      = 0;   // STATUS bits
  localparam int ST_LOL       = 1;
  localparam int ST_CAL_ERR   = 2;
  localparam int ST_STOPPED   = 3;

  // ---------------------------------------------------------------- sequencer states
  typedef enum logic [3:0] {
    S_IDLE    = 4'd0,   // after reset, IDLE_CYCLES cycles
    S_PRE0    = 4'd1,   // precharge to P_MID, ring and divider running
    S_BAND    = 4'd2,   // band search
    S_TRIM_LO = 4'd3,   // trim point TRIM_P with the step down (tsd): settle, count
    S_TRIM_HI = 4'd4,   // trim point TRIM_P with the step up (tsu): settle, count
    S_GAIN    = 4'd5,   // gain code scan
    S_PCODE   = 4'd6,   // precharge code scan, reach check
    S_PREACQ  = 4'd7,   // short precharge to the lock code
    S_RESTART = 4'd8,   // ring and divider stopped, then restarted in step
    S_ACQ     = 4'd9,   // aid loop on, lock detection
    S_LOCK    = 4'd10,  // locked, aid pump off, loss-of-lock watch
    S_STBY    = 4'd11,  // standby: ring and divider stopped, codes kept
    S_WAKE    = 4'd12,  // wake: precharge with the kept code
    S_ERR     = 4'd13,  // calibration failed: safe codes, cal_err
    S_REALIGN = 4'd14,  // divider stopped, restarted in step (slip, loss of lock)
    S_ARM     = 4'd15   // divider running, aid pump off until its first edge is seen
  } state_t;

endpackage
