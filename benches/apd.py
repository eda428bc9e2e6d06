"""Bench apd: the APD's up and dn against the offset of the loop's own ring from refd, over a whole ring period.

Run: `signoff sim signoff/eclap.toml apd --corner C --at chan=N -j 1` (N = 20 to 28;
28 when $SIGNOFF_CHAN is not set). signoff gives $SIGNOFF_HEADER (models, corner,
temperature, vdd, rscale, cscale), $SIGNOFF_NETLIST (the cells), $SIGNOFF_DIR (the run
folder) and $SIGNOFF_VDD. Benches share no results: the ring's band, its control
voltage and its period are found here by this bench's own runs, at this corner. Every
figure comes from the schematic (the kit's transistors with estimated wire loads,
{cwire} = 0.15 fF a local net). The decks read the cells with identical parallel
transistors merged (spice.merge_parallel: exact without mismatch, which this bench
draws none of).

What is simulated (deck apd_run.sp). The reference (a 0-to-vdd square with 50 ps
edges) through 200 ohm and a 10 fF pad into refbuf; ref_buf into wingen and a 28 fF
stand-in for the logic's clock tree; wingen's vc on vbn of the real bias reference
(cell ibias, 20 fF on each output for the other blocks' mirror gates), pg high; refd
carries 1 fF for the aid PFD, pul and pulb 4 fF each, rst_pac 3 fF. The APD under test
takes refd and win from wingen, as at the top; up and dn each drive the PAC's input
cells (two kit INVx2 in series, analog/pac.sp). Its ring input is the loop's ring cell
(analog/ring.sp) running free, with the vco bench's loads but the APD's (the output
buffer into the digitizer's 20 fF; a kit INVxp67 driving an INVx1 for the divider's
clock input): benches/loopring.py, which also says how the ring is started.

The ring at the loop's point (benches/loopring.py):
  1. bands (apd_bands.sp): the sixteen bands at vctl = 0.25 and 0.45 V, each ring with
     the vco bench's stand-in loads (benches/vco.py, ring_with_loads), max step 1.25
     ps (50 steps a cycle of the fastest ring the kit gives, 16 GHz; checked); the band
     by bench loop's rule (loopring.pick_band);
  2. settling (apd_settle.sp): that band's ring powered up from zero and run for 20 ns,
     its inner nodes at the end the start of every later deck (loopring.settle_deck);
  3. checks (apd_check*.sp): the ring with this bench's loads, the APD idle, from the
     settled state, by secant steps on vctl until it runs within 0.02 % of N x 250 MHz.
The ring's period in the measured deck (probe, apd_probe.sp): the whole deck with the
reference's first edge at T_FIRST; the ring's rising edges from PROBE_FROM to PROBE_TO
give its period T (least squares) and phase, and refd's delay from the reference
source. The ring's edges do not depend on the reference (the APD's input loads it
alike), so the measured run can place them.

The measured run (apd_run.sp). The reference's period is N x T - STEP_PS, so that refd
comes STEP_PS earlier against the ring at each reference cycle and the ring edge
nearest refd moves STEP_PS later: its first edge (cycle 0, not measured: it starts the
detector) at T_FIRST or later, placed so that cycle 1's ring edge lies STEP_PS beyond
-T/2 (the nearest edge then lies STEP_PS inside +T/2), then n = ceil((T + 2 STEP_PS) /
STEP_PS) + 1 measured cycles, which cover the ring period with a step to spare at each
end (placement). The run is bounded by that count of cycles: it stops RUN_TAIL after
the last refd edge. The points' offsets are measured, not assumed: apd_measure.check_grid
fails the bench if two neighbouring offsets (and the wrap) lie more than MAX_GAP_PS (2 ps)
apart. The ring's period still wanders by some thousandths of a picosecond over the run
(tt, N = 28: 142.856 ps over the first 30 ns, 142.844 ps by 300 ns), N times that a
cycle, so the steps run from about 1.3 to 1.95 ps and the sweep may fall a few ps short
of the circle. Fill runs (apd_fill*.sp, at most MAX_FILLS): for the widest arc left
wider than 2 ps, a short run of the same deck whose reference edges are placed one by
one on the sweep's own ring edges (fill_edges, reference_edges), its points FILL_STEP_PS
(1 ps) apart across the arc, then the next arc, until none is left; each fill run has
its cycle 0 and its count of cycles, as the sweep. The first form of this bench started the ring from its operating
point and its period crept by 0.4 ps over the run: the offsets moved 13 ps a cycle,
and the grid check failed it (tt, N = 28; run build/signoff/apd_new_tt28, working tree
after commit ea75d11).

The operating point (the logic unpowered: vdl at 0 V) may warn of a singular matrix on
its first Newton attempt; gmin or source stepping then completes, and those warnings
alone are accepted (model.check_stepping_log, as bench model does); any other sign of
failure fails the run. Transient: method=trap, KLU, abstol=1e-10 (at -40 C the kit's
models cannot meet the default current tolerance), and below 0 C rshunt=1e10 (OPTIONS_COLD,
as bench model's decks there); a maximum step of T_N /
STEPS_A_CYCLE (T_N the channel's nominal period; STEPS_A_CYCLE = 50.37, as bench loop,
a little over 50 so that no whole count of steps fills a reference period; below 0 C
the top channel's at every channel, 2.836 ps, since at -40 C larger steps let ngspice's
step collapse in bench loop (docs/failures/loop-cold-timestep.md); in a
scratch deck of one cycle at tt, a ring edge 10 ps late gave up - dn - dt of -3.05 ps
at a 1 ps step and -3.00 ps at 2.84 ps, and the early side's dn 71.99 and 72.22 ps);
only the vectors read are saved.

Figures (benches/apd_measure.py, which defines each): the points (`apd_point k dt up dn
fall`) and the points of wrong sign (`apd_wrong_sign: ...`) in the log; apd_period_ps,
max_gap_ps, t_rst_ps, lock_diff_ps, apd_gain, lin_err_ps, the capture's edges and
centre, the outputs outside it, wrong_sign_n, sign_turn_late_ps, sign_turn_early_ps
(with their brackets), decision_turn_ps, ring_duty; and for information the ring's
band (ring_band), control voltage (ring_vctl_v), frequency (ring_ghz, its error against
N x 250 MHz, ring_error_pct), the settling run's periods (settle_period_early_ps, _late_ps),
the reference period (ref_period_ns), the count of measured cycles (cycles) and the
runs' wall times (seconds_*).

Anything that voids a figure (an ngspice error or aborted run, missing or garbled
data, a ring that does not run, a band that can't reach the channel, a gap in the
offsets) fails the bench (exit 1) with the reason.
"""

