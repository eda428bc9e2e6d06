"""Bench loop: Eclap's closed loop on transistors at one corner and one channel.

Run by signoff (bench `loop`, every leaf block in `cell`); it starts in the
project's root, with $SIGNOFF_HEADER (models, corner, rscale, cscale),
$SIGNOFF_NETLIST (the cells), $SIGNOFF_DIR (the run folder), $SIGNOFF_VDD, $SIGNOFF_TEMP and
$SIGNOFF_CHAN (N, the channel: 5.0 GHz at 20 to 7.0 GHz at 28).

1. Preset, measured here at this corner (benches share no results), by short
   runs of the ring with its real loads (outbuf into the digitizer's 20 fF, the
   APD's ring input, the divider with the aid PFD and 5 fF on div), its control
   voltage from a DC source:
   a. every band at two control voltages, the ring and its output buffer alone
      (the whole set of loads on 32 rings would take many minutes); then the two
      bands whose interpolated control voltage for N x 250 MHz lies nearest the
      middle of the control window again with every real load: of those, the one
      nearest the middle;
   b. that band's ring alone with every real load, at the control voltage
      interpolated from the loaded pair, then by secant steps until the ring runs
      within PRESET_TOL (0.02 %) of N x 250 MHz (at most PRESET_STEPS more runs; the
      preset fails beyond 0.5 %). In these runs ren rises at T_SETTLE and den
      between the ring's edges 8 and 9 after it, the moments of the loop run: the
      divider's first count after den depends on the state in which the power-up
      from zero left its dynamic nodes, so the checks give it the loop's history
      (docs/failures/loop-divider-first-count.md). The last run gives the ring's
      edges after ren and the divider's trigger edge (the ring edge whose count
      makes div rise first), which the loop run uses.
   Every ring copy has its own sources: copies that shared a code or enable line
   pulled one another's frequency.
   The same stage measures the delay from ref_in to refd (the window's centre)
   through refbuf and wingen with the APD and aid PFD on refd.
2. The loop: xdut of eclap from analog/eclap.sp; ref_in a 250 MHz 0-to-vdd square
   with 50 ps edges through 200 ohm and a 10 fF pad; clk_out into 20 fF; ref_buf,
   div, upd, dnd into 5 fF each (the logic's inputs; the logic does not act in this run);
   codes from DC sources through 1 kohm: b the band from 1a, g the trim law's code
   for the preset's K_VCO (gain_code, printed as gain_code), p = 0 and pen = 0 (the
   precharge off), m = N; aen rises 1 ns after the
   first refd edge and falls 1 ns after refd edge AID_OFF_CYCLE (12), before the
   span over which lock, power and spur are judged, so that they are taken with
   the aid pump powered down, as in lock (the bench stands in for the logic's
   start-up sequence and its lock detection; the divider, the aid PFD and the
   dead-zone creator keep running, as the logic's watch for loss of lock needs). Every
   node starts from zero (uic) but the filter's; no reference edge comes before
   T_SETTLE, when the bias reference has started. The filter's nodes (icp,
   the C1 node, vctl) are preset by .ic to the voltage of 1b. The bench stands
   in for the logic's start-up: ren and den rise (20 ps edges through 1 kohm) at
   the moments of the preset's last check, and the reference is placed so that the
   first refd edge comes PHASE_ERR0 (30 ps) before the divider's trigger edge: the
   ring is 30 ps late there. The aid PFD compares div with a replica-delayed refd,
   so div itself rises the divider's delay later and the aid path sees an error of
   30 ps, well inside its dead zone.
3. CYCLES reference cycles with .options method=trap, klu and abstol=1e-10 (as
   the window and APD benches, for -40 C), a maximum step of one 50.37th of the
   7.0 GHz ring period at every channel (2.836 ps), and 1/sqrt(2) of that (2.005 ps)
   below 0 C, where larger steps let ngspice's step collapse
   (docs/failures/loop-cold-timestep.md; the preset
   runs use the same step, since the step's own period error, a fraction of a ps a
   cycle, would otherwise offset the preset), one ngspice process, only the probes
   saved. Figures (benches/
   loop_measure.py): locked, lock_ns (from the first reference edge),
   phase_offset_ps (ring minus ref_buf, mean over the last SPAN cycles, the nearest
   ring edge taken to ref_buf plus the refd delay of this run, the lock point, so
   that it does not wrap near half a ring period), refd_offset_ps (the same mean
   less the refd delay of this run, refd_delay_ps: the settled offset from the lock
   point, signed, positive when the ring is late), fout_ghz,
   power_mw (from the supply source vdd alone, the whole IP, aid pump off),
   spur_dbc (the reference spur of the ring's edge times over the span's whole
   reference periods, loop_measure.spur), and phase_err0_ps (ring minus refd
   at the first reference edge, for information). lock_vctl.csv in $SIGNOFF_DIR
   holds the offset and vctl of every reference cycle for the plot.
Any ngspice error, an aborted run, or missing or garbled data fails the bench.
"""

