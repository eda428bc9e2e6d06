"""Design study: the hand-over from the aid loop to the main loop in a cycle model (no row reads it).

A reference-cycle model of the whole loop's acquisition (model, not transistors): the
main path as the sampled linear model of model/loop_gain.py (its filter, G_t, K_VCO, the
pump pulse's delay and width, the track-and-hold carry), its charge a cycle clipped at
the saturated charge outside the capture; the aid path as a table of its charge a cycle
against the ring's offset from refd, read from the "row:" lines that studies/aid_zone.py
prints (transistors: bench model's aid deck or the real-ring deck), delivered as a
narrow pulse at refd; the hand-over gate as the rule that a cycle in which the
dead-zone creator passes a pulse holds the main pump's next pulse off. The edges are the
creator's (where upd or dnd first passes, from the same output's "edge:" lines).

From each start (the ring late or early by --starts ps of the lock point, every node
settled) it prints the trajectory's figures: the cycle of the last aid pulse, the
offset and the frequency error there, the peak past the lock point after it, and the
cycles until the offset stays within 10 ps and 2 ps of the lock point; and beside them
the linear model's response from the same offset at the hand-over with no frequency
error (the start the linear model assumes).

    python3 studies/aid_handover.py AID_ZONE_OUTPUT --lock PS [--gt NA_PS] [--kvco GHZ_V]
        [--n 28] [--corner tt] [--qsat FC] [--capture LO,HI] [--aid-scale X] [--starts ...]
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop_gain  # noqa: E402

SCALES = {"tt": (1.0, 1.0), "ss": (1.15, 1.15), "ff": (0.85, 0.85)}
ROW = re.compile(r"^row:\s+([-+\d.]+) ps\s+upd\s+([\d.]+)\s+dnd\s+([\d.]+) ps\s+q\s+([-+\d.]+) fC")
EDGE = re.compile(r"^edge: (up|down) ([-+\d.]+) ps")


def read_output(path):
    """(rows (offset s, upd s, dnd s, q C), {'up': s, 'down': s}) from an aid_zone output."""
    rows, edges = [], {}
    for line in Path(path).read_text().splitlines():
        m = ROW.match(line)
        if m:
            o, u, d, q = (float(v) for v in m.groups())
            rows.append((o * 1e-12, u * 1e-12, d * 1e-12, q * 1e-15))
        m = EDGE.match(line)
        if m:
            edges[m.group(1)] = float(m.group(2)) * 1e-12
    if len(rows) < 6 or set(edges) != {"up", "down"}:
        raise SystemExit(f"{path}: no rows and edges of a complete aid_zone run")
    return sorted(rows), edges


def simulate(loop, aid_loop, start, cycles, lock, edges, table, qsat, capture, scale, gate=True):
    """e (s, offset less lock) at each cycle, and the cycles with an aid pulse."""
    phi, g_main = loop_gain.cycle_map(loop)
    _, g_aid = loop_gain.cycle_map(aid_loop)
    offs = np.array([r[0] for r in table])
    qs = np.array([r[3] for r in table])
    x = np.array([0.0, 0.0, 0.0, start])
    held, hold_next = 0.0, False
    out, aid_cycles = [start], []
    for k in range(cycles):
        o = lock + x[3]
        # the main path: linear in e inside the capture, saturated (the error's sign) outside
        lin = loop.gt * loop_gain.T_REF * x[3]
        if not capture[0] <= o <= capture[1]:
            lin = qsat[1] if o > capture[1] else -qsat[0]
        held = (1 - loop.carry) * lin + loop.carry * held
        q_main = 0.0 if (gate and hold_next) else float(np.clip(held, -qsat[0], qsat[1]))
        passed = o > edges["up"] or o < edges["down"]
        q_aid = scale * float(np.interp(o, offs, qs)) if passed else 0.0
        if passed:
            aid_cycles.append(k)
        hold_next = passed
        x = phi @ x + g_main * q_main + g_aid * q_aid
        out.append(x[3])
    return np.array(out), aid_cycles


def settle(e, band):
    outside = np.nonzero(np.abs(e) > band)[0]
    return int(outside[-1] + 1) if outside.size else 0


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("output")
    p.add_argument("--lock", type=float, required=True, help="ps")
    p.add_argument("--gt", type=float, default=6.5, help="nA/ps at the trimmed code")
    p.add_argument("--kvco", type=float, default=5.0, help="GHz/V")
    p.add_argument("--n", type=int, default=28)
    p.add_argument("--corner", default="tt", choices=sorted(SCALES))
    p.add_argument("--qsat", default="1.2,1.2", help="fC, down,up")
    p.add_argument("--capture", default="-41.5,41.4", help="ps")
    p.add_argument("--delay", type=float, default=0.741, help="ns, the pump pulse's centre after refd")
    p.add_argument("--td", type=float, default=1.024, help="ns")
    p.add_argument("--carry", type=float, default=0.26)
    p.add_argument("--aid-scale", type=float, default=1.0)
    p.add_argument("--starts", default="62.5,45,-45,-62.5", help="ps from the lock point")
    p.add_argument("--cycles", type=int, default=120)
    p.add_argument("--shift", help="ps, up,down: move each side's edge and its charge table by these")
    a = p.parse_args(argv)
    rows, edges = read_output(a.output)
    if a.shift:
        su, sd = (float(v) * 1e-12 for v in a.shift.split(","))
        rows = sorted([(r[0] + su, *r[1:]) for r in rows if r[0] > 0] + [(r[0] + sd, *r[1:]) for r in rows if r[0] < 0]
                      + [r for r in rows if r[0] == 0])
        edges = {"up": edges["up"] + su, "down": edges["down"] + sd}
    rs, cs = SCALES[a.corner]
    filt = loop_gain.read_filter(rscale=rs, cscale=cs)
    loop = loop_gain.Loop(filt, a.gt * 1e3, a.kvco * 1e9, a.n, a.delay * 1e-9, td=a.td * 1e-9, carry=a.carry)
    aid_loop = loop_gain.Loop(filt, a.gt * 1e3, a.kvco * 1e9, a.n, 0.06e-9, td=0.04e-9, carry=0.0)
    lock = a.lock * 1e-12
    qsat = tuple(float(v) * 1e-15 for v in a.qsat.split(","))
    capture = tuple(float(v) * 1e-12 for v in a.capture.split(","))
    print(f"edges {edges['up'] * 1e12:+.2f} / {edges['down'] * 1e12:+.2f} ps, lock {a.lock:+.2f} ps "
          f"({(edges['up'] - lock) * 1e12:.1f} / {(lock - edges['down']) * 1e12:.1f} ps from it); aid charge x "
          f"{a.aid_scale}; G_t {a.gt} nA/ps, K_VCO {a.kvco} GHz/V, N = {a.n}, {a.corner}")
    phi, g_main = loop_gain.cycle_map(loop)
    for s in (float(v) * 1e-12 for v in a.starts.split(",")):
        e, aid = simulate(loop, aid_loop, s, a.cycles, lock, edges, rows, qsat, capture, a.aid_scale)
        if aid:
            k = aid[-1] + 1
            e_h = e[k]
            slope = (e[k + 1] - e[k])
            lin = loop_gain.sampled_response(loop, e_h, a.cycles - k)
            after = e[k:]
            peak = after[np.argmax(-np.sign(s) * after)]
            lin_peak = lin[np.argmax(-np.sign(e_h) * lin)]
            lin0 = loop_gain.sampled_response(loop, s, a.cycles)
            peak0 = lin0[np.argmax(-np.sign(s) * lin0)]
            print(f"start {s * 1e12:+6.1f} ps: linear model alone from it: peak {peak0 * 1e12:+6.2f} ps, within 10 ps "
                  f"from cycle {settle(lin0, 10e-12)}, 2 ps from {settle(lin0, 2e-12)}")
            print(f"start {s * 1e12:+6.1f} ps: last aid pulse in cycle {aid[-1]} ({len(aid)} cycles); hand-over at "
                  f"{e_h * 1e12:+6.2f} ps moving {slope * 1e12:+.2f} ps a cycle; peak after it {peak * 1e12:+6.2f} ps "
                  f"(linear model from rest there: {lin_peak * 1e12:+6.2f} ps); within 10 ps from cycle "
                  f"{settle(e, 10e-12)}, 2 ps from {settle(e, 2e-12)} (linear from the hand-over: "
                  f"{k + settle(lin, 10e-12)}, {k + settle(lin, 2e-12)})")
        else:
            print(f"start {s * 1e12:+6.1f} ps: no aid pulse; within 10 ps from cycle {settle(e, 10e-12)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