import math
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
import vco  # noqa: E402
import loopring  # noqa: E402
import apd_measure as am  # noqa: E402
import model  # noqa: E402  (its check of a log whose operating point needed gmin or source stepping)

F_REF = loopring.F_REF
T_REF = 4e-9
STEP_PS = 1.8              # the ring edge's move against refd a reference cycle (ps)
STEPS_A_CYCLE = 50.37      # maximum time step: the channel's ring period over this
TOP_CHANNEL = 28           # below 0 C the step is that of the top channel at every channel
BAND_STEP = 1.25e-12       # the bands run's maximum step: 50 steps a cycle at 16 GHz
BAND_END = 2.2e-9          # the bands run's length; its frequencies over the last BAND_WINDOW
BAND_WINDOW = 1.2e-9
T_FIRST = 1.0e-9           # the probe's reference edge (50 % of the source's rise); cycle 0 of the run no earlier
PROBE_FROM, PROBE_TO = 1.0e-9, 4.5e-9   # the probe's span for the ring's period
PROBE_END = 4.6e-9
RUN_TAIL = 0.5e-9          # the run ends this long after its last refd edge
MAX_FILLS = 6              # fill runs allowed for the arcs that the sweep left too wide
# A fill run's points, placed on the sweep's own ring edges, landed 0.5 to 0.9 ps early
# (tt, N = 28: the APD's window moves the ring's phase a little at each reference edge,
# and the fill's edges come at other times than the sweep's): 1 ps apart they leave no
# gap of 2 ps.
FILL_STEP_PS = 1.0
REF_EDGE = 50e-12          # the reference source's rise and fall times
CELLS = ("ibias", "refbuf", "wingen", "apd", "ring", "outbuf")
RUN_COLUMNS = ["v(refd)", "v(ring)", "v(up)", "v(dn)"]
# Below 0 C: 10 Gohm from every node to ground (rshunt), as bench model's decks there: at
# ff, -40 C the check deck's operating point (the ring from its settled state, the APD
# unpowered) failed without it (gmin and source stepping) and completed with it. It draws
# at most 74 pA from a node.
OPTIONS_COLD = loopring.OPTIONS + " rshunt=1e10"