import os
import sys
import time
from pathlib import Path

import numpy as np

import spice
import loop_measure

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_gain  # noqa: E402  (the trim law, in model/)

T_REF = 4e-9
F_REF = 250e6
PHASE_ERR0 = 30e-12        # s, ring late at the first reference edge
# The run's length. In 45-cycle runs from this start (tt and ss, N = 28, schematic),
# the offset was within 10 ps of its end value from cycle 7 (tt) and 9 (ss) on, and
# within 1 ps from cycle 24 and 27; in the CI run of commit 86db811 (36 cycles, every
# corner, N = 20 and 28) lock_ns was 32 to 48 ns, cycles 8 to 12. 26 cycles judged
# over the last 12 keep the settled part in the span, the last few ps of the slow
# tail included, at the cost that the CI budget allows (about 200 core-minutes).
CYCLES = 26                # reference cycles of the loop run after the first edge
SPAN = 12                  # the last cycles over which lock is judged
# aen falls 1 ns after this refd edge (counted from the first, 0): in the CI run of
# commit 001d9b9 every run was locked by 48 ns (cycle 12), and the span (cycles
# CYCLES - SPAN to CYCLES) starts two cycles after it.
AID_OFF_CYCLE = 12
# The maximum time step: this share of the channel's ring period, a little over 50
# (at least 50 steps a cycle for frequency and timing runs) so that no whole count of
# steps fills a reference period (N x 50.37 is never a whole number for N = 20 to 28):
# at exactly 4 ps (N = 20, 1000 steps a reference period) the steps met the reference
# source's breakpoints within rounding and ngspice stopped, "timestep too small", on
# the fifth reference edge at every corner (docs/failures/loop-step-breakpoint.md).
STEPS_A_CYCLE = 50.37
TOP_CHANNEL = 28           # the step is that of the top channel's ring period at every channel
COLD_STEP_DIVIDER = 2 ** 0.5   # below 0 C (a reference period is then 1994.6 steps, not a whole count)
VCTL_LO, VCTL_HI = 0.25, 0.45   # the control window that the preset keeps to (V)
BANDS = 16
PRESET_TOL = 2e-4          # the preset ring's frequency error aimed at
PRESET_STEPS = 4           # secant runs allowed to reach it
TOP = Path("analog/eclap.sp")
PORTS = ("ref_in clk_out ref_buf div upd dnd b0 b1 b2 b3 g0 g1 g2 g3 g4 p0 p1 p2 p3 pen "
         "m0 m1 m2 m3 m4 ren den aen vdd vss")
