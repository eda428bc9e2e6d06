"""Figures of the aperture phase detector from bench apd's waveforms (benches/apd.py).

Bench apd runs the APD on the loop's own ring, free-running, against a reference
whose period is N ring periods less a small step, so that the ring edge nearest
refd moves by that step each reference cycle over the whole ring period. This module
turns the run's waveforms into one point a reference cycle (points) and the points
into the bench's figures (figures); the tests feed both with known answers.

A point (dt, up, dn, fall) for each measured reference cycle:
- dt: the ring's rising half-swing crossing nearest refd's, minus refd's (ps;
  positive: the ring is late and up should be the longer pulse); by construction
  within half a ring period of refd.
- up, dn: the pulse widths, each the pulse's area over vdd from 100 ps before refd to
  400 ps after it (ps; for these trapezoids the width at half swing, 0 when there is
  no pulse).
- fall: the ring's falling half-swing crossing nearest refd, minus refd's (ps): the
  edge whose time against refd the APD's decision reads (analog/apd.sp's header).

A point is followed (the APD takes that ring edge) when both pulses are there, each
at least half the common width t_rst, and up - dn equals dt within FOLLOW_TOL_PS.
The capture is the run of followed points, in order of dt, around the point
nearest dt = 0; its edges are the midpoints between its last followed point and
the first lost one on each side (where no point is lost on a side, the outermost
point, and capture_complete = 0).

The grid. The offsets step through the whole ring period; the bench checks the
measured offsets themselves: no two neighbours (in order of dt, and across the wrap
from the last offset to the first plus one period) may lie more than MAX_GAP_PS
apart, or the run fails (a band of MAX_GAP_PS could hide between them).

Figures (ps unless named otherwise):
- t_rst_ps: (up + dn) / 2 at the point nearest dt = 0; lock_diff_ps: up - dn - dt
  there (0 for a perfect detector).
- apd_gain, lin_err_ps: least-squares slope of up - dn against dt, and the largest
  |up - dn - dt|, over the points with |dt| <= LINEAR_PS.
- capture_lo_ps, capture_hi_ps: the capture's edges (early, late);
  capture_lo_in_ps / capture_lo_out_ps (and _hi_): the last followed and first lost
  offsets that bracket each edge; capture_centre_ps = (lo + hi) / 2 against refd;
  capture_half_ps = (hi - lo) / 2; capture_complete (1 when lost points bracket
  both edges).
- out_early_ps: the largest up - dn over the lost points with dt < 0 (the one
  nearest the wrong sign; below 0 is the sign of the error); out_late_ps: the
  smallest up - dn over the lost points with dt > 0 (above 0 is the right sign);
  out_early_mean_ps, out_late_mean_ps: their means; each over the points outside
  the wrap guard (below). No such lost point on a side: not printed for that side.
- wrong_sign_n: the number of points with ZERO_GUARD_PS < |dt| < T/2 -
  WRAP_GUARD_PS whose up - dn has the sign opposite to dt's, or is zero; the bench
  lists them (wrong_points). The guards, and why:
    near 0, ZERO_GUARD_PS = 10 ps: inside it the sign of up - dn is the lock point's
      (up - dn = dt + lock_diff, and lock_diff reached -4.9 ps at ss on the APD of
      commit 39c1808): twice the largest lock offset measured.
    near +-T/2, WRAP_GUARD_PS = 5 ps: a ring edge within it of +-T/2 is as near the
      ring edge on the other side of refd, and one pushed the wrong way there only
      slips one ring period a few ps sooner; 5 ps is the "few ps of +-T/2" within
      which the decision is asked to turn. It is a bit over two steps of the grid
      (MAX_GAP_PS), so that a turn more than 5 ps inside +-T/2 always shows as a
      counted point. The turns themselves are printed whatever the guard.
- The sign's turn at the wrap. Going outwards from the capture on the late side, up
  - dn should stay positive up to +T/2; on the early side negative down to -T/2.
  sign_turn_late_ps: the width of the run of points next to +T/2 (the outermost
  late points) whose sign is the early side's (up - dn <= 0), from +T/2 to the
  midpoint between its innermost point and the right-signed point inside it (0 when
  the outermost late point has the right sign); sign_turn_late_in_ps and _out_ps:
  the offsets of those two points. sign_turn_early_ps: the same from -T/2 for the
  outermost early points whose sign is the late side's (up - dn >= 0). Where both
  are 0 the sign turns between the outermost late point and the outermost early
  point, within one step of +-T/2.
- decision_turn_ps: the ring's falling edge against refd where the sign turns at the
  wrap (the midpoint of `fall` at the two points that bracket the turn: those of
  sign_turn_late_ps, or of sign_turn_early_ps, or the outermost late and early
  points; not printed when both ends of the period have the other side's sign, which
  is two turns). The APD's decision reads whether the ring is still high at refd, so this
  is where its decision turns, whatever the ring's duty: 0 for a decision centred on
  refd, negative if a fall that far before refd is still read as "high" (early).
  With a ring of duty D the late-side turn lies at dt = (1 - D) T + decision_turn.
- ring_duty (from the run's waveforms, not the points): the ring node's high time
  over its period at half swing, the mean over the run.

Anything that makes these worthless (no points, a garbled or missing line, a
number that is not finite, a gap in the offsets wider than MAX_GAP_PS, an edge that
the run does not hold) raises spice.SimulationError.
"""