def channel():
    text = os.environ.get("SIGNOFF_CHAN", "")
    if not text:
        print("note: $SIGNOFF_CHAN is not set: chan = 28", flush=True)
        return 28
    try:
        n = int(float(text))
    except ValueError:
        raise spice.SimulationError(f"$SIGNOFF_CHAN is {text!r}, not a channel 20 to 28") from None
    if not 20 <= n <= 28:
        raise spice.SimulationError(f"channel {n} is outside 20 to 28")
    return n


class Bench:
    """The corner's inputs, the merged cells and the run folder."""

    def __init__(self):
        self.header, netlist, self.folder = spice.sign_off_inputs()
        self.vdd = model.environment_number("SIGNOFF_VDD")
        self.temp = model.environment_number("SIGNOFF_TEMP")
        self.options = OPTIONS_COLD if self.temp < 0 else loopring.OPTIONS
        self.n = channel()
        self.netlist = self.folder / "cells_merged.spice"
        counts = spice.write_merged_cells(netlist, self.netlist, "apd")
        merged = ", ".join(f"{cell} {b} -> {a}" for cell, (b, a) in counts.items() if a != b)
        print(f"cells: parallel duplicates merged ({merged or 'none'})", flush=True)
        text = self.netlist.read_text()
        self.cells = model.read_ports(text)
        missing = [c for c in CELLS if c not in self.cells]
        if missing:
            raise spice.SimulationError(f"the netlist has no cell {', '.join(missing)}")
        self.ring_nodes = loopring.inner_nodes(text, "ring")
        self.ring_ic = None
        self.step = 1 / (STEPS_A_CYCLE * (TOP_CHANNEL if self.temp < 0 else self.n) * F_REF)
        self.seconds = {}

    def head(self, title):
        return spice.deck_head(title, self.header, self.netlist)

    def x(self, name, cell, **nets):
        """'x<name> <nets in port order> <cell>'; a port not given, or a net for no port, is an error."""
        ports = self.cells[cell]
        missing = [p for p in ports if p not in nets]
        extra = [k for k in nets if k not in ports]
        if missing or extra:
            raise spice.SimulationError(f"cell {cell} has ports {ports}: the bench does not drive {missing} "
                                        f"and drives no port {extra}")
        return f"x{name} " + " ".join(nets[p] for p in ports) + f" {cell}"

    def run(self, name, text, columns, t_end):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        began = clock.time()
        spice.run(deck, self.folder / f"{name}.log", check=model.check_stepping_log)
        self.seconds[name] = clock.time() - began
        return spice.read_wrdata(self.folder / f"{name}.txt", columns, t_end=t_end)


# ---------------------------------------------------------------- the ring at the loop's point

def stage_bands(bench):
    """(band, vctl estimate, slope): bench loop's rule from the sixteen bands at the window's ends."""
    lo, hi = loopring.BAND_VCTL
    lines = vco.head(f"Eclap APD bench: every band at {lo} and {hi} V", bench.header, bench.netlist)
    copies = [(b, v) for b in range(vco.BANDS) for v in (lo, hi)]
    for k, (b, v) in enumerate(copies):
        lines.append(f"Vctl{k} vctl{k} 0 {v}")
        lines += vco.ring_with_loads(str(k), b, f"vctl{k}", real=False)
    cols = [f"v(ring{k})" for k in range(len(copies))]
    text = "\n".join(lines) + "\n" + loopring.tran(BAND_STEP, BAND_END, "apd_bands.txt", cols, uic=True,
                                                    options=bench.options)
    data = bench.run("apd_bands", text, cols, BAND_END)
    freqs = {}
    for k, (b, v) in enumerate(copies):
        edges = spice.crossings(data["time"], data[f"v(ring{k})"], bench.vdd / 2)
        edges = edges[edges > BAND_END - BAND_WINDOW]
        if edges.size < 3:
            # one or two rising edges in the window: a period of 0.4 ns or more, below 2.5 GHz,
            # no channel's band (the slowest bands at ss); none: the ring does not run
            if edges.size == 0:
                raise spice.SimulationError(f"band {b} at {v} V gave {edges.size} rising edges: it does not run")
            print(f"bands: band {b} at {v} V gave {edges.size} rising edges in {BAND_WINDOW * 1e9:.1f} ns: "
                  "below the channels, left out", flush=True)
            freqs[(b, v)] = 0.0
            continue
        f = (edges.size - 1) / (edges[-1] - edges[0])
        if 1 / (f * BAND_STEP) < 50:
            raise spice.SimulationError(f"band {b} at {v} V runs at {f / 1e9:.2f} GHz: fewer than 50 steps a cycle")
        freqs[(b, v)] = f
    for b in range(vco.BANDS):
        print(f"bands: band {b}: {freqs[(b, lo)] / 1e9:.4f} GHz at {lo} V, {freqs[(b, hi)] / 1e9:.4f} GHz at {hi} V",
              flush=True)
    return loopring.pick_band({b: freqs[(b, lo)] for b in range(vco.BANDS)},
                              {b: freqs[(b, hi)] for b in range(vco.BANDS)}, bench.n * F_REF)