# The gain code: the one that the logic's trim law picks (model/loop_gain.py,
# trim_code: the code that holds beta x K_VCO x R1 at its target) for this channel and
# the K_VCO that the preset measured in the chosen band (its last secant slope, or the
# loaded pair's chord), as the logic would load it through its register block; the
# bench stands in for the logic's own trim, which counts the divider instead.
# Every run starts from zero on every node (uic): the bias reference needs about
# 5.5 ns to start (bench bias), so no reference edge comes before T_SETTLE.
T_SETTLE = 12e-9


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def ring_copy(k, vctl, band, n, t_ren, t_den=None, light=False):
    """One ring with its loop loads, its control from a DC source (deck lines).

    Every copy has sources of its own (control voltage, band, ren, den, channel code,
    the idle inputs): copies that shared a code or enable line through its 1 kohm
    source resistance pulled one another's frequency (docs/failures/
    loop-preset-copies-coupled.md).
    t_ren, t_den: the moments ren and den rise (s); t_den None holds the divider
    stopped.
    light: the ring and its output buffer alone, for the coarse choice of band; its
    frequency then differs from the loaded ring's by a few per cent, which the
    loaded runs that follow measure.
    """
    b = " ".join(f"k{k}b{i}" for i in range(4))
    lines = [f"Vctl{k} vc{k} 0 {vctl:.6f}",
             *edge_source(f"ren{k}", f"ren{k}", t_ren),
             f"xr{k} vc{k} {b} ren{k} ring{k} vdd vss ring",
             f"xo{k} ring{k} clk{k} vdd vss outbuf",
             f"Cclk{k} clk{k} 0 20f"]
    lines += code_sources(f"k{k}b", bits(band, 4))
    if light:
        return lines
    m = " ".join(f"k{k}m{i}" for i in range(5))
    lines += code_sources(f"k{k}m", bits(n, 5))
    lines += code_sources(f"k{k}idle", [0])
    lines += edge_source(f"den{k}", f"den{k}", t_den) if t_den else [f"Vden{k} den{k} 0 0"]
    lines += [f"xa{k} k{k}idle0 ring{k} k{k}idle0 up{k} dn{k} vdd vss apd",
              f"Cup{k} up{k} 0 1f",
              f"Cdn{k} dn{k} 0 1f",
              f"xd{k} ring{k} den{k} {m} div{k} vdd vss div",
              f"Cdv{k} div{k} 0 5f",
              f"xp{k} k{k}idle0 div{k} den{k} u2{k} d2{k} vdd vss pfd",
              f"Cu2{k} u2{k} 0 1f",
              f"Cd2{k} d2{k} 0 1f"]
    return lines


def code_sources(prefix, values):
    """Nodes prefix0, prefix1, ... held at vdd (1) or 0 by DC sources through 1 kohm."""
    lines = []
    for i, bit in enumerate(values):
        lines += [f"V{prefix}{i} {prefix}{i}s 0 {'{vdd}' if bit else '0'}", f"R{prefix}{i} {prefix}{i}s {prefix}{i} 1k"]
    return lines


def edge_source(name, node, t_edge):
    """A low-to-high step at t_edge (50 % point), 20 ps edge, through 1 kohm."""
    return [f"V{name} {node}_s 0 PWL(0 0 {t_edge - 10e-12:.6e} 0 {t_edge + 10e-12:.6e} {{vdd}})",
            f"R{name} {node}_s {node} 1k"]


def ref_source():
    """ref_in: 0 to vdd square, 250 MHz, 50 ps edges, through 200 ohm and a 10 fF pad.

    The first rising edge starts at T_REF_IN0 (its 50 % point 25 ps later).
    """
    return [f"Vref ref_s 0 PULSE(0 {{vdd}} {T_REF_IN0:.6e} 50p 50p 1.95n 4n)",
            "Rref ref_s ref_in 200", "Cpad ref_in 0 10f"]


T_REF_IN0 = T_SETTLE       # start of the first rising edge of ref_in in the preset runs
T_REN = 0.2e-9             # ren's rising edge in the preset's band runs (no divider)
DEN_AFTER = 9              # den rises between ring edges 8 and 9 after ren
DEN_MARGIN = 0.2           # den at least this share of a ring period from a ring edge


