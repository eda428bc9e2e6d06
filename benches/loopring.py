"""The loop's own ring as the APD's ring input, for the benches that drive the detector with it.

Bench apd (benches/apd.py) and bench model's capture stage (benches/model.py) drive the
APD's ring input from the ring cell (analog/ring.sp) running free, in the band that
the loop would use for the channel and at the control voltage at which it runs at
N x 250 MHz, both found by the bench's own runs at its corner. This module writes the
deck lines and does the searches; the benches run the decks (their own run methods)
and own every figure.

The ring's loads are those that the vco bench gives it (benches/vco.py,
ring_with_loads): the output buffer into the digitizer's 20 fF and, for the divider's
clock input, a kit INVxp67 driving an INVx1; the APD's input is the real APD of the
bench's deck (or, in the settling run, the vco bench's stand-in for it). Band and
control voltage from DC sources through 1 kohm, ren from a 20 ps edge through 1 kohm.

The band (pick_band): bench loop's rule (benches/loop.py, preset): of the bands whose
control voltage for N x 250 MHz, interpolated between two control voltages, lies
within 50 mV of the window 0.25 to 0.45 V, the one nearest its middle.

The ring's start (settle_deck, settled_state). The band bank leaves switched-off
capacitors floating in series with their switches; their charge is what the
supply's power-up coupled onto them, and it changes only slowly afterwards
(microseconds, through the switches' leakage). From an operating point those nodes
sit at their DC values instead, a state of a ring that has been stopped for a long
time, and from there the running ring's period crept by 0.5 % over the first 40 ns
(tt, band 4, scratch deck of the same cells with the stand-in loads, ngspice alone;
schematic), which a bench that steps the ring against a fixed reference cannot
carry. So a settling run powers the ring up from zero (uic, the supply ramped in
50 ps), runs it for SETTLE_END and stops it; its inner nodes at the end (every node
of the ring cell's .subckt, read from the netlist, so that a changed ring is read
as it is) start the ring in the benches' decks through .ic (ring_lines): the state
that a power-up and 20 ns of running leave, with the ring stopped as at the start.

The control voltage (secant): from the band's interpolated estimate, secant steps on
the ring's frequency measured in check decks (check_deck: the ring with the bench's
loads and the APD idle, its window and reference low, from the settled state) until it
lies within PRESET_TOL (0.02 %) of N x 250 MHz, at most PRESET_STEPS more runs; beyond
PRESET_FAIL (0.5 %) the bench fails.
"""

import numpy as np

import spice

F_REF = 250e6
BAND_VCTL = (0.25, 0.45)   # bench loop's preset window
BAND_REACH = 0.05          # a band's estimate may lie this far outside it
T_REN = 0.3e-9             # ren's rising edge (50 %) in every deck here
SETTLE_END = 20e-9         # the settling run's length; the ring stops SETTLE_STOP_BEFORE its end
SETTLE_STOP_BEFORE = 0.5e-9
CHECK_END = 2.5e-9         # a check deck's length; the frequency over CHECK_FROM to its end
CHECK_FROM = 0.8e-9
PRESET_TOL = 2e-4
PRESET_FAIL = 5e-3
PRESET_STEPS = 4
STAND_IN = "INVxp67_ASAP7_75t_R"   # the vco bench's stand-in for the divider's and the APD's inputs


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def inner_nodes(text, cell):
    """The nodes of cell's .subckt in the netlist text that are not its ports (lower case, sorted)."""
    nodes, ports, inside = set(), None, False
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports, inside = {w.lower() for w in words[2:] if "=" not in w}, True
        elif inside and head.startswith(".ends"):
            break
        elif inside and head[0] in "nm":
            nodes.update(w.lower() for w in words[1:5])
        elif inside and head[0] in "rcl":
            nodes.update(w.lower() for w in words[1:3])
        elif inside and head[0] == "x":
            nodes.update(w.lower() for w in words[1:-1] if "=" not in w)
    if ports is None:
        raise spice.SimulationError(f"the netlist has no .subckt {cell}")
    return sorted(nodes - ports - {"0"})


