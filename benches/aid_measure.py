"""Enable, dead-zone and hand-over-gate figures of the aid path (post script of bench aidzone).

The deck benches/aidzone.sp prints one line "aid_point k off up2 dn2 upd dnd q2 pul peak"
for each reference cycle k = -1 .. 22 of its run 2: off, the ring edge that causes
div's edge k minus refd's edge k (ps; positive: div lags, up2 leads); the widths at
vdd/2 of up2, dn2 (the aid PFD) and upd, dnd (the dead-zone creator), in ps, 0 when
the pulse does not reach vdd/2; q2, the charge that the aid pump puts into icp in that
cycle (fC, positive: sourced); pul, the width of wingen's pump pulse in that cycle (ps,
0 when the hand-over gate held it); peak, the higher of the peaks of upd and dnd in
that cycle (V). Cycle -1 comes while the PFD's enable and aen are low (the PFD held in
reset), and it has no div edge (off printed as 0); cycles 21 and 22 (AEN_LOW_CYCLES,
with -1) come with aen low and the PFD running. The nominal offsets of cycles 0 .. 22
are NOMINAL_PS; a measured one further than OFFSET_TOL_PS from its nominal means the
bench did not place its edges, and fails.

Figures (ps unless named otherwise):
- en_pre_up2_ps, en_pre_dn2_ps, en_pre_q2_fc: cycle -1, aen low: the aid PFD must
  pass nothing (0, 0, about 0).
- en_upd_ps, en_dnd_ps: the widest upd and dnd over the two cycles just after aen
  rises (0 and 1, offsets +15 and -15 ps, inside the dead zone); en_q2_fc: the
  largest |q2| of those cycles; en_pair_err_ps: the largest |(up2 - dn2) - off|
  over them, a few ps when the PFD pairs refd's edge with the div edge of the same
  cycle, and nanoseconds when it pairs it with another.
- trst_ps: the shorter of up2 and dn2 in the cycle of offset 0 (the PFD's reset
  width); aid_offset_ps: the offset at which up2 and dn2 are equally wide, from the
  straight line of up2 - dn2 through the cycles of +20 and -20 ps.
- dz_ps (dz_dn_ps): the offset (its magnitude, on the negative side) at which upd
  (dnd) first reaches vdd/2, from the straight line through the widths at the two
  smallest offsets of that sign that pass a pulse, taken to zero width, but never
  below the largest offset without a pulse (near the threshold the width grows
  faster than the offset, and the line would end below it); dz_in_ps and dz_out_ps
  (dz_dn_in_ps, dz_dn_out_ps): the largest offset without a pulse and the smallest
  with one, which bracket it. Fewer than two passing offsets on a side fail.
- the hand-over gate (analog/aidgate.sp): a cycle passes an aid pulse when upd or dnd
  reaches vdd/2 in it; the pump pulse of cycle k must be held (pul 0) when cycle k-1
  passed one and aen was high in both (hold expected), and must run otherwise, except
  after a runt (upd or dnd above RUNT_V x vdd without reaching vdd/2), which the gate
  may catch. gate_missed_n: cycles whose expected hold did not come; gate_false_n:
  cycles held without cause (no pulse or runt before, or aen low in either cycle);
  gate_runt_holds_n: holds after a runt; gate_caught_min_ps: the narrowest upd or dnd
  whose next pump pulse was held; gate_free_max_ps: the widest upd or dnd of an
  aen-high cycle whose next (aen-high) pump pulse ran (0: none); gate_free_q2_fc: the
  largest |q2| of such a cycle, the aid pump's charge that the main path then meets;
  gate_aen_low_pulses_n: cycles of AEN_LOW_CYCLES that passed upd or dnd (the gate must
  not act on them); pul_ps: the shortest pump pulse that ran (its width at vdd/2).
- per cycle 0 .. 22, tagged by the nominal offset (p000, p010, m010, ...; the enable
  cycles 0 and 1 get _en, the cycles with aen low _aenlow): off_ps_TAG, up2_ps_TAG, dn2_ps_TAG,
  upd_ps_TAG, dnd_ps_TAG, q2_fc_TAG, pul_ps_TAG, held_TAG (1: the pump pulse held).

A missing, doubled or garbled line, a point that the deck reports as missing and a
number that is not finite raise spice.SimulationError.
"""