def max_step(n):
    """The maximum time step (s): one STEPS_A_CYCLE-th of the ring period at 7.0 GHz
    (2.836 ps), below 0 C that divided by COLD_STEP_DIVIDER (2.005 ps).

    The same at every channel, n included only to say so. At -40 C, steps of 3.97 ps
    and 2.836 ps let ngspice's step collapse after a reference edge in three runs of
    five; the earlier runs at 2 ps went through (docs/failures/loop-cold-timestep.md).
    """
    step = 1 / (STEPS_A_CYCLE * max(n, TOP_CHANNEL) * F_REF)
    return step / COLD_STEP_DIVIDER if TEMP < 0 else step


def write_deck(path, head, body, t_stop, probes, data_name, n):
    step = max_step(n)
    text = head + "\n".join(body) + f"""
.options method=trap klu abstol=1e-10
.save {' '.join(probes)}
.tran {step:.6e} {t_stop:.6e} 0 {step:.6e} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {data_name} {' '.join(probes)}
quit
.endc
.end
"""
    Path(path).write_text(text)


def run_copies(folder, head, stage, copies, n, t_stop, t_ren=None, den_time=None, light=False):
    """Run ring copies [(vctl, band)]; per copy its ring edges and div's edges, both in s after ren.

    t_ren: ren's rising edge (default T_REN).
    """
    t_ren = T_REN if t_ren is None else t_ren
    body = ["Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for k, (vctl, band) in enumerate(copies):
        body += ring_copy(k, vctl, band, n, t_ren, den_time, light)
    probes = [f"v(ring{k})" for k in range(len(copies))] + [f"v(div{k})" for k in range(len(copies)) if not light]
    deck = folder / f"preset_{stage}.sp"
    write_deck(deck, head, body, t_stop, probes, f"preset_{stage}.txt", n)
    spice.run(deck, folder / f"preset_{stage}.log")
    data = spice.read_wrdata(folder / f"preset_{stage}.txt", probes, t_end=t_stop)
    out = []
    for k in range(len(copies)):
        edges = loop_measure.rising_edges(data["time"], data[f"v(ring{k})"], VDD) - t_ren
        divs = np.array([]) if light else loop_measure.rising_edges(data["time"], data[f"v(div{k})"], VDD) - t_ren
        out.append((edges, divs))
    return out


def steady_frequency(edges, skip=4):
    if edges.size < skip + 3:
        raise spice.SimulationError(f"the ring gave {edges.size} edges in the preset run: it does not run")
    e = edges[skip:]
    return (e.size - 1) / (e[-1] - e[0])


def refd_delay(folder, head, n):
    """Delay from the 50 % point of the ref_in source's first rising edge to refd's, through refbuf and wingen."""
    body = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", *ref_source(),
            "xrb ref_in ref_buf vdd vss refbuf", "Cref ref_buf 0 5f",
            "xib vdd vbn vbp vdd vss ibias",
            "xwg ref_buf vbn win refd pul pulb rst_pac vdd vss wingen",
            "xa refd ringi win up dn vdd vss apd", "Vri ringi 0 0",
            "Cup up 0 1f", "Cdn dn 0 1f", "Cpul pul 0 2f", "Cpulb pulb 0 2f", "Crst rst_pac 0 2f",
            "xp refd divi vdd up2 dn2 vdd vss pfd", "Vdi divi 0 0", "Cu2 up2 0 1f", "Cd2 dn2 0 1f"]
    deck = folder / "preset_refd.sp"
    t_stop = T_REF_IN0 + 2 * T_REF
    write_deck(deck, head, body, t_stop, ["v(ref_s)", "v(refd)"], "preset_refd.txt", n)
    spice.run(deck, folder / "preset_refd.log")
    data = spice.read_wrdata(folder / "preset_refd.txt", ["v(ref_s)", "v(refd)"], t_end=t_stop)
    ref = loop_measure.rising_edges(data["time"], data["v(ref_s)"], VDD)
    refd = loop_measure.rising_edges(data["time"], data["v(refd)"], VDD)
    # The run starts from zero on every node (uic): refd may rise once as the
    # window generator powers up, before any reference edge; that edge is not one.
    refd = refd[refd > ref[0]] if ref.size else refd
    if ref.size < 1 or refd.size < 1 or refd[0] - ref[0] > 0.5 * T_REF:
        raise spice.SimulationError("refd does not follow ref_in in the preset run")
    return refd[0] - ref[0]