def ring_lines(x, band, vctl, ring_ic=None, ring="ring", supply="vdd", t_ren=T_REN, t_stop=None, tag=""):
    """Deck lines: the ring (instance xring<tag>) in `band` at `vctl`, started by ren at
    t_ren (stopped at t_stop, if given), with the vco bench's loads but the APD's.

    x(name, cell, **nets): the bench's instance line builder (ports by name). ring_ic:
    {inner node: V} from settled_state, as .ic, or None.
    """
    ren = f"pwl(0 0 {t_ren - 10e-12:.6e} 0 {t_ren + 10e-12:.6e} {{vdd}}"
    if t_stop is not None:
        ren += f" {t_stop - 10e-12:.6e} {{vdd}} {t_stop + 10e-12:.6e} 0"
    t = tag
    lines = [f"Vctl{t} vctls{t} 0 {vctl:.6f}", f"Rctl{t} vctls{t} vctl{t} 1k"]
    for i, bit in enumerate(bits(band, 4)):
        lines += [f"Vb{t}{i} b{t}{i}s 0 {'{vdd}' if bit else '0'}", f"Rb{t}{i} b{t}{i}s b{t}{i} 1k"]
    lines += [f"Vren{t} rens{t} 0 {ren})", f"Rren{t} rens{t} ren{t} 1k",
              x(f"ring{t}", "ring", vctl=f"vctl{t}", b0=f"b{t}0", b1=f"b{t}1", b2=f"b{t}2", b3=f"b{t}3",
                ren=f"ren{t}", ring=ring, vdd=supply, vss="0"),
              x(f"ob{t}", "outbuf", ring=ring, clk_out=f"clk{t}", vdd=supply, vss="0"), f"Cclk{t} clk{t} 0 20f",
              f"Xdv{t} 0 {supply} {ring} dvi{t} {STAND_IN}", f"Xdvb{t} 0 {supply} dvi{t} dvo{t} INVx1_ASAP7_75t_R",
              f"Cdvi{t} dvi{t} 0 {{cwire}}", f"Cdvo{t} dvo{t} 0 {{cwire}}"]
    if ring_ic:
        lines.append(".ic " + " ".join(f"v(xring{t}.{node})={value:.6f}" for node, value in ring_ic.items()))
    return lines


def pac_inputs(supply, up="up", dn="dn"):
    """up and dn into the PAC's input cells: two kit INVx2 in series on each (analog/pac.sp)."""
    lines = []
    for side in (up, dn):
        lines += [f"X{side}1 0 {supply} {side} {side}b INVx2_ASAP7_75t_R",
                  f"X{side}2 0 {supply} {side}b {side}d INVx2_ASAP7_75t_R",
                  f"C{side}b {side}b 0 {{cwire}}", f"C{side}d {side}d 0 {{cwire}}"]
    return lines


def pick_band(f_lo, f_hi, target, window=BAND_VCTL):
    """(band, vctl estimate, slope Hz/V): bench loop's rule from each band's frequency at the
    window's two ends (f_lo[b], f_hi[b]); fails if no band reaches the target."""
    lo, hi = window
    ranked = []
    for b in sorted(f_lo):
        if not (np.isfinite(f_lo[b]) and np.isfinite(f_hi[b])):
            raise spice.SimulationError(f"band {b}: a frequency that is not finite")
        if f_hi[b] > f_lo[b]:
            slope = (f_hi[b] - f_lo[b]) / (hi - lo)
            v = lo + (target - f_lo[b]) / slope
            if lo - BAND_REACH <= v <= hi + BAND_REACH:
                ranked.append((abs(v - (lo + hi) / 2), b, v, slope))
    if not ranked:
        raise spice.SimulationError(f"no band reaches {target / 1e9:.3f} GHz inside the control window")
    _, band, v, slope = min(ranked)
    return band, v, slope


def settle_deck(head, x, band, vctl, nodes, step, data, options=None):
    """(deck text, columns): the settling run, from zero (uic) with the supply ramped in 50 ps,
    the ring with the stand-in loads run from T_REN and stopped SETTLE_STOP_BEFORE the end."""
    lines = [head.rstrip("\n"), "Vdd vdd 0 pwl(0 0 50p {vdd})"]
    lines += ring_lines(x, band, vctl, t_stop=SETTLE_END - SETTLE_STOP_BEFORE)
    lines += [f"Xap 0 vdd ring api {STAND_IN}", "Xapb 0 vdd api apb INVx1_ASAP7_75t_R",
              "Capi api 0 {cwire}", "Capb apb 0 {cwire}"]
    cols = ["v(ring)"] + [f"v(xring.{node})" for node in nodes]
    return "\n".join(lines) + "\n" + tran(step, SETTLE_END, data, cols, uic=True, options=options), cols