import math
import re
import sys

import numpy as np

import loopring
import spice

FOLLOW_TOL_PS = 10.0   # a followed point has up - dn within this of dt
LINEAR_PS = 30.0       # gain and linearity over |dt| <= this
ZERO_GUARD_PS = 10.0   # the sign check leaves out |dt| within this of 0 (the lock point's sign)
WRAP_GUARD_PS = 5.0    # and |dt| within this of T/2
MAX_GAP_PS = 2.0       # the largest gap allowed between neighbouring measured offsets
NEGATIVE_PS = 0.5      # a width below -this is an error, above it a zero
WIDTH_BEFORE = 100e-12  # the pulse areas are taken from this before refd
WIDTH_AFTER = 400e-12   # to this after it

POINT = re.compile(r"^\s*apd_point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
PERIOD = re.compile(r"^\s*apd_period_ps\s*=\s*(\S+)\s*$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise spice.SimulationError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise spice.SimulationError(f"{what} is not finite: {text!r}")
    return value


# ---------------------------------------------------------------- waveforms to points

def _finite(name, values):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"the waveform {name} is empty or not finite")
    return values


def ring_period(rises):
    """The ring's period (s): the least-squares slope of its rising edge times against their index
    (loopring.period: fails on too few edges or an uneven train)."""
    return loopring.period(rises)


def duty(rises, falls):
    """The mean share of the period that the node is high: each rise to the next fall, over the period."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    period = ring_period(rises)
    highs = []
    for r in rises[:-1]:
        after = falls[falls > r]
        if after.size and after[0] < r + period * 1.5:
            highs.append(after[0] - r)
    if len(highs) < 2:
        raise spice.SimulationError("the ring's falling edges do not follow its rising edges")
    share = float(np.mean(highs)) / period
    if not 0.05 < share < 0.95:
        raise spice.SimulationError(f"the ring is high for {share:.3f} of its period: no clock")
    return share


def width(time, volts, vdd, t_from, t_to):
    """A pulse's width (s): its area over vdd between t_from and t_to."""
    if t_from < time[0] or t_to > time[-1]:
        raise spice.SimulationError(f"the pulse span {t_from:.4g} to {t_to:.4g} s lies outside the run")
    keep = (time > t_from) & (time < t_to)
    t = np.concatenate(([t_from], time[keep], [t_to]))
    v = np.concatenate(([np.interp(t_from, time, volts)], volts[keep], [np.interp(t_to, time, volts)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2) / vdd


def points(time, refd, ring, up, dn, vdd, t_from):
    """[(dt, up, dn, fall) in ps] for every refd rising edge after t_from, from the run's waveforms.

    Every refd edge after t_from (the unmeasured first cycles come before it) whose
    pulse span lies inside the run gives one point; a refd edge without a ring edge
    within a ring period either side, or a span past the run's end, fails.
    """
    time = _finite("time", time)
    refd, ring = _finite("refd", refd), _finite("ring", ring)
    up, dn = _finite("up", up), _finite("dn", dn)
    if not (time.shape == refd.shape == ring.shape == up.shape == dn.shape):
        raise spice.SimulationError("the waveforms differ in length")
    if np.any(np.diff(time) <= 0):
        raise spice.SimulationError("the run's time does not rise")
    half = vdd / 2
    edges = spice.crossings(time, refd, half, rising=True)
    edges = edges[edges > t_from]
    rises = spice.crossings(time, ring, half, rising=True)
    falls = spice.crossings(time, ring, half, rising=False)
    if edges.size == 0:
        raise spice.SimulationError("refd has no rising edge in the measured cycles")
    period = ring_period(rises)
    out = []
    for t_rd in edges:
        if t_rd + WIDTH_AFTER > time[-1]:
            raise spice.SimulationError(f"the run ends before the pulses of the refd edge at {t_rd:.4g} s")
        near_r = rises[np.argmin(np.abs(rises - t_rd))] if rises.size else None
        near_f = falls[np.argmin(np.abs(falls - t_rd))] if falls.size else None
        if near_r is None or near_f is None or abs(near_r - t_rd) > period or abs(near_f - t_rd) > period:
            raise spice.SimulationError(f"no ring edge near the refd edge at {t_rd:.4g} s")
        u = width(time, up, vdd, t_rd - WIDTH_BEFORE, t_rd + WIDTH_AFTER)
        d = width(time, dn, vdd, t_rd - WIDTH_BEFORE, t_rd + WIDTH_AFTER)
        out.append(((near_r - t_rd) * 1e12, u * 1e12, d * 1e12, (near_f - t_rd) * 1e12))
    return out


# ---------------------------------------------------------------- the log's point lines

def format_point(k, point):
    """The log line of point k (1, 2, ...): 'apd_point k dt up dn fall' (ps)."""
    return "apd_point {} {:.4f} {:.4f} {:.4f} {:.4f}".format(k, *point)


def parse(text):
    """(period_ps, [(dt, up, dn, fall), ...] in the order of k) from a log's point lines."""
    pts, period = {}, None
    for line in text.splitlines():
        if line.lstrip().startswith("apd_point"):
            match = POINT.match(line)
            if not match:
                raise spice.SimulationError(f"garbled point line: {line.strip()!r}")
            k = match.group(1)
            if not k.isdigit():
                raise spice.SimulationError(f"garbled point index: {line.strip()!r}")
            if int(k) in pts:
                raise spice.SimulationError(f"point {k} appears twice")
            pts[int(k)] = tuple(_number(v, f"point {k}") for v in match.groups()[1:])
            continue
        match = PERIOD.match(line)
        if match:
            period = _number(match.group(1), "apd_period_ps")
    if not pts:
        raise spice.SimulationError("the log holds no apd_point line")
    if period is None or period <= 0:
        raise spice.SimulationError("the log holds no positive apd_period_ps")
    keys = sorted(pts)
    if keys != list(range(1, len(keys) + 1)):
        raise spice.SimulationError(f"points are missing: indices {keys}")
    return period, [pts[k] for k in keys]


# ---------------------------------------------------------------- figures

def gaps(period, dts, widest=None):
    """The arcs (a, b) of the ring period, in ps, between neighbouring offsets (in order of dt,
    and across the wrap from the last to the first plus one period) wider than `widest`
    (MAX_GAP_PS by default), widest first."""
    widest = MAX_GAP_PS if widest is None else widest
    dts = sorted(dts)
    if not dts:
        raise spice.SimulationError("no offsets")
    arcs = [(a, b) for a, b in zip(dts, dts[1:])] + [(dts[-1], dts[0] + period)]
    return sorted([(a, b) for a, b in arcs if b - a > widest], key=lambda arc: arc[0] - arc[1])


def check_grid(period, dts):
    """Raise SimulationError if the sorted offsets leave a gap wider than MAX_GAP_PS
    anywhere around the ring period (the wrap from the last to the first included);
    returns the widest gap (ps)."""
    dts = sorted(dts)
    if dts[0] < -period / 2 - MAX_GAP_PS or dts[-1] > period / 2 + MAX_GAP_PS:
        raise spice.SimulationError(f"an offset lies outside half a ring period: {dts[0]:.2f} to {dts[-1]:.2f} ps "
                                    f"for a period of {period:.2f} ps")
    wide = gaps(period, dts)
    if wide:
        a, b = wide[0]
        raise spice.SimulationError(f"the offsets leave a gap of {b - a:.2f} ps between {a:.2f} and "
                                    f"{b:.2f} ps, wider than {MAX_GAP_PS} ps")
    return max(b - a for a, b in gaps(period, dts, widest=-1.0))


def figures(period, pts):
    """The bench's figures (dict name -> value) from the ring period and the points (ps).

    Also returns nothing else: the points of wrong sign are figures()['wrong_points']
    (a list), popped by the caller before printing.
    """
    if len(pts) < 5:
        raise spice.SimulationError(f"{len(pts)} points are too few")
    for p in pts:
        if len(p) != 4:
            raise spice.SimulationError(f"a point has {len(p)} values, not 4 (dt, up, dn, fall)")
        if not all(math.isfinite(v) for v in p):
            raise spice.SimulationError("a point holds a value that is not finite")
        if p[1] < -NEGATIVE_PS or p[2] < -NEGATIVE_PS:
            raise spice.SimulationError(f"a pulse width is negative at dt = {p[0]} ps")
    if not (math.isfinite(period) and period > 0):
        raise spice.SimulationError(f"the ring period {period} is not a positive number")
    # an idle output's area is a few fs either side of zero (undershoot at the edges)
    pts = sorted((dt, max(up, 0.0), max(dn, 0.0), fall) for dt, up, dn, fall in pts)
    dts = [p[0] for p in pts]
    out = {"max_gap_ps": check_grid(period, dts)}
    i0 = min(range(len(pts)), key=lambda i: abs(pts[i][0]))
    dt0, up0, dn0, _ = pts[i0]
    t_rst = (up0 + dn0) / 2
    out["t_rst_ps"] = t_rst
    out["lock_diff_ps"] = up0 - dn0 - dt0

    lin = [(dt, up - dn) for dt, up, dn, _ in pts if abs(dt) <= LINEAR_PS]
    if len(lin) < 3:
        raise spice.SimulationError("fewer than 3 points within the linear range")
    n = len(lin)
    sx = sum(x for x, _ in lin)
    sy = sum(y for _, y in lin)
    sxx = sum(x * x for x, _ in lin)
    sxy = sum(x * y for x, y in lin)
    out["apd_gain"] = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    out["lin_err_ps"] = max(abs(y - x) for x, y in lin)

    def followed(p):
        dt, up, dn, _ = p
        return min(up, dn) >= 0.5 * t_rst and abs(up - dn - dt) <= FOLLOW_TOL_PS

    if not followed(pts[i0]):
        raise spice.SimulationError(f"the APD does not follow the edge nearest refd (dt = {dt0:.1f} ps)")
    lo = i0
    while lo > 0 and followed(pts[lo - 1]):
        lo -= 1
    hi = i0
    while hi < len(pts) - 1 and followed(pts[hi + 1]):
        hi += 1
    complete = 1
    if lo > 0:
        out["capture_lo_in_ps"], out["capture_lo_out_ps"] = pts[lo][0], pts[lo - 1][0]
        cap_lo = (pts[lo][0] + pts[lo - 1][0]) / 2
    else:
        cap_lo, complete = pts[0][0], 0
    if hi < len(pts) - 1:
        out["capture_hi_in_ps"], out["capture_hi_out_ps"] = pts[hi][0], pts[hi + 1][0]
        cap_hi = (pts[hi][0] + pts[hi + 1][0]) / 2
    else:
        cap_hi, complete = pts[-1][0], 0
    out["capture_lo_ps"] = cap_lo
    out["capture_hi_ps"] = cap_hi
    out["capture_centre_ps"] = (cap_lo + cap_hi) / 2
    out["capture_half_ps"] = (cap_hi - cap_lo) / 2
    out["capture_complete"] = complete

    edge = period / 2 - WRAP_GUARD_PS
    early = [up - dn for dt, up, dn, _ in pts[:lo] if dt > -edge]
    late = [up - dn for dt, up, dn, _ in pts[hi + 1:] if dt < edge]
    if early:
        out["out_early_ps"] = max(early)
        out["out_early_mean_ps"] = sum(early) / len(early)
    if late:
        out["out_late_ps"] = min(late)
        out["out_late_mean_ps"] = sum(late) / len(late)
    wrong = [p for p in pts if ZERO_GUARD_PS < abs(p[0]) < edge and (p[1] - p[2]) * p[0] <= 0]
    out["wrong_sign_n"] = len(wrong)
    out["wrong_points"] = wrong

    # the turn at the wrap: runs of the other side's sign next to +T/2 and -T/2
    k = len(pts) - 1
    while k > hi and pts[k][1] - pts[k][2] <= 0:
        k -= 1
    j = 0
    while j < lo and pts[j][1] - pts[j][2] >= 0:
        j += 1
    late_run, early_run = len(pts) - 1 - k, j
    out["sign_turn_late_ps"] = out["sign_turn_early_ps"] = 0.0
    brackets = []
    if late_run:
        inner, outer = pts[k], pts[k + 1]
        out["sign_turn_late_ps"] = period / 2 - (inner[0] + outer[0]) / 2
        out["sign_turn_late_in_ps"], out["sign_turn_late_out_ps"] = inner[0], outer[0]
        brackets.append((inner, outer))
    if early_run:
        inner, outer = pts[j], pts[j - 1]
        out["sign_turn_early_ps"] = (inner[0] + outer[0]) / 2 + period / 2
        out["sign_turn_early_in_ps"], out["sign_turn_early_out_ps"] = inner[0], outer[0]
        brackets.append((inner, outer))
    if not brackets:
        brackets.append((pts[-1], pts[0]))
    # both ends with the other side's sign: two turns, no one place where the decision turns
    if len(brackets) == 1:
        out["decision_turn_ps"] = (brackets[0][0][3] + brackets[0][1][3]) / 2
    return out


def report(period, pts, duty_share=None):
    """Print the points, the wrong-sign points and the figures (signoff's `name = value`)."""
    for k, p in enumerate(pts, start=1):
        print(format_point(k, p), flush=True)
    spice.print_figure("apd_period_ps", period)
    f = figures(period, pts)
    wrong = f.pop("wrong_points")
    for dt, up, dn, fall in wrong:
        print(f"apd_wrong_sign: dt {dt:+.2f} ps: up {up:.1f} ps, dn {dn:.1f} ps (ring fell {fall:+.2f} ps from refd)",
              flush=True)
    if duty_share is not None:
        f["ring_duty"] = duty_share
    for name, value in f.items():
        spice.print_figure(name, value)
    return f


def main(argv):
    """Figures from a log of point lines (argv[1]): the bench's figures again from its log."""
    if len(argv) < 2:
        raise spice.SimulationError("usage: apd_measure.py LOG (a log of bench apd with its apd_point lines)")
    text = spice.post_log_text(argv)
    period, pts = parse(text)
    for name, value in figures(period, pts).items():
        if name != "wrong_points":
            spice.print_figure(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except spice.SimulationError as error:
        print(f"apd_measure: {error}", file=sys.stderr)
        sys.exit(1)