def preset(folder, head, n, t_ren):
    """(band, vctl, ring edges after ren, index of the divider's trigger edge, den after ren) for N x 250 MHz.

    t_ren: the moment ren rises in the checks of stage b, the loop run's own (s from
    the start of a run from zero): the divider's first count after den depends on
    the state in which the power-up left its dynamic nodes, so the checks give it
    the loop's history, and den rises after ren as it will in the loop.
    """
    target = n * F_REF
    # a: every band, the ring and its output buffer alone, at two control voltages
    copies = [(v, b) for b in range(BANDS) for v in (VCTL_LO, VCTL_HI)]
    result = run_copies(folder, head, "bands", copies, n, T_REN + 2.5e-9, light=True)
    ranked = []
    for b in range(BANDS):
        f_lo = steady_frequency(result[2 * b][0])
        f_hi = steady_frequency(result[2 * b + 1][0])
        print(f"preset: band {b} (ring and outbuf alone): {f_lo / 1e9:.4f} GHz at {VCTL_LO} V, "
              f"{f_hi / 1e9:.4f} GHz at {VCTL_HI} V")
        if f_hi > f_lo:
            v = VCTL_LO + (target - f_lo) * (VCTL_HI - VCTL_LO) / (f_hi - f_lo)
            ranked.append((abs(v - (VCTL_LO + VCTL_HI) / 2), b))
    # a2: the two bands nearest the middle of the window, with every real load
    best = None
    candidates = [b for _, b in sorted(ranked)[:2]]
    if candidates:
        copies = [(v, b) for b in candidates for v in (VCTL_LO, VCTL_HI)]
        loaded = run_copies(folder, head, "loaded", copies, n, T_REN + 2.5e-9)
        for index, b in enumerate(candidates):
            f_lo = steady_frequency(loaded[2 * index][0])
            f_hi = steady_frequency(loaded[2 * index + 1][0])
            print(f"preset: band {b} (loaded): {f_lo / 1e9:.4f} GHz at {VCTL_LO} V, {f_hi / 1e9:.4f} GHz at {VCTL_HI} V")
            if f_hi <= f_lo:
                continue
            v = VCTL_LO + (target - f_lo) * (VCTL_HI - VCTL_LO) / (f_hi - f_lo)
            if VCTL_LO - 0.05 <= v <= VCTL_HI + 0.05:
                score = abs(v - (VCTL_LO + VCTL_HI) / 2)
                if best is None or score < best[0]:
                    best = (score, b, v)
    if best is None:
        raise spice.SimulationError(f"no band reaches {target / 1e9:.3f} GHz inside the control window")
    _, band, v_est = best
    # b: the band's ring alone with every real load, started by ren and its divider
    # by den, at the estimate and then by secant steps (the first from the loaded
    # pair's slope) until it runs within PRESET_TOL of the channel, at most
    # PRESET_STEPS runs more: a preset error is a frequency step that the loop's
    # integrator must take up through the slow tail of R1-C1. The last run's edges
    # and divider start are what the loop uses.
    index = candidates.index(band)
    f_lo, f_hi = steady_frequency(loaded[2 * index][0]), steady_frequency(loaded[2 * index + 1][0])
    slope = (f_hi - f_lo) / (VCTL_HI - VCTL_LO)
    # den midway between ring edges DEN_AFTER - 1 and DEN_AFTER (counted from 0 after
    # ren), from the loaded pair's edges interpolated to the estimate
    w = (v_est - VCTL_LO) / (VCTL_HI - VCTL_LO)
    lo, hi = loaded[2 * index][0], loaded[2 * index + 1][0]
    if min(lo.size, hi.size) <= DEN_AFTER:
        raise spice.SimulationError("the loaded preset run holds too few ring edges")
    guess = (1 - w) * lo[:DEN_AFTER + 1] + w * hi[:DEN_AFTER + 1]
    den_rel = (guess[DEN_AFTER - 1] + guess[DEN_AFTER]) / 2
    den_at = t_ren + den_rel
    t_stop = den_at + (2 * n + 24) / target
    v0 = v_est
    (edges, divs), = run_copies(folder, head, "check", [(v0, band)], n, t_stop, t_ren, den_at)
    f0 = steady_frequency(edges)
    print(f"preset: band {band} at {v0:.5f} V: {f0 / 1e9:.5f} GHz", flush=True)
    for step in range(PRESET_STEPS):
        if abs(f0 / target - 1) <= PRESET_TOL:
            break
        v_prev, f_prev = v0, f0
        v0 = min(max(v0 - (f0 - target) / slope, VCTL_LO - 0.05), VCTL_HI + 0.05)
        (edges, divs), = run_copies(folder, head, f"check{step + 2}", [(v0, band)], n, t_stop, t_ren, den_at)
        f0 = steady_frequency(edges)
        print(f"preset: band {band} at {v0:.5f} V: {f0 / 1e9:.5f} GHz", flush=True)
        if (f0 - f_prev) * (v0 - v_prev) > 0:
            slope = (f0 - f_prev) / (v0 - v_prev)
    # The preset only has to start the loop near lock: the loop pulls in the rest.
    # 0.5 % at 7 GHz is about 7 mV of control voltage.
    if abs(f0 / target - 1) > 5e-3:
        raise spice.SimulationError(f"the preset ring runs at {f0 / 1e9:.4f} GHz, not {target / 1e9:.4f}")
    print(f"preset: the ring runs {(f0 / target - 1) * 100:+.3f} % off the channel at the preset", flush=True)
    after = np.nonzero(edges > den_rel)[0]
    div_first = divs[divs > den_rel]
    if after.size == 0 or div_first.size == 0:
        raise spice.SimulationError("the divider gave no rising edge after den in the preset run")
    gap = min(edges[after[0]] - den_rel, den_rel - edges[after[0] - 1]) if after[0] > 0 else 0.0
    if gap < DEN_MARGIN / target:
        raise spice.SimulationError(f"den rose {gap * 1e12:.1f} ps from a ring edge in the preset run: "
                                    "the divider's start is a race")
    trigger = np.nonzero(edges < div_first[0])[0][-1]  # the ring edge that makes div rise
    count = trigger - (after[0] - 1)                   # ring edges from den to it
    delay = div_first[0] - edges[trigger]
    print(f"preset: band {band}, vctl {v0:.5f} V, ring {f0 / 1e9:.5f} GHz; den {den_rel * 1e9:.4f} ns after ren; "
          f"divider rises {count} ring edges after den, {delay * 1e12:.1f} ps after the edge")
    return band, v0, edges, trigger, den_rel, slope


