"""Figures of the aperture phase detector from bench apd's points (post script of bench apd).

The deck benches/apd.sp prints one line "apd_point k dt up dn" for each measured
reference cycle k = 1..n: dt, the ring edge at the APD's input minus refd (ps,
positive: the ring is late, up should be the longer pulse), and the widths of the
up and dn pulses (ps, 0 when there is none); and "apd_period_ps = T", the ring
period. The offsets step through one whole ring period about refd.

A point is followed (the APD takes that ring edge) when both pulses are there, each
at least half the common width t_rst, and up - dn equals dt within FOLLOW_TOL_PS.
The capture is the run of followed points, in order of dt, around the point
nearest dt = 0; its edges are the midpoints between its last followed point and
the first lost one on each side (where no point is lost on a side, the outermost
point, and capture_complete = 0).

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
  out_early_mean_ps, out_late_mean_ps: their means. Points within WRAP_GUARD_PS of
  +-T/2 are left out (there the nearest edge of either side is a valid answer). No
  such lost point on a side: the figure is not printed for that side.
- wrong_sign_n: the number of points with WRAP_GUARD_PS < |dt| < T/2 -
  WRAP_GUARD_PS whose up - dn has the sign opposite to dt's (near T/2 the nearest
  edge of either side is a valid answer, and near 0 the sign is the lock point's).

Anything that makes these worthless (no points, a garbled or missing line, a
point that the deck reports as missing, a number that is not finite, offsets that
do not span the period) raises spice.SimulationError.
"""

import math
import re
import sys

import spice

FOLLOW_TOL_PS = 10.0   # a followed point has up - dn within this of dt
LINEAR_PS = 30.0       # gain and linearity over |dt| <= this
WRAP_GUARD_PS = 10.0   # sign checks leave out this much near 0 and near T/2
NEGATIVE_PS = 0.5      # a width below -this is an error, above it a zero

POINT = re.compile(r"^\s*apd_point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
PERIOD = re.compile(r"^\s*apd_period_ps\s*=\s*(\S+)\s*$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise spice.SimulationError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise spice.SimulationError(f"{what} is not finite: {text!r}")
    return value


def parse(text):
    """(period_ps, [(dt, up, dn), ...] in the order of k) from the log's text."""
    points, period = {}, None
    for line in text.splitlines():
        if line.lstrip().startswith("apd_point_missing"):
            raise spice.SimulationError(f"the deck found no edge: {line.strip()}")
        if line.lstrip().startswith("apd_point"):
            match = POINT.match(line)
            if not match:
                raise spice.SimulationError(f"garbled point line: {line.strip()!r}")
            k = match.group(1)
            if not k.isdigit():
                raise spice.SimulationError(f"garbled point index: {line.strip()!r}")
            if int(k) in points:
                raise spice.SimulationError(f"point {k} appears twice")
            points[int(k)] = tuple(_number(v, f"point {k}") for v in match.groups()[1:])
            continue
        match = PERIOD.match(line)
        if match:
            period = _number(match.group(1), "apd_period_ps")
    if not points:
        raise spice.SimulationError("the log holds no apd_point line")
    if period is None or period <= 0:
        raise spice.SimulationError("the log holds no positive apd_period_ps")
    keys = sorted(points)
    if keys != list(range(1, len(keys) + 1)):
        raise spice.SimulationError(f"points are missing: indices {keys}")
    return period, [points[k] for k in keys]


def figures(period, points):
    """The bench's figures (dict name -> value) from the period and the points."""
    if len(points) < 5:
        raise spice.SimulationError(f"{len(points)} points are too few")
    for dt, up, dn in points:
        if up < -NEGATIVE_PS or dn < -NEGATIVE_PS:
            raise spice.SimulationError(f"a pulse width is negative at dt = {dt} ps")
    # an idle output's area is a few fs either side of zero (undershoot at the edges)
    pts = sorted((dt, max(up, 0.0), max(dn, 0.0)) for dt, up, dn in points)
    dts = [p[0] for p in pts]
    step = (dts[-1] - dts[0]) / (len(dts) - 1)
    if dts[0] > -period / 2 + 2 * step or dts[-1] < period / 2 - 2 * step:
        raise spice.SimulationError(
            f"the offsets {dts[0]:.1f} to {dts[-1]:.1f} ps do not span the period {period:.1f} ps")
    out = {}
    i0 = min(range(len(pts)), key=lambda i: abs(pts[i][0]))
    dt0, up0, dn0 = pts[i0]
    t_rst = (up0 + dn0) / 2
    out["t_rst_ps"] = t_rst
    out["lock_diff_ps"] = up0 - dn0 - dt0

    lin = [(dt, up - dn) for dt, up, dn in pts if abs(dt) <= LINEAR_PS]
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
        dt, up, dn = p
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
    early = [up - dn for dt, up, dn in pts[:lo] if dt > -edge]
    late = [up - dn for dt, up, dn in pts[hi + 1:] if dt < edge]
    if early:
        out["out_early_ps"] = max(early)
        out["out_early_mean_ps"] = sum(early) / len(early)
    if late:
        out["out_late_ps"] = min(late)
        out["out_late_mean_ps"] = sum(late) / len(late)
    wrong = 0
    for dt, up, dn in pts:
        if WRAP_GUARD_PS < abs(dt) < period / 2 - WRAP_GUARD_PS and (up - dn) * dt <= 0:
            wrong += 1
    out["wrong_sign_n"] = wrong
    return out


def main(argv):
    text = spice.post_log_text(argv)
    period, points = parse(text)
    for name, value in figures(period, points).items():
        spice.print_figure(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except spice.SimulationError as error:
        print(f"apd_measure: {error}", file=sys.stderr)
        sys.exit(1)
