"""Mismatch sensitivity of Eclap's reference path: ps per mV of refd, the window and T_d.

Not a signoff bench (no row reads it); a design tool for refbuf, wingen and ibias
whose figures the blocks' headers quote. Method: one short transient of ibias +
refbuf + wingen (the window bench's source, pad and loads, the APD replaced by gate
stand-ins of its input load) per device, with BSIM-CMG's delvtrand on that one
device only, all in one ngspice process (alterparam and reset between runs), and a
nominal run first. Each figure's shift over the offset gives ps per mV; with 12 mV
one sigma per instance the sigma of a figure is sqrt(sum((s_i * 12 mV)^2)), the
shares s_i^2 / sum(s^2). Linear in each offset: a check over a few random seeds
(all devices at once, one default_rng(seed) in the order of this script's device list,
not benches/mismatch.py's draw keyed by the instance's name) can follow with --seeds.

Figures (times from ref_in's rising half-swing crossing; half swing = vdd/2):
  refd_ps   refd's rising edge (the window's centre, the APD's reference input)
  width_ps  win's width at half swing
  td_ps     pul's width at half swing (T_d)

Run: python3 benches/refpath_sens.py --corner tt --temp 25 --out build/sens/tt25
     [--devices REGEX] [--dv 0.012] [--seeds 1,2,3]
Writes deck.sp and run.log in --out and prints one line a device and the sums.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CORNERS = {"tt": ("TT", 0.70), "ss": ("SS", 0.665), "ff": ("FF", 0.735)}
BLOCKS = ("ibias", "refbuf", "wingen")
# The kit under $PDK_ROOT (an empty path when it is not set: the run then fails on the missing model).
MODELS = os.path.join(os.environ.get("PDK_ROOT", ""), "asap7", "models", "ngspice")

CIRCUIT = """\
vdd vdd 0 {vdd}
vdl vdl 0 pwl(0 0 100p {vdd})
xib vdd vbn vbp vdd 0 ibias
cbn vbn 0 20f
cbp vbp 0 20f
vref refs 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rref refs ref_in 200
cpad ref_in 0 10f
xrb ref_in ref_buf vdl 0 refbuf
clog ref_buf 0 28f
xwg ref_buf vbn win refd pul pulb rst_pac vdl vdl 0 wingen
* the APD's input load: refd 4 + 4 fins (its input gate and rb), win 10 fins
Nnar1 ard refd 0 0 nmos_rvt l=20n nfin=2
Npar1 ard refd vdl vdl pmos_rvt l=20n nfin=2
Nnar2 ard2 refd 0 0 nmos_rvt l=20n nfin=2
Npar2 ard2 refd vdl vdl pmos_rvt l=20n nfin=2
Nnwa wa win 0 0 nmos_rvt l=20n nfin=2
Npwa wa win vdl vdl pmos_rvt l=20n nfin=2
Nnwb wb win 0 0 nmos_rvt l=20n nfin=1
Npwb wb win vdl vdl pmos_rvt l=20n nfin=1
Nnwc wc win 0 0 nmos_rvt l=20n nfin=2
Npwc wc win vdl vdl pmos_rvt l=20n nfin=2
cpfd refd 0 1f
cpul pul 0 4f
cpulb pulb 0 4f
crst rst_pac 0 3f
.options method=trap abstol=1e-10 klu
.save v(ref_in) v(win) v(refd) v(pul)
"""

MEAS = """\
tran 1p {stop} 0 1p
let half = vsup/2
meas tran t_in when v(ref_in)=half rise=1 from=0.4n
meas tran t_wr when v(win)=half rise=1 from=0.45n
meas tran t_wf when v(win)=half fall=1 from=0.45n
meas tran t_rd when v(refd)=half rise=1 from=0.45n
{pulmeas}let refd_ps = (t_rd - t_in)*1e12
let width_ps = (t_wf - t_wr)*1e12
{tdlet}echo "ROW {name} $&refd_ps $&width_ps $&td_ps"
destroy all
"""

DEVICE = re.compile(r"^\s*([Nn]\S*)\s")


def parametrize(text, block):
    """(the cell text with delvtrand={dv_block_dev} on every device line, [param names])."""
    out, names = [], []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and not line.lstrip().startswith("*"):
            if re.search(r"(?i)delvtrand", line):
                raise ValueError(f"{block}: a device already has delvtrand: {line}")
            name = f"dv_{block}_{match.group(1)}".lower()
            if name in names:
                raise ValueError(f"{block}: device {match.group(1)} appears twice")
            names.append(name)
            out.append(f"{line} delvtrand={{{name}}}")
        else:
            out.append(line)
    if not names:
        raise ValueError(f"{block}: no device lines")
    return "\n".join(out) + "\n", names


def sigma(sens, dv_sigma):
    """(sigma of the figure, {device: share}) from {device: ps per V} and the offset sigma (V)."""
    total = sum((s * dv_sigma) ** 2 for s in sens.values())
    if total == 0:
        return 0.0, {k: 0.0 for k in sens}
    return math.sqrt(total), {k: (s * dv_sigma) ** 2 / total for k, s in sens.items()}


FAILED = re.compile(r"(?i)transient solution failed|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such vector|unable to find definition|unknown subckt")


def check_log(log):
    """Raise if the ngspice log shows a failed or aborted analysis (a failed run can
    print rows of stale or zero figures)."""
    match = FAILED.search(log)
    if match:
        raise ValueError(f"ngspice failed: {match.group(0)}")


def run_ngspice(out, deck):
    """Write deck (lines) and its .spiceinit into folder out, run ngspice in batch on one
    thread there, keep its log as run.log and return its standard output; raise if the
    log shows a failed or aborted analysis."""
    osdi = Path(os.environ.get("PDK_ROOT", "")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SystemExit(f"the kit's BSIM-CMG model is missing: {osdi} ($PDK_ROOT)")
    (out / "deck.sp").write_text("\n".join(deck))
    (out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                    f"set numdgt=10\nosdi {osdi}\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out.resolve()))
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=out, capture_output=True, text=True, env=env)
    (out / "run.log").write_text(log.stdout + log.stderr)
    check_log(log.stdout + log.stderr)
    return log.stdout


def parse_rows(log):
    """{name: (refd_ps, width_ps, td_ps)} from the ROW lines of a log; a garbled row raises."""
    rows = {}
    for line in log.splitlines():
        if line.startswith("ROW "):
            words = line.split()
            if len(words) != 5:
                raise ValueError(f"garbled row: {line}")
            values = tuple(float(w) for w in words[2:])
            if not all(math.isfinite(v) for v in values):
                raise ValueError(f"non-finite row: {line}")
            rows[words[1]] = values
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=CORNERS, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--devices", default=".", help="regex on dv_block_device names")
    parser.add_argument("--dv", type=float, default=0.012, help="threshold shift (V), + = higher |Vth|")
    parser.add_argument("--seeds", default="", help="comma list: random draws of all devices")
    parser.add_argument("--stop", default="2.45n")
    parser.add_argument("--src", default="analog")
    parser.add_argument("--no-td", action="store_true", help="stop after the window: no T_d")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    model, vdd = CORNERS[args.corner]
    cells, names = [], []
    for block in BLOCKS:
        text, found = parametrize(Path(args.src, f"{block}.sp").read_text(), block)
        cells.append(text)
        names += found
    chosen = [n for n in names if re.search(args.devices, n)]
    if not chosen and not args.seeds:
        raise SystemExit("no device matches --devices")
    deck = [f"* refpath_sens {args.corner} {args.temp} C",
            f".include {MODELS}/7nm_{model}.pm",
            f".temp {args.temp:g}", f".param vdd={vdd}", ".param rscale=1.0",
            ".param cscale=1.0", ".param cwire=0.15f", ".csparam vsup={vdd}"]
    deck += [f".param {n}=0" for n in names]
    deck += cells + [CIRCUIT, ".control", "set num_threads=1"]
    def meas(name):
        # --no-td: a run cut short after the window (refd and width only), td printed as 0
        pulmeas = "" if args.no_td else ("meas tran t_pr when v(pul)=half rise=1 from=0.45n\n"
                                         "meas tran t_pf when v(pul)=half fall=1 from=0.45n\n")
        tdlet = "let td_ps = 0\n" if args.no_td else "let td_ps = (t_pf - t_pr)*1e12\n"
        return MEAS.format(stop=args.stop, name=name, pulmeas=pulmeas, tdlet=tdlet)
    deck.append(meas("nominal"))
    for n in chosen:
        # delvtrand = -dvt (benches/mismatch.py): a positive dvt raises |Vth|
        deck += [f"alterparam {n}={-args.dv:.6e}", "reset",
                 meas(n), f"alterparam {n}=0"]
    for seed in [int(s) for s in args.seeds.split(",") if s]:
        rng = np.random.default_rng(seed)
        draw = {n: float(rng.normal(0.0, args.dv)) for n in names}
        deck += [f"alterparam {n}={-d:.6e}" for n, d in draw.items()] + ["reset"]
        deck.append(meas(f"seed{seed}"))
        deck += [f"alterparam {n}=0" for n in names]
        (out / f"seed{seed}.txt").write_text("".join(f"{n} {d:.6e}\n" for n, d in draw.items()))
    deck += [".endc", ".end", ""]
    log = run_ngspice(out, deck)
    rows = parse_rows(log)
    if "nominal" not in rows:
        raise SystemExit("no nominal row: see run.log")
    missing = [n for n in chosen if n not in rows]
    if missing:
        raise SystemExit(f"no row for {missing[:5]}...: see run.log")
    nom = rows["nominal"]
    print(f"nominal refd_ps {nom[0]:.3f} width_ps {nom[1]:.3f} td_ps {nom[2]:.2f}")
    sens = [{}, {}, {}]
    print("device  d_refd d_width d_td (ps per mV)")
    for n in chosen:
        d = [(rows[n][i] - nom[i]) / (args.dv * 1e3) for i in range(3)]
        for i in range(3):
            sens[i][n] = d[i] * 1e3
        print(f"{n} {d[0]:+.4f} {d[1]:+.4f} {d[2]:+.4f}")
    for i, fig in enumerate(("refd", "width", "td")):
        s, share = sigma(sens[i], 0.012)
        top = sorted(share.items(), key=lambda kv: -kv[1])[:8]
        print(f"SIGMA {fig} {s:.3f} ps  " + " ".join(f"{k}:{v:.2f}" for k, v in top))
    for seed in [int(s) for s in args.seeds.split(",") if s]:
        key = f"seed{seed}"
        if key in rows:
            print(f"{key} " + " ".join(f"{rows[key][i] - nom[i]:+.3f}" for i in range(3)))
        else:
            print(f"{key} no row")


if __name__ == "__main__":
    sys.exit(main())