def gain_code(kvco, n):
    """The trim law's gain code for the preset's K_VCO (Hz/V) at channel n."""
    try:
        code, room = loop_gain.trim_code(kvco, n)
    except loop_gain.LoopModelError as error:
        raise spice.SimulationError(f"the gain trim has no code for K_VCO {kvco / 1e9:.3f} GHz/V: {error}") from None
    print(f"preset: K_VCO {kvco / 1e9:.3f} GHz/V in the chosen band, gain code {code} "
          f"({room:.1f} codes of room)", flush=True)
    return code


def loop_deck(folder, head, n, band, v0, edges, trigger, den_rel, t_ren, d_refd, code):
    """The closed-loop deck; returns (deck, t_stop, t of the first refd edge, probes).

    ren and den rise at the moments of the preset's last check (t_ren, and den_rel
    after it), so that the ring and the divider start as they did there; the
    reference is placed so that the first refd edge comes PHASE_ERR0 before the
    divider's trigger edge. That edge, not the one that lines div itself up with
    refd, is the one that the aid PFD pairs with refd, since it delays refd by a
    replica of the divider's delay.
    """
    if trigger >= edges.size:
        raise spice.SimulationError("the preset run holds too few ring edges")
    t_refd1 = t_ren + edges[trigger] - PHASE_ERR0
    t_ref1 = t_refd1 - d_refd
    if t_ref1 < T_SETTLE:
        raise spice.SimulationError("the first reference edge would come before the bias has started")
    t_den = t_ren + den_rel
    body = ["Vdd vdd 0 {vdd}", "Vss vss 0 0",
            f"Vref ref_s 0 PULSE(0 {{vdd}} {t_ref1 - 25e-12:.6e} 50p 50p 1.95n 4n)",
            "Rref ref_s ref_in 200", "Cpad ref_in 0 10f",
            f".include {(Path.cwd() / TOP).resolve()}",
            f"xdut {PORTS} eclap",
            "Cclk clk_out 0 20f", "Crb ref_buf 0 5f", "Cdiv div 0 5f", "Cupd upd 0 5f", "Cdnd dnd 0 5f"]
    codes = {f"b{i}": bit for i, bit in enumerate(bits(band, 4))}
    codes.update({f"g{i}": bit for i, bit in enumerate(bits(code, 5))})
    codes.update({f"p{i}": 0 for i in range(4)})
    codes.update({"pen": 0})
    codes.update({f"m{i}": bit for i, bit in enumerate(bits(n, 5))})
    for name, bit in codes.items():
        body += [f"Vc{name} {name}_s 0 {'{vdd}' if bit else '0'}", f"Rc{name} {name}_s {name} 1k"]
    body += edge_source("ren", "ren", t_ren) + edge_source("den", "den", t_den)
    # aen rises 1 ns after the first refd edge, once the aid PFD (released with the
    # divider by den, its en input) has paired that edge with the divider's first.
    t_aen_on, t_aen_off = t_refd1 + 1e-9, t_refd1 + AID_OFF_CYCLE * T_REF + 1e-9
    if CYCLES - SPAN <= AID_OFF_CYCLE:
        raise spice.SimulationError("the aid pump would still run in the span over which lock is judged")
    body += [f"Vaen aen_s 0 PWL(0 0 {t_aen_on - 10e-12:.6e} 0 {t_aen_on + 10e-12:.6e} {{vdd}} "
             f"{t_aen_off - 10e-12:.6e} {{vdd}} {t_aen_off + 10e-12:.6e} 0)", "Raen aen_s aen 1k"]
    body.append(f".ic v(xdut.icp)={v0:.6f} v(xdut.vctl)={v0:.6f} v(xdut.xlpf.n1)={v0:.6f}")
    t_stop = t_refd1 + CYCLES * T_REF + 0.5e-9
    probes = ["v(xdut.ring)", "v(ref_buf)", "v(xdut.refd)", "v(xdut.vctl)", "i(vdd)"]
    deck = folder / "loop.sp"
    write_deck(deck, head, body, t_stop, probes, "loop.txt", n)
    print(f"loop: ref_in first edge {t_ref1 * 1e9:.4f} ns, refd {d_refd * 1e12:.1f} ps later; ren at "
          f"{t_ren * 1e9:.4f} ns, den at {t_den * 1e9:.4f} ns; {CYCLES} reference cycles to {t_stop * 1e9:.1f} ns")
    return deck, t_stop, t_refd1, probes


