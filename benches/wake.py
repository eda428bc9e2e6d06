"""Bench wake: Eclap's closed loop on transistors from a wake out of standby, at one
corner and one channel, with the logic acting.

Run by signoff (bench `wake`, every leaf block in `cell`), as bench loop is
(benches/loop.py: the same environment, the same cells merged, the same bias point,
preset, model stage, bridges, deck and judge; this file says only what differs).

A wake (rtl/eclap_seq.sv, standby and wake): the standby state keeps the band, gain and
precharge codes that the calibration took, the ring and the divider stopped and the
precharge holding the filter at the kept precharge code's level; the wake starts the
ring and the divider again with no band search, through S_PREACQ (the precharge on),
S_RESTART (ring and divider stopped, the precharge on), S_ARM (ren and den on one
ref_buf edge; aen rises and pen falls once the divider's first edge is counted) and
S_ACQ. The bench starts the loop that way:

1. The codes that the logic's calibration takes on this corner's ring (wake_codes):
   - the band: the preset's (benches/loop.py, preset: the band whose control voltage
     for N x 250 MHz lies nearest the control window's middle, from runs of the ring
     with its loads), not the logic's band search itself;
   - the trim's two counts: the ring in that band with every real load at the trim's
     two levels, the precharge at its trim code TRIM_P with the current step down
     (tsd) and with the step up (tsu), each level measured at this corner
     (benches/model.py, stage_prechg: the ladder's levels and the trim's steps with pen
     high, at the operating point), each count TRIM_WIN reference cycles of the
     divider at that frequency, rounded to the nearest whole count; so the counts of
     settled levels (the logic takes its first count after half the precharge's
     settle, which bench model's real-number model carries; this bench does not);
   - the gain code: the logic's trim law on dC = cB - cA (rtl/make_trim_pkg.py, pick);
   - the precharge code: the logic's scan (S_PCODE) on the same counts (pcode: the code
     whose residual TRIM_SCAN_Q x (cA + cB - 2 TRIM_WIN) + 2 TRIM_SCAN_SC x (p - TRIM_P)
     x dC is smallest in magnitude, the first of equals, with the integers of
     rtl/eclap_pkg.sv).
2. The lock point (lock_point): the main path's timing (benches/model.py, stage_timing)
   and its settled charge a reference cycle at that gain code on the loop's own ring at
   the preset's control voltage, at the ring offsets 0 and +-GT_OFFSET about refd (the
   chain of bench loop's model stage, benches/loop.py main_path_chain, without its
   sweep, its stopped cycle and the aid path, then the pump fed each cycle's held
   levels): the offset where that charge is zero, which the judge takes, and G_t.
3. The run: the filter's three nodes (icp, the C1 node, vctl) start at the kept
   precharge code's level (this corner's, step 1), not at the lock voltage; the bench
   writes CTRL with bypass and without hold, BAND_SET, GAIN_SET, PRE_SET (the codes of
   step 1), LOCK_WIN (WAKE_LOCK_WIN), PRE_ACQ 0 and CHAN; the logic then runs S_PREACQ
   and S_RESTART with pen high (the precharge holds the kept level), S_ARM and S_ACQ,
   and drives every code and enable. No reference jump and no phase step: the ring
   starts where the design starts it at this corner (natural_start_ps, from the
   preset's run at the lock voltage; start_got_ps, the ring edge nearest the first
   paired refd edge in the run). The run holds WAKE_CYCLES reference cycles from the
   first paired refd edge (with the logic's start before it, the ring stopped), or
   $ECLAP_WAKE_CYCLES of them (make wake WAKE_CYCLES=K).
4. Figures (printed as "name = value"): locked (1 only if, over the last SPAN cycles,
   every ring edge lies within 10 ps of the lock point and the frequency within 1e-4
   of N x 250 MHz (loop_measure.judge), and the logic holds lock at the run's end
   with no cal_err), lock_ns and lock_cycle (the first reference edge from which every
   offset to the run's end stays within 10 ps of the lock point), logic_lock_cycle
   and logic_relock_ns (lock's rise, from the first paired refd edge and from ren),
   realigns (the event count at the end) and realign_states (visits of S_REALIGN),
   lol, cal_err, slips, aid_pulses, aid_last_cycle, the logic's states by cycle (the
   log), the codes and counts of step 1, wake_level_v (the kept level) against the
   preset's lock voltage (wake_vctl_err_mv, wake_freq_err_ppm through the preset's
   K_VCO, kvco_ghz_v), the lock point (lock_point_ps) and G_t (gt_na_ps) of step 2, the
   start, lock_offset_ps and lock_worst_ps over the last SPAN cycles, and
   lock_vctl.csv in $SIGNOFF_DIR (every cycle's offset and vctl). slips counts only
   the pairs of cycles between which ren stayed high (a restart's stop is no slip).
Any ngspice error, an aborted run, a logic that can't be built or does not start the
ring where its probe run did, or missing or garbled data fails the bench.
"""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

