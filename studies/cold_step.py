"""Study: the closed-loop deck of bench loop at the cold corner under other simulator
options and maximum steps (no row reads it; docs/failures/loop-cold-timestep.md).

    python3 studies/cold_step.py LOOP.sp OUT NAME STOP_NS STEP_PS ["OPTIONS"] [EXTRA.sp]
    python3 studies/cold_step.py --compare OUT/A OUT/B [FROM_NS]

The first form copies LOOP.sp (the deck that bench loop writes in its run folder) to
OUT/NAME/loop.sp with the transient cut to STOP_NS, the maximum step STEP_PS and, if
given, OPTIONS in place of the deck's `.options` line (the deck's own otherwise) and
the lines of EXTRA.sp before `.end`; copies the kit's start-up file (.spiceinit, as
signoff writes it: the nearest spice/.spiceinit above LOOP.sp, or one beside it); runs ngspice alone
(one thread) there; and prints whether the transient reached its end, the first
"timestep too small" and singular-matrix lines, the points, and the transient's CPU
time in s and in s a ns of simulated time (ngspice's rusage). The second form compares
two such runs over their common span (from FROM_NS, default 0): the ring's rising
edges (vdd / 2) one for one, the largest difference in ps, and vctl's largest
difference in mV on the first run's points. A run that did not reach its end, or
records that can't be read, exit non-zero.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


def variant(src, out, name, stop_ns, step_ps, options=None, extra=None):
    """The deck of one attempt (its folder's loop.sp)."""
    src = Path(src)
    text = src.read_text()
    folder = Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)
    step = step_ps * 1e-12
    tran = re.search(r"^\.tran\s+\S+\s+\S+\s+0\s+\S+\s+uic\s*$", text, re.M)
    if not tran:
        raise SystemExit(f"{src}: no `.tran STEP STOP 0 STEP uic` line")
    text = text[:tran.start()] + f".tran {step:.6e} {stop_ns * 1e-9:.6e} 0 {step:.6e} uic" + text[tran.end():]
    if options:
        opt = re.search(r"^\.options .*$", text, re.M)
        if not opt:
            raise SystemExit(f"{src}: no `.options` line")
        text = text[:opt.start()] + options + text[opt.end():]
    text = text.replace("\nquit\n.endc", "\nrusage all\nquit\n.endc", 1)
    if extra:
        lines = Path(extra).read_text()
        text = text.replace("\n.end\n", "\n" + lines.rstrip("\n") + "\n.end\n")
    (folder / "loop.sp").write_text(text)
    found = [up / "spice" / ".spiceinit" for up in src.resolve().parents if (up / "spice" / ".spiceinit").is_file()]
    found += [up / ".spiceinit" for up in [src.resolve().parent] if (up / ".spiceinit").is_file()]
    init = found[0] if found else src.parent / ".spiceinit"
    if not init.is_file():
        raise SystemExit(f"no start-up file at {init}")
    shutil.copy(init, folder / ".spiceinit")
    return folder


def run(folder, stop_ns):
    with open(folder / "loop.log", "w") as log:
        subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                       stderr=subprocess.STDOUT)
    text = (folder / "loop.log").read_text(errors="replace")
    small = [line for line in text.splitlines() if "imestep too small" in line or "trouble with node" in line]
    singular = [line for line in text.splitlines() if "singular matrix" in line]
    seconds = re.findall(r"^Transient analysis time = ([0-9.eE+-]+)", text, re.M)
    points = re.findall(r"^Transient timepoints = (\d+)", text, re.M)
    ended = bool(seconds) and not small and (folder / "loop.txt").is_file()
    reached = None
    if (folder / "loop.txt").is_file():
        with open(folder / "loop.txt") as stream:
            last = None
            for last in stream:
                pass
        try:
            reached = float(last.split()[0]) * 1e9
        except (AttributeError, ValueError, IndexError):
            reached = None
    sec = float(seconds[-1]) if seconds else float("nan")
    span = reached if reached else stop_ns
    print(f"{folder.name}: {'reached its end' if ended else 'STOPPED'}"
          + (f" at {reached:.3f} ns" if reached is not None else "")
          + f"; points {points[-1] if points else '?'}; transient {sec:.1f} s, {sec / span:.2f} s a ns of the "
          f"{span:.1f} ns run"
          + (f"; {len(singular)} singular-matrix lines, first: {singular[0].strip()}" if singular else "")
          + (f"; {small[0].strip()}" if small else ""), flush=True)
    return ended


