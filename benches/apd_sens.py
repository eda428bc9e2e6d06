"""Mismatch sensitivity of Eclap's APD: ps per mV of up - dn at coincident edges.

Not a signoff bench (no row reads it); a design tool whose figures analog/apd.sp's
header quotes. Method: the APD alone, its reference input (ref_buf, refd at the top)
and its ring input each driven by a 4 + 4 fin inverter (no offsets) from an ideal
square with 20 ps edges through 1 kohm, the two rising edges at the same instant
(the ring's later by the parameter ringskew in the gain run); win an ideal 0-to-vdd
pulse with 15 ps edges, at half swing from about 46 ps before to 46 ps after that
instant (tt's window); up and dn into 2 fF. A warm-up cycle, then the measured one
(0.8 ns period, edges near 0.31 and 1.11 ns). One short transient per device with BSIM-CMG's
delvtrand on that device only (alterparam and reset, one ngspice process), a
nominal run first and one with the ring 5 ps late for the gain. The figure is
up - dn (half-swing widths), which the PAC and pump integrate: its shift over the
offset, divided by the gain d(up - dn)/d(skew), is the APD's input-referred offset
(static phase error, ps per mV). Sigma at 12 mV a device: root sum of squares.

Run: python3 benches/apd_sens.py --corner tt --temp 25 --out build/sens/apd_tt25
"""

import argparse
import re
import sys
from pathlib import Path

import refpath_sens as rp

CIRCUIT = """\
* the supply ramps from 0 V in 100 ps: a trivial operating point (the APD's own at
* -40 C did not converge with the supply up)
vdd vdd 0 pwl(0 0 100p {vdd})
* inverted squares: each inverter's output rises at 0.3 ns and 1.1 ns plus its delay
vr rs 0 pulse({vdd} 0 0.3n 20p 20p 0.38n 0.8n)
vv vs 0 pulse({vdd} 0 {0.3n+ringskew} 20p 20p 0.38n 0.8n)
rr rs rsi 1k
rv vs vsi 1k
Nnr refd rsi 0 0 nmos_rvt l=20n nfin=4
Npr refd rsi vdd vdd pmos_rvt l=20n nfin=4
Nnv ring vsi 0 0 nmos_rvt l=20n nfin=4
Npv ring vsi vdd vdd pmos_rvt l=20n nfin=4
cwr refd 0 0.15f
cwv ring 0 0.15f
* the window: half swing from about 46 ps before refd's rise to 46 ps after
vw win 0 pulse(0 {vdd} 0.2615n 15p 15p 77p 0.8n)
xapd refd ring win up dn vdd 0 apd
cup up 0 2f
cdn dn 0 2f
.options method=trap abstol=1e-10 klu
.save v(refd) v(ring) v(up) v(dn) v(win)
"""

MEAS = """\
tran 1p 1.3n 0 1p
let half = vsup/2
meas tran t_rd when v(refd)=half rise=1 from=0.9n
meas tran t_wr when v(win)=half rise=1 from=0.9n
meas tran t_wf when v(win)=half fall=1 from=0.9n
meas tran t_rg when v(ring)=half rise=1 from=0.9n
meas tran t_ur when v(up)=half rise=1 from=0.9n
meas tran t_uf when v(up)=half fall=1 from=0.9n
meas tran t_dr when v(dn)=half rise=1 from=0.9n
meas tran t_df when v(dn)=half fall=1 from=0.9n
let up_ps = (t_uf - t_ur)*1e12
let dn_ps = (t_df - t_dr)*1e12
let skew_ps = (t_rg - t_rd)*1e12
let wo_ps = ((t_wr + t_wf)/2 - t_rd)*1e12
echo "WIN {name} $&wo_ps"
echo "ROW {name} $&up_ps $&dn_ps $&skew_ps"
destroy all
"""


def detector_gain(nom, skewed):
    """d(up - dn)/d(ring late) from two (up_ps, dn_ps, skew_ps) rows; below 0.3 raises."""
    step = skewed[2] - nom[2]
    if not abs(step) > 0.5:
        raise ValueError(f"the skew run moved the ring by {step} ps only")
    gain = ((skewed[0] - skewed[1]) - (nom[0] - nom[1])) / step
    if not gain > 0.3:
        raise ValueError(f"APD gain {gain} from the skew run: not a working detector")
    return gain


def offset_per_mv(nom, row, gain, dv):
    """Input-referred offset (ps per mV, + = as if the ring were late) of a row whose
    one device has a threshold shift dv (V), from the nominal row and the gain."""
    return ((row[0] - row[1]) - (nom[0] - nom[1])) / gain / (dv * 1e3)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=rp.CORNERS, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--devices", default=".")
    parser.add_argument("--dv", type=float, default=0.012)
    parser.add_argument("--src", default="analog")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    model, vdd = rp.CORNERS[args.corner]
    text, names = rp.parametrize(Path(args.src, "apd.sp").read_text(), "apd")
    chosen = [n for n in names if re.search(args.devices, n)]
    deck = [f"* apd_sens {args.corner} {args.temp} C",
            f".include {rp.MODELS}/7nm_{model}.pm",
            f".temp {args.temp:g}", f".param vdd={vdd}", ".param rscale=1.0",
            ".param cscale=1.0", ".param cwire=0.15f", ".csparam vsup={vdd}",
            ".param ringskew=0"]
    deck += [f".param {n}=0" for n in names]
    deck += [text, CIRCUIT, ".control", "set num_threads=1"]
    deck.append(MEAS.format(name="nominal"))
    deck += ["alterparam ringskew=5p", "reset", MEAS.format(name="skew5"), "alterparam ringskew=0"]
    for n in chosen:
        deck += [f"alterparam {n}={-args.dv:.6e}", "reset", MEAS.format(name=n), f"alterparam {n}=0"]
    deck += [".endc", ".end", ""]
    log = rp.run_ngspice(out, deck)
    rows = rp.parse_rows(log)
    if "nominal" not in rows or "skew5" not in rows:
        raise SystemExit("no nominal or skew row: see run.log")
    missing = [n for n in chosen if n not in rows]
    if missing:
        raise SystemExit(f"no row for {missing[:5]}: see run.log")
    nom, sk = rows["nominal"], rows["skew5"]
    diff0 = nom[0] - nom[1]
    gain = detector_gain(nom, sk)
    print(f"nominal up_ps {nom[0]:.3f} dn_ps {nom[1]:.3f} skew_ps {nom[2]:.3f} up-dn {diff0:+.3f} gain {gain:.3f}")
    sens = {}
    for n in chosen:
        d = offset_per_mv(nom, rows[n], gain, args.dv)
        sens[n] = d * 1e3
        print(f"{n} {d:+.4f} ps/mV (up {rows[n][0] - nom[0]:+.3f} dn {rows[n][1] - nom[1]:+.3f} ps)")
    s, share = rp.sigma(sens, 0.012)
    top = sorted(share.items(), key=lambda kv: -kv[1])[:12]
    print(f"SIGMA offset {s:.3f} ps  " + " ".join(f"{k}:{v:.3f}" for k, v in top))


if __name__ == "__main__":
    sys.exit(main())
