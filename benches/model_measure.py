"""Measurements of the model bench (benches/model.py): the blocks' parameters from waveforms.

Each function turns simulated waveforms (or numbers read from them) into one of the
real-number model's parameters. Anything that makes a parameter worthless (a pulse
that is missing, a charge window that the data does not cover, a fit with too few
points, a value that is not finite) raises MeasurementError, and the bench fails.
The parameter file is written and read here too (write_params, read_params): one
`name value` line each, SI units, lists as comma-separated numbers.
"""

import math
import re

import numpy as np

from spice import SimulationError, crossings


class MeasurementError(SimulationError):
    """A parameter of the model bench can't be measured from the data given."""


def _arrays(time, values):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values are not two equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("a waveform holds a value that is not finite")
    return time, values


def first_crossing(time, volts, level, rising, t_from, t_to):
    """Time of the first crossing of level (rising or falling) between t_from and t_to."""
    time, volts = _arrays(time, volts)
    edges = crossings(time, volts, level, rising=rising)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if edges.size == 0:
        kind = "rising" if rising else "falling"
        raise MeasurementError(f"no {kind} crossing of {level:.3f} V between {t_from:.4g} s and {t_to:.4g} s")
    return float(edges[0])


def pulse(time, volts, vdd, t_from, t_to):
    """(rise, fall) of the first pulse above vdd/2 that starts between t_from and t_to.

    A pulse that starts in the span but has not ended by the end of the data is an
    error; a span with no rising crossing returns None (no pulse).
    """
    time, volts = _arrays(time, volts)
    rises = crossings(time, volts, vdd / 2, rising=True)
    rises = rises[(rises >= t_from) & (rises <= t_to)]
    if rises.size == 0:
        return None
    falls = crossings(time, volts, vdd / 2, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasurementError(f"a pulse rises at {rises[0]:.4g} s and never falls")
    return float(rises[0]), float(falls[0])


def value_at(time, values, t):
    """values linearly interpolated at t, which the data must cover."""
    time, values = _arrays(time, values)
    if not time[0] <= t <= time[-1]:
        raise MeasurementError(f"no data at {t:.4g} s (the data spans {time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(t, time, values))


def held(time, volts, vdd, t):
    """1 if the hand-over gate's pg is low at t (the gate held: the main pump's next pulse
    off), 0 if high; a level between 30 and 70 % of vdd (a latch not settled) is an error."""
    v = value_at(time, volts, t)
    if v < 0.3 * vdd:
        return 1
    if v > 0.7 * vdd:
        return 0
    raise MeasurementError(f"pg is at {v:.3f} V at {t:.4g} s, neither low nor high (vdd {vdd:.3f} V)")


def charge(time, current, t_from, t_to):
    """Integral of current from t_from to t_to (trapezoids on the samples, the ends interpolated)."""
    time, current = _arrays(time, current)
    if not (time[0] <= t_from < t_to <= time[-1] * (1 + 1e-12)):
        raise MeasurementError(f"the charge window {t_from:.4g} to {t_to:.4g} s is not inside the data "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inner = (time > t_from) & (time < t_to)
    t = np.concatenate([[t_from], time[inner], [t_to]])
    i = np.concatenate([[np.interp(t_from, time, current)], current[inner], [np.interp(t_to, time, current)]])
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def line_fit(x, y, min_points=2):
    """(slope, intercept) of the least-squares line through the points (x, y)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape or x.size < min_points:
        raise MeasurementError(f"a line fit needs at least {min_points} points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a line fit got a value that is not finite")
    if np.ptp(x) <= 0:
        raise MeasurementError("a line fit needs points at two different abscissae")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def zero_crossing(x, y):
    """The abscissa where the least-squares line through (x, y) crosses zero."""
    slope, intercept = line_fit(x, y)
    if slope == 0:
        raise MeasurementError("a flat line has no zero crossing")
    return -intercept / slope


def captured(up, dn):
    """True if the detector took the ring edge in this cycle: both up and dn pulsed.

    up, dn: the (rise, fall) pairs of the two outputs in the cycle, or None where an
    output did not pulse. With only one output pulsing, the ring edge fell outside
    the capture; with neither, the cycle is garbled.
    """
    if up is None and dn is None:
        raise MeasurementError("neither up nor dn pulsed in the cycle: the detector did not see the reference")
    return up is not None and dn is not None


def ring_still(time, volts, vdd, t_from, t_to):
    """(mean, lowest, highest) of a stopped ring's node (V) from t_from to t_to, which the
    data must cover with at least two samples; fails if the node crosses vdd/2 there (the
    ring did not stop) or is not finite."""
    time, volts = _arrays(time, volts)
    if not (t_from < t_to and time[0] <= t_from and t_to <= time[-1] * (1 + 1e-12)):
        raise MeasurementError(f"the stopped ring's span {t_from:.4g} to {t_to:.4g} s is not inside the data "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time >= t_from) & (time <= t_to)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the stopped ring's span holds fewer than two samples")
    v = volts[inside]
    edges = np.concatenate([crossings(time, volts, vdd / 2, rising=True), crossings(time, volts, vdd / 2, rising=False)])
    moved = edges[(edges >= t_from) & (edges <= t_to)]
    if moved.size:
        raise MeasurementError(f"the ring node crossed {vdd / 2:.3f} V at {moved.min():.4g} s, after it was to be "
                               "stopped")
    return float(np.mean(v)), float(np.min(v)), float(np.max(v))


def stopped_charges(charges, limit=1e-13):
    """{channel: C} of the cycles with the ring stopped, checked: each a finite number of
    magnitude below limit (100 fC: some 40 times a saturated cycle's; beyond it a unit
    slip). Either sign is the circuit's and is kept."""
    if not charges:
        raise MeasurementError("no stopped ring's charge was measured")
    out = {}
    for n, q in charges.items():
        if not (isinstance(q, (int, float)) and math.isfinite(q) and abs(q) < limit):
            raise MeasurementError(f"the stopped ring's charge at N = {n} is {q!r}, not a charge of one cycle")
        out[n] = float(q)
    return out


def follows_line(up, dn, dt, line, tolerance):
    """True if the detector's output at offset dt follows its linear response: it took the edge.

    up, dn: the (rise, fall) pairs of the two outputs, or None (as in captured). line:
    (slope, intercept) of the width difference up - dn (s) against the offset (s),
    fitted inside the capture. The edge is taken if both outputs pulsed and up - dn
    lies within tolerance (s) of the line at dt; a one-sided output, or two pulses whose
    difference has left the line (the detector's saturated or blocked response), is not.
    """
    if not tolerance > 0:
        raise MeasurementError("the linearity test needs a positive tolerance")
    if not captured(up, dn):
        return False
    slope, intercept = line
    difference = (up[1] - up[0]) - (dn[1] - dn[0])
    return abs(difference - (slope * dt + intercept)) <= tolerance


def bisect_edge(inside, outside, is_inside, resolution, max_steps=12):
    """Bisect the boundary between an offset inside the capture and one outside it.

    inside, outside: offsets (s) on either side, in either order; is_inside(offset)
    runs a measurement at that offset and returns True if the edge there was taken,
    or (flag, measured offset). The bisection moves in the offsets asked for (a bench
    places its edges with a small systematic error); it returns the measured offsets
    (last inside, first outside) once the asked bracket is narrower than resolution.
    At most max_steps measurements.
    """
    if not resolution > 0:
        raise MeasurementError("the bisection needs a positive resolution")
    measured_in, measured_out = inside, outside
    steps = 0
    while abs(outside - inside) > resolution:
        steps += 1
        if steps > max_steps:
            raise MeasurementError(f"the bisection did not close in {max_steps} steps")
        middle = (inside + outside) / 2
        answer = is_inside(middle)
        flag, measured = answer if isinstance(answer, tuple) else (answer, middle)
        if flag:
            inside, measured_in = middle, measured
        else:
            outside, measured_out = middle, measured
    return measured_in, measured_out


def dead_zone(offsets, widths):
    """Offset magnitude at which the dead-zone creator first passes a pulse.

    offsets: magnitudes (s) on one side; widths: the output pulse width at each (0 for
    no pulse). The dead zone is the straight line through the widths at the two
    smallest offsets that pass a pulse, taken to zero width, and it must lie between
    the largest offset without a pulse below them and the smallest with one.
    """
    o, w = np.asarray(offsets, float), np.asarray(widths, float)
    if o.ndim != 1 or o.shape != w.shape or o.size < 3:
        raise MeasurementError("a dead zone needs at least three offsets")
    if np.any(o < 0) or np.any(w < 0) or not (np.all(np.isfinite(o)) and np.all(np.isfinite(w))):
        raise MeasurementError("offsets and widths must be finite magnitudes")
    order = np.argsort(o)
    o, w = o[order], w[order]
    passing = np.nonzero(w > 0)[0]
    if passing.size < 2:
        raise MeasurementError("fewer than two offsets pass a pulse: the dead zone is beyond the sweep")
    first = passing[0]
    if np.any(w[first:] <= 0):
        raise MeasurementError("an offset beyond the dead zone passed no pulse: the output is not monotonic")
    if first == 0:
        raise MeasurementError("the smallest offset already passes a pulse: the dead zone is below the sweep")
    a, b = passing[0], passing[1]
    slope = (w[b] - w[a]) / (o[b] - o[a])
    if not slope > 0:
        raise MeasurementError("the pulse width does not grow with the offset past the dead zone")
    zone = o[a] - w[a] / slope
    low = o[first - 1]
    return float(min(max(zone, low), o[a]))


def _side_arrays(what, *columns):
    """The columns as equal one-dimensional float arrays of finite values, or an error."""
    arrays = [np.asarray(c, float) for c in columns]
    if any(a.ndim != 1 or a.shape != arrays[0].shape for a in arrays):
        raise MeasurementError(f"{what}: the columns are not equal one-dimensional lists")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasurementError(f"{what}: a value that is not finite")
    return arrays


def aid_first_width(offsets, widths, zone, past):
    """The dead-zone creator's first width on one side (s): each pulse's width less the
    offset's excess over the dead zone, averaged over the offsets `past` or more beyond it.

    offsets: magnitudes (s) on that side; widths: the output's width at each (s, 0 for no
    pulse); zone: that side's dead zone (dead_zone), past: s. Well past the edge the
    circuit's pulses grow as fast as the offset and are some ps wider than its excess
    (the lag path's delay and the gates' own edges, analog/dzc.sp), so that width less
    excess is about constant there; the model's creator takes it as aid_w0.
    Returns (mean, spread: largest less smallest of them, count). At least two offsets
    must lie that far past the edge, each with a pulse wider than zero.
    """
    o, w = _side_arrays("first width", offsets, widths)
    if not (math.isfinite(zone) and zone > 0 and past >= 0):
        raise MeasurementError(f"first width: the dead zone {zone} must be positive and past {past} not negative")
    if np.any(o < 0) or np.any(w < 0):
        raise MeasurementError("first width: offsets and widths must be magnitudes")
    far = o - zone >= past
    if np.count_nonzero(far) < 2:
        raise MeasurementError(f"first width: {np.count_nonzero(far)} offsets lie {past * 1e12:.1f} ps or more past "
                               f"the dead zone ({zone * 1e12:.2f} ps), two needed")
    if np.any(w[far] <= 0):
        raise MeasurementError("first width: an offset well past the dead zone passed no pulse")
    each = w[far] - (o[far] - zone)
    return float(np.mean(each)), float(np.ptp(each)), int(each.size)


def aid_lost_width(widths, charges, sign, q_clear, span):
    """The aid pump's lost width on one side (s): where the line of charge against pulse width
    through the rows that move a clear charge, near the charge's onset, meets zero.

    widths: that side's pulse widths (s, 0 for no pulse); charges: each cycle's charge into
    icp (C, + sourcing); sign: +1 for the up side (upd sources), -1 for the down side;
    q_clear: the charge (C, in the side's sense) from which a row moves clear charge;
    span: the line takes the clear rows from the narrowest one to `span` wider. A clear
    charge of the other sign (a swapped side or sign) is an error. The circuit moves
    nothing below some width (its switch does not turn on), then its charge rises
    faster than its current times the width and joins that line further out: the line
    near the onset says where the charge starts (the model's aid_wp), the rows far out
    say how it goes on (far_zero, below).
    Returns {"wp": zero of the onset line, "slope": its slope (C/s), "rows": its count,
    "lo": the widest pulse below q_clear (0 if none), "hi": the narrowest clear one,
    "all_zero": the zero of the line through every clear row, "far_zero": through the
    clear rows wider than 40 ps (None if fewer than two)}.
    """
    w, q = _side_arrays("lost width", widths, charges)
    if sign not in (1, -1) or not (q_clear > 0 and span > 0):
        raise MeasurementError(f"lost width: sign {sign} must be +1 or -1, q_clear and span positive")
    if np.any(w < 0):
        raise MeasurementError("lost width: a negative pulse width")
    q = sign * q
    wrong = (q <= -q_clear)
    if np.any(wrong):
        raise MeasurementError(f"lost width: {np.count_nonzero(wrong)} rows moved a clear charge of the other "
                               f"side's sign (the widest {w[wrong].max() * 1e12:.2f} ps): a swapped side or sign")
    if np.any((w <= 0) & (q >= q_clear)):
        raise MeasurementError("lost width: a cycle with no pulse moved a clear charge")
    clear = (w > 0) & (q >= q_clear)
    if np.count_nonzero(clear) < 2:
        raise MeasurementError(f"lost width: {np.count_nonzero(clear)} rows move {q_clear * 1e15:.2f} fC or more, "
                               "two needed")
    faint = (w > 0) & ~clear
    hi = float(w[clear].min())
    lo = float(w[faint].max()) if np.any(faint) else 0.0
    if not lo < hi:
        raise MeasurementError(f"lost width: a {lo * 1e12:.2f} ps pulse moved less than a narrower one that moved "
                               f"{q_clear * 1e15:.2f} fC: the charge does not grow with the width")
    near = clear & (w <= hi + span)
    if np.count_nonzero(near) < 2:
        raise MeasurementError(f"lost width: one clear row within {span * 1e12:.1f} ps of the narrowest, two needed")
    slope, icpt = line_fit(w[near], q[near])
    if not slope > 0:
        raise MeasurementError("lost width: the charge does not rise with the width near its onset")
    a_all, b_all = line_fit(w[clear], q[clear])
    wide = clear & (w > 40e-12)
    far_zero = None
    if np.count_nonzero(wide) >= 2 and np.ptp(w[wide]) > 0:
        a_far, b_far = line_fit(w[wide], q[wide])
        far_zero = -b_far / a_far if a_far > 0 else None
    return {"wp": -icpt / slope, "slope": slope, "rows": int(np.count_nonzero(near)), "lo": lo, "hi": hi,
            "all_zero": -b_all / a_all if a_all > 0 else None, "far_zero": far_zero}


def gate_catch_width(widths, held):
    """The hand-over gate's catch width on one side (s): midway between the widest pulse
    that did not set it and the narrowest that did.

    widths: that side's pulse widths (s, 0 for no pulse); held: 1 where the gate held
    after the cycle, 0 where it did not. Only rows with a pulse count (a hold with no
    pulse at vdd/2, a runt caught, is for the caller to count). Returns (catch width,
    widest not held (0 if every pulse held), narrowest held). No pulse held, a held
    value other than 0 or 1, or a pulse not held that is wider than one held (not
    monotonic) is an error.
    """
    w, h = _side_arrays("catch width", widths, held)
    if np.any(w < 0):
        raise MeasurementError("catch width: a negative pulse width")
    if not np.all((h == 0) | (h == 1)):
        raise MeasurementError("catch width: held must be 0 or 1 in every row")
    pulsed = w > 0
    caught = pulsed & (h == 1)
    missed = pulsed & (h == 0)
    if not np.any(caught):
        raise MeasurementError("catch width: the gate held after no pulse: its catch width is beyond the sweep")
    hi = float(w[caught].min())
    lo = float(w[missed].max()) if np.any(missed) else 0.0
    if not lo < hi:
        raise MeasurementError(f"catch width: a {lo * 1e12:.2f} ps pulse did not set the gate, a narrower "
                               f"{hi * 1e12:.2f} ps one did: not monotonic")
    return (lo + hi) / 2, lo, hi


def capture_margins(capture_early, capture_late, dz_up, dz_dn):
    """(early margin, late margin), s: how far inside the APD's capture the aid loop's
    dead zone ends on each side; positive when the aid loop falls silent inside it.

    capture_early < 0 < capture_late: the capture's edges about refd (ring minus refd);
    dz_up, dz_dn > 0: the dead zone's magnitude on the late side (upd: the ring late) and
    on the early side (dnd). Late margin = capture_late - dz_up; early margin =
    -capture_early - dz_dn.
    """
    values = (capture_early, capture_late, dz_up, dz_dn)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasurementError("capture margins need four finite numbers")
    if not capture_early < 0 < capture_late:
        raise MeasurementError(f"the capture {capture_early:g} to {capture_late:g} s does not hold refd")
    if not (dz_up > 0 and dz_dn > 0):
        raise MeasurementError("a dead zone must be a positive magnitude")
    return -capture_early - dz_dn, capture_late - dz_up


def dead_zone_bracket(offsets, widths):
    """(largest offset that passed no pulse, smallest that passed one), magnitudes in s."""
    o, w = np.asarray(offsets, float), np.asarray(widths, float)
    quiet, active = o[w <= 0], o[w > 0]
    if quiet.size == 0 or active.size == 0:
        raise MeasurementError("the sweep does not bracket the dead zone")
    return float(quiet.max()), float(active.min())


def steady_frequency(time, volts, vdd, t_from, t_to):
    """Frequency (Hz) from the rising vdd/2 crossings between t_from and t_to (at least 2)."""
    time, volts = _arrays(time, volts)
    keep = (time >= t_from) & (time <= t_to)
    t, v = time[keep], volts[keep]
    if t.size < 2:
        raise MeasurementError("no samples in the frequency window")
    if v.min() > 0.2 * vdd or v.max() < 0.8 * vdd:
        raise MeasurementError(f"the node does not swing rail to rail ({v.min():.3f} to {v.max():.3f} V)")
    edges = crossings(t, v, vdd / 2, rising=True)
    if edges.size < 2:
        raise MeasurementError(f"only {edges.size} rising edges between {t_from:.4g} and {t_to:.4g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def ring_edge_after(edges, t):
    """The last edge at or before t (the edge that causes an event at t)."""
    edges = np.asarray(edges, float)
    before = edges[edges <= t]
    if before.size == 0:
        raise MeasurementError(f"no edge before {t:.4g} s")
    return float(before[-1])



def check_placement(placed, period, share):
    """Fail unless every cycle's measured offset lies within share of the ring's period of the
    one asked. placed: [(name, asked, measured)] (s); period: the ring's (s). Returns the
    largest miss (s, signed: measured - asked)."""
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise MeasurementError(f"the ring's period {period} is not a positive number")
    if not 0 < share < 0.5:
        raise MeasurementError(f"the placement's share {share} is not between 0 and 0.5")
    if not placed:
        raise MeasurementError("no cycle was placed")
    worst = 0.0
    for name, asked, measured in placed:
        if not (math.isfinite(asked) and math.isfinite(measured)):
            raise MeasurementError(f"cycle {name}: an offset that is not finite")
        miss = measured - asked
        if abs(miss) > share * period:
            raise MeasurementError(f"cycle {name}: the ring edge lies {measured * 1e12:+.2f} ps from refd, "
                                   f"{miss * 1e12:+.2f} ps from the {asked * 1e12:+.2f} ps asked "
                                   f"(beyond {share * period * 1e12:.1f} ps)")
        if abs(miss) > abs(worst):
            worst = miss
    return worst

# ---------------------------------------------------------------- the pump's window, the precharge, the start

def read_sweep(path, names, scale="v-sweep"):
    """Columns of a .dc run's file written by 'set wr_singlescale', 'set wr_vecnames' and 'wrdata'.

    Returns {"sweep": the swept source's values, name: array for each name}. ngspice
    heads the first column with `scale` ("v-sweep" for a voltage source). A missing or
    empty file, other columns, a value that is not a finite number, fewer than three
    rows or a sweep that does not rise at every row raise MeasurementError.
    """
    try:
        with open(path) as stream:
            head = stream.readline().split()
            wanted = [scale, *names]
            if [w.lower() for w in head] != [w.lower() for w in wanted]:
                raise MeasurementError(f"{path} has the columns {head}, not {wanted}")
            try:
                data = np.loadtxt(stream, ndmin=2)
            except ValueError as error:
                raise MeasurementError(f"{path} holds a line that is not numbers: {error}") from None
    except OSError:
        raise MeasurementError(f"the simulator wrote no sweep file {path}") from None
    if data.shape[0] < 3 or data.shape[1] != len(wanted):
        raise MeasurementError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not {len(wanted)}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: the swept value does not rise at every row")
    out = {"sweep": data[:, 0]}
    out.update({name: data[:, k + 1] for k, name in enumerate(names)})
    return out


def current_window(volts, current, v_mid, share):
    """{"lo", "hi", "lo_held", "hi_held"}: the span (V) about v_mid over which current stays within
    share of its value at v_mid.

    volts: the node's voltage at each point of a DC sweep, rising; current: the output
    current there, as a magnitude (positive where the output drives its current).
    Each end is where |current / current(v_mid) - 1| first exceeds share, going out
    from v_mid, interpolated linearly between the sweep's points. An end that the sweep
    does not reach (the current stays within the share out to the sweep's first or
    last point: an up current sourced from the supply holds down to 0 V) is that
    point, with lo_held (hi_held) True. Fails if v_mid is not inside the sweep or if
    the current at v_mid is not positive (no output, or the wrong sign).
    """
    v, i = _arrays(volts, current)
    if np.any(np.diff(v) <= 0):
        raise MeasurementError("the sweep's voltages do not rise at every point")
    if not 0 < share < 1:
        raise MeasurementError(f"the share {share} is not between 0 and 1")
    if not v[0] < v_mid < v[-1]:
        raise MeasurementError(f"the middle {v_mid:.4g} V is not inside the sweep {v[0]:.4g} to {v[-1]:.4g} V")
    i_mid = float(np.interp(v_mid, v, i))
    if not i_mid > 0:
        raise MeasurementError(f"the current at {v_mid:.4g} V is {i_mid:.4g} A: no output current, or the wrong sign")
    r = i / i_mid - 1

    def edge(direction):
        index = np.nonzero(v > v_mid)[0] if direction > 0 else np.nonzero(v < v_mid)[0][::-1]
        v_prev, r_prev = v_mid, 0.0
        for j in index:
            if abs(r[j]) > share:
                level = math.copysign(share, r[j])
                return float(v_prev + (level - r_prev) / (r[j] - r_prev) * (v[j] - v_prev)), False
            v_prev, r_prev = v[j], r[j]
        return float(v_prev), True
    lo, lo_held = edge(-1)
    hi, hi_held = edge(1)
    return {"lo": lo, "hi": hi, "lo_held": lo_held, "hi_held": hi_held}


def pump_window(volts, i_up, i_dn, v_mid, share):
    """{"lo", "hi", "up", "dn"}: the control window that the pump can hold, V.

    up, dn: each current's own window (current_window: the up current sourced into the
    node, the down current sunk from it, both as positive magnitudes); lo, hi: the span
    in which both stay within share of their values at v_mid (the narrower ends). Fails
    if an end of that span is one that the sweep did not reach for either current (the
    window is then not bracketed).
    """
    up = current_window(volts, i_up, v_mid, share)
    dn = current_window(volts, i_dn, v_mid, share)
    lo = max((up, dn), key=lambda w: (w["lo"], not w["lo_held"]))
    hi = min((up, dn), key=lambda w: (w["hi"], w["hi_held"]))
    if lo["lo_held"] or hi["hi_held"]:
        where = "bottom" if lo["lo_held"] else "top"
        raise MeasurementError(f"both currents stay within {share * 100:.0f} % of their values at {v_mid:.3f} V "
                               f"to the sweep's {where}: the window is not bracketed")
    return {"lo": lo["lo"], "hi": hi["hi"], "up": up, "dn": dn}


def source_resistance(loads, levels):
    """Source resistance (ohm) from a source's levels (V) at two or more DC loads (A drawn from the node).

    The least-squares slope of level against load, negated: a source whose level falls
    as it is loaded has a positive resistance. Fails on fewer than two distinct loads,
    a value that is not finite, or a level that does not fall with the load.
    """
    slope, _ = line_fit(loads, levels)
    if not slope < 0:
        raise MeasurementError(f"the level does not fall with the load drawn from it ({slope:.4g} V/A)")
    return -slope


def ring_start(rises_after_ren, ren_after_ref_buf, refd_after_ref_buf, limit=4e-9):
    """The ring's first rising edge after ren, measured from refd (s): ring_start_s of the model.

    rises_after_ren: the ring's rising edges (s) measured from ren's rise (its 50 %
    point); ren_after_ref_buf: ren's rise after the ref_buf edge that raises it;
    refd_after_ref_buf: refd's delay after that ref_buf edge. The first edge after ren
    must come within limit (a reference period) of it; edges at or before ren are not
    the start.
    """
    values = (ren_after_ref_buf, refd_after_ref_buf)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise MeasurementError("the ring's start needs finite delays of ren and refd")
    rises = np.asarray(rises_after_ren, float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)):
        raise MeasurementError("the ring's edges are not a list of finite times")
    after = np.sort(rises[rises > 0])
    if after.size == 0:
        raise MeasurementError("the ring gave no rising edge after ren")
    if after[0] > limit:
        raise MeasurementError(f"the ring's first rising edge came {after[0] * 1e12:.0f} ps after ren, "
                               f"beyond {limit * 1e12:.0f} ps")
    return ren_after_ref_buf + float(after[0]) - refd_after_ref_buf


def saturated_charges(q_late, q_early):
    """The saturated charges of a late and an early ring edge outside the capture, with the
    signs that the circuit gave: {"q_sat_c", "q_sat_dn_c", "late_sign", "early_sign",
    "apd_outside_up", "untaken"}.

    q_late: the net charge (C) of a cycle whose ring edge lies late, outside the capture;
    q_early: that of an early edge. q_sat_c, q_sat_dn_c: their magnitudes, as the model
    takes them; apd_outside_up 1 if the early edge gave a positive (up) charge, else 0.
    The model gives a late edge outside the capture +q_sat_c whatever the circuit gives:
    a negative late charge is a sign it cannot take, listed in untaken (the reason as
    text), not a failure. Fails on a value that is not finite and on a charge of zero.
    """
    if not all(isinstance(q, (int, float)) and math.isfinite(q) for q in (q_late, q_early)):
        raise MeasurementError("the saturated charges are not two finite numbers")
    if q_late == 0 or q_early == 0:
        raise MeasurementError(f"a saturated cycle gave no charge (late {q_late:g} C, early {q_early:g} C)")
    untaken = []
    if q_late < 0:
        untaken.append(f"a late ring edge outside the capture gave {q_late * 1e15:+.3f} fC (the down side's sign); "
                       "the model gives +q_sat_c there")
    return {"q_sat_c": float(abs(q_late)), "q_sat_dn_c": float(abs(q_early)),
            "late_sign": 1 if q_late > 0 else -1, "early_sign": 1 if q_early > 0 else -1,
            "apd_outside_up": 1 if q_early > 0 else 0, "untaken": untaken}


def lock_margins(lock, dz_up, dz_dn):
    """(early margin, late margin), s: how far each edge of the aid loop's dead zone lies from
    the main path's lock point, outward (positive: the edge lies outside the lock point).

    lock: the lock point (s, ring minus refd); dz_up, dz_dn > 0: the dead zone's magnitude
    on the late side (upd) and the early side (dnd), about refd. Late margin = dz_up -
    lock; early margin = lock + dz_dn.
    """
    values = (lock, dz_up, dz_dn)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasurementError("the lock margins need three finite numbers")
    if not (dz_up > 0 and dz_dn > 0):
        raise MeasurementError("a dead zone must be a positive magnitude")
    return lock + dz_dn, dz_up - lock


# ---------------------------------------------------------------- the parameter file

_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def format_value(value):
    """A number, or a list of numbers, as the parameter file writes it."""
    if isinstance(value, (list, tuple, np.ndarray)):
        values = [float(v) for v in value]
        if not values:
            raise MeasurementError("an empty list can't be written")
        return ",".join(format_value(v) for v in values)
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"the value {value} is not finite")
    return f"{value:.9g}"


def write_params(path, params):
    """Write params {name: number or list} as `name value` lines, in the order given."""
    lines = []
    for name, value in params.items():
        if not _NAME.match(name):
            raise MeasurementError(f"{name!r} is not a parameter name (lower case, digits, underscores)")
        lines.append(f"{name} {format_value(value)}")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def read_params(path):
    """The parameter file as {name: float or list of floats}; a garbled line is an error."""
    params = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            words = text.split()
            if len(words) != 2 or not _NAME.match(words[0]):
                raise MeasurementError(f"{path}:{number}: not a `name value` line: {line.strip()!r}")
            try:
                values = [float(v) for v in words[1].split(",")]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {words[1]!r} is not a number or a list") from None
            if not all(math.isfinite(v) for v in values):
                raise MeasurementError(f"{path}:{number}: a value is not finite")
            if words[0] in params:
                raise MeasurementError(f"{path}:{number}: {words[0]} is given twice")
            params[words[0]] = values[0] if len(values) == 1 and "," not in words[1] else values
    if not params:
        raise MeasurementError(f"{path} holds no parameter")
    return params