import spice
import loop
import loop_logic
import loop_measure
import model as model_bench
import model_measure as mm

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))
import make_trim_pkg  # noqa: E402  (the logic's gain trim law, in rtl/)

T_REF = loop.T_REF
F_REF = loop.F_REF
# The run: WAKE_CYCLES reference cycles from the first paired refd edge, the count that
# fits the bench's time-out (signoff/eclap.toml); make wake runs 200 (past the latest
# relock of the runs made, the ring within 10 ps of the lock point from cycle 163 at
# tt, plus the judge's span). The judge's span is bench loop's (SPAN, 8 cycles). The
# lock window: LOCK_GOOD (2) windows of 8 cycles with no aid pulse give lock, and the
# slip test's windows are the same 8.
WAKE_CYCLES = 80
CYCLES_VARIABLE = "ECLAP_WAKE_CYCLES"
WAKE_LOCK_WIN = 8
WAKE_PRE_ACQ = 0
SPAN = loop.SPAN
# The logic's trim (rtl/eclap_pkg.sv): its window, its code, the precharge scan's
# integers (TRIM_SCAN_SC quarter steps; TRIM_SCAN_Q = round(TRIM_SCAN_SC x the chord
# over the ladder's step, both at typical)), the precharge's codes, the smallest dC.
TRIM_WIN = 256
TRIM_P = 7
TRIM_SCAN_SC = make_trim_pkg.TRIM_SCAN_SC
TRIM_SCAN_Q = (TRIM_SCAN_SC * make_trim_pkg.STEP_UV + make_trim_pkg.PRE_LSB_UV // 2) // make_trim_pkg.PRE_LSB_UV
PRE_CODES = 16
KCNT_MIN = 4


def trim_count(f_ring, n):
    """The logic's count of the divider over TRIM_WIN reference cycles for a ring at f_ring (Hz), channel n."""
    if not (isinstance(f_ring, (int, float, np.floating)) and math.isfinite(f_ring) and f_ring > 0):
        raise spice.SimulationError(f"the trim's count: the ring's frequency {f_ring!r} is not a frequency")
    if not 20 <= n <= 28:
        raise spice.SimulationError(f"the trim's count: channel {n} is outside 20 to 28")
    return int(math.floor(f_ring * TRIM_WIN * T_REF / n + 0.5))


def pcode(ca, cb, q=TRIM_SCAN_Q, sc=TRIM_SCAN_SC, trim_p=TRIM_P, win=TRIM_WIN, codes=PRE_CODES):
    """The precharge code that the logic's scan (S_PCODE) takes for the counts ca (step
    down) and cb (step up): the first code whose residual q (ca + cb - 2 win) + 2 sc
    (p - trim_p) (cb - ca) is smallest in magnitude. A dC below KCNT_MIN fails (the
    logic's cal_err), as do counts that are not whole numbers."""
    for name, c in (("cA", ca), ("cB", cb)):
        if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or c < 0:
            raise spice.SimulationError(f"the precharge scan: {name} is {c!r}, not a count")
    dc = cb - ca
    if dc < KCNT_MIN:
        raise spice.SimulationError(f"the precharge scan: dC {dc} is below {KCNT_MIN} (the logic's cal_err)")
    best, best_err = 0, None
    for p in range(codes):
        err = abs(q * (ca + cb - 2 * win) + 2 * sc * (p - trim_p) * dc)
        if best_err is None or err < best_err:
            best, best_err = p, err
    return best


def wake_codes(folder, head, n, band, netlist, t_ren):
    """{band, gain, pre, ca, cb, dc, levels, v_lo, v_hi, f_lo, f_hi}: the codes that the
    logic's calibration takes on this ring (the module's docstring, step 1)."""
    levels, _, (up, down) = model_bench.stage_prechg(model_bench.Bench(netlist))
    v_lo, v_hi = levels[TRIM_P] - down, levels[TRIM_P] + up
    den_at = t_ren
    t_stop = den_at + (2 * n + 24) / (n * F_REF)
    runs = loop.run_copies(folder, head, "trim", [(v_lo, band), (v_hi, band)], n, t_stop, t_ren, den_at)
    f_lo, f_hi = (loop.steady_frequency(edges) for edges, _ in runs)
    ca, cb = trim_count(f_lo, n), trim_count(f_hi, n)
    dc = cb - ca
    pre = pcode(ca, cb)
    gain = make_trim_pkg.pick(dc, win=TRIM_WIN)
    print(f"wake: the trim's levels {v_lo:.5f} and {v_hi:.5f} V (code {TRIM_P}'s {levels[TRIM_P]:.5f} V less "
          f"{down * 1e3:.2f} mV, plus {up * 1e3:.2f} mV); the ring in band {band} there {f_lo / 1e9:.5f} and "
          f"{f_hi / 1e9:.5f} GHz; counts {ca} and {cb}, dC {dc}: gain code {gain}, precharge code {pre} "
          f"({levels[pre]:.5f} V)", flush=True)
    return {"band": band, "gain": gain, "pre": pre, "ca": ca, "cb": cb, "dc": dc, "levels": levels,
            "v_lo": v_lo, "v_hi": v_hi, "f_lo": f_lo, "f_hi": f_hi}


def wake_cycles(environ=os.environ):
    """The run's count: WAKE_CYCLES, or a whole number of its own (SPAN + 2 to 1000) in
    $ECLAP_WAKE_CYCLES; anything else there fails."""
    text = environ.get(CYCLES_VARIABLE)
    if text is None or text.strip() == "":
        return WAKE_CYCLES
    try:
        count = int(text)
    except ValueError:
        raise spice.SimulationError(f"${CYCLES_VARIABLE} is {text!r}, not a count of reference cycles") from None
    if not SPAN + 2 <= count <= 1000:
        raise spice.SimulationError(f"${CYCLES_VARIABLE} is {count}: the run takes {SPAN + 2} to 1000 cycles")
    return count


def lock_point(netlist, code, n, v0, band):
    """(timing, lock offset (s, the ring minus refd), G_t (A/s)): the module's docstring, step 2."""
    bench = model_bench.Bench(netlist)
    timing = model_bench.stage_timing(bench)
    ring = model_bench.loop_ring(bench, band, v0, n, prefix="loop_ring")
    names = ["settle", "zero", "plus", "minus"]
    offsets = [0.0, 0.0, model_bench.GT_OFFSET, -model_bench.GT_OFFSET]
    chain, _, _ = model_bench.stage_ring_chain(bench, timing, ring, code, offsets, names, v0, "loop_chain")
    for name in names[1:]:
        if not chain[name]["captured"]:
            raise spice.SimulationError(f"the main path did not capture the ring edge at "
                                        f"{chain[name]['dt'] * 1e12:+.1f} ps")
    pairs = {("chain", name): (chain[name]["vp"], chain[name]["vn"]) for name in names[1:]}
    charges = model_bench.stage_pump(bench, pairs, timing, icp_level=v0)
    dts = [chain[name]["dt"] for name in names[1:]]
    qs = [charges[("chain", name)] for name in names[1:]]
    slope, _ = mm.line_fit(dts, qs)
    if not slope > 0:
        raise spice.SimulationError(f"the main path's charge does not rise with the ring's lag ({slope} C/s)")
    lock = mm.zero_crossing(dts, qs)
    print(f"wake: the main path's settled charge a cycle at gain code {code}: "
          + ", ".join(f"{d * 1e12:+.1f} ps {q * 1e15:+.2f} fC" for d, q in sorted(zip(dts, qs)))
          + f"; G_t {slope / T_REF * 1e-3:.3f} nA/ps, lock point {lock * 1e12:+.2f} ps from refd", flush=True)
    return timing, lock, slope / T_REF


def judge_wake(transistors_locked, logic_locked_end, cal_err):
    """locked: 1 only if the transistors held lock over the judged span and the logic
    holds lock at the end with no cal_err; anything else, or a value that is not 0 or 1, fails."""
    values = (transistors_locked, logic_locked_end, cal_err)
    if any(isinstance(v, bool) or v not in (0, 1) for v in values):
        raise spice.SimulationError(f"the wake's judge: {values} are not each 0 or 1")
    return int(transistors_locked == 1 and logic_locked_end == 1 and cal_err == 0)


def running_slips(slip, edges, time_, ren, vdd):
    """(slips, their signed sum) over the pairs of consecutive reference edges between
    which ren stayed high: slip[k] is the pair (edges[k], edges[k + 1]) (loop_measure.slips)."""
    slip, edges = np.asarray(slip), np.asarray(edges, float)
    if slip.size != edges.size - 1:
        raise spice.SimulationError(f"slips: {slip.size} pairs for {edges.size} reference edges")
    low = np.asarray(time_)[np.asarray(ren) < vdd / 2]
    keep = np.array([not np.any((low >= a) & (low <= b)) for a, b in zip(edges[:-1], edges[1:])], bool)
    return int(np.count_nonzero(slip[keep])), int(slip[keep].sum())


def analyse(folder, data, n, t_refd1, bias, lock_offset, start, logic, cycles=None):
    """The wake's figures from the run's waveforms (the module's docstring, step 4)."""
    time_ = data["time"]
    vdd = loop.VDD
    ref_buf = loop_measure.rising_edges(time_, data["v(ref_buf)"], vdd)
    ref_buf = ref_buf[ref_buf > t_refd1 - 0.5 * T_REF]
    refd_at = loop_measure.rising_edges(time_, data["v(xdut.refd)"], vdd)
    refd_at = refd_at[refd_at > t_refd1 - 0.5 * T_REF]
    if ref_buf.size < 2 or refd_at.size < 2:
        raise spice.SimulationError("ref_buf or refd has fewer than two rising edges")
    vbn = float(np.interp(t_refd1, time_, loop_measure._finite("vbn", data["v(xdut.vbn)"])))
    if abs(vbn - bias["vbn"]) > loop.BIAS_TOL:
        raise spice.SimulationError(f"vbn is {vbn:.5f} V at the first reference edge, not the operating "
                                    f"point's {bias['vbn']:.5f} V: the bias reference had not settled")
    centre = loop_measure.refd_centre(ref_buf, refd_at)
    lock_point = centre + lock_offset
    figures = loop_measure.measure(data, "v(xdut.ring)", "v(ref_buf)", "i(vdd)", vdd, n, SPAN, lock_point,
                                   centre, start=t_refd1 - 0.5 * T_REF)
    ring = loop_measure.rising_edges(time_, data["v(xdut.ring)"], vdd)
    used, off = loop_measure.offsets(ring, refd_at)
    if used.size == 0 or abs(used[0] - t_refd1) > 0.5 * T_REF:
        raise spice.SimulationError("the first refd edge is not where the bench placed it")
    figures["start_got_ps"] = off[0] * 1e12
    figures["start_got_frac"] = off[0] * n * F_REF
    edges, offsets = figures["edges"], figures["offsets"]
    cycles = WAKE_CYCLES if cycles is None else cycles
    if edges.size < cycles + 1:
        raise spice.SimulationError(f"the run holds {edges.size} reference cycles, not {cycles + 1}")
    # slips between consecutive cycles with the ring running through both (ren high at
    # both edges and no fall between): a restart's stop is no slip
    slip = loop_measure.slips(ring, edges, offsets, n)
    figures["slips"], figures["slips_net"] = running_slips(slip, edges, time_, data["v(ren)"], vdd)
    pulses = np.concatenate([loop_measure.pulse_cycles(time_, data[name], vdd, edges + centre)
                             for name in loop.AID_NODES])
    figures["aid_pulses"] = int(pulses.size)
    if pulses.size:
        figures["aid_last_cycle"] = int(pulses.max())
    first = edges[0]
    lock_ns = (loop_measure.lock_time(edges, offsets, lock_point, first, edges.size)
               if figures["locked"] else None)
    figures["lock_ns"] = lock_ns
    if lock_ns is not None:
        figures["lock_cycle"] = int(round(lock_ns * 1e-9 / T_REF))
    figures["lock_point_ps"] = lock_offset * 1e12
    figures["refd_offset_ps"] = figures["centre_offset_ps"]
    figures["transistors_locked"] = int(figures["locked"])
    figures["locked"] = judge_wake(int(figures["locked"]), logic["logic_locked_end"], logic["cal_err"])
    if "logic_lock_cycle" in logic:
        figures["logic_relock_ns"] = (t_refd1 + logic["logic_lock_cycle"] * T_REF - start["t_ren"]) * 1e9
    loop_measure.write_lock_csv(folder / "lock_vctl.csv", edges, offsets, time_, data["v(xdut.vctl)"], lock_point)
    return figures


FIGURES = ("locked", "transistors_locked", "logic_locked_end", "lock_ns", "lock_cycle", "logic_lock_cycle",
           "logic_relock_ns", "aen_on_cycle", "aen_off_cycle", "aen_rises", "aen_falls", "realigns",
           "realign_states", "lol", "cal_err", "slips", "slips_net", "aid_pulses", "aid_last_cycle",
           "lock_offset_ps", "lock_worst_ps", "freq_err_ppm", "refd_offset_ps", "lock_point_ps", "fout_ghz",
           "start_got_ps", "start_got_frac", "natural_start_ps", "natural_start_frac", "ren_edge",
           "vctl_drift_ren_mv", "band", "gain_code", "pre_code", "trim_count_lo", "trim_count_hi", "trim_dc",
           "wake_level_v", "lock_vctl_v", "wake_vctl_err_mv", "wake_freq_err_ppm", "kvco_ghz_v",
           "gt_na_ps")


def report(figures):
    for name in FIGURES:
        value = figures.get(name)
        if value is None:
            print(f"{name}: not measured", flush=True)
        else:
            spice.print_figure(name, value)


def run_wake(head, folder, n, netlist, corner):
    """The whole bench (the module's docstring); returns the figures."""
    cycles = wake_cycles()
    loop.CYCLES = cycles
    loop.STEP_CYCLE = cycles + 3             # past the run's reference edges: no reference step
    print(f"wake: corner {corner}, N = {n}: a wake from standby with the calibration's kept codes, "
          f"{cycles} reference cycles from the first paired refd edge", flush=True)
    library = loop_logic.build(folder)
    print(f"logic: built {library} from rtl/ (ngspice vlnggen, Verilator)", flush=True)
    t_ren = loop.T_SETTLE
    bias = loop.bias_point(folder, head)
    record = {}
    band, v0, edges, trigger, _, kvco = loop.preset(folder, head, n, t_ren, record)
    codes = wake_codes(folder, head, n, band, netlist, t_ren)
    code, pre = codes["gain"], codes["pre"]
    level = codes["levels"][pre]
    began = time.time()
    timing, lock_offset, gt = lock_point(netlist, code, n, v0, band)
    print(f"wake: the lock point took {time.time() - began:.0f} s of ngspice and Python", flush=True)
    writes = loop_logic.bus_program(n, band, code, pre, WAKE_LOCK_WIN, WAKE_PRE_ACQ, hold=False)
    deck, t_stop, t_refd1, probes, start = loop.loop_deck(folder, head, n, band, v0, edges, trigger, timing, code,
                                                          pre, bias, None, library, writes=writes, filter_v=level)
    print(f"wake: the filter starts at precharge code {pre}'s level {level:.5f} V, "
          f"{(level - v0) * 1e3:+.2f} mV from the preset's lock voltage {v0:.5f} V "
          f"({(level - v0) * kvco / (n * F_REF) * 1e6:+.0f} ppm of the channel at K_VCO "
          f"{kvco / 1e9:.3f} GHz/V)", flush=True)
    began = time.time()
    spice.run(deck, folder / "loop.log")
    seconds = time.time() - began
    print(f"wake: the closed-loop run took {seconds:.0f} s for {t_stop * 1e9:.0f} ns, "
          f"{seconds / (t_stop * 1e9):.2f} s a ns", flush=True)
    data = spice.read_wrdata(folder / "loop.txt", probes, t_end=t_stop)
    logic, _ = loop.logic_figures(data, t_refd1, start)
    figures = analyse(folder, data, n, t_refd1, bias, lock_offset, start, logic, cycles)
    figures.update(logic)
    figures.update({"band": band, "gain_code": code, "pre_code": pre, "trim_count_lo": codes["ca"],
                    "trim_count_hi": codes["cb"], "trim_dc": codes["dc"], "wake_level_v": level, "lock_vctl_v": v0,
                    "wake_vctl_err_mv": (level - v0) * 1e3,
                    "wake_freq_err_ppm": (level - v0) * kvco / (n * F_REF) * 1e6,
                    "natural_start_ps": start["natural_ps"], "natural_start_frac": start["natural_frac"],
                    "ren_edge": start["ren_edge"]})
    figures.update({"kvco_ghz_v": kvco / 1e9, "gt_na_ps": gt * 1e-3})
    return figures


def main():
    try:
        header, netlist, folder = spice.sign_off_inputs()
        loop.VDD = loop.environment_number("SIGNOFF_VDD")
        loop.TEMP = loop.environment_number("SIGNOFF_TEMP")
        n = loop.channel()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not loop.TOP.is_file():
            raise spice.SimulationError(f"{loop.TOP} is missing; the bench starts in the project's root")
        netlist = loop.merged_cells(netlist, folder)
        head = spice.deck_head("Eclap closed loop from a wake", header, netlist)
        report(run_wake(head, folder, n, netlist, corner))
    except spice.SimulationError as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
