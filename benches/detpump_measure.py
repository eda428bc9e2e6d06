"""Figures of the detector-and-pump bench (benches/detpump.py) from its waveforms.

For one copy of the detector and pump and one reference cycle (the cycle of the
refd edge that the bench names):
- the offset x: the ring's rising vdd/2 crossing nearest that refd edge, minus
  the refd edge, both at the APD's inputs (s; positive: the ring is late, the APD's
  up pulse is the longer one, and the pump must source charge);
- the net charge into the loop filter over one reference period, from LEAD before
  the refd edge to T_REF - LEAD after it: the integral of the current through the
  filter's meter, positive into the filter (s x A = C);
- T_d: the width of pul at vdd/2 (its first rising crossing after the refd edge to
  the falling crossing after that), and T_d / T_ref.
From two such points of one seed the offset at zero net charge is the secant's
zero (zero_offset), and a first guess for the second point is a Newton step with
the nominal gain (newton_offset).

Anything that makes a figure worthless (no edge where one must be, a span outside
the data, a charge that does not rise with the offset, a value that is not a
number) raises spice.SimulationError.
"""

import numpy as np

import spice

T_REF = 4e-9            # s
LEAD = 0.2e-9           # s: the charge period starts this long before the refd edge
RING_PERIOD = 1 / 7e9   # s: the ring-like edge is that of the 7.0 GHz channel
SETTLE = 0.3e-9         # s: the charge is integrated to this long after pul falls
LEAK_SPAN = 0.1e-9      # s: the leak into the filter is the mean current of the span's last LEAK_SPAN


class NoRingEdge(spice.SimulationError):
    """No ring edge lies within half a ring period of the refd edge: the copy's refd is
    not where the ring edge was placed."""


def _array(name, values):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"{name} is empty or holds a value that is not a number")
    return values


