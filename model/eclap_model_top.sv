// eclap_model_top: Eclap's loop in real-number block models, closed by the logic's
// own RTL (eclap_ctrl), as analog/eclap.sp joins the blocks; and the runs made with
// it (scenarios). Run under Verilator (--timing); plusargs:
//   +params=FILE    the parameter file (model/README.md)
//   +chan=N         the channel, 20..28
//   +scenario=NAME  basic: cold start, lock, standby, wake (model/run_model.py);
//                   full: basic with the logic's checks, a 20 ps and then bench loop's
//                   30 ps reference phase step (tracked in lock), a step past the aid
//                   path's dead zone (no restart), a register test, a loss of lock (a
//                   2 % step of the ring: a re-arm, no restart), a stopped divider in
//                   lock, then in the ordinary acquisition after its restart,
//                   bypass starts without and with CTRL.hold and the overrides
//                   (benches/logic.py);
//                   calerr: a calibration that can't succeed, and the way out of
//                   S_ERR by a CHAN write (benches/logic.py; +expect_err=reach or
//                   kcnt names the cause that the run must find);
//                   acqmax: pulses injected into the logic's upd input (not the aid
//                   pump's) every 16 cycles from the first acquisition on, so that no
//                   lock window is clean: S_ERR after ACQ_MAX cycles, then the way out
//                   by CTRL.recal and a lock with the injection stopped;
//                   realign: a pulse injected every cycle from the first acquisition
//                   on, so that every window with the right count is a slip window:
//                   S_ERR once REALIGN_MAX realigns are spent, then the way out by a
//                   CHAN write and a lock;
//                   lolcount: after the cold start's lock, pulses injected into the
//                   logic's upd input in lock until it sees a loss of lock, then none
//                   until it relocks; a long clean lock, which clears REALIGNS; then
//                   losses again and again: each a re-arm that stops nothing, counted
//                   as an event, and once REALIGN_MAX are spent the next loss is S_ERR;
//                   then the way out by a CHAN write and a lock;
//                   calerr, acqmax, realign and lolcount also ask for standby in
//                   S_ERR (pen low, S_ERR kept) before the way out;
//                   bench: the run of the transistor loop bench (benches/loop.py,
//                   benches/loop_logic.py) from its own reference and register writes,
//                   with no check of its own: +refs, +writes, +handover below
//   +refs=FILE      scenario bench: one ref_buf rising edge a line, its time in ps, in
//                   order (spacings of 2 to 8 ns); ref_buf falls half way to the next
//                   rise, refd follows each ref_buf edge by refd_delay_s; the run ends
//                   half a reference period after the last rise
//   +writes=FILE    scenario bench: a first line "rst_ps X" (rst_n rises at X ps, before
//                   the ref_buf rise ahead of the first write), then one write a line,
//                   "EDGE ADDR DATA" (decimal, EDGE increasing, counted from 0 = the
//                   first line of +refs, at least 1): reg_we = 1, reg_addr and reg_wdata
//                   stand from half way between rises EDGE - 1 and EDGE to half way
//                   between EDGE and EDGE + 1 (or half a period after EDGE, the last),
//                   so that rise EDGE takes the write; between writes reg_we is 0 and
//                   reg_addr STATUS
//   +handover=FILE  scenario bench, optional: one line "t_ps T icp_v A n1_v B vctl_v C
//                   next_edge_ps E": at T the filter's nodes are set (icp, the R1-C1
//                   node v1, vctl) and the ring's phase moved so that its next rising
//                   edge comes at E, keeping the labels of its edges (lpf_model.sv,
//                   ring_model.sv)
//   +step_ps=X      scenario basic: a reference phase step of X ps after the cold
//                   start's watched span (the later reference edges X ps later)
//   +trace=FILE     one line a reference cycle, 1 fs after refd's rise: t_ns dt_ps
//                   vctl_v state lock ren b g p f_ghz updnd refd_ps aen edge_seen icp_v
//                   v1_v (model/README.md, "Scenarios")
// Output lines: "FIG name = value", "EVENT name t_ns" (the moments between which
// model/run_model.py takes the settling times from the trace), "CHECK name PASS|FAIL
// detail", "ASSERT ..." and a last line "END assertions = N fails = M".
//
// The phase error is dt of apd_pump_model: the ring's rising edge nearest refd, less
// refd (ps). "Within 10 ps" means |dt| <= 10 ps in every reference cycle from a
// moment on, with the ring running. The checks here only ask that the last cycle of
// a span watched be within; the settling times themselves are computed from the
// trace by model/run_model.py (settle_ns), which has its tests.
`timescale 1ps/1fs
module eclap_model_top;
  import eclap_model_pkg::*;
  import eclap_pkg::*;

  localparam real WITHIN_PS    = 10.0;      // the specification's relock and cold-start bound
  localparam real HOLD_PS      = 3.0e6;     // span watched after lock: 3 us
  localparam real COLD_MAX_PS  = 40.0e6;    // longest wait for a first lock
  localparam real RELOCK_MAX_PS = 20.0e6;   // longest wait for a relock
  localparam real STBY_PS      = 2.0e6;     // time in standby
  localparam real STEP_PS      = 20.0;      // the reference phase step
  localparam real FSTEP        = 1.02;      // the ring's frequency step for a loss of lock
  localparam real STEP_CAPT_PS = 30.0;      // the captured reference phase step (bench loop's)
  // The gain trim's target in the loop-gain analysis's terms (model/loop_gain.py):
  // G_t(code) x K_VCO x R1 / (N x 250 MHz) nearest TRIM_TARGET in ratio, with K_VCO the
  // local slope at the lock point and G_t and R1 the parameter set's own (gt_a_per_s_<c>,
  // r1_ohm), so that the check asks for the set's beta x K_VCO x R1 at the target. Typed
  // here apart from eclap_pkg's generated constants, so that a slip in either is caught.
  localparam real TRIM_TARGET_RAD_S = 2.0 * 3.14159265358979 * 4.35e6;
  // Allowance, in ln of the relative gain, for what the trim's measurement can't see:
  // the chord between its two levels against the local slope, the set's G_t x R1 against
  // its current step (the step follows the bias current times R, G_t x R1 not wholly),
  // and one count of dC (about 4 % of 25 counts).
  localparam real TRIM_ALLOW        = 0.12;

  // ---------------------------------------------------------------- signals
  logic tick = 1'b0;
  logic ref_buf = 1'b0;      // the logic's clock
  logic refd = 1'b0;         // the window's centre: ref_buf delayed by refd_delay_s
  logic rst_n = 1'b0;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic [7:0] reg_rdata;
  logic [3:0] b;
  logic [4:0] g;
  logic [3:0] p;
  logic pen, tsu, tsd, ren, den, aen, lock, lol, cal_err;
  logic [4:0] m;
  logic div, up2, dn2, upd, dnd;
  logic div_raw;             // the divider's output; div is it unless the divider is stopped
  logic div_stuck = 1'b0;    // a stopped divider (div held low) until den falls
  logic pg;                  // the hand-over gate's output (wingen's pump gate)
  logic inj_up = 1'b0;       // pulses injected into the logic's upd input only
  int   inj_every = 0;       // 0: no injection; else a pulse every inj_every cycles
  int   inj_burst = 0;       // 0: none; else a pulse in the first inj_burst of every 16

  real vctl, icp, v1, v_pre;
  real r_t0, r_t1, r_ph0, r_fr;
  int  r_seq;
  real q_done, pa, pb, pi, dt_ps;
  bit  edge_seen;
  int  cycle;
  real q_acc, run_i, t_on;
  real f_scale = 1.0;
  real q_kick = 0.0;
  // a bench's hand-over (scenario bench): the filter's nodes, then the ring's phase
  logic hv_lpf = 1'b0, hv_ring = 1'b0;
  real hv_v1 = 0.0, hv_icp = 0.0, hv_vctl = 0.0, hv_edge = 0.0, hv_shift;
  real own_v1, own_icp, own_vctl;

  // ---------------------------------------------------------------- the loop
  eclap_ctrl u_ctrl (
    .ref_buf(ref_buf), .rst_n(rst_n), .div(div), .upd(upd | inj_up), .dnd(dnd),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .b(b), .g(g), .p(p), .pen(pen), .tsd(tsd), .tsu(tsu), .m(m), .ren(ren), .den(den), .aen(aen),
    .lock(lock), .lol(lol), .cal_err(cal_err));

  ring_model u_ring (.tick(tick), .vctl(vctl), .b(b), .ren(ren), .pen(pen), .f_scale(f_scale),
                     .hv(hv_ring), .hv_edge(hv_edge), .hv_shift(hv_shift),
                     .t0(r_t0), .t1(r_t1), .ph0(r_ph0), .fr(r_fr), .seq(r_seq));
  div_model u_div (.den(den), .m(m), .t0(r_t0), .t1(r_t1), .ph0(r_ph0), .fr(r_fr),
                   .seq(r_seq), .div(div_raw));
  // a stopped divider (run_div_stop): its output held low for the logic and the aid PFD
  // alike, until den falls (a restart clears it)
  assign div = div_raw && !div_stuck;
  always @(negedge den) div_stuck = 1'b0;
  apd_pump_model u_apd (.refd(refd), .pg(pg), .g(g), .t0(r_t0), .ph0(r_ph0), .fr(r_fr),
                        .q_done(q_done), .pa(pa), .pb(pb), .pi(pi), .dt_ps(dt_ps),
                        .edge_seen(edge_seen), .cycle(cycle));
  aid_model u_aid (.refd(refd), .div(div), .den(den), .aen(aen), .up2(up2), .dn2(dn2),
                   .upd(upd), .dnd(dnd), .q_acc(q_acc), .run_i(run_i), .t_on(t_on));
  // the hand-over gate: a cycle with an aid pulse (aen high) holds the next pump pulse off
  aidgate_model u_gate (.ref_buf(ref_buf), .refd(refd), .upd(upd), .dnd(dnd), .aen(aen), .pg(pg));
  prechg_model u_pre (.tick(tick), .pen(pen), .tsu(tsu), .tsd(tsd), .p(p), .v_pre(v_pre));
  lpf_model u_lpf (.tick(tick), .pen(pen), .v_pre(v_pre), .q_done(q_done), .pa(pa), .pb(pb),
                   .pi(pi), .q_acc(q_acc), .run_i(run_i), .t_on(t_on), .q_kick(q_kick),
                   .hv(hv_lpf), .hv_v1(hv_v1), .hv_icp(hv_icp), .hv_vctl(hv_vctl),
                   .own_v1(own_v1), .own_icp(own_icp), .own_vctl(own_vctl),
                   .v1(v1), .icp(icp), .vctl(vctl));

  // ---------------------------------------------------------------- sources
  always #(TICK_PS / 2.0) tick = ~tick;

  real ref_delay = 0.0;      // added to every reference edge from now on (phase step)
  real t_ref_rise = -1.0;
  real t_refd_rise = -1.0;   // the latest rise of refd
  int  ref_mode = 0;         // 1: the periodic reference; 2: the edges of +refs (bench)
  int  ref_idx = -1;         // the latest ref_buf rise, counted from 0
  real refs[$];              // scenario bench: the ref_buf rises (ps)
  always @(posedge refd) t_refd_rise = $realtime;
  initial begin : reference
    longint k;
    real t_next;
    wait (ref_mode != 0);
    if (ref_mode == 2) begin
      ref_from_file();
      disable reference;
    end
    k = 1;
    forever begin
      t_next = k * T_REF_PS + ref_delay;
      #(t_next - $realtime);
      ref_buf = 1'b1;
      t_ref_rise = $realtime;
      ref_idx++;
      #(opt("refd_delay_s", 55e-12) * 1e12);
      refd = 1'b1;
      #(T_REF_PS / 2.0 - opt("refd_delay_s", 55e-12) * 1e12);
      ref_buf = 1'b0;
      #(opt("refd_delay_s", 55e-12) * 1e12);
      refd = 1'b0;
      k++;
    end
  end

  // ---------------------------------------------------------------- watching
  int   fails = 0;
  int   den_off_step = 0;
  real  good_since = -1.0;   // start of the current run of cycles within WITHIN_PS
  int   chan;
  int   trace_fd = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (!ok) fails++;
    $display("CHECK %s %s %s", name, ok ? "PASS" : "FAIL", detail);
  endtask

  // b, g and p change only on ref_buf's rising edges (registers of eclap_ctrl)
  int code_off_edge = 0;
  always @(b or g or p) if (rst_n && ($realtime - t_ref_rise) > 1e-3) code_off_edge++;

  // the divider starts in step with the reference: den rises on a ref_buf edge
  always @(posedge den) if (rst_n && ($realtime - t_ref_rise) > 1e-3) den_off_step++;

  // the aid pump goes on only after the divider's first edge since den rose
  bit div_since_den = 0;
  int aen_before_div = 0, aen_rises = 0;
  always @(posedge den) div_since_den = 0;
  always @(posedge div) if (den) div_since_den = 1;
  always @(posedge aen) begin
    aen_rises++;
    if (!div_since_den) aen_before_div++;
  end

  // injected pulses (scenarios acqmax, realign): INJ_PS wide, INJ_AT_PS after refd
  localparam real INJ_PS = 60.0, INJ_AT_PS = 300.0;
  int inj_count = 0;
  always @(posedge refd) begin
    if (inj_every > 0 || inj_burst > 0) begin
      inj_count++;
      if ((inj_every > 0 && inj_count % inj_every == 0) ||
          (inj_burst > 0 && inj_count % 16 < inj_burst)) begin
        #(INJ_AT_PS);
        inj_up = 1'b1;
        #(INJ_PS);
        inj_up = 1'b0;
      end
    end
  end

  // the lengths of the sequencer's visits to S_PRE0, S_PREACQ and S_REALIGN (cycles),
  // and the state from which it entered S_ERR
  int pre0_len[$], preacq_len[$];
  int acq_cycles = 0;          // cycles from the first S_ARM to S_ERR or S_LOCK
  bit acq_on = 0, inj_started = 0;
  int realign_entries = 0;
  int events = 0;              // the events that REALIGNS must show (below)
  int realign_off = 0;         // cycles whose REALIGNS is not that count
  bit restarted = 0;
  int lol_restarts = 0;        // losses of lock that went to S_REALIGN (the count test)
  int lol_rearms = 0;          // losses of lock re-armed in S_ACQ (the persistence test)
  int clears = 0;              // events taken off by the decay (windows of lock, below)
  int dec_n = 0;               // cycles of the decay's window, as the sequencer counts them
  int dec_c0 = 0;              // the synchronised div count when it opened
  int dc_prev = 0;             // the synchronised div count before this edge
  int run_len = 0;
  state_t st_prev = S_IDLE, err_from = S_IDLE;
  always @(posedge ref_buf) begin
    #(1.0);
    if (acq_on) acq_cycles++;
    // the decay: windows of FREQ_WIN cycles from each entry to S_LOCK on; a window that
    // ends with the sequencer still in S_LOCK and the synchronised div count exactly
    // FREQ_WIN over it takes one event off (the count taken before each edge, as the
    // sequencer takes it)
    if (u_ctrl.u_seq.state == S_LOCK && st_prev == S_LOCK) begin
      if (dec_n == FREQ_WIN) begin
        if (((dc_prev - dec_c0) & ((1 << CNT_W) - 1)) == FREQ_WIN && events > 0) begin
          events--;
          clears++;
        end
        dec_c0 = dc_prev;
        dec_n = 1;
      end else begin
        dec_n++;
      end
    end else if (u_ctrl.u_seq.state == S_LOCK) begin
      dec_c0 = dc_prev;
      dec_n = 1;
    end
    dc_prev = int'(u_ctrl.dcount);
    if (u_ctrl.u_seq.state == st_prev) begin
      run_len++;
    end else begin
      if (st_prev == S_PRE0) pre0_len.push_back(run_len);
      if (st_prev == S_PREACQ) preacq_len.push_back(run_len);
      if (u_ctrl.u_seq.state == S_REALIGN) begin
        realign_entries++;
        events++;
      end
      if (u_ctrl.u_seq.state == S_REALIGN && st_prev == S_LOCK) lol_restarts++;
      if (u_ctrl.u_seq.state == S_ACQ && st_prev == S_LOCK) begin
        lol_rearms++;
        events++;
      end
      if (u_ctrl.u_seq.state == S_ARM && st_prev == S_RESTART) begin
        events = 0;
        restarted = 1;
      end
      if (u_ctrl.u_seq.state == S_ERR) err_from = st_prev;
      if (u_ctrl.u_seq.state == S_ARM && st_prev == S_RESTART && !inj_started &&
          (scenario == "acqmax" || scenario == "realign")) begin
        inj_started = 1;
        acq_on = 1;
        inj_every = (scenario == "acqmax") ? 16 : 1;
      end
      if (u_ctrl.u_seq.state inside {S_ERR, S_LOCK}) acq_on = 0;
      run_len = 1;
      st_prev = u_ctrl.u_seq.state;
    end
    // REALIGNS counts every S_REALIGN (slips, S_ARMs without a divider edge, losses of
    // frequency by the count or the stall test) and every re-arm from S_LOCK since the
    // latest acquisition began after S_RESTART, less one for each window of the decay
    if (restarted && int'(u_ctrl.u_seq.realigns) != events)
      realign_off++;
  end

  always @(cycle) begin
    #(0.001);
    if (ren && edge_seen && rabs(dt_ps) <= WITHIN_PS) begin
      if (good_since < 0.0) good_since = $realtime;
    end else begin
      good_since = -1.0;
    end
    if (trace_fd != 0)
      $fdisplay(trace_fd, "%.3f %.3f %.5f %0d %0d %0d %0d %0d %0d %.6f %b%b %.3f %0d %0d %.6f %.6f",
                $realtime / 1000.0, ren ? dt_ps : 0.0, vctl, u_ctrl.u_seq.state, lock, ren, b, g,
                p, r_fr * 1e3, upd, dnd, t_refd_rise, aen, edge_seen, icp, v1);
  end

  // diagnostics: +dbg_from_ns=A +dbg_to_ns=B print the aid path's edges in [A, B]
  real dbg_a = -1.0, dbg_b = -1.0;
  initial begin
    if ($value$plusargs("dbg_from_ns=%f", dbg_a)) dbg_a = dbg_a * 1000.0;
    if ($value$plusargs("dbg_to_ns=%f", dbg_b)) dbg_b = dbg_b * 1000.0;
  end
  function automatic bit dbg_on();
    return dbg_a >= 0.0 && $realtime >= dbg_a && $realtime <= dbg_b;
  endfunction
  always @(posedge div) if (dbg_on()) $display("DBG %.2f div", $realtime);
  always @(posedge ref_buf)
    if (dbg_on() && u_ctrl.u_seq.win_done)
      $display("DBG %.2f window count %0d pulses %0d state %0d", $realtime, u_ctrl.u_seq.win_count,
               u_ctrl.u_seq.win_pulses, u_ctrl.u_seq.state);
  always @(posedge refd) if (dbg_on()) $display("DBG %.2f refd dt %.2f", $realtime, dt_ps);
  always @(up2 or dn2 or upd or dnd or den or aen)
    if (dbg_on()) $display("DBG %.2f up2 %b dn2 %b upd %b dnd %b den %b aen %b", $realtime,
                           up2, dn2, upd, dnd, den, aen);

  // ---------------------------------------------------------------- bus
  task automatic reg_write(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ref_buf);
    reg_we = 1'b1;
    reg_addr = addr;
    reg_wdata = data;
    @(negedge ref_buf);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] addr, output logic [7:0] data);
    @(negedge ref_buf);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  // the realigns of the acquisition that locked last, read through register KCNT_HI
  // at its lock (wait_lock; a long clean lock clears the count later)
  int realigns_at_lock = -1;
  task automatic report_realigns(input string acq);
    $display("FIG realigns_%s = %0d", acq, realigns_at_lock);
  endtask

  // ---------------------------------------------------------------- waits
  // wait until lock (1) or cal_err (2), or until max_ps have passed (0); at lock the
  // realigns are read through KCNT_HI, half a cycle later
  task automatic wait_lock(input real max_ps, output int how);
    real t_end;
    logic [7:0] rd;
    t_end = $realtime + max_ps;
    how = 0;
    realigns_at_lock = -1;
    while ($realtime < t_end) begin
      @(posedge ref_buf);
      if (lock) begin
        how = 1;
        reg_read(A_KCNT_HI, rd);
        realigns_at_lock = int'(rd[7:4]);
        return;
      end
      if (cal_err) begin how = 2; return; end
    end
  endtask

  // watch span_ps more; settle = start of the last run within WITHIN_PS, if it lasts
  // to the end; lock_lost counts cycles with lock low
  task automatic watch(input real span_ps, output real settle_at, output int lock_lost,
                       output real vctl_mean);
    real t_end, vsum;
    int n;
    t_end = $realtime + span_ps;
    lock_lost = 0;
    vsum = 0.0;
    n = 0;
    while ($realtime < t_end) begin
      @(posedge ref_buf);
      if (!lock) lock_lost++;
      vsum += vctl;
      n++;
    end
    #(1.0);
    settle_at = good_since;
    vctl_mean = (n > 0) ? vsum / n : 0.0;
  endtask

  // ---------------------------------------------------------------- truths
  function automatic int best_band(input int n);
    real target, e, best_e;
    int best;
    target = n * 250.0e6;
    best = 0;
    best_e = 1e30;
    for (int bb = 0; bb < NB; bb++) begin
      e = rabs(ring_hz(bb, pre_v[P_MID]) - target);
      if (e < best_e) begin best_e = e; best = bb; end
    end
    return best;
  endfunction

  // a band as near the channel at P_MID as the nearest, within two counts of the band
  // search's window (its resolution)
  function automatic bit band_ok(input int bb, input int n);
    real target;
    target = n * 250.0e6;
    return rabs(ring_hz(bb, pre_v[P_MID]) - target) <=
           rabs(ring_hz(best_band(n), pre_v[P_MID]) - target) + 2.0 * target / BS_WIN;
  endfunction

  // the ring's slope (Hz/V) in band bb at control voltage v: its table's segment there
  function automatic real ring_slope(input int bb, input real v);
    return (ring_hz(bb, v + 1.0e-3) - ring_hz(bb, v - 1.0e-3)) / 2.0e-3;
  endfunction

  // a code whose G_t lies above that of every lower code (as loop_gain.usable_codes)
  function automatic bit gain_usable(input int c);
    for (int k = c + 1; k < NG; k++)
      if (gt[k] <= gt[c]) return 1'b0;
    return 1'b1;
  endfunction

  // ---------------------------------------------------------------- the runs
  real t_rel, t_lock, t_wake, t_relock, settle_at, vmean;

  // the moments that the settling figures are taken between (model/run_model.py)
  task automatic event_at(input string name, input real t);
    $display("EVENT %s %.3f", name, t / 1000.0);
  endtask
  int  how, lost, lost2;
  logic [3:0] b_lock, p_lock_code;
  logic [4:0] g_lock;
  string scenario, pfile, tfile;
  real step_ps = 0.0;       // +step_ps=X: scenario basic adds a reference phase step

  initial begin : main
    logic [7:0] rd;
    int errs;
    if (!$value$plusargs("params=%s", pfile)) pfile = "";
    if (!$value$plusargs("chan=%d", chan)) chan = 28;
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "basic";
    if ($value$plusargs("trace=%s", tfile)) trace_fd = $fopen(tfile, "w");
    if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = 0.0;
    chan_sel = chan;                      // the per-channel values are the channel's
    errs = load(pfile);
    if (errs != 0) begin
      $display("END assertions = %0d", n_assert);
      $finish;
    end
    if (chan < N_MIN || chan > N_MAX) begin
      fail("code_range", $sformatf("channel %0d outside 20..28", chan));
      $display("END assertions = %0d", n_assert);
      $finish;
    end
    if (scenario == "bench") begin
      run_bench();
      $display("END assertions = %0d fails = %0d", n_assert, fails);
      if (trace_fd != 0) $fclose(trace_fd);
      $finish;
    end
    ref_mode = 1;

    // ---- reset, with the inputs at defined levels
    rst_n = 1'b0;
    repeat (8) @(posedge ref_buf);
    if (scenario != "basic")
      check("reset_outputs_safe", !ren && !den && !aen && !pen && !lock && !lol && !cal_err,
            $sformatf("ren %b den %b aen %b pen %b lock %b lol %b cal_err %b",
                      ren, den, aen, pen, lock, lol, cal_err));
    @(negedge ref_buf);
    rst_n = 1'b1;
    t_rel = $realtime;
    // the registers leave reset two ref_buf edges after rst_n (eclap_rstsync)
    repeat (3) @(posedge ref_buf);
    if (chan != N_DEFAULT) reg_write(A_CHAN, 8'(chan));

    // ---- cold start
    wait_lock(COLD_MAX_PS, how);
    if (scenario == "calerr") begin
      run_calerr(how);
    end else if (scenario == "acqmax" || scenario == "realign") begin
      run_injected(how);
    end else if (scenario == "lolcount") begin
      run_lolcount(how);
    end else if (how != 1) begin
      check("cold_lock", 0, how == 2 ? "cal_err set" : "no lock within 40 us");
      $display("FIG cal_err = %0d", cal_err);
    end else begin
      t_lock = $realtime;
      b_lock = b;
      g_lock = g;
      watch(HOLD_PS, settle_at, lost, vmean);
      p_lock_code = u_ctrl.u_seq.pre_k;
      if (settle_at < 0.0 || lost != 0) begin
        check("cold_lock", 0, $sformatf("not within %.0f ps at the end (lock lost in %0d cycles)",
                                         WITHIN_PS, lost));
      end else begin
        event_at("release", t_rel);
        event_at("lock", t_lock);
        event_at("cold_end", $realtime);
        report_realigns("cold");
        $display("FIG band = %0d", b);
        $display("FIG gain = %0d", g);
        $display("FIG prechg = %0d", p_lock_code);
        $display("FIG kvco_count = %0d", u_ctrl.u_seq.kcnt);
        $display("FIG vctl_locked_v = %.4f", vmean);
        if (scenario == "full") checks_locked(vmean);
        if (scenario == "full") run_phase_step(STEP_PS);
        else if (step_ps != 0.0) run_phase_step(step_ps);
        if (scenario == "full") run_phase_step_captured();
        if (scenario == "full") run_phase_step_past_dz();
        run_standby_wake();
        if (scenario == "full") run_registers();
        if (scenario == "full") run_loss_of_lock();
        if (scenario == "full") run_div_stop();
        if (scenario == "full") run_div_stop_acq();
        if (scenario == "full") run_bypass_and_overrides();
        if (scenario == "full") run_standby_in_calibration();
      end
    end
    if (scenario != "basic") begin
      check("den_in_step", den_off_step == 0,
            $sformatf("%0d rises of den off a ref_buf edge", den_off_step));
      check("aen_after_div", aen_before_div == 0 && (aen_rises > 0 || scenario == "calerr"),
            $sformatf("%0d of %0d rises of aen before a div edge since den rose",
                      aen_before_div, aen_rises));
      check("realigns_counted", (restarted || scenario == "calerr") && realign_off == 0,
            $sformatf("REALIGNS off the events since the latest S_RESTART, less the decay, in %0d cycles (%0d S_REALIGN entries, %0d of them from S_LOCK; %0d re-arms from S_LOCK; %0d taken off by windows of lock)",
                      realign_off, realign_entries, lol_restarts, lol_rearms, clears));
      check("model_assertions", n_assert == 0, $sformatf("%0d failed", n_assert));
    end
    $display("FIG cal_err = %0d", cal_err);
    $display("END assertions = %0d fails = %0d", n_assert, fails);
    if (trace_fd != 0) $fclose(trace_fd);
    $finish;
  end

  // ---- the logic's choices against the model's own truths
  task automatic checks_locked(input real vmean);
    int bb, gbest, pbest;
    real target, e_sel, e_best, k_true, rel_ideal, e, eb;
    target = chan * 250.0e6;
    bb = best_band(chan);
    e_sel = rabs(ring_hz(int'(b), pre_v[P_MID]) - target);
    e_best = rabs(ring_hz(bb, pre_v[P_MID]) - target);
    check("band_nearest", band_ok(int'(b), chan),
          $sformatf("band %0d (%.4f GHz at P_MID), nearest %0d (%.4f GHz), channel %.3f GHz",
                    b, ring_hz(int'(b), pre_v[P_MID]) / 1e9, bb, ring_hz(bb, pre_v[P_MID]) / 1e9,
                    target / 1e9));
    // K_VCO of the chosen band: the local slope of the ring's table at the locked
    // control voltage (the model's ring is linear between its points)
    k_true = ring_slope(int'(b), vmean);
    // the set's own G_t of code 16 and R1: the code that holds the set's beta x K_VCO x R1
    rel_ideal = TRIM_TARGET_RAD_S * chan * 250.0e6 / (gt[16] * k_true * par["r1_ohm"]);
    // the nearest code in ratio among the set's usable codes (each above every lower one)
    gbest = 0;
    eb = 1e30;
    for (int c = 0; c < NG; c++) begin
      if (!gain_usable(c)) continue;
      e = rabs($ln(gt[c] / gt[16] / rel_ideal));
      if (e < eb) begin eb = e; gbest = c; end
    end
    check("gain_code", rabs($ln(gt[int'(g)] / gt[16] / rel_ideal)) <= eb + TRIM_ALLOW &&
                       int'(g) == trim_pick(u_ctrl.u_seq.kcnt),
          $sformatf("code %0d (%.4f of code 16), ideal %.4f (code %0d) for K_VCO %.3f GHz/V at N = %0d; dC %0d, trim_pick %0d",
                    g, gt[int'(g)] / gt[16], rel_ideal, gbest, k_true / 1e9, chan,
                    u_ctrl.u_seq.kcnt, trim_pick(u_ctrl.u_seq.kcnt)));
    pbest = 0;
    eb = 1e30;
    for (int q = 0; q < NP; q++) begin
      e = rabs(pre_v[q] - vmean);
      if (e < eb) begin eb = e; pbest = q; end
    end
    check("prechg_code", (int'(p_lock_code) - pbest <= 1) && (pbest - int'(p_lock_code) <= 1),
          $sformatf("kept code %0d (%.4f V), nearest %0d, locked vctl %.4f V",
                    p_lock_code, pre_v[p_lock_code], pbest, vmean));
    check("locked_aid_off", !aen && den && ren && !pen, $sformatf("aen %b den %b ren %b pen %b",
                                                               aen, den, ren, pen));
    check("locked_status", lock && !lol && !cal_err, $sformatf("lock %b lol %b cal_err %b",
                                                                lock, lol, cal_err));
  endtask

  // a step of the reference's phase: every later edge comes step later
  task automatic run_phase_step(input real step);
    real t_step, sa, vm;
    int lost_s;
    t_step = $realtime;
    ref_delay = ref_delay + step;
    watch(HOLD_PS, sa, lost_s, vm);
    if (scenario == "full")
      check("phase_step_keeps_lock", lost_s == 0 && !lol,
            $sformatf("lock low in %0d cycles, lol %b", lost_s, lol));
    event_at("step", t_step);
    event_at("step_end", $realtime);
  endtask

  // the captured reference phase step of bench loop (every later reference edge
  // STEP_CAPT_PS later, the ring that much early): the loop tracks it in lock, with no
  // lol, no S_REALIGN and no re-arm (the sequencer in S_LOCK, lock high), ren and den
  // high in every cycle, and the phase error within 10 ps at the end of the span
  task automatic run_phase_step_captured();
    real sa, vm;
    int lost_s, stopped, left, pulses, e0;
    e0 = realign_entries;
    stopped = 0;
    left = 0;
    pulses = 0;
    fork
      begin : watch_capt
        forever begin
          @(posedge ref_buf);
          #(1.0);
          if (!ren || !den) stopped++;
          if (u_ctrl.u_seq.state != S_LOCK) left++;
          if (u_ctrl.up_ev || u_ctrl.dn_ev) pulses++;
        end
      end
    join_none
    ref_delay = ref_delay + STEP_CAPT_PS;
    watch(HOLD_PS, sa, lost_s, vm);
    disable watch_capt;
    check("phase_step_captured", lost_s == 0 && !lol && stopped == 0 && left == 0 &&
                                 realign_entries == e0 && sa >= 0.0,
          $sformatf("a %.0f ps step: lock low in %0d cycles, lol %b, %0d cycles out of S_LOCK, %0d with ren or den low, %0d S_REALIGN, within %.0f ps at the end %b; %0d cycles with an aid pulse",
                    STEP_CAPT_PS, lost_s, lol, left, stopped, realign_entries - e0, WITHIN_PS,
                    sa >= 0.0, pulses));
  endtask

  // a reference phase step past the aid path's dead zone: from the locked phase error
  // dt (the ring edge nearest refd less refd, the divider's trigger edge in lock), the
  // step that puts the aid PFD's offset DZ_PAST_PS beyond the nearer side of its dead
  // zone (dead_zone_s for upd, dead_zone_dn_s for dnd; a later reference, a positive
  // step, makes the divider early: dnd), so that the first cycles after it pulse. A
  // phase hit restarts nothing: ren and den high in every cycle of the span and no
  // S_REALIGN; at least one cycle with an aid pulse; the loop in lock at the end and
  // within 10 ps. It may be tracked in lock or re-armed by the persistence test (lol,
  // then cleared here); which is printed. The step is also printed: at N = 24 and 28
  // it is past half a ring period in the sets whose dead zone is 78 ps or more, so the
  // main loop takes the neighbouring ring edge and the aid loop must win it back
  localparam real DZ_PAST_PS = 20.0;
  task automatic run_phase_step_past_dz();
    real sa, vm, dz_up, dz_dn, o0, need_up, need_dn, step;
    int lost_s, stopped, left, pulses, e0, r0;
    bit lol0;
    dz_up = need("dead_zone_s") * 1e12;
    dz_dn = opt("dead_zone_dn_s", need("dead_zone_s")) * 1e12;
    o0 = dt_ps;
    need_dn = dz_dn + o0;        // a later reference moves the offset from o0 down
    need_up = dz_up - o0;
    step = (need_dn <= need_up) ? need_dn + DZ_PAST_PS : -(need_up + DZ_PAST_PS);
    e0 = realign_entries;
    r0 = lol_rearms;
    lol0 = lol;
    stopped = 0;
    left = 0;
    pulses = 0;
    fork
      begin : watch_dz
        forever begin
          @(posedge ref_buf);
          #(1.0);
          if (!ren || !den) stopped++;
          if (u_ctrl.u_seq.state != S_LOCK) left++;
          if (u_ctrl.up_ev || u_ctrl.dn_ev) pulses++;
        end
      end
    join_none
    ref_delay = ref_delay + step;
    watch(HOLD_PS, sa, lost_s, vm);
    disable watch_dz;
    check("phase_step_past_dead_zone", !lol0 && pulses > 0 && stopped == 0 &&
                                       realign_entries == e0 && lock && sa >= 0.0,
          $sformatf("a %.1f ps step (dt %.1f ps in lock, dead zone %.0f up / %.0f down ps): %0d cycles with an aid pulse, %0d with ren or den low, %0d S_REALIGN; %s (%0d cycles out of S_LOCK, lol %b); lock %b and within %.0f ps %b at the end",
                    step, o0, dz_up, dz_dn, pulses, stopped, realign_entries - e0,
                    lol_rearms > r0 ? "re-armed" : "tracked in lock", left, lol, lock,
                    WITHIN_PS, sa >= 0.0));
    reg_write(A_STATUS, 8'h02);
    @(posedge ref_buf);
  endtask

  task automatic run_standby_wake();
    int changed_band, band_search;
    real sa, vm;
    reg_write(A_CTRL, 8'h01);
    repeat (4) @(posedge ref_buf);
    if (scenario == "full")
      check("standby_outputs", !ren && !den && !aen && pen && !lock && b == b_lock &&
                               g == g_lock && p == p_lock_code,
            $sformatf("ren %b den %b aen %b pen %b lock %b b %0d/%0d g %0d/%0d p %0d/%0d",
                      ren, den, aen, pen, lock, b, b_lock, g, g_lock, p, p_lock_code));
    #(STBY_PS);
    changed_band = 0;
    band_search = 0;
    fork
      begin : watch_wake
        forever begin
          @(posedge ref_buf);
          if (b != b_lock) changed_band++;
          if (u_ctrl.u_seq.state == S_BAND) band_search++;
        end
      end
    join_none
    reg_write(A_CTRL, 8'h00);
    t_wake = $realtime - T_REF_PS / 2.0;  // the write's ref_buf edge
    wait_lock(RELOCK_MAX_PS, how);
    t_relock = $realtime;
    if (how != 1) begin
      disable watch_wake;
      check("wake_lock", 0, "no lock after wake");
      return;
    end
    watch(HOLD_PS, sa, lost2, vm);
    disable watch_wake;
    if (sa < 0.0 || lost2 != 0) begin
      check("wake_lock", 0, $sformatf("not within %.0f ps at the end (lock lost in %0d cycles)",
                                      WITHIN_PS, lost2));
      return;
    end
    event_at("wake", t_wake);
    event_at("relock", t_relock);
    event_at("wake_end", $realtime);
    report_realigns("wake");
    if (scenario == "full") begin
      check("wake_no_band_search", changed_band == 0 && band_search == 0,
            $sformatf("band changed in %0d cycles, band search in %0d", changed_band, band_search));
    end
  endtask

  task automatic run_registers();
    logic [7:0] rd;
    reg_read(A_ID, rd);
    check("reg_id", rd == ID_VALUE, $sformatf("%h", rd));
    reg_read(A_BAND, rd);
    check("reg_band", rd == 8'(b), $sformatf("%0d against b = %0d", rd, b));
    reg_read(A_GAIN, rd);
    check("reg_gain", rd == 8'(g), $sformatf("%0d against g = %0d", rd, g));
    reg_read(A_STATUS, rd);
    check("reg_status", rd[0] == lock && rd[2] == cal_err && rd[3] == !ren &&
                        rd[7:4] == u_ctrl.u_seq.state,
          $sformatf("%b", rd));
    begin
      logic [7:0] lo, hi;
      reg_read(A_KCNT_LO, lo);
      reg_read(A_KCNT_HI, hi);
      check("reg_kcnt", {hi[3:0], lo} == u_ctrl.u_seq.kcnt && u_ctrl.u_seq.kcnt >= KCNT_MIN,
            $sformatf("KCNT %0d against dC %0d", {hi[3:0], lo}, u_ctrl.u_seq.kcnt));
      check("reg_realign", hi[7:4] == u_ctrl.u_seq.realigns && hi[7:4] <= 4'(REALIGN_MAX),
            $sformatf("REALIGNS %0d against %0d", hi[7:4], u_ctrl.u_seq.realigns));
      reg_read(A_LOCK_WIN, lo);
      reg_read(A_PRE_ACQ, hi);
      check("reg_timing_defaults", lo == 8'(LOCK_WIN) && hi == 8'(PRE_ACQ_CYCLES) &&
                                   u_ctrl.u_seq.win_len == 9'(LOCK_WIN),
            $sformatf("LOCK_WIN %0d PRE_ACQ %0d, window open %0d", lo, hi,
                      u_ctrl.u_seq.win_len));
    end
    reg_write(A_CHAN, 8'd31);   // out of range: ignored
    @(posedge ref_buf);
    check("reg_chan_range", m == 5'(chan) && lock, $sformatf("m = %0d after writing 31", m));
  endtask

  // a loss of lock (the ring's frequency stepped by FSTEP in lock): lol, and the
  // persistence test's answer, a re-arm (S_LOCK to S_ACQ, aen high) with no restart:
  // ren and den high in every cycle and no S_REALIGN from the step to the relock
  // (lol_detected); then the relock, within 10 ps to the end of the span (lol_relock)
  task automatic run_loss_of_lock();
    real t0_lol, sa, vm;
    int h, lost_l, rearms0, restarts0, e0, stopped, rearms_d, restarts_d, realigns_d;
    logic saw_aen, lol0;
    t0_lol = $realtime;
    rearms0 = lol_rearms;
    restarts0 = lol_restarts;
    e0 = realign_entries;
    lol0 = lol;
    stopped = 0;
    fork
      begin : watch_lol
        forever begin
          @(posedge ref_buf);
          #(1.0);
          if (!ren || !den) stopped++;
        end
      end
    join_none
    f_scale = FSTEP;
    saw_aen = 0;
    h = 0;
    while ($realtime < t0_lol + 4.0e6) begin
      @(posedge ref_buf);
      if (aen) saw_aen = 1;
      if (lol) h = 1;
      if (h && saw_aen) break;
    end
    if (h == 1 && saw_aen) wait_lock(RELOCK_MAX_PS, h);
    else h = 0;
    disable watch_lol;
    rearms_d = lol_rearms - rearms0;
    restarts_d = lol_restarts - restarts0;
    realigns_d = realign_entries - e0;
    check("lol_detected", !lol0 && lol && saw_aen && rearms_d >= 1 && restarts_d == 0 &&
                          realigns_d == 0 && stopped == 0 && h == 1,
          $sformatf("lol %b (before the step %b), aen rose %b, after a %.0f %% step %0d re-arm and %0d restart from S_LOCK, %0d S_REALIGN and %0d cycles with ren or den low until the relock (%b, %.3f us after the step)",
                    lol, lol0, saw_aen, (FSTEP - 1.0) * 100.0, rearms_d, restarts_d,
                    realigns_d, stopped, h == 1, ($realtime - t0_lol) / 1e6));
    if (h == 1) report_realigns("lol");
    sa = -1.0;
    lost_l = -1;
    if (h == 1) watch(HOLD_PS, sa, lost_l, vm);
    check("lol_relock", h == 1 && sa >= 0.0 && lost_l == 0 && b == b_lock,
          $sformatf("lock %b, within %.0f ps %b, band %0d (was %0d); %0d re-arm, %0d S_REALIGN on the way (%0d from S_LOCK)",
                    lock, WITHIN_PS, sa >= 0.0, b, b_lock, lol_rearms - rearms0,
                    realign_entries - e0, lol_restarts - restarts0));
    // no relock: wait for the lock of what followed (a re-armed acquisition's time-out
    // starts a calibration), so that the cases after this one start from lock
    if (h != 1) wait_lock(COLD_MAX_PS, h);
    check("lol_sticky", lol, "lol stays set after relock");
    reg_write(A_STATUS, 8'h02);
    @(posedge ref_buf);
    check("lol_clear", !lol, "lol cleared by writing 1");
  endtask

  // a stopped divider in lock: div held low from a locked cycle on until den falls (a
  // restart clears it). The count test must see it and restart ring and divider
  // (S_REALIGN from S_LOCK) within 8 cycles, with aen low in every cycle until then (the
  // aid pump never runs against a divider that is not there; the persistence test would
  // take 14); lol set; then the relock, within 10 ps to the end of the span watched
  task automatic run_div_stop();
    int n, aen_on, h, lost_d, restarts0, rearms0;
    real sa, vm;
    restarts0 = lol_restarts;
    rearms0 = lol_rearms;
    @(posedge ref_buf);
    #(1.0);
    div_stuck = 1'b1;
    n = 0;
    aen_on = 0;
    while (div_stuck && n < 64) begin
      @(posedge ref_buf);
      #(1.0);
      n++;
      if (aen) aen_on++;
    end
    // lock falls one edge after the state leaves S_LOCK
    repeat (2) @(posedge ref_buf);
    h = 0;
    sa = -1.0;
    lost_d = -1;
    if (!div_stuck) wait_lock(RELOCK_MAX_PS, h);
    if (h == 1) report_realigns("divstop");
    if (h == 1) watch(HOLD_PS, sa, lost_d, vm);
    check("lol_div_stopped", !div_stuck && n <= 8 && aen_on == 0 && lol &&
                             lol_restarts == restarts0 + 1 && lol_rearms == rearms0 &&
                             h == 1 && sa >= 0.0 && lost_d == 0,
          $sformatf("den low %0d cycles after the divider stopped (%0d with aen high), %0d restart and %0d re-arm from S_LOCK, lol %b; relock %b, within %.0f ps %b, lock low in %0d cycles",
                    n, aen_on, lol_restarts - restarts0, lol_rearms - rearms0, lol, h == 1,
                    WITHIN_PS, sa >= 0.0, lost_d));
    reg_write(A_STATUS, 8'h02);
  endtask

  // a stopped divider in an acquisition after a restart: the divider stopped in lock
  // (the count test's restart, as above), then, once the sequencer has come through
  // S_REALIGN and S_ARM into S_ACQ (an ordinary acquisition, with no count test) and
  // has spent 4 cycles there with aen high, stopped again: the stall test must restart
  // ring and divider (den low) within DIV_STALL + 3 cycles of the stop (DIV_STALL
  // cycles with no count, after the synchroniser's two and the edge that sees it),
  // then the relock, within 10 ps to the end of the span watched
  task automatic run_div_stop_acq();
    int n, k, h, lost_d, aen_on, e0;
    real sa, vm;
    bit in_acq;
    @(posedge ref_buf);
    #(1.0);
    div_stuck = 1'b1;
    k = 0;
    while (div_stuck && k < 64) begin
      @(posedge ref_buf);
      #(1.0);
      k++;
    end
    // through S_REALIGN and S_ARM into S_ACQ, then 4 cycles of it
    k = 0;
    while (u_ctrl.u_seq.state != S_ACQ && k < 64) begin
      @(posedge ref_buf);
      #(1.0);
      k++;
    end
    repeat (4) @(posedge ref_buf);
    #(1.0);
    in_acq = (u_ctrl.u_seq.state == S_ACQ) && aen && !div_stuck && !u_ctrl.u_seq.rearmed;
    e0 = realign_entries;
    n = 0;
    aen_on = 0;
    if (in_acq) begin
      div_stuck = 1'b1;
      while (div_stuck && n < 64) begin
        @(posedge ref_buf);
        #(1.0);
        n++;
        if (aen) aen_on++;
      end
    end
    repeat (2) @(posedge ref_buf);
    h = 0;
    sa = -1.0;
    lost_d = -1;
    if (in_acq && !div_stuck) wait_lock(RELOCK_MAX_PS, h);
    if (h == 1) watch(HOLD_PS, sa, lost_d, vm);
    check("acq_div_stopped", in_acq && !div_stuck && n <= DIV_STALL + 3 &&
                             realign_entries > e0 && h == 1 && sa >= 0.0 && lost_d == 0,
          $sformatf("in an ordinary S_ACQ after a restart %b; den low %0d cycles after the divider stopped (bound %0d; %0d with aen high), %0d S_REALIGN; relock %b, within %.0f ps %b, lock low in %0d cycles",
                    in_acq, n, DIV_STALL + 3, aen_on, realign_entries - e0, h == 1, WITHIN_PS,
                    sa >= 0.0, lost_d));
    reg_write(A_STATUS, 8'h02);
  endtask

  // CTRL.bypass with forced codes: a start with no band search or trim (the transistor
  // loop bench's preset codes), with the short pre-acquisition wait and lock window that
  // such a bench loads (PRE_ACQ 8, LOCK_WIN 16): the calibration's band, the usable gain
  // code next to the calibration's and the precharge code next to the kept one, so that
  // the codes taken are seen to be the *_SET registers'; the ring and divider stay
  // stopped until S_RESTART ends. Then a bypass start with CTRL.hold from the locked
  // control voltage, PRE_SET four codes away and the default PRE_ACQ: pen stays low
  // from the start to lock, and the filter's charge (C1 v1 + C2 icp + C3 vctl, as a
  // voltage over the three capacitors) has moved by S_ARM only by the main path's
  // charge of the cycles with the ring stopped (eclap_model_pkg's q_stopped at the code:
  // q_stopped_c, or for a set without it q_sat_c a cycle up or the charge table's late
  // end), within 0.3 mV; the precharge would have moved it towards
  // PRE_SET's level by a good part of the 80 mV in S_PREACQ's 65 cycles. Then OVR forcing a
  // band, a gain code and a precharge code, each alone (b, g and p are registers: each
  // is read one ref_buf edge after the write).
  int by_pre0, by_run, by_preacq, by_pen, by_codes;
  bit by_on = 0, by_hold = 0;
  logic [3:0] by_b;
  logic [4:0] by_g;
  logic [3:0] by_p;
  real by_v0, by_dv, by_q0, by_dq;
  int  by_stopped;                        // refd edges with the ring stopped, start to S_ARM
  // the filter's charge as a voltage over its three capacitors
  function automatic real filter_q();
    return (need("c1_f") * v1 + need("c2_f") * icp + need("c3_f") * vctl) /
           (need("c1_f") + need("c2_f") + need("c3_f"));
  endfunction
  always @(posedge ref_buf) if (by_on) begin
    #(1.0);
    if (u_ctrl.u_seq.state == S_PRE0) by_pre0++;
    if (u_ctrl.u_seq.state inside {S_PREACQ, S_RESTART} && (ren || den)) by_run++;
    if (u_ctrl.u_seq.state == S_PREACQ) begin
      by_preacq++;
      // the codes at the outputs once S_PREACQ has run two cycles (b, g, p registered)
      if (by_preacq >= 2 && !(b == by_b && g == by_g && p == by_p && pen == !by_hold))
        by_codes++;
    end
    if (by_hold && pen) by_pen++;
    if (u_ctrl.u_seq.state == S_ARM && by_dv <= -1.0) begin
      by_dv = vctl - by_v0;
      by_dq = filter_q() - by_q0;
    end
  end

  always @(posedge refd) if (by_on && by_dv <= -1.0 && !ren) by_stopped++;

  function automatic logic [4:0] usable_next(input logic [4:0] c);
    if (c < 5'd31 && gain_usable(int'(c) + 1)) return c + 5'd1;
    if (c > 5'd0 && gain_usable(int'(c) - 1)) return c - 5'd1;
    return c;
  endfunction

  task automatic bypass_start(input bit with_hold, input logic [4:0] g_set,
                              input logic [3:0] p_set, output int h);
    by_b = b_lock;
    by_g = g_set;
    by_p = p_set;
    by_hold = with_hold;
    reg_write(A_BAND_SET, 8'(by_b));
    reg_write(A_GAIN_SET, 8'(by_g));
    reg_write(A_PRE_SET, 8'(by_p));
    by_pre0 = 0;
    by_run = 0;
    by_preacq = 0;
    by_pen = 0;
    by_codes = 0;
    by_dv = -2.0;
    by_v0 = vctl;
    by_q0 = filter_q();
    by_stopped = 0;
    by_on = 1;
    reg_write(A_CTRL, with_hold ? 8'h0E : 8'h06);   // bypass (and hold) and recal
    reg_write(A_CTRL, with_hold ? 8'h0C : 8'h04);   // kept for later starts
    wait_lock(RELOCK_MAX_PS, h);
    by_on = 0;
  endtask

  task automatic run_bypass_and_overrides();
    int searched, h;
    real sa, vm;
    int lost_b;
    logic [3:0] other, p_kept, p_h, b_early, p_early;
    logic [4:0] g_early;
    logic [4:0] g_kept, g_b;
    f_scale = 1.0;                        // the ring as calibrated again
    reg_write(A_STATUS, 8'h02);
    reg_write(A_PRE_ACQ, 8'd8);
    reg_write(A_LOCK_WIN, 8'd16);
    searched = 0;
    fork
      begin : watch_bypass
        forever begin
          @(posedge ref_buf);
          if (u_ctrl.u_seq.state inside {S_BAND, S_TRIM_LO, S_TRIM_HI}) searched++;
        end
      end
    join_none
    g_b = usable_next(g_lock);
    bypass_start(1'b0, g_b, (p_lock_code < 4'd15) ? p_lock_code + 4'd1 : p_lock_code - 4'd1, h);
    sa = -1.0;
    lost_b = -1;
    if (h == 1) watch(HOLD_PS, sa, lost_b, vm);
    disable watch_bypass;
    check("bypass_start", h == 1 && searched == 0 && sa >= 0.0 && lost_b == 0 &&
                          b == b_lock && g == g_b,
          $sformatf("lock %b, %0d cycles of band search or trim, within %.0f ps %b, b %0d g %0d (GAIN_SET %0d)",
                    lock, searched, WITHIN_PS, sa >= 0.0, b, g, g_b));
    check("bypass_stopped", by_pre0 == 0 && by_run == 0 && by_preacq > 0,
          $sformatf("%0d cycles in S_PRE0, %0d cycles of S_PREACQ or S_RESTART with ren or den high, %0d in S_PREACQ",
                    by_pre0, by_run, by_preacq));
    check("bypass_codes", by_codes == 0 && u_ctrl.u_seq.band_k == by_b &&
                          u_ctrl.u_seq.gain_k == by_g && u_ctrl.u_seq.pre_k == by_p &&
                          u_ctrl.u_seq.cal_valid,
          $sformatf("%0d cycles of S_PREACQ with b, g, p, pen off BAND_SET %0d, GAIN_SET %0d, PRE_SET %0d, pen 1; kept %0d %0d %0d",
                    by_codes, by_b, by_g, by_p, u_ctrl.u_seq.band_k, u_ctrl.u_seq.gain_k,
                    u_ctrl.u_seq.pre_k));
    if (h == 1) report_realigns("bypass");
    // S_PREACQ lasts PRE_ACQ + 1 cycles; the lock windows are LOCK_WIN long
    check("reg_timing_short", preacq_len.size() > 0 && preacq_len[$] == 9 &&
                              u_ctrl.u_seq.win_len == 9'd16,
          $sformatf("S_PREACQ %0d cycles with PRE_ACQ 8, window %0d with LOCK_WIN 16",
                    preacq_len.size() > 0 ? preacq_len[$] : -1, u_ctrl.u_seq.win_len));
    reg_write(A_PRE_ACQ, 8'(PRE_ACQ_CYCLES));
    reg_write(A_LOCK_WIN, 8'(LOCK_WIN));
    // the start with hold: PRE_SET four codes from the kept one, which the precharge
    // would reach a good part of in S_PREACQ's 65 cycles
    p_h = (p_lock_code < 4'd8) ? p_lock_code + 4'd4 : p_lock_code - 4'd4;
    bypass_start(1'b1, g_lock, p_h, h);
    sa = -1.0;
    lost_b = -1;
    if (h == 1) watch(HOLD_PS, sa, lost_b, vm);
    check("bypass_hold", h == 1 && sa >= 0.0 && lost_b == 0 && by_pen == 0 && by_pre0 == 0 &&
                         by_run == 0 && by_codes == 0 && by_dv > -1.0 && by_stopped > PRE_ACQ_CYCLES &&
                         rabs(by_dq - by_stopped * q_stopped(int'(by_g)) /
                              (need("c1_f") + need("c2_f") + need("c3_f"))) < 0.3e-3 &&
                         u_ctrl.u_seq.pre_k == p_h && u_ctrl.u_seq.gain_k == g_lock &&
                         preacq_len.size() > 0 && preacq_len[$] == PRE_ACQ_CYCLES + 1,
          $sformatf("lock %b, within %.0f ps %b; %0d cycles with pen high, %0d in S_PRE0, %0d stopped cycles running, %0d with codes off; by S_ARM the filter's charge moved %.3f mV (%.3f mV from the main path's charge of %0d cycles with the ring stopped), vctl %.2f mV (PRE_SET %0d at %.3f V, vctl from %.4f V); kept p %0d g %0d; S_PREACQ %0d cycles",
                    lock, WITHIN_PS, sa >= 0.0, by_pen, by_pre0, by_run, by_codes, by_dq * 1e3,
                    by_stopped * q_stopped(int'(by_g)) / (need("c1_f") + need("c2_f") + need("c3_f")) * 1e3,
                    by_stopped, by_dv * 1e3,
                    p_h, pre_v[p_h], by_v0, u_ctrl.u_seq.pre_k, u_ctrl.u_seq.gain_k,
                    preacq_len.size() > 0 ? preacq_len[$] : -1));
    if (h == 1) report_realigns("hold");
    reg_write(A_CTRL, 8'h04);             // hold off, bypass kept
    p_kept = u_ctrl.u_seq.pre_k;
    g_kept = u_ctrl.u_seq.gain_k;
    other = b_lock + 4'd1;
    reg_write(A_BAND_SET, 8'(other));
    reg_write(A_OVR, 8'h01);
    b_early = b;
    @(posedge ref_buf);
    #(1.0);
    check("override_band", b == other, $sformatf("b %0d with BAND_SET %0d forced", b, other));
    reg_write(A_OVR, 8'h00);
    @(posedge ref_buf);
    #(1.0);
    check("override_release", b == b_lock, $sformatf("b %0d after the override, %0d kept", b,
                                                     b_lock));
    reg_write(A_BAND_SET, 8'(b_lock));
    begin
      logic [4:0] g_other, g_forced;
      logic [3:0] p_other, p_forced;
      logic ok_g, ok_p;
      g_other = g_kept ^ 5'h15;
      p_other = p_kept ^ 4'h5;
      reg_write(A_GAIN_SET, 8'(g_other));
      reg_write(A_PRE_SET, 8'(p_other));
      reg_write(A_OVR, 8'h02);
      g_early = g;
      @(posedge ref_buf);
      #(1.0);
      g_forced = g;
      ok_g = (g == g_other) && (b == b_lock) && (p == p_kept);
      reg_write(A_OVR, 8'h00);
      @(posedge ref_buf);
      #(1.0);
      ok_g = ok_g && (g == g_kept);
      check("override_gain", ok_g, $sformatf("g %0d with GAIN_SET %0d forced, then %0d (%0d kept)",
                                             g_forced, g_other, g, g_kept));
      reg_write(A_OVR, 8'h04);
      p_early = p;
      @(posedge ref_buf);
      #(1.0);
      p_forced = p;
      ok_p = (p == p_other) && (g == g_kept) && (b == b_lock);
      reg_write(A_OVR, 8'h00);
      @(posedge ref_buf);
      #(1.0);
      ok_p = ok_p && (p == p_kept);
      check("override_pre", ok_p, $sformatf("p %0d with PRE_SET %0d forced, then %0d (%0d kept)",
                                            p_forced, p_other, p, p_kept));
      reg_write(A_GAIN_SET, 8'(g_lock));
      reg_write(A_PRE_SET, 8'(p_lock_code));
      // b, g and p are registers: half a cycle after the edge that wrote OVR each still
      // shows the code before it, and the forced code one ref_buf edge later; and no
      // code changes between ref_buf's rising edges
      check("codes_registered", b_early == b_lock && g_early == g_kept && p_early == p_kept &&
                                 code_off_edge == 0,
            $sformatf("after the OVR write's edge b %0d (kept %0d), g %0d (kept %0d), p %0d (kept %0d); %0d code changes off a ref_buf rising edge",
                      b_early, b_lock, g_early, g_kept, p_early, p_kept, code_off_edge));
    end
  endtask

  // standby asked for in the middle of a calibration: stopped at once; wake starts a
  // whole calibration again (no codes were kept), which locks in the same band
  task automatic run_standby_in_calibration();
    int h, searched;
    real sa, vm;
    int lost_c;
    reg_write(A_PRE_TIME, 8'd16);         // a shorter settle for this calibration
    reg_write(A_CTRL, 8'h02);             // recal, bypass off
    wait (u_ctrl.u_seq.state == S_BAND);
    reg_write(A_PRE_TIME, 8'(PRE_TIME_DEFAULT));
    reg_write(A_CTRL, 8'h01);             // standby
    repeat (4) @(posedge ref_buf);
    check("standby_in_calibration", !ren && !den && !aen && pen && !lock &&
                                    u_ctrl.u_seq.state == S_STBY,
          $sformatf("ren %b den %b aen %b pen %b state %0d", ren, den, aen, pen,
                    u_ctrl.u_seq.state));
    #(1.0e6);
    searched = 0;
    fork
      begin : watch_recal
        forever begin
          @(posedge ref_buf);
          if (u_ctrl.u_seq.state == S_BAND) searched++;
        end
      end
    join_none
    reg_write(A_CTRL, 8'h00);             // wake
    wait_lock(COLD_MAX_PS, h);
    if (h == 1) watch(HOLD_PS, sa, lost_c, vm);
    disable watch_recal;
    if (h == 1) report_realigns("recal");
    // S_PRE0 lasts PRE_TIME x PRE_TIME_UNIT + 1 cycles: with 16, then the default again
    check("pre_time", pre0_len.size() >= 2 &&
                      pre0_len[pre0_len.size() - 2] == 16 * PRE_TIME_UNIT + 1 &&
                      pre0_len[pre0_len.size() - 1] == PRE_TIME_DEFAULT * PRE_TIME_UNIT + 1,
          $sformatf("S_PRE0 %0d cycles with PRE_TIME 16, %0d with %0d",
                    pre0_len.size() >= 2 ? pre0_len[pre0_len.size() - 2] : -1,
                    pre0_len.size() >= 1 ? pre0_len[pre0_len.size() - 1] : -1,
                    PRE_TIME_DEFAULT));
    check("wake_recalibrates", h == 1 && searched > 0 && sa >= 0.0 && lost_c == 0 &&
                               band_ok(int'(b), chan),
          $sformatf("lock %b, band search %0d cycles, within %.0f ps %b, band %0d (was %0d)",
                    lock, searched, WITHIN_PS, sa >= 0.0, b, b_lock));
  endtask

  // the safe codes of S_ERR, held for STBY_PS
  task automatic check_err_safe();
    real vm, sa;
    int lost_c;
    watch(STBY_PS, sa, lost_c, vm);
    check("calerr_codes_safe", !ren && !den && !aen && pen && p == 4'(P_MID) && g == '0 &&
                               !lock && cal_err && u_ctrl.u_seq.state == S_ERR,
          $sformatf("ren %b den %b aen %b pen %b p %0d g %0d lock %b state %0d", ren, den, aen,
                    pen, p, g, lock, u_ctrl.u_seq.state));
    check("calerr_vctl_held", vctl >= need("vctl_min_v") && vctl <= need("vctl_max_v"),
          $sformatf("vctl %.4f V", vctl));
  endtask

  // standby in S_ERR: pen low (the ladder's current off), ring, divider and aid pump
  // off, the state S_ERR and cal_err kept, for 64 cycles; standby low again: pen high,
  // S_ERR and cal_err still. 64 cycles, since the floating filter moves by the main
  // path's charge of each stopped cycle (q_stopped; eclap_seq's header: up)
  task automatic check_err_standby();
    int bad_on, bad_off, n;
    reg_write(A_CTRL, 8'h01);
    repeat (2) @(posedge ref_buf);
    bad_on = 0;
    for (n = 0; n < 64; n++) begin
      @(posedge ref_buf);
      #(1.0);
      if (pen || ren || den || aen || lock || !cal_err || u_ctrl.u_seq.state != S_ERR) bad_on++;
    end
    reg_write(A_CTRL, 8'h00);
    repeat (2) @(posedge ref_buf);
    bad_off = 0;
    for (n = 0; n < 8; n++) begin
      @(posedge ref_buf);
      #(1.0);
      if (!pen || ren || den || aen || !cal_err || u_ctrl.u_seq.state != S_ERR) bad_off++;
    end
    check("err_standby", bad_on == 0 && bad_off == 0,
          $sformatf("%0d of 64 cycles in standby off pen 0, S_ERR, cal_err 1 (ren, den, aen 0); %0d of 8 after it off pen 1, S_ERR, cal_err 1",
                    bad_on, bad_off));
  endtask

  // the way out of S_ERR: a CHAN write (recal = 0) or CTRL.recal (1) starts a
  // calibration at once (cal_err low, S_PRE0 within 4 cycles); with want_lock it
  // must then lock and hold within 10 ps
  task automatic check_err_exit(input bit by_recal, input bit want_lock);
    int h, lost_e, n;
    real sa, vm;
    bit left;
    if (by_recal) reg_write(A_CTRL, 8'h02);
    else          reg_write(A_CHAN, 8'(chan));
    left = 0;
    for (n = 0; n < 4; n++) begin
      @(posedge ref_buf);
      #(1.0);
      if (!cal_err && u_ctrl.u_seq.state == S_PRE0) left = 1;
    end
    if (!want_lock) begin
      check("err_exit", left, $sformatf("%s: cal_err %b state %0d", by_recal ? "CTRL.recal" :
                                        "CHAN write", cal_err, u_ctrl.u_seq.state));
      return;
    end
    wait_lock(COLD_MAX_PS, h);
    sa = -1.0;
    lost_e = -1;
    if (h == 1) watch(HOLD_PS, sa, lost_e, vm);
    if (h == 1) report_realigns("exit");
    check("err_exit", left && h == 1 && sa >= 0.0 && lost_e == 0,
          $sformatf("%s: left S_ERR %b, lock %b, within %.0f ps %b", by_recal ? "CTRL.recal" :
                    "CHAN write", left, h == 1, WITHIN_PS, sa >= 0.0));
  endtask

  task automatic run_calerr(input int how_cold);
    string want;
    logic [7:0] lo, hi;
    if (!$value$plusargs("expect_err=%s", want)) want = "";
    check("calerr_flagged", how_cold == 2 && cal_err && !lock,
          $sformatf("cal_err %b lock %b", cal_err, lock));
    reg_read(A_KCNT_LO, lo);
    reg_read(A_KCNT_HI, hi);
    // reach: the precharge scan found no code that reaches the channel (from S_PCODE);
    // kcnt: the trim's dC below KCNT_MIN (from S_TRIM_HI), read through KCNT
    if (want == "kcnt")
      check("calerr_cause", err_from == S_TRIM_HI && {hi[3:0], lo} < 12'(KCNT_MIN),
            $sformatf("S_ERR from state %0d, KCNT %0d (KCNT_MIN %0d)", err_from, {hi[3:0], lo},
                      KCNT_MIN));
    else
      check("calerr_cause", want == "reach" && err_from == S_PCODE,
            $sformatf("S_ERR from state %0d, expected %s", err_from, want));
    check_err_safe();
    check_err_standby();
    $display("FIG band = %0d", b);
    check_err_exit(1'b0, 1'b0);
  endtask

  // pulses injected into the logic's upd input from the first acquisition on
  task automatic run_injected(input int how_cold);
    logic [7:0] hi;
    int t0, cyc;
    // the cold start's wait ended at lock or cal_err: the injection must have started
    // before lock, so the run starts it as the sequencer reaches S_ARM (see below)
    check("injected_no_lock", how_cold == 2 && cal_err && !lock,
          $sformatf("cal_err %b lock %b, how %0d", cal_err, lock, how_cold));
    reg_read(A_KCNT_HI, hi);
    $display("FIG realigns_%s = %0d", scenario, hi[7:4]);
    if (scenario == "acqmax")
      // ACQ_MAX cycles from S_RESTART's end to S_ERR, a few more for the last window
      check("acqmax_flagged", err_from == S_ACQ && acq_cycles >= ACQ_MAX &&
                              acq_cycles <= ACQ_MAX + 4 && hi[7:4] < 4'(REALIGN_MAX),
            $sformatf("S_ERR from state %0d after %0d cycles of acquisition (ACQ_MAX %0d), %0d realigns",
                      err_from, acq_cycles, ACQ_MAX, hi[7:4]));
    else
      check("realign_bound", err_from == S_ACQ && hi[7:4] == 4'(REALIGN_MAX) &&
                             realign_entries == REALIGN_MAX,
            $sformatf("S_ERR from state %0d, REALIGNS %0d, %0d realigns seen (REALIGN_MAX %0d)",
                      err_from, hi[7:4], realign_entries, REALIGN_MAX));
    check_err_safe();
    check_err_standby();
    inj_every = 0;
    check_err_exit(scenario == "acqmax", 1'b1);
  endtask

  // pulses injected into the logic's upd input in lock (every cycle, from 8 locked
  // cycles on) until the sequencer leaves S_LOCK, then none; lost: it left
  task automatic inject_loss(output bit lost);
    int n;
    repeat (8) @(posedge ref_buf);
    inj_every = 1;
    n = 0;
    while (u_ctrl.u_seq.state == S_LOCK && n < 100) begin
      @(posedge ref_buf);
      n++;
    end
    inj_every = 0;
    lost = (u_ctrl.u_seq.state != S_LOCK);
  endtask

  // Losses of lock by the persistence test, made by pulses injected into the logic's
  // upd input (the loop itself stays locked). First one loss and its relock, then lock
  // held: REALIGNS keeps its count through FREQ_WIN - 16 cycles of lock, reads one less
  // by FREQ_WIN + 16 and 0 once as many windows as it held have passed (the decay;
  // realigns_cleared). Then two losses and a lock with pulses injected in 7 of every 16
  // cycles, whose count decays all the same (realigns_decay_pulsed). Then losses one
  // after another,
  // each after 8 cycles of lock: each is a re-arm (S_LOCK to S_ACQ, ren and den high
  // throughout, no S_REALIGN from S_LOCK) and counts one, so that the REALIGN_MAX + 1-th
  // loss, or sooner if a relock took realigns of its own, is S_ERR from S_LOCK, with
  // lol and cal_err (lol_cycles_bound)
  task automatic run_lolcount(input int how_cold);
    logic [7:0] hi;
    int h, losses, r_prev, r1, r_mid, r_one, r2, left, rearms1, grew, rearms0, restarts0, stopped;
    bit ok, lost;
    if (how_cold != 1) begin
      check("realigns_cleared", 0, how_cold == 2 ? "cal_err set at the cold start" :
                                                    "no lock at the cold start");
      check("lol_cycles_bound", 0, "no lock at the cold start");
      return;
    end
    // one loss, relock, then a long clean lock
    inject_loss(lost);
    h = 0;
    if (lost) wait_lock(RELOCK_MAX_PS, h);
    r1 = realigns_at_lock;
    r_mid = -1;
    hi = '1;
    r_one = -1;
    if (h == 1) begin
      repeat (FREQ_WIN - 16) @(posedge ref_buf);
      reg_read(A_KCNT_HI, hi);
      r_mid = int'(hi[7:4]);
      repeat (32) @(posedge ref_buf);
      reg_read(A_KCNT_HI, hi);
      r_one = int'(hi[7:4]);
      if (r1 > 1) repeat ((r1 - 1) * FREQ_WIN) @(posedge ref_buf);
      reg_read(A_KCNT_HI, hi);
    end
    check("realigns_cleared", lost && h == 1 && lock && r1 >= 1 && r_mid == r1 &&
                              r_one == r1 - 1 && hi[7:4] == 4'd0,
          $sformatf("loss %b, relock %b; REALIGNS %0d at the relock, %0d after %0d cycles of lock, %0d after %0d, %0d after %0d (one less a window of FREQ_WIN %0d)",
                    lost, h == 1, r1, r_mid, FREQ_WIN - 16, r_one, FREQ_WIN + 16, hi[7:4],
                    (r1 > 1 ? r1 - 1 : 0) * FREQ_WIN + FREQ_WIN + 16, FREQ_WIN));
    // two losses in a row, then lock held with pulses injected in 7 of every 16 cycles
    // (below the persistence test's 8 of 16: a lock that pulses now and then): no re-arm,
    // lock high throughout, and REALIGNS still one less after each window of FREQ_WIN
    // cycles, 0 after as many windows as it held (realigns_decay_pulsed)
    r2 = -1;
    left = -1;
    rearms1 = lol_rearms;
    hi = '1;
    if (h == 1 && lock) begin
      inject_loss(lost);
      h = 0;
      if (lost) wait_lock(RELOCK_MAX_PS, h);
      if (h == 1) inject_loss(lost);
      h = 0;
      if (lost) wait_lock(RELOCK_MAX_PS, h);
      r2 = realigns_at_lock;
      rearms1 = lol_rearms;
      if (h == 1) begin
        left = 0;
        inj_burst = 7;
        fork
          begin : watch_pulsed
            forever begin
              @(posedge ref_buf);
              #(1.0);
              if (u_ctrl.u_seq.state != S_LOCK || !lock) left++;
            end
          end
        join_none
        repeat (FREQ_WIN - 16) @(posedge ref_buf);
        reg_read(A_KCNT_HI, hi);
        r_mid = int'(hi[7:4]);
        repeat ((r2 > 0 ? r2 : 1) * FREQ_WIN) @(posedge ref_buf);
        disable watch_pulsed;
        inj_burst = 0;
        repeat (2) @(posedge ref_buf);
        reg_read(A_KCNT_HI, hi);
      end
    end
    check("realigns_decay_pulsed", h == 1 && r2 >= 2 && left == 0 && lol_rearms == rearms1 &&
                                   r_mid == r2 && hi[7:4] == 4'd0 && lock,
          $sformatf("relock %b after two losses, REALIGNS %0d; with pulses in 7 of every 16 cycles of lock %0d after %0d cycles, %0d after %0d; %0d cycles out of S_LOCK or lock low, %0d re-arms",
                    h == 1, r2, r_mid, FREQ_WIN - 16, hi[7:4],
                    (r2 > 0 ? r2 : 1) * FREQ_WIN + FREQ_WIN - 14, left, lol_rearms - rearms1));
    if (h != 1 || !lock) begin
      check("lol_cycles_bound", 0, "no lock before the losses");
      return;
    end
    // losses one after another
    r_prev = int'(hi[7:4]);
    rearms0 = lol_rearms;
    restarts0 = lol_restarts;
    losses = 0;
    grew = 0;
    stopped = 0;
    fork
      begin : watch_losses
        forever begin
          @(posedge ref_buf);
          #(1.0);
          if ((!ren || !den) && u_ctrl.u_seq.state != S_ERR) stopped++;
        end
      end
    join_none
    while (h == 1 && losses <= REALIGN_MAX) begin
      inject_loss(lost);
      if (!lost) break;                  // no loss of lock seen: the check fails
      losses++;
      wait_lock(RELOCK_MAX_PS, h);
      if (h == 1) begin
        if (realigns_at_lock >= r_prev + 1) grew++;
        r_prev = realigns_at_lock;
      end
    end
    disable watch_losses;
    reg_read(A_KCNT_HI, hi);
    $display("FIG realigns_%s = %0d", scenario, hi[7:4]);
    ok = h == 2 && err_from == S_LOCK && cal_err && lol && hi[7:4] == 4'(REALIGN_MAX) &&
         lol_rearms - rearms0 == losses - 1 && lol_restarts == restarts0 && stopped == 0 &&
         grew == losses - 1 && losses >= 2 && losses <= REALIGN_MAX + 1;
    check("lol_cycles_bound", ok,
          $sformatf("%0d losses of lock from REALIGNS 0, %0d re-armed and %0d restarted from S_LOCK, %0d cycles with ren or den low before S_ERR, each relock's REALIGNS one more or above in %0d; S_ERR %b from state %0d, cal_err %b lol %b, REALIGNS %0d (REALIGN_MAX %0d)",
                    losses, lol_rearms - rearms0, lol_restarts - restarts0, stopped, grew, h == 2,
                    err_from, cal_err, lol, hi[7:4], REALIGN_MAX));
    check_err_safe();
    check_err_standby();
    check_err_exit(1'b0, 1'b1);
  endtask
  // ---------------------------------------------------------------- scenario bench
  // The run of the transistor loop bench (benches/loop.py with benches/loop_logic.py's
  // register writes), driven from its files: the reference's ref_buf rises (+refs), the
  // reset and the register writes (+writes) and, optionally, a hand-over of the filter's
  // nodes and the ring's phase (+handover). No check of its own: the bench compares.
  // Printed: FIG ren_edge (the ref_buf rise, from 0, on which ren first rose), ren_rises,
  // and with a hand-over handover_shift_ps, handover_state and the model's own filter
  // voltages just before it (handover_model_icp_v, _n1_v, _vctl_v).
  int  wr_edge[$], wr_addr[$], wr_data[$];
  real rst_at_ps = -1.0;
  bit  hv_given = 0;
  real hv_t_ps = 0.0;
  int  ren_edge = -1, ren_rises = 0;
  always @(posedge ren) begin
    ren_rises++;
    if (ren_edge < 0) ren_edge = ref_idx;
  end

  // the lines of a file, without comments and blank lines; 0 if it can't be opened
  function automatic bit read_lines(input string fname, input string what, ref string lines[$]);
    int fd, cut;
    string line;
    lines.delete();
    fd = 0;
    if (fname != "") fd = $fopen(fname, "r");
    if (fd == 0) begin
      fail("param", {"cannot open the ", what, " file '", fname, "'"});
      return 0;
    end
    while ($fgets(line, fd)) begin
      cut = -1;
      for (int i = 0; i < line.len(); i++) if (line[i] == "#") begin cut = i; break; end
      if (cut == 0) line = "";
      else if (cut > 0) line = line.substr(0, cut - 1);
      begin
        string w[$];
        split(line, w);
        if (w.size() > 0) lines.push_back(line);
      end
    end
    $fclose(fd);
    return 1;
  endfunction

  function automatic bit is_whole(input string w);
    if (w.len() == 0 || w.len() > 9) return 0;
    for (int i = 0; i < w.len(); i++) if (w[i] < "0" || w[i] > "9") return 0;
    return 1;
  endfunction

  function automatic int read_refs(input string fname);
    string lines[$], w[$];
    int n0;
    n0 = n_assert;
    if (!read_lines(fname, "refs", lines)) return 1;
    foreach (lines[i]) begin
      split(lines[i], w);
      if (w.size() != 1 || !is_number(w[0])) begin
        fail("param", $sformatf("refs line %0d: not one time in ps: '%s'", i + 1, lines[i]));
        continue;
      end
      refs.push_back(w[0].atoreal());
    end
    if (n_assert == n0 && refs.size() < 2) fail("param", "refs: fewer than two ref_buf rises");
    if (n_assert == n0 && !(refs[0] > 0.0)) fail("param", "refs: the first rise is not after 0 ps");
    for (int i = 1; i < refs.size() && n_assert == n0; i++)
      if (!(refs[i] - refs[i-1] >= T_REF_PS / 2.0 && refs[i] - refs[i-1] <= 2.0 * T_REF_PS))
        fail("param", $sformatf("refs: rise %0d comes %.3f ps after rise %0d, not 2 to 8 ns",
                                i, refs[i] - refs[i-1], i - 1));
    return n_assert - n0;
  endfunction

  function automatic int read_writes(input string fname);
    string lines[$], w[$];
    int n0, e, a, d;
    n0 = n_assert;
    if (!read_lines(fname, "writes", lines)) return 1;
    if (lines.size() == 0) begin
      fail("param", "writes: empty (no rst_ps line)");
      return 1;
    end
    split(lines[0], w);
    if (w.size() != 2 || w[0] != "rst_ps" || !is_number(w[1]))
      fail("param", $sformatf("writes line 1: not 'rst_ps X': '%s'", lines[0]));
    else
      rst_at_ps = w[1].atoreal();
    for (int i = 1; i < lines.size(); i++) begin
      split(lines[i], w);
      if (w.size() != 3 || !is_whole(w[0]) || !is_whole(w[1]) || !is_whole(w[2])) begin
        fail("param", $sformatf("writes line %0d: not 'EDGE ADDR DATA': '%s'", i + 1, lines[i]));
        continue;
      end
      e = w[0].atoi();
      a = w[1].atoi();
      d = w[2].atoi();
      if (e < 1 || e >= refs.size() || a > 15 || d > 255 ||
          (wr_edge.size() > 0 && e <= wr_edge[$]))
        fail("param", $sformatf("writes line %0d: edge %0d (1 to %0d, increasing), address %0d (0 to 15), data %0d (0 to 255)",
                                i + 1, e, refs.size() - 1, a, d));
      else begin
        wr_edge.push_back(e);
        wr_addr.push_back(a);
        wr_data.push_back(d);
      end
    end
    if (n_assert == n0 && !(rst_at_ps >= 0.0 &&
                            (wr_edge.size() == 0 || rst_at_ps < refs[wr_edge[0] - 1])))
      fail("param", $sformatf("writes: rst_n rises at %.3f ps, not from 0 to before the rise ahead of the first write",
                              rst_at_ps));
    return n_assert - n0;
  endfunction

  function automatic int read_handover(input string fname);
    string lines[$], w[$];
    int n0;
    string keys[5] = '{"t_ps", "icp_v", "n1_v", "vctl_v", "next_edge_ps"};
    real v[5];
    n0 = n_assert;
    if (!read_lines(fname, "handover", lines)) return 1;
    if (lines.size() != 1) begin
      fail("param", $sformatf("handover: %0d lines, one expected", lines.size()));
      return 1;
    end
    split(lines[0], w);
    if (w.size() != 10) begin
      fail("param", {"handover: not 't_ps T icp_v A n1_v B vctl_v C next_edge_ps E': ", lines[0]});
      return 1;
    end
    for (int k = 0; k < 5; k++) begin
      if (w[2 * k] != keys[k] || !is_number(w[2 * k + 1])) begin
        fail("param", $sformatf("handover: '%s %s' where '%s' and a number are expected",
                                w[2 * k], w[2 * k + 1], keys[k]));
        return 1;
      end
      v[k] = w[2 * k + 1].atoreal();
    end
    hv_t_ps = v[0];
    hv_icp = v[1];
    hv_v1 = v[2];
    hv_vctl = v[3];
    hv_edge = v[4];
    if (!(hv_t_ps > refs[0] && hv_t_ps < refs[$]))
      fail("param", $sformatf("handover at %.3f ps, not between the first and the last rise", hv_t_ps));
    if (!(hv_edge > hv_t_ps))
      fail("param", $sformatf("handover: the next edge at %.3f ps is not after its instant", hv_edge));
    foreach (v[k]) if (k >= 1 && k <= 3 && !(v[k] >= 0.0 && v[k] <= 1.0))
      fail("param", $sformatf("handover: %s = %g V, not 0 to 1 V", keys[k], v[k]));
    hv_given = 1;
    return n_assert - n0;
  endfunction

  // ref_buf from the rises of +refs: each falls half way to the next (the last half a
  // period after it); refd follows each edge by refd_delay_s
  task automatic ref_from_file();
    real d, t_fall;
    d = opt("refd_delay_s", 55e-12) * 1e12;
    for (int i = 0; i < refs.size(); i++) begin
      #(refs[i] - $realtime);
      ref_idx = i;
      ref_buf = 1'b1;
      t_ref_rise = $realtime;
      fork
        begin
          #(d);
          refd = 1'b1;
        end
      join_none
      t_fall = (i + 1 < refs.size()) ? (refs[i] + refs[i + 1]) / 2.0 : refs[i] + T_REF_PS / 2.0;
      #(t_fall - $realtime);
      ref_buf = 1'b0;
      fork
        begin
          #(d);
          refd = 1'b0;
        end
      join_none
    end
  endtask

  // the write i's stand: from half way between rises e - 1 and e to half way between e
  // and e + 1 (half a period after e for the last rise)
  function automatic real mid_after(input int e);
    return (e + 1 < refs.size()) ? (refs[e] + refs[e + 1]) / 2.0 : refs[e] + T_REF_PS / 2.0;
  endfunction

  task automatic bus_from_file();
    foreach (wr_edge[i]) begin
      #(mid_after(wr_edge[i] - 1) - $realtime);
      reg_we = 1'b1;
      reg_addr = 4'(wr_addr[i]);
      reg_wdata = 8'(wr_data[i]);
      #(mid_after(wr_edge[i]) - $realtime);
      reg_we = 1'b0;
      reg_addr = A_STATUS;
      reg_wdata = '0;
    end
  endtask

  task automatic handover_now();
    #(hv_t_ps - $realtime);
    // the filter's nodes first; the ring's phase 1 fs later, at the new control voltage
    hv_lpf = 1'b1;
    #(0.001);
    hv_lpf = 1'b0;
    hv_ring = 1'b1;
    #(0.001);
    hv_ring = 1'b0;
    $display("FIG handover_state = %0d", u_ctrl.u_seq.state);
    $display("FIG handover_model_icp_v = %.6f", own_icp);
    $display("FIG handover_model_n1_v = %.6f", own_v1);
    $display("FIG handover_model_vctl_v = %.6f", own_vctl);
    $display("FIG handover_shift_ps = %.4f", hv_shift);
  endtask

  task automatic run_bench();
    string f_refs, f_writes, f_hv;
    int errs;
    if (!$value$plusargs("refs=%s", f_refs)) f_refs = "";
    if (!$value$plusargs("writes=%s", f_writes)) f_writes = "";
    errs = read_refs(f_refs);
    if (errs == 0) errs += read_writes(f_writes);
    if (errs == 0 && $value$plusargs("handover=%s", f_hv)) errs += read_handover(f_hv);
    if (errs != 0) return;
    reg_addr = A_STATUS;
    ref_mode = 2;
    fork
      begin
        #(rst_at_ps);
        rst_n = 1'b1;
      end
      bus_from_file();
      if (hv_given) handover_now();
    join_none
    #(refs[$] + T_REF_PS / 2.0 - $realtime);
    if (ren_edge >= 0) $display("FIG ren_edge = %0d", ren_edge);
    $display("FIG ren_rises = %0d", ren_rises);
  endtask
endmodule