def stage_settle(bench, band, vctl):
    text, cols = loopring.settle_deck(bench.head(f"Eclap APD bench: band {band} at {vctl:.5f} V from power-up"),
                                      bench.x, band, vctl, bench.ring_nodes, bench.step, "apd_settle.txt",
                                      bench.options)
    data = bench.run("apd_settle", text, cols, loopring.SETTLE_END)
    state, (early, late) = loopring.settled_state(data, bench.vdd, bench.ring_nodes)
    print(f"settle: band {band} at {vctl:.5f} V (stand-in loads): period {early * 1e12:.4f} ps at 2 to 5 ns, "
          f"{late * 1e12:.4f} ps in the last 3 ns before the stop", flush=True)
    return state, (early, late)


def preset(bench):
    """(band, vctl, f, settling periods): the loop's band, and the control voltage at which the ring
    with this bench's loads runs at N x 250 MHz from the settled state."""
    band, v, slope = stage_bands(bench)
    bench.ring_ic, periods = stage_settle(bench, band, v)
    count = {"k": 0}

    def measure(vctl):
        count["k"] += 1
        name = f"apd_check{count['k']}"
        text = loopring.check_deck(bench.head(f"Eclap APD bench: band {band} at {vctl:.5f} V, APD idle"), bench.x,
                                   band, vctl, bench.ring_ic, bench.step, f"{name}.txt", bench.options)
        f = loopring.check_frequency(bench.run(name, text, ["v(ring)"], loopring.CHECK_END), bench.vdd)
        print(f"preset: band {band} at {vctl:.5f} V (the bench's loads): {f / 1e9:.5f} GHz", flush=True)
        return f
    vctl, f = loopring.secant(measure, v, slope, bench.n * F_REF)
    return band, vctl, f, periods


# ---------------------------------------------------------------- the measured deck

def reference_source(t_first, period):
    """ref_in's source: rising 50 % points at t_first + k period."""
    high = period / 2 - REF_EDGE
    return (f"Vref refs 0 pulse(0 {{vdd}} {t_first - REF_EDGE / 2:.9e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
            f"{high:.9e} {period:.9e})")


def reference_edges(times):
    """ref_in's source with a rising 50 % point at each of `times` (s, rising), each pulse
    high for half a reference period, the edges REF_EDGE long, as reference_source's
    (loopring.reference_source)."""
    return loopring.reference_source(times, T_REF, REF_EDGE)


def run_deck(bench, band, vctl, t_first, period, t_end, data, title, reference=None):
    """The whole deck: bias, reference, refbuf, wingen, the APD on the free ring. The
    reference: a square of `period` from t_first, or the source line `reference`."""
    lines = [bench.head(title).rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Vdl vdl 0 pwl(0 0 100p {vdd})",
             bench.x("ib", "ibias", en="vdd", vbn="vbn", vbp="vbp", vdd="vdd", vss="0"),
             "Cbn vbn 0 20f", "Cbp vbp 0 20f",
             reference or reference_source(t_first, period), "Rref refs ref_in 200", "Cpad ref_in 0 10f",
             bench.x("rb", "refbuf", ref_in="ref_in", ref_buf="ref_buf", vdd="vdl", vss="0"), "Clog ref_buf 0 28f"]
    wg = {"ref_buf": "ref_buf", "vc": "vbn", "win": "win", "refd": "refd", "pul": "pul", "pulb": "pulb",
          "rst_pac": "rst_pac", "vdd": "vdl", "vss": "0"}
    if "pg" in bench.cells["wingen"]:
        wg["pg"] = "vdl"
    lines += [bench.x("wg", "wingen", **wg),
              "Cpfd refd 0 1f", "Cpul pul 0 4f", "Cpulb pulb 0 4f", "Crst rst_pac 0 3f"]
    lines += loopring.ring_lines(bench.x, band, vctl, bench.ring_ic)
    lines += [bench.x("apd", "apd", ref_buf="refd", ring="ring", win="win", up="up", dn="dn", vdd="vdl", vss="0"),
              *loopring.pac_inputs("vdl")]
    return "\n".join(lines) + "\n" + loopring.tran(bench.step, t_end, data, RUN_COLUMNS, options=bench.options)