def first_crossing(time, volts, level, start, stop, rising=True):
    """The first crossing of level in [start, stop] (s), rising or falling; else SimulationError."""
    time, volts = _array("time", time), _array("voltage", volts)
    if time.shape != volts.shape:
        raise spice.SimulationError("time and voltage differ in length")
    edges = spice.crossings(time, volts, level, rising)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        kind = "rising" if rising else "falling"
        raise spice.SimulationError(f"no {kind} crossing of {level:.3g} V between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(edges[0])


def charge(time, current, start, stop):
    """The integral of current from start to stop (C), trapezoidal on the simulator's points.

    The ends are interpolated linearly; the span must lie inside the data.
    """
    time, current = _array("time", time), _array("current", current)
    if time.shape != current.shape:
        raise spice.SimulationError("time and current differ in length")
    if np.any(np.diff(time) < 0):
        raise spice.SimulationError("time runs backwards")
    if not (time[0] <= start < stop <= time[-1]):
        raise spice.SimulationError(f"the charge span {start:.4g} to {stop:.4g} s lies outside the run "
                                    f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def cycle_figures(time, refd, ring, pul, meter, vdd, refd_near, full=False):
    """Figures of one copy in the reference cycle whose refd edge lies near refd_near (s).

    refd, ring, pul: voltages at the APD's reference input, its ring input and the
    pump's pul; meter: the current into the filter (A). Returns a dict with t_refd,
    offset (s), charge (C), leak (A), td (s), td_ratio.

    The charge of the cycle: the integral of the meter current from LEAD before the
    refd edge to SETTLE after pul's fall, plus the current of the last LEAK_SPAN of
    that span (the pump's leak into the filter once both its currents are steered
    to the dummies) times the rest of the reference period; with full=True, the
    integral over the whole period (the run must then reach that far).
    """
    if not vdd > 0:
        raise spice.SimulationError(f"vdd must be positive, not {vdd}")
    half = vdd / 2
    t_refd = first_crossing(time, refd, half, refd_near - 0.5e-9, refd_near + 0.5e-9)
    rings = spice.crossings(_array("time", time), _array("ring", ring), half, True)
    rings = rings[np.abs(rings - t_refd) <= RING_PERIOD / 2]
    if rings.size != 1:
        raise NoRingEdge(f"{rings.size} ring edges within half a ring period of refd at "
                                    f"{t_refd * 1e9:.4f} ns, not one")
    t_rise = first_crossing(time, pul, half, t_refd, t_refd + T_REF / 2)
    t_fall = first_crossing(time, pul, half, t_rise, t_refd + T_REF / 2, rising=False)
    start, stop = t_refd - LEAD, t_refd - LEAD + T_REF
    if full:
        q, leak = charge(time, meter, start, stop), float("nan")
    else:
        end = t_fall + SETTLE
        leak = charge(time, meter, end - LEAK_SPAN, end) / LEAK_SPAN
        q = charge(time, meter, start, end) + leak * (stop - end)
    return {"t_refd": t_refd, "offset": float(rings[0] - t_refd), "charge": q, "leak": leak,
            "td": t_fall - t_rise, "td_ratio": (t_fall - t_rise) / T_REF, "t_pul_fall": t_fall}


def zero_offset(x_a, q_a, x_b, q_b):
    """The offset at zero net charge (s) on the secant through (x_a, q_a) and (x_b, q_b).

    The net charge must rise with the offset (a late ring makes the pump source):
    a slope that is not positive, or two points at one offset, raise SimulationError.
    """
    values = np.array([x_a, q_a, x_b, q_b], float)
    if not np.all(np.isfinite(values)):
        raise spice.SimulationError("an offset or a charge is not a number")
    if x_a == x_b:
        raise spice.SimulationError("the two points lie at the same offset")
    slope = (q_b - q_a) / (x_b - x_a)
    if not slope > 0:
        raise spice.SimulationError(f"the net charge does not rise with the offset (slope {slope:.3g} C/s)")
    return float(x_a - q_a / slope)


def quadratic_zero(xs, qs):
    """The zero (s) of the parabola through three points (x, Q), the one inside or nearest
    their span; the charge must rise with the offset there."""
    xs, qs = np.asarray(xs, float), np.asarray(qs, float)
    if xs.shape != (3,) or qs.shape != (3,) or not np.all(np.isfinite(xs)) or not np.all(np.isfinite(qs)):
        raise spice.SimulationError("the quadratic zero needs three finite points")
    if len(set(xs.tolist())) < 3:
        raise spice.SimulationError("the quadratic zero needs three different offsets")
    scale = np.ptp(xs)
    c2, c1, c0 = np.polyfit(xs / scale, qs, 2)
    roots = np.roots([c2, c1, c0]) if abs(c2) > 1e-12 * max(abs(c1), 1e-300) else np.array([-c0 / c1])
    roots = roots[np.isreal(roots)].real * scale
    rising = [r for r in roots if 2 * c2 * r / scale + c1 > 0]
    if not rising:
        raise spice.SimulationError("the net charge does not rise with the offset through zero")
    centre = np.mean(xs)
    return float(min(rising, key=lambda r: abs(r - centre)))


def settled(z_prev, z_last, ratio):
    """The settled value of a sequence that approaches it geometrically by ratio each cycle,
    from its last two values: z_last + (z_last - z_prev) x ratio / (1 - ratio)."""
    if not (np.isfinite(z_prev) and np.isfinite(z_last) and 0 <= ratio < 0.5):
        raise spice.SimulationError(f"a settling ratio of {ratio} or a value that is not a number")
    return float(z_last + (z_last - z_prev) * ratio / (1 - ratio))


def settling_ratio(z0, z1, z2, least=0.2e-12):
    """(z2 - z1) / (z1 - z0), the ratio by which three successive values settle; 0 when the
    first step is below least (s: nothing left to settle); it must lie in [0, 0.5)."""
    if not all(np.isfinite(v) for v in (z0, z1, z2)):
        raise spice.SimulationError("a settling value is not a number")
    if abs(z1 - z0) < least:
        return 0.0
    ratio = (z2 - z1) / (z1 - z0)
    if not 0 <= ratio < 0.5:
        raise spice.SimulationError(f"the values do not settle geometrically (ratio {ratio:.3g})")
    return float(ratio)


def gain(xs, qs):
    """The least-squares slope dQ/dx (C/s) of the points; it must be positive."""
    xs, qs = np.asarray(xs, float), np.asarray(qs, float)
    if xs.shape != qs.shape or xs.size < 2 or not np.all(np.isfinite(xs)) or not np.all(np.isfinite(qs)):
        raise spice.SimulationError("the gain needs at least two finite points")
    if np.ptp(xs) == 0:
        raise spice.SimulationError("the gain's points lie at one offset")
    slope = float(np.polyfit(xs, qs, 1)[0])
    if not slope > 0:
        raise spice.SimulationError(f"the net charge does not rise with the offset (slope {slope:.3g} C/s)")
    return slope


def predicted_zero(x, q, xs, qs, limit):
    """The zero (s) of a curve with the nominal shape through (x, q), held within +-limit.

    The nominal shape is the parabola through the three nominal points (xs, qs); the
    seed's curve is taken to be that parabola shifted along the offset, so the
    prediction is the nominal zero plus x less the offset at which the parabola
    reaches q (on its rising side). Beyond the parabola's reach, the straight line
    of the nominal points' slope stands in for it.
    """
    xs, qs = np.asarray(xs, float), np.asarray(qs, float)
    if not (np.isfinite(x) and np.isfinite(q) and limit > 0):
        raise spice.SimulationError("a prediction needs a finite point and a positive limit")
    zero = quadratic_zero(xs, qs)
    scale = np.ptp(xs)
    c2, c1, c0 = np.polyfit(xs / scale, qs, 2)
    y = None
    if abs(c2) > 1e-12 * abs(c1):
        disc = c1 * c1 - 4 * c2 * (c0 - q)
        if disc >= 0:
            roots = [(-c1 + sign * np.sqrt(disc)) / (2 * c2) * scale for sign in (1, -1)]
            rising = [r for r in roots if 2 * c2 * r / scale + c1 > 0]
            if rising:
                y = min(rising, key=lambda r: abs(r - zero))
    if y is None:
        y = zero + q / gain(xs, qs)
    return float(np.clip(zero + x - y, -limit, limit))


def newton_offset(x, q, slope, limit):
    """The next offset to try (s): x - q / slope, held within +-limit."""
    if not (np.isfinite(x) and np.isfinite(q) and slope > 0 and limit > 0):
        raise spice.SimulationError("a Newton step needs a finite point, a positive slope and a positive limit")
    return float(np.clip(x - q / slope, -limit, limit))


def worst(values):
    """(index, value) of the value of largest magnitude."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise spice.SimulationError("no finite values to pick the worst of")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])