def settled_state(data, vdd, nodes):
    """({inner node: V} at the settling run's end, (period early, period late) in s).

    Fails if the ring did not run up to its stop or did not stop high."""
    stop = SETTLE_END - SETTLE_STOP_BEFORE
    edges = spice.crossings(data["time"], data["v(ring)"], vdd / 2)
    early = edges[(edges > 2e-9) & (edges < 5e-9)]
    late = edges[(edges > stop - 3e-9) & (edges < stop)]
    if early.size < 10 or late.size < 10:
        raise spice.SimulationError("the ring did not run through the settling run")
    if abs(data["v(ring)"][-1] - vdd) > 0.05 * vdd:
        raise spice.SimulationError("the ring did not stop high at the end of the settling run")
    return ({node: float(data[f"v(xring.{node})"][-1]) for node in nodes},
            (period(early), period(late)))


def period(rises):
    """The ring's period (s): the least-squares slope of its rising edges against their index;
    fails on fewer than 3 edges or an uneven train (a missing or extra edge)."""
    rises = np.asarray(rises, float)
    if rises.size < 3:
        raise spice.SimulationError(f"the ring gave {rises.size} rising edges, too few for a period")
    slope = float(np.polyfit(np.arange(rises.size), rises, 1)[0])
    if not slope > 0:
        raise spice.SimulationError("the ring's edges do not follow one another")
    spread = np.diff(rises)
    if spread.max() > 1.25 * slope or spread.min() < 0.75 * slope:
        raise spice.SimulationError(f"the ring's periods run from {spread.min() * 1e12:.1f} to "
                                    f"{spread.max() * 1e12:.1f} ps: it does not run steadily")
    return slope


def check_deck(head, x, band, vctl, ring_ic, step, data, options=None):
    """A check deck: the ring with the bench's loads (the APD idle, the PAC's input cells on
    up and dn), from its operating point with the settled state. The APD and the PAC's
    input cells hang on vdl, 0 V at the operating point and ramped to vdd in the first
    100 ps, as the logic in the benches' main decks: at ff, -40 C the operating point
    with them powered failed (gmin and source stepping, a singular matrix at the APD's
    side x)."""
    lines = [head.rstrip("\n"), "Vdd vdd 0 {vdd}", "Vdl vdl 0 pwl(0 0 100p {vdd})"]
    lines += ring_lines(x, band, vctl, ring_ic)
    lines += [x("apd", "apd", ref_buf="0", ring="ring", win="0", up="up", dn="dn", vdd="vdl", vss="0"),
              *pac_inputs("vdl")]
    return "\n".join(lines) + "\n" + tran(step, CHECK_END, data, ["v(ring)"], options=options)


def check_deck_long(head, x, band, vctl, ring_ic, step, data, t_end, options=None):
    """check_deck run to t_end (s) in place of CHECK_END: the ring's edges for a deck that
    places reference edges on them (edge_line) over many reference cycles."""
    text = check_deck(head, x, band, vctl, ring_ic, step, data, options)
    old = f"{step:.6e} {CHECK_END:.6e} 0 {step:.6e}"
    if old not in text:
        raise spice.SimulationError("the check deck has no transient line to lengthen")
    return text.replace(old, f"{step:.6e} {t_end:.6e} 0 {step:.6e}")


def check_frequency(data, vdd):
    """The ring's frequency (Hz) in a check deck's data, over CHECK_FROM to its end."""
    edges = spice.crossings(data["time"], data["v(ring)"], vdd / 2)
    return 1 / period(edges[edges > CHECK_FROM])


