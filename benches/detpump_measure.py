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

import re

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


def _crossings_within(time, volts, level, start, stop, rising):
    """The crossings of level in [start, stop] (s), at least one; else SimulationError."""
    time, volts = _array("time", time), _array("voltage", volts)
    if time.shape != volts.shape:
        raise spice.SimulationError("time and voltage differ in length")
    edges = spice.crossings(time, volts, level, rising)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        kind = "rising" if rising else "falling"
        raise spice.SimulationError(f"no {kind} crossing of {level:.3g} V between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return edges


def first_crossing(time, volts, level, start, stop, rising=True):
    """The first crossing of level in [start, stop] (s), rising or falling; else SimulationError."""
    return float(_crossings_within(time, volts, level, start, stop, rising)[0])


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


def leak_spread(time, current, start, stop):
    """The standard deviation (A) of the current's simulator points inside [start, stop]
    about their least-squares straight line: near zero for a leak (a steady or slowly
    drifting current), the swing for a meter that rings from step to step. Fewer than
    five points, or a value that is not a number, fail."""
    time, current = _array("time", time), _array("current", current)
    if time.shape != current.shape:
        raise spice.SimulationError("time and current differ in length")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise spice.SimulationError(f"{np.count_nonzero(inside)} points between {start:.4g} and {stop:.4g} s: "
                                    "too few to tell a leak from ringing")
    t, i = time[inside], current[inside]
    fit = np.polyval(np.polyfit(t - t[0], i, 1), t - t[0])
    return float(np.std(i - fit))


def cycle_figures(time, refd, ring, pul, meter, vdd, refd_near, full=False, ref_in=None, win=None, end_after=None):
    """Figures of one copy in the reference cycle whose refd edge lies near refd_near (s).

    refd, ring, pul: voltages at the APD's reference input, its ring input and the
    pump's pul; meter: the current into the filter (A). Returns a dict with t_refd,
    offset (ring - refd, s), charge (C), leak (A), leak_spread (A, leak_spread over the
    leak's span; nan with full=True), td (s), td_ratio, t_pul_fall; with
    ref_in (the IP's input pin) also t_ref_in, ref_offset (ring - ref_in, s) and
    refd_delay (refd - ref_in, s), the ref_in edge being its last rising vdd/2 crossing
    within 0.5 ns before refd; with win (the APD's window) also win_width (s), from
    win's last rising vdd/2 crossing before refd to its first falling one after it.

    The charge of the cycle: the integral of the meter current from LEAD before the
    refd edge to SETTLE after pul's fall, plus the current of the last LEAK_SPAN of
    that span (the pump's leak into the filter once both its currents are steered
    to the dummies) times the rest of the reference period; with full=True, the
    integral over the whole period (the run must then reach that far). With end_after
    (s), the span ends no earlier than that (the bench puts it past the reference
    source's falling edge, a breakpoint that ends the meter's ringing).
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
        q, leak, spread = charge(time, meter, start, stop), float("nan"), float("nan")
    else:
        end = t_fall + SETTLE if end_after is None else max(t_fall + SETTLE, end_after)
        leak = charge(time, meter, end - LEAK_SPAN, end) / LEAK_SPAN
        spread = leak_spread(time, meter, end - LEAK_SPAN, end)
        q = charge(time, meter, start, end) + leak * (stop - end)
    out = {"t_refd": t_refd, "offset": float(rings[0] - t_refd), "charge": q, "leak": leak, "leak_spread": spread,
           "td": t_fall - t_rise, "td_ratio": (t_fall - t_rise) / T_REF, "t_pul_fall": t_fall}
    if ref_in is not None:
        t_in = last_crossing(time, ref_in, half, t_refd - 0.5e-9, t_refd)
        out.update(t_ref_in=t_in, ref_offset=float(rings[0] - t_in), refd_delay=t_refd - t_in)
    if win is not None:
        opens = last_crossing(time, win, half, t_refd - 0.3e-9, t_refd)
        closes = first_crossing(time, win, half, t_refd, t_refd + 0.3e-9, rising=False)
        out["win_width"] = closes - opens
    return out


def last_crossing(time, volts, level, start, stop, rising=True):
    """The last crossing of level in [start, stop] (s), rising or falling; else SimulationError."""
    return float(_crossings_within(time, volts, level, start, stop, rising)[-1])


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


def worst(values):
    """(index, value) of the value of largest magnitude."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise spice.SimulationError("no finite values to pick the worst of")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


# ---------------------------------------------------------------- the seeds' method
#
# A copy's net charge in reference cycle n is taken to be Q_n = k x P(h_n - z), where
# P is the nominal copy's periodic charge curve about its zero (a parabola: slope g at
# the zero, curvature c2), k scales it and z is the copy's zero (the offset at zero net
# charge in the periodic state). h_n is the held equivalent offset: the pump's track
# and hold carries a fraction a of the previous cycle's held level into the next,
# h_n = (1 - a) x_n + a h_(n-1), with h_(-1) = h_s, the unknown equivalent of the state
# the copy starts from. Three cycles (x_0, x_1, x_2) give three equations for k, z, h_s.

class NoZero(spice.SimulationError):
    """The copy's charge gives no zero within reach of its measured points (no zero inside
    the capture), or the fit does not hold."""


def nominal_shape(xs, qs):
    """(z, g, c2) of the parabola through three (offset, charge) points: its rising zero
    (quadratic_zero), the slope there (C/s) and its curvature (C/s^2)."""
    z = quadratic_zero(xs, qs)
    xs, qs = np.asarray(xs, float), np.asarray(qs, float)
    scale = np.ptp(xs)
    c2, c1, _ = np.polyfit(xs / scale, qs, 2)
    c2, c1 = c2 / scale ** 2, c1 / scale
    return z, float(2 * c2 * z + c1), float(c2)


def shape_value(u, g, c2):
    """P(u) = g u + c2 u^2: the nominal charge at u from its zero."""
    return g * u + c2 * u * u


def shape_inverse(q, g, c2):
    """The u on P's rising branch at which P(u) = q (SimulationError if none)."""
    disc = g * g + 4 * c2 * q
    if not (np.isfinite(q) and g > 0 and disc > 0):
        raise spice.SimulationError(f"no offset on the nominal curve gives a charge of {q:.4g} C")
    return float(2 * q / (g + np.sqrt(disc)))


def held_offsets(xs, a, h_start):
    """h_n = (1 - a) x_n + a h_(n-1), from h_(-1) = h_start."""
    out, h = [], h_start
    for x in xs:
        h = (1 - a) * x + a * h
        out.append(h)
    return out


def carry_ratio(x_prev, q_prev, x_last, q_last, shape, least=3e-12):
    """The track and hold's carry a from the nominal copy's two last cycles: cycle n-1 at
    x_prev (after a cycle at the same offset) and cycle n at x_last, each charge read
    back through the nominal periodic curve shape = (z, g, c2) as a held equivalent h:
    a = (x_last - h_last) / (x_last - h_prev). It must lie in [0, 0.6)."""
    z, g, c2 = shape
    h_prev = z + shape_inverse(q_prev, g, c2)
    h_last = z + shape_inverse(q_last, g, c2)
    if abs(x_last - h_prev) < least:
        raise spice.SimulationError("the nominal copy's last offset lies too near its previous one to give the carry")
    a = (x_last - h_last) / (x_last - h_prev)
    if not 0 <= a < 0.6:
        raise spice.SimulationError(f"the track and hold's carry comes out at {a:.3g}, outside [0, 0.6)")
    return float(a)


def carry_zero(xs, qs, a, shape, reach, iterations=60):
    """{z, k, h_s} of a copy from its charges qs in successive cycles at offsets xs (three).

    shape = (z_nominal, g, c2): only g and c2 are used (the nominal curve's form). The
    zero must lie within reach (s) of the mean of xs, k must be positive and every point
    must lie on the curve's rising side; else NoZero. Offsets in s, charges in C.
    """
    xs, qs = np.asarray(xs, float) * 1e12, np.asarray(qs, float) * 1e18     # ps, aC
    if xs.shape != (3,) or qs.shape != (3,) or not (np.all(np.isfinite(xs)) and np.all(np.isfinite(qs))):
        raise spice.SimulationError("the method needs three finite points")
    if not (0 <= a < 1) or not reach > 0:
        raise spice.SimulationError(f"a carry of {a} or a reach of {reach}")
    _, g, c2 = shape
    g, c2 = g * 1e6, c2 * 1e-6              # aC/ps, aC/ps^2
    if not g > 0:
        raise spice.SimulationError("the nominal curve does not rise at its zero")
    alpha = np.array(held_offsets(xs, a, 0.0))
    beta = np.array([a ** (n + 1) for n in range(3)])
    # linear start: Q_n = u alpha_n + v beta_n - w, u = k g, v = k g h_s, w = k g z
    design = np.column_stack([alpha, beta, -np.ones(3)])
    (u, v, w), *_ = np.linalg.lstsq(design, qs, rcond=None)
    if not u > 0:
        raise NoZero("the charge does not rise with the offset: no zero inside the capture")
    k, z, hs = u / g, w / u, v / u
    for _ in range(iterations):
        h = alpha + beta * hs
        du = h - z
        p, dp = shape_value(du, g, c2), g + 2 * c2 * du
        residual = k * p - qs
        jac = np.column_stack([p, -k * dp, k * dp * beta])
        step, *_ = np.linalg.lstsq(jac, -residual, rcond=None)
        k, z, hs = k + step[0], z + step[1], hs + step[2]
        if abs(step[1]) < 1e-7 and abs(step[2]) < 1e-5 and abs(step[0]) < 1e-9 * max(abs(k), 1.0):
            break
    else:
        raise NoZero("the fit to the nominal curve's form did not converge")
    du = alpha + beta * hs - z
    if not (np.all(np.isfinite([k, z, hs])) and np.max(np.abs(k * shape_value(du, g, c2) - qs)) < 1e-3 * max(1.0, np.max(np.abs(qs)))):
        raise NoZero("the fit to the nominal curve's form leaves a residual")
    if not k > 0:
        raise NoZero(f"the charge does not rise with the offset (scale {k:.3g}): no zero inside the capture")
    if np.any(g + 2 * c2 * du <= 0):
        raise NoZero("a point lies beyond the nominal curve's minimum: no zero inside the capture")
    if abs(z - np.mean(xs)) > reach * 1e12:
        raise NoZero(f"the zero lies {z - np.mean(xs):+.1f} ps from the measured points, beyond the "
                     f"{reach * 1e12:.0f} ps reach: no zero inside the capture")
    return {"z": float(z * 1e-12), "k": float(k), "h_s": float(hs * 1e-12)}


def static_phase_error(z_seed, z_nominal):
    """The seed's zero less the mismatch-free copy's, both offsets of the ring from ref_in (s);
    positive: the seed's ring settles later on ref_in."""
    if not (np.isfinite(z_seed) and np.isfinite(z_nominal)):
        raise spice.SimulationError("a zero is not a number")
    return float(z_seed - z_nominal)


# ---------------------------------------------------------------- sensitivities of pairs

def matches(path, prefix):
    """True if the device path (block.device, or block.instance.device) is prefix, or prefix
    followed by digits, '_' and digits, or '_' and a letter-or-digit suffix: one device
    that a design splits into several instances (Nmp, Nmp1, Nmp_1, Nmp_a) counts as one."""
    return re.fullmatch(re.escape(prefix) + r"(_?[0-9]+|_[a-z0-9]+)?", path, re.IGNORECASE) is not None


def pair_value(offsets, plus, minus=None):
    """Mean offset of the devices that match plus, less that of those that match minus (V);
    None when a side matches no device. offsets: {device path: dvt}."""
    def mean(prefix):
        found = [d for p, d in offsets.items() if matches(p, prefix)]
        return float(np.mean(found)) if found else None
    a = mean(plus)
    b = 0.0 if minus is None else mean(minus)
    if a is None or b is None:
        return None
    return a - b


def fit_sensitivities(columns, y):
    """Least squares y = c0 + sum_i s_i x_i over the seeds.

    columns: {name: values, one a seed}; y: one value a seed. Returns ({name: (s, its
    standard error)}, c0, r2). Needs at least two more seeds than names.
    """
    names = list(columns)
    y = np.asarray(y, float)
    x = np.column_stack([np.asarray(columns[n], float) for n in names]) if names else np.zeros((y.size, 0))
    if y.ndim != 1 or x.shape[0] != y.size or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise spice.SimulationError("the fit needs one finite value of each column a seed")
    n, p = x.shape
    if n < p + 2:
        raise spice.SimulationError(f"{n} seeds cannot fit {p} sensitivities and an intercept")
    design = np.column_stack([np.ones(n), x])
    coef, *_ = np.linalg.lstsq(design, y, rcond=None)
    residual = y - design @ coef
    dof = n - p - 1
    var = float(residual @ residual) / dof
    cov = var * np.linalg.pinv(design.T @ design)
    errors = np.sqrt(np.maximum(np.diag(cov), 0.0))
    total = float(((y - y.mean()) ** 2).sum())
    r2 = 1 - float(residual @ residual) / total if total > 0 else float("nan")
    return ({name: (float(coef[i + 1]), float(errors[i + 1])) for i, name in enumerate(names)},
            float(coef[0]), r2)


def read_state(path, names, t_at):
    """{name: value} of a wrdata file's last row, which must lie at t_at (s)."""
    data = spice.read_wrdata(path, names, t_end=t_at)
    if abs(data["time"][-1] - t_at) > 1e-15 + 1e-9 * t_at:
        raise spice.SimulationError(f"{path}: the last row lies at {data['time'][-1]:.6g} s, not at {t_at:.6g} s")
    return {name: float(data[name][-1]) for name in names}