def analyse(folder, data, n, t_refd1, d_refd, power=True):
    time = data["time"]
    # Edges before the first reference edge come from the power-up of a run that
    # starts from zero on every node (uic); they are not reference edges.
    ref_buf = loop_measure.rising_edges(time, data["v(ref_buf)"], VDD)
    ref_buf = ref_buf[ref_buf > t_refd1 - 0.5 * T_REF]
    refd_at = loop_measure.rising_edges(time, data["v(xdut.refd)"], VDD)
    refd_at = refd_at[refd_at > t_refd1 - 0.5 * T_REF]
    if ref_buf.size < 2 or refd_at.size < 2:
        raise spice.SimulationError("ref_buf or refd has fewer than two rising edges")
    # the lock point: refd, measured from ref_buf in this run
    centre = float(np.median(refd_at[:5] - ref_buf[np.searchsorted(ref_buf, refd_at[:5]) - 1]))
    figures = loop_measure.measure(data, "v(xdut.ring)", "v(ref_buf)", "i(vdd)" if power else None,
                                   VDD, n, SPAN, centre, start=t_refd1 - 0.5 * T_REF)
    ring = loop_measure.rising_edges(time, data["v(xdut.ring)"], VDD)
    used, off = loop_measure.offsets(ring, refd_at)
    if used.size == 0 or abs(used[0] - t_refd1) > 0.5 * T_REF:
        raise spice.SimulationError("the first refd edge is not where the bench placed it")
    figures["phase_err0_ps"] = off[0] * 1e12
    # the settled offset from the lock point, signed (positive: the ring is late on refd)
    figures["refd_offset_ps"] = figures["centre_offset_ps"]
    figures["refd_delay_ps"] = centre * 1e12
    loop_measure.write_lock_csv(folder / "lock_vctl.csv", figures["edges"], figures["offsets"],
                                time, data["v(xdut.vctl)"])
    return figures