def secant(measure, v0, slope, target):
    """(vctl, f): measure(v) -> f (Hz) from v0 by secant steps (the first with slope, Hz/V)
    until f lies within PRESET_TOL of target (at most PRESET_STEPS more runs); fails beyond
    PRESET_FAIL."""
    v, f = v0, measure(v0)
    for _ in range(PRESET_STEPS):
        if abs(f / target - 1) <= PRESET_TOL:
            break
        v_prev, f_prev = v, f
        v = v - (f - target) / slope
        f = measure(v)
        if (f - f_prev) * (v - v_prev) > 0:
            slope = (f - f_prev) / (v - v_prev)
    if abs(f / target - 1) > PRESET_FAIL:
        raise spice.SimulationError(f"the ring runs at {f / 1e9:.4f} GHz, not {target / 1e9:.4f}, "
                                    f"after {PRESET_STEPS + 1} runs")
    return v, f


def edge_line(rises, t_from):
    """(t_a, T): the ring's rising edges after t_from as a straight line, edge j (counted from
    the first after t_from) at t_a + j T, by least squares; fails as period() does (fewer
    than 3 edges, an uneven train)."""
    rises = np.asarray(rises, float)
    use = rises[rises > t_from]
    slope = period(use)
    index = np.arange(use.size)
    t_a = float(np.mean(use) - slope * np.mean(index))
    return t_a, slope


def reference_times(line, offsets, refd_delay, t_first, t_ref=4e-9):
    """The reference source's rising 50 % points (s), one a cycle, that put refd offsets[k]
    (s, ring minus refd) before a ring edge of the line (edge_line: (t_a, T)).

    Cycle k's refd lies near t_first + k t_ref + refd_delay (refd_delay: refd after the
    source's 50 % point): on the predicted ring edge nearest that moment plus its
    offset, less the offset. So each reference period lies within half a ring period of
    t_ref, and the ring, which runs free, carries its phase from cycle to cycle. Fails
    on an edge before the line's first or on two edges closer than 3/4 t_ref.
    """
    t_a, ring_t = line
    if not ring_t > 0:
        raise spice.SimulationError("the ring's period is not positive")
    times = []
    for k, dt in enumerate(offsets):
        if not abs(dt) < ring_t / 2:
            raise spice.SimulationError(f"an offset of {dt * 1e12:+.1f} ps lies beyond half the ring's period")
        want = t_first + k * t_ref + refd_delay + dt
        j = int(round((want - t_a) / ring_t))
        if j < 0:
            raise spice.SimulationError("a reference edge lies before the ring's measured edges")
        times.append(t_a + j * ring_t - dt - refd_delay)
    if any(b - a < 0.75 * t_ref for a, b in zip(times, times[1:])):
        raise spice.SimulationError("the reference's edges lie too close together")
    return times


REF_EDGE = 50e-12          # the reference source's rise and fall (as the benches' 250 MHz square)


def reference_source(times, t_ref=4e-9, edge=REF_EDGE, name="Vref", node="refs"):
    """A PWL source line with a rising 50 % point at each of times (s, rising), each pulse
    high for half of t_ref, its edges `edge` long; fails on edges closer than half t_ref
    and two edges."""
    times = sorted(times)
    if any(b - a < t_ref / 2 + 2 * edge for a, b in zip(times, times[1:])):
        raise spice.SimulationError("the reference's edges lie too close together")
    points = ["0 0"]
    for t in times:
        if t - edge / 2 <= 0:
            raise spice.SimulationError("a reference edge lies at the deck's start")
        for u, level in ((t - edge / 2, "0"), (t + edge / 2, "{vdd}"),
                         (t + t_ref / 2 - edge / 2, "{vdd}"), (t + t_ref / 2 + edge / 2, "0")):
            points.append(f"{u:.9e} {level}")
    return f"{name} {node} 0 pwl({' '.join(points)})"


OPTIONS = "method=trap klu abstol=1e-10"


def tran(step, t_end, data, columns, uic=False, options=None):
    """Deck lines: options (OPTIONS by default), save the columns, the transient, wrdata, the end."""
    options = OPTIONS if options is None else options
    return "\n".join([
        f".options {options}",
        f".save {' '.join(columns)}",
        f".tran {step:.6e} {t_end:.6e} 0 {step:.6e}" + (" uic" if uic else ""),
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
        f"wrdata {data} {' '.join(columns)}", "quit", ".endc", ".end"]) + "\n"