import math
import re
import sys

import spice

NOMINAL_PS = [5, -10, 0, 10, -10, 15, -15, 20, -20, 25, -25, 30, -30, 35, -35, 40, -40, 60, -60,
              100, -100, 60, -60]
OFFSET_TOL_PS = 10.0
ENABLE_CYCLES = (0, 1)
AEN_LOW_CYCLES = (-1, 21, 22)
RUNT_V = 0.2                # share of vdd: a peak above it that misses vdd/2 is a runt

POINT = re.compile(r"^\s*aid_point\s+(-?\d+)" + r"\s+(\S+)" * 8 + r"\s*$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise spice.SimulationError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise spice.SimulationError(f"{what} is not finite: {text!r}")
    return value


def parse(text):
    """{k: (off, up2, dn2, upd, dnd, q2, pul, peak)} for k = -1 .. 22 from the log's text."""
    points = {}
    for line in text.splitlines():
        stripped = line.lstrip()
        if stripped.startswith("aid_point_missing"):
            raise spice.SimulationError(f"the deck found no edge: {stripped}")
        if stripped.startswith("aid_point"):
            match = POINT.match(line)
            if not match:
                raise spice.SimulationError(f"garbled point line: {stripped!r}")
            k = int(match.group(1))
            if k in points:
                raise spice.SimulationError(f"point {k} appears twice")
            points[k] = tuple(_number(v, f"point {k}") for v in match.groups()[1:])
    wanted = list(range(-1, len(NOMINAL_PS)))
    if sorted(points) != wanted:
        raise spice.SimulationError(f"the log holds points {sorted(points)}, not {wanted}")
    return points


def _tag(nominal):
    return ("m" if nominal < 0 else "p") + f"{abs(nominal):03d}"


def _width(value):
    # a pulse that did not reach vdd/2 is printed as 0; a negative width is an error
    if value < 0:
        raise spice.SimulationError(f"a negative pulse width {value}")
    return value


def _zero_crossing(pairs, name):
    """Offset (ps) of zero width from the two smallest |offsets| that pass a pulse."""
    passing = sorted((abs(o), w) for o, w in pairs if w > 0)
    if len(passing) < 2:
        raise spice.SimulationError(f"{name}: fewer than two offsets pass a pulse")
    (o1, w1), (o2, w2) = passing[0], passing[1]
    if w2 <= w1:
        raise spice.SimulationError(f"{name}: the width does not grow with the offset ({w1}, {w2})")
    blocked = [abs(o) for o, w in pairs if w <= 0 and abs(o) < o1]
    line = o1 - w1 * (o2 - o1) / (w2 - w1)
    floor = max(blocked) if blocked else None
    return (line if floor is None else max(line, floor)), floor, o1


def gate_figures(points, vdd):
    """The hand-over gate's figures (module docstring) from the points of every cycle."""
    out = {}
    cycles = sorted(points)
    aen = {k: k not in AEN_LOW_CYCLES for k in cycles}
    passed = {k: _width(points[k][3]) > 0 or _width(points[k][4]) > 0 for k in cycles}
    runt = {k: not passed[k] and points[k][7] > RUNT_V * vdd for k in cycles}
    held = {k: _width(points[k][6]) == 0 for k in cycles}
    ran = [points[k][6] for k in cycles if not held[k]]
    if not ran:
        raise spice.SimulationError("no pump pulse ran in any cycle: the gate or the pulse chain is stuck")
    missed = false = runts = 0
    caught, free, free_q = [], [], []
    for k in cycles[1:]:
        j = k - 1
        both = aen[j] and aen[k]
        expect = both and passed[j]
        if expect and not held[k]:
            missed += 1
        if held[k] and not expect:
            if both and runt[j]:
                runts += 1
            else:
                false += 1
        if expect and held[k]:
            caught.append(max(points[j][3], points[j][4]))
        if both and not held[k]:
            free.append(max(points[j][3], points[j][4]))
            free_q.append(abs(points[j][5]))
    out["gate_missed_n"] = missed
    out["gate_false_n"] = false
    out["gate_runt_holds_n"] = runts
    if caught:
        out["gate_caught_min_ps"] = min(caught)
    out["gate_free_max_ps"] = max(free) if free else 0.0
    out["gate_free_q2_fc"] = max(free_q) if free_q else 0.0
    out["gate_aen_low_pulses_n"] = sum(1 for k in AEN_LOW_CYCLES if k in points and passed[k])
    out["pul_ps"] = min(ran)
    return out


def figures(points, vdd=0.7):
    """Every figure (module docstring); vdd, the supply, for the runt threshold of the gate."""
    out = {}
    for k, nominal in enumerate(NOMINAL_PS):
        off = points[k][0]
        if abs(off - nominal) > OFFSET_TOL_PS:
            raise spice.SimulationError(f"cycle {k}: offset {off:.1f} ps, not {nominal} ps")
    pre = points[-1]
    out["en_pre_up2_ps"] = _width(pre[1])
    out["en_pre_dn2_ps"] = _width(pre[2])
    out["en_pre_q2_fc"] = pre[5]
    en = [points[k] for k in ENABLE_CYCLES]
    out["en_upd_ps"] = max(_width(p[3]) for p in en)
    out["en_dnd_ps"] = max(_width(p[4]) for p in en)
    out["en_q2_fc"] = max(abs(p[5]) for p in en)
    out["en_pair_err_ps"] = max(abs((p[1] - p[2]) - p[0]) for p in en)

    by_nominal = {nominal: points[k] for k, nominal in enumerate(NOMINAL_PS)
                  if k not in ENABLE_CYCLES and k not in AEN_LOW_CYCLES}
    zero = by_nominal[0]
    out["trst_ps"] = min(_width(zero[1]), _width(zero[2]))
    plus, minus = by_nominal[20], by_nominal[-20]
    if plus[0] <= minus[0]:
        raise spice.SimulationError("the +20 and -20 ps cycles are not in order")
    slope = ((plus[1] - plus[2]) - (minus[1] - minus[2])) / (plus[0] - minus[0])
    if slope <= 0:
        raise spice.SimulationError(f"up2 - dn2 does not grow with the offset (slope {slope})")
    out["aid_offset_ps"] = minus[0] - (minus[1] - minus[2]) / slope

    ups = [(p[0], _width(p[3])) for n, p in by_nominal.items() if n > 0]
    dns = [(p[0], _width(p[4])) for n, p in by_nominal.items() if n < 0]
    dz, dz_in, dz_out = _zero_crossing(ups, "upd")
    out["dz_ps"] = dz
    if dz_in is not None:
        out["dz_in_ps"] = dz_in
    out["dz_out_ps"] = dz_out
    dz, dz_in, dz_out = _zero_crossing(dns, "dnd")
    out["dz_dn_ps"] = dz
    if dz_in is not None:
        out["dz_dn_in_ps"] = dz_in
    out["dz_dn_out_ps"] = dz_out

    out.update(gate_figures(points, vdd))

    for k, nominal in enumerate(NOMINAL_PS):
        tag = _tag(nominal) + ("_en" if k in ENABLE_CYCLES else "_aenlow" if k in AEN_LOW_CYCLES else "")
        off, up2, dn2, upd, dnd, q2, pul, peak = points[k]
        out[f"off_ps_{tag}"] = off
        out[f"up2_ps_{tag}"] = up2
        out[f"dn2_ps_{tag}"] = dn2
        out[f"upd_ps_{tag}"] = upd
        out[f"dnd_ps_{tag}"] = dnd
        out[f"q2_fc_{tag}"] = q2
        out[f"pul_ps_{tag}"] = pul
        out[f"held_{tag}"] = 1 if _width(pul) == 0 else 0
    return out


VDD = re.compile(r"(?m)^\s*vdd_v\s*=\s*(\S+)\s*$")


def supply(text):
    """The supply (V) that the deck prints (vdd_v = ...); missing or not a number fails."""
    match = VDD.search(text)
    if not match:
        raise spice.SimulationError("the log holds no vdd_v line")
    value = _number(match.group(1), "vdd_v")
    if not 0.3 < value < 1.2:
        raise spice.SimulationError(f"vdd_v = {value} V is not a supply of this kit")
    return value


def main(argv):
    text = spice.post_log_text(argv)
    for name, value in figures(parse(text), supply(text)).items():
        spice.print_figure(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except spice.SimulationError as error:
        print(f"aid_measure: {error}", file=sys.stderr)
        sys.exit(1)