def report(figures):
    spice.print_figure("locked", figures["locked"])
    if figures["lock_ns"] is not None:
        spice.print_figure("lock_ns", figures["lock_ns"])
    else:
        print("lock_ns: not locked by the end of the run", flush=True)
    for name in ("phase_offset_ps", "refd_offset_ps", "refd_delay_ps", "fout_ghz", "power_mw", "spur_dbc",
                 "phase_err0_ps", "band", "gain_code"):
        if name in figures:
            spice.print_figure(name, figures[name])
        else:
            print(f"{name}: not measured", flush=True)


def channel():
    text = os.environ.get("SIGNOFF_CHAN", "")
    try:
        n = int(float(text))
    except ValueError:
        raise spice.SimulationError(f"$SIGNOFF_CHAN is {text!r}, not a channel 20 to 28") from None
    if not 20 <= n <= 28:
        raise spice.SimulationError(f"channel {n} is outside 20 to 28")
    return n


def environment_number(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise spice.SimulationError(f"${name} is not set to a number") from None


VDD = 0.7
TEMP = 25.0


def run_loop(head, folder, n, power=True):
    """The whole bench from a deck head (corner and cells); returns the figures."""
    d_refd = refd_delay(folder, head, n)
    t_ren = T_SETTLE           # ren in the preset's checks and in the loop run
    band, v0, edges, trigger, den_rel, kvco = preset(folder, head, n, t_ren)
    code = gain_code(kvco, n)
    deck, t_stop, t_refd1, probes = loop_deck(folder, head, n, band, v0, edges, trigger, den_rel, t_ren, d_refd,
                                              code)
    began = time.time()
    spice.run(deck, folder / "loop.log")
    seconds = time.time() - began
    print(f"loop: the closed-loop run took {seconds:.0f} s for {t_stop * 1e9:.0f} ns, "
          f"{seconds / (t_stop * 1e9):.2f} s a ns", flush=True)
    data = spice.read_wrdata(folder / "loop.txt", probes, t_end=t_stop)
    figures = analyse(folder, data, n, t_refd1, d_refd, power)
    figures["gain_code"] = code
    figures["band"] = band
    return figures


def main():
    global VDD, TEMP
    try:
        header, netlist, folder = spice.sign_off_inputs()
        VDD = environment_number("SIGNOFF_VDD")
        TEMP = environment_number("SIGNOFF_TEMP")
        n = channel()
        if not TOP.is_file():
            raise spice.SimulationError(f"{TOP} is missing; the bench starts in the project's root")
        head = spice.deck_head("Eclap closed loop", header, netlist)
        report(run_loop(head, folder, n))
    except spice.SimulationError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