def probe(bench, band, vctl):
    """(T, ring rising edges, ring falling edges, refd's delay after the reference source's 50 % point)."""
    data = bench.run("apd_probe", run_deck(bench, band, vctl, T_FIRST, T_REF, PROBE_END, "apd_probe.txt",
                                           "Eclap APD bench: the ring's period in the measured deck"),
                     RUN_COLUMNS, PROBE_END)
    half = bench.vdd / 2
    rises = spice.crossings(data["time"], data["v(ring)"], half)
    falls = spice.crossings(data["time"], data["v(ring)"], half, rising=False)
    use = rises[(rises >= PROBE_FROM) & (rises <= PROBE_TO)]
    period = loopring.period(use)
    refd = spice.crossings(data["time"], data["v(refd)"], half)
    refd = refd[(refd > T_FIRST) & (refd < T_FIRST + 0.5e-9)]
    if refd.size != 1:
        raise spice.SimulationError(f"the probe gave {refd.size} refd edges after the reference edge, not 1")
    span = (falls >= PROBE_FROM) & (falls <= PROBE_TO)
    return period, use, falls[span], float(refd[0]) - T_FIRST


def placement(n, period, rises, d_refd, first, step):
    """(t_first, reference period): cycle 1's ring edge `first` (s) from refd (its nearest edge
    then lies within half a period), then `step` later each cycle; cycle 0's reference edge,
    t_first, no earlier than T_FIRST. rises: the ring's rising edges in the probe (s)."""
    p_ref = n * period - step
    # refd of cycle 1 at r_j - first for a ring edge r_j = rises[0] + j T, with
    # cycle 0 (its reference edge t_first = refd_1 - p_ref - d_refd) no earlier than T_FIRST
    j = math.ceil((T_FIRST + p_ref + d_refd - rises[0] + first) / period)
    t_first = rises[0] + j * period - first - p_ref - d_refd
    return t_first, p_ref


def sweep_cycles(period, step):
    """Cycles of the sweep: from STEP_PS beyond -T/2 by `step` to `step` beyond +T/2."""
    return math.ceil((period + 2 * step) / step) + 1


def measured_run(bench, name, band, vctl, n, period, rises, d_refd, first, step, cycles, title, ring=None):
    """The points of one run: `cycles` measured reference cycles, cycle 1's ring edge `first`
    from refd and `step` later each cycle (s).

    ring None: a periodic reference placed on the probe's edges (placement), the sweep.
    ring, the rising edges of a run of the same deck (the sweep's): each reference edge
    placed on that run's own ring edge N edges after the last (fill_edges), for the short
    runs that fill what the sweep left.
    """
    if ring is None:
        t_first, p_ref = placement(n, period, rises, d_refd, first, step)
        reference, t_last = None, t_first + cycles * p_ref
    else:
        times = fill_edges(ring, n, d_refd, [first + k * step for k in range(cycles)])
        t_first, p_ref = times[0], n * period - step
        reference, t_last = reference_edges(times), times[-1]
    t_end = t_last + d_refd + RUN_TAIL
    print(f"{name}: reference period {p_ref * 1e9:.6f} ns ({n} ring periods less {step * 1e12:.3f} ps), first "
          f"edge {t_first * 1e9:.4f} ns, {cycles} measured cycles from {first * 1e12:+.2f} ps, to "
          f"{t_end * 1e9:.2f} ns, max step {bench.step * 1e12:.3f} ps", flush=True)
    data = bench.run(name, run_deck(bench, band, vctl, t_first, p_ref, t_end, f"{name}.txt", title, reference),
                     RUN_COLUMNS, t_end)
    # cycle 0's refd edge lies near t_first + d_refd; the measured ones from half a reference period after it
    pts = am.points(data["time"], data["v(refd)"], data["v(ring)"], data["v(up)"], data["v(dn)"], bench.vdd,
                    t_first + d_refd + T_REF / 2)
    if len(pts) != cycles:
        raise spice.SimulationError(f"{name} gave {len(pts)} measured cycles, not {cycles}")
    half = bench.vdd / 2
    rises_run = spice.crossings(data["time"], data["v(ring)"], half)
    falls_run = spice.crossings(data["time"], data["v(ring)"], half, rising=False)
    return pts, rises_run[rises_run > t_first], falls_run[falls_run > t_first], p_ref, rises_run