def columns(folder):
    path = Path(folder) / "loop.txt"
    with open(path) as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n: data[:, k] for k, n in enumerate(names)}


def compare(a, b, from_ns=0.0, vdd=0.735):
    da, db = columns(a), columns(b)
    end = min(da["time"][-1], db["time"][-1])
    start = from_ns * 1e-9
    ea = spice.crossings(da["time"], da["v(xdut.ring)"], vdd / 2)
    eb = spice.crossings(db["time"], db["v(xdut.ring)"], vdd / 2)
    ea, eb = ea[(ea >= start) & (ea <= end)], eb[(eb >= start) & (eb <= end)]
    if ea.size != eb.size or ea.size == 0:
        raise SystemExit(f"the runs give {ea.size} and {eb.size} ring edges from {from_ns} ns to {end * 1e9:.3f} ns")
    de = (eb - ea) * 1e12
    keep = (da["time"] >= start) & (da["time"] <= end)
    dv = (np.interp(da["time"][keep], db["time"], db["v(xdut.vctl)"]) - da["v(xdut.vctl)"][keep]) * 1e3
    k = int(np.argmax(np.abs(de)))
    print(f"{Path(b).name} against {Path(a).name}, {from_ns:g} to {end * 1e9:.3f} ns: {ea.size} ring edges, "
          f"largest difference {de[k]:+.4f} ps (edge at {ea[k] * 1e9:.3f} ns), mean {de.mean():+.4f} ps, "
          f"last {de[-1]:+.4f} ps; vctl largest difference {np.max(np.abs(dv)):.4f} mV", flush=True)
    # ring minus ref_buf, the nearest ring edge to each reference edge plus 60 ps
    # (refd), each run against its own reference: what the bench's figures read
    offs, vref = [], []
    for d in (da, db):
        ref = spice.crossings(d["time"], d["v(ref_buf)"], vdd / 2)
        ring = spice.crossings(d["time"], d["v(xdut.ring)"], vdd / 2)
        ref = ref[(ref >= max(start, ring[0])) & (ref + 0.2e-9 <= min(end, ring[-1]))]
        aim = ref + 60e-12
        after = np.searchsorted(ring, aim)
        late, early = ring[after], ring[after - 1]
        offs.append(np.where(late - aim < aim - early, late, early) - ref)
        vref.append(np.interp(ref, d["time"], d["v(xdut.vctl)"]))
    m = min(offs[0].size, offs[1].size)
    do = (offs[1][:m] - offs[0][:m]) * 1e12
    dvr = (vref[1][:m] - vref[0][:m]) * 1e3
    print(f"  ring - ref_buf over {m} reference cycles: largest difference {do[np.argmax(np.abs(do))]:+.4f} ps, "
          f"mean {do.mean():+.4f} ps, last {do[-1]:+.4f} ps; vctl at the reference edges {dvr.min():+.4f} to "
          f"{dvr.max():+.4f} mV", flush=True)


def main(argv):
    if argv and argv[0] == "--compare" and len(argv) in (3, 4):
        compare(argv[1], argv[2], float(argv[3]) if len(argv) == 4 else 0.0)
        return 0
    if len(argv) not in (5, 6, 7):
        print(__doc__, file=sys.stderr)
        return 2
    src, out, name, stop_ns, step_ps = argv[0], argv[1], argv[2], float(argv[3]), float(argv[4])
    folder = variant(src, out, name, stop_ns, step_ps, argv[5] if len(argv) > 5 and argv[5] else None,
                     argv[6] if len(argv) > 6 else None)
    return 0 if run(folder, stop_ns) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