def fill_edges(ring, n, d_refd, offsets):
    """The reference source's rising 50 % points (s) for cycle 0 and one cycle at each offset:
    cycle k's refd at ring edge j_1 + n (k - 1) of `ring` (a run's rising edges from its start)
    less its offset, j_1 the first edge that leaves cycle 0, one reference period before
    cycle 1, no earlier than T_FIRST."""
    ring = np.asarray(ring, float)
    j = int(np.searchsorted(ring, T_FIRST + T_REF + d_refd + offsets[0]))
    last = j + n * (len(offsets) - 1)
    if last >= ring.size:
        raise spice.SimulationError("the sweep's ring edges do not reach the fill run's cycles")
    refd = [ring[j + n * k] - o for k, o in enumerate(offsets)]
    return [refd[0] - T_REF - d_refd] + [t - d_refd for t in refd]


def main():
    bench = Bench()
    n = bench.n
    band, vctl, f_check, settle = preset(bench)
    period, rises, falls, d_refd = probe(bench, band, vctl)
    print(f"probe: ring period {period * 1e12:.4f} ps ({1e-9 / period:.5f} GHz), duty "
          f"{am.duty(rises, falls):.4f}; refd {d_refd * 1e12:.1f} ps after the reference source", flush=True)
    step = STEP_PS * 1e-12
    cycles = sweep_cycles(period, step)
    pts, r_run, f_run, p_ref, r_sweep = measured_run(bench, "apd_run", band, vctl, n, period, rises, d_refd,
                                                     -period / 2 - step, step, cycles,
                                                     "Eclap APD bench: the ring edge stepped over its period about refd")
    t_run = loopring.period(r_run)
    duty_share = am.duty(r_run, f_run)
    # the ring's period wanders by some thousandths of a ps over the run, N times that a
    # cycle: an arc that the sweep left wider than MAX_GAP_PS is filled by a short run of
    # its own, points FILL_STEP_PS apart, the widest arc first, until none is left
    fills = 0
    while fills < MAX_FILLS:
        arcs = am.gaps(period * 1e12, [p[0] for p in pts])
        if not arcs:
            break
        a, b = arcs[0]
        k = math.ceil((b - a) / FILL_STEP_PS) - 1
        fill_step = (b - a) / (k + 1) * 1e-12
        fills += 1
        pts += measured_run(bench, f"apd_fill{fills}", band, vctl, n, period, rises, d_refd,
                            a * 1e-12 + fill_step, fill_step, k,
                            f"Eclap APD bench: the ring edge over {a:+.2f} to {b:+.2f} ps about refd", ring=r_sweep)[0]
    am.report(t_run * 1e12, pts, duty_share)
    spice.print_figure("ring_band", band)
    spice.print_figure("ring_vctl_v", vctl)
    spice.print_figure("ring_ghz", 1e-9 / t_run)
    spice.print_figure("ring_error_pct", (1 / (t_run * n * F_REF) - 1) * 100)
    spice.print_figure("probe_period_ps", period * 1e12)
    spice.print_figure("settle_period_early_ps", settle[0] * 1e12)
    spice.print_figure("settle_period_late_ps", settle[1] * 1e12)
    spice.print_figure("ref_period_ns", p_ref * 1e9)
    spice.print_figure("cycles", cycles)
    spice.print_figure("fill_runs", fills)
    spice.print_figure("points", len(pts))
    for name, seconds in bench.seconds.items():
        spice.print_figure(f"seconds_{name}", seconds)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"apd bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
