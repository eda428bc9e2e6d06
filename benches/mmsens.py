"""Mismatch sensitivity of the pump and the PAC: the lock point's shift in ps per mV of one device's threshold.

A design aid for analog/pump.sp and analog/pac.sp (their headers give the figures),
not a row's bench. Hand decks with the header that signoff writes (the corner's model
file, temperature, vdd, rscale and cscale), the kit cells and ibias taken from a
cells.spice of bench pacpump, the blocks from SRC/analog. Each device line of the block
under test gets delvtrand = -d (d: +|Vth| in V, benches/mismatch.py's sign), a
parameter that the deck's control loop sets to 2 mV for one device at a time.

PAC deck: rst_pac high until 0.3 ns, then up and dn, both t_rst wide, from 0.6 ns
(ideal pulses through two kit inverters as in bench pacpump), the pump loading vp and
vn with pul low; VP - VN read at 0.95 ns. Shift = -d(VP - VN)/K_PAC, K_PAC from a run
with t_rst + 5 ps. Only the up half's own devices run (the dn half is its mirror
image: its figures are minus the up half's, and the RSS counts both), not the shared
bias and code devices (no first-order effect on VP - VN: 0 in a full run) nor the
legs that are off at the code.
Pump deck: DC operating point of the pump alone, pul high, vp = vn = the PAC's locked
level, icp at 0.35 V. Shift = -dI/(g_m x K_PAC), dI the change of the net current
into icp, g_m = dI/dVP (1 mV). It leaves out the track and hold and the edges.

usage: mmsens.py CELLS SRC CORNER TRST_PS OUTDIR [CODE]   (runs ngspice twice)
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import spice

CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0),
    "ss": ("SS", 0.665, 125, 1.15),
    "ff": ("FF", 0.735, -40, 0.85),
}
DV = 2e-3   # V of threshold shift per run


def subckt(text, name):
    m = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not m:
        raise spice.SimulationError(f"no .subckt {name}")
    return m.group(0)


def kit_part(cells):
    """The kit cells and ibias of a signoff cells.spice of bench pacpump (all before '* pac')."""
    text = Path(cells).read_text()
    if "* pac" not in text:
        raise spice.SimulationError(f"{cells}: no '* pac' line; not a cells.spice of bench pacpump")
    cut = text.index("* pac")
    return text[:cut]


def param_block(body, blk, inv_cells, devs, params, extra):
    """Give every N line delvtrand={-d_blk_dev}; kit inverters get own copies."""
    out = []
    for line in body.splitlines():
        w = line.split()
        if w and w[0][0] in "Nn" and not line.startswith("*"):
            code = line.split("$")[0].rstrip()
            p = f"d_{blk}_{w[0].lower()}"
            params.append(p)
            devs.append((p, f"{blk}.{w[0]}"))
            out.append(f"{code} delvtrand={{-{p}}}")
        elif w and w[0][0] in "Xx" and w[-1] in inv_cells:
            inst = w[0].lower()
            cell = w[-1]
            new = f"{cell}_{blk}_{inst}"
            cbody = inv_cells[cell]
            cl = []
            for l2 in cbody.splitlines():
                w2 = l2.split()
                if l2.lower().startswith(".subckt"):
                    cl.append(l2.replace(cell, new, 1))
                elif w2 and w2[0][0] in "Nn":
                    p = f"d_{blk}_{inst}_{w2[0].lower()}"
                    params.append(p)
                    devs.append((p, f"{blk}.{w[0]}.{w2[0]}"))
                    cl.append(l2.split("$")[0].rstrip() + f" delvtrand={{-{p}}}")
                else:
                    cl.append(l2)
            extra.append("\n".join(cl))
            out.append(" ".join(w[:-1] + [new]))
        else:
            out.append(line)
    return "\n".join(out)


def header(corner):
    proc, vdd, temp, sc = CORNERS[corner]
    return (f"* sensitivity deck at {corner}, {vdd} V, {temp} C\n"
            f".include {os.environ.get('PDK_ROOT', '')}/asap7/models/ngspice/7nm_{proc}.pm\n"
            f".temp {temp}\n.param vdd={vdd}\n.param rscale={sc}\n.param cscale={sc}\n"
            f".param cwire=0.15f\n")


def write_deck(cells, src, corner, block, outdir, code=8, trst=30.0, nominal_only=False):
    """Write OUTDIR/BLOCK_CORNER.sp. trst: t_rst in ps (pac) or the locked level in V (pump)."""
    kit = kit_part(cells)
    inv_cells = {c: subckt(kit, c) for c in ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R")}
    pac = subckt(Path(src, "analog/pac.sp").read_text(), "pac")
    pump = subckt(Path(src, "analog/pump.sp").read_text(), "pump")
    devs, params, extra = [], [], []
    if block == "pac":
        pac = param_block(pac, "pac", inv_cells, devs, params, extra)
    else:
        pump = param_block(pump, "pump", inv_cells, devs, params, extra)
    bits = [(code >> k) & 1 for k in range(5)]
    d = [header(corner), kit, pac, pump, *extra]
    d.append(".param " + " ".join(f"{p}=0" for p in params))
    d.append("vsup vdd 0 {vdd}\nxib vdd vbn vbp vdd 0 ibias")
    for k, b in enumerate(bits):
        d.append(f"vg{k} g{k} 0 {{{b}*vdd}}")
    tr = 15e-12
    if block == "pac":
        # rst_pac high until 0.3 ns; up and dn both trst wide from 0.6 ns (ideal source,
        # two kit inverters as in bench pacpump); the pump loads vp, vn with pul low.
        t0 = 0.6e-9
        d.append(f".param trst={trst}p tr=15p")
        d.append(f"vsu su0 0 pulse(0 {{vdd}} {{{t0}-tr/2}} {{tr}} {{tr}} {{trst-tr}} 10n)")
        d.append(f"vsd sd0 0 pulse(0 {{vdd}} {{{t0}-tr/2}} {{tr}} {{tr}} {{trst-tr}} 10n)")
        d.append("xbu1 0 vdd su0 su1 INVx2_ASAP7_75t_R\nxbu2 0 vdd su1 up INVx2_ASAP7_75t_R")
        d.append("xbd1 0 vdd sd0 sd1 INVx2_ASAP7_75t_R\nxbd2 0 vdd sd1 dn INVx2_ASAP7_75t_R")
        d.append("vsr sr0 0 pwl(0 {vdd} 0.3n {vdd} 0.315n 0)")
        d.append("xbr1 0 vdd sr0 sr1 INVx1_ASAP7_75t_R\nxbr2 0 vdd sr1 rstp INVx1_ASAP7_75t_R")
        d.append("xpac up dn rstp g0 g1 g2 g3 g4 vbp vp vn vdd 0 pac")
        d.append("vpl pul 0 0\nvplb pulb 0 {vdd}\nvicp icp 0 0.35")
        d.append("xpmp vp vn pul pulb icp vbn vdd 0 pump")
        d.append("cw1 up 0 {cwire}\ncw2 dn 0 {cwire}\ncw5 rstp 0 {cwire}")
        d.append(".options method=trap")
        c = [".control", "set num_threads=1", "save v(vp) v(vn) v(xpac.vr)",
             "tran 1p 1.0n 0 1p",
             "meas tran vp0 find v(vp) at=0.95n", "meas tran vn0 find v(vn) at=0.95n",
             "meas tran vr0 find v(xpac.vr) at=0.55n",
             "set vp0 = $&vp0", "set vn0 = $&vn0", "set vr0 = $&vr0",
             f"alterparam trst={trst + 5}p", "reset", "tran 1p 1.0n 0 1p",
             "meas tran vp5 find v(vp) at=0.95n",
             "let kpac = (vp5 - $vp0)/5",
             "echo \"NOM vp=$vp0 vn=$vn0 vr=$vr0 kpac_mv_ps=$&kpac\"",
             f"alterparam trst={trst}p"]
        # common devices (shared by both halves: no first-order effect on VP - VN, 0 in the
        # full run at tt), the dn half (the mirror image of the up half: its figure is
        # minus the up half's) and the legs that are off at the code are not run
        skip = re.compile(r"^pac\.(Nlb|Xgi|Ng[npu]\d|Nrl|Nrep|Xri|Nd|Xdi|Ncn|Nrn)")
        off = [f"Nu{k}" for k in range(4) if not bits[k]] + ([] if bits[4] else ["Nuc", "Nu0c", "Nu1c", "Nu2c", "Nu3c", "Nug"])
        offre = re.compile(r"^pac\.(" + "|".join(off) + r")[a-z]?$") if off else None
        for p, name in devs:
            if skip.match(name) or (offre and offre.match(name)) or nominal_only:
                continue
            c += [f"alterparam {p}={DV}", "reset", "tran 1p 1.0n 0 1p",
                  "meas tran vpx find v(vp) at=0.95n", "meas tran vnx find v(vn) at=0.95n",
                  "let dd = ((vpx - vnx) - ($vp0 - $vn0))*1e3",
                  f"echo \"DEV {name} dvpn_mv=$&dd\"", f"alterparam {p}=0"]
        c += [".endc", ".end"]
    else:
        # pul high (DC), both inputs at the locked level vlk, icp at 0.35 V
        d.append(f".param vlk={trst} vlkn={trst} vic=0.35")
        d.append("vvp vp 0 {vlk}\nvvn vn 0 {vlkn}\nvpl pul 0 {vdd}\nvplb pulb 0 0")
        d.append("vicp icp 0 {vic}\nxpmp vp vn pul pulb icp vbn vdd 0 pump")
        d.append(".options method=trap")
        c = [".control", "set num_threads=1", "op", "let i0 = i(vicp)",
             "set i0 = $&i0", "echo \"NOM inet0=$i0\""]
        c += [f"alterparam vlk={trst + 1e-3}", "reset", "op", "let i1 = i(vicp)",
              "let gm = (i1 - $i0)/1m", "echo \"NOM gm_s=$&gm\"",
              f"alterparam vlk={trst}"]
        for p, name in ([] if nominal_only else devs):
            c += [f"alterparam {p}={DV}", "reset", "op", "let ix = i(vicp)",
                  "let dd = (ix - $i0)", f"echo \"DEV {name} dinet_a=$&dd\"", f"alterparam {p}=0"]
        c += [".endc", ".end"]
    d += c
    out = Path(outdir, f"{block}_{corner}.sp")
    out.write_text("\n".join(d) + "\n")
    return out




NOM_PAC = re.compile(r"NOM vp=(\S+) vn=(\S+) vr=(\S+) kpac_mv_ps=(\S+)")
NOM_I0 = re.compile(r"NOM inet0=(\S+)")
NOM_GM = re.compile(r"NOM gm_s=(\S+)")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise spice.SimulationError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise spice.SimulationError(f"{what}: {text!r} is not finite")
    return value


def _devices(log, key):
    found = re.findall(rf"DEV (\S+) {key}=(\S*)", log)
    if not found:
        raise spice.SimulationError(f"the log holds no device line ({key})")
    return [(name, _number(value, name)) for name, value in found]


def parse_pac(log):
    """(V_lock V, vr V, K_PAC mV/ps, [(device, shift ps per mV)]) from a PAC deck's log."""
    nom = NOM_PAC.search(log)
    if not nom:
        raise spice.SimulationError("the PAC log holds no nominal line")
    vp, vr, kpac = (_number(nom.group(i), "nominal") for i in (1, 3, 4))
    k = kpac * 1e3
    if not k > 0:
        raise spice.SimulationError(f"K_PAC {k} mV/ps is not positive")
    return vp, vr, k, [(n, -d / (DV * 1e3) / k) for n, d in _devices(log, "dvpn_mv")]


def parse_pump(log, kpac):
    """(net current A, g_m S, [(device, shift ps per mV)]) from a pump deck's log; kpac in mV/ps."""
    i0, gm = NOM_I0.search(log), NOM_GM.search(log)
    if not (i0 and gm):
        raise spice.SimulationError("the pump log holds no nominal lines")
    i0, gm = _number(i0.group(1), "inet0"), _number(gm.group(1), "gm")
    if not (gm > 0 and kpac > 0):
        raise spice.SimulationError(f"g_m {gm} S and K_PAC {kpac} mV/ps must be positive")
    return i0, gm, [(n, -(d / (DV * 1e3)) / (gm * kpac * 1e-3)) for n, d in _devices(log, "dinet_a")]


def rss(shifts, both_halves=False):
    """Root sum of squares of the shifts (ps/mV); both_halves: the dn half mirrors the up half."""
    total = sum(s * s for _, s in shifts) * (2 if both_halves else 1)
    return math.sqrt(total)


def _ngspice(deck):
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    (deck.parent / (deck.stem + ".log")).write_text(run.stdout + run.stderr)
    return run.stdout + run.stderr


def main(argv):
    cells, src, corner, trst, outdir = argv[:5]
    code = int(argv[5]) if len(argv) > 5 else 8
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                    f"osdi {os.environ.get('PDK_ROOT', '')}/asap7/models/osdi/bsimcmg.osdi\n")
    vlock, vr, k, pac = parse_pac(_ngspice(write_deck(cells, src, corner, "pac", out, code, float(trst))))
    i0, gm, pump = parse_pump(_ngspice(write_deck(cells, src, corner, "pump", out, code, vlock)), k)
    print(f"{corner} code {code} t_rst {trst} ps: V_lock {vlock:.4f} V, vr {vr:.4f} V, K_PAC {k:.4f} mV/ps, "
          f"g_m {gm * 1e6:.3f} uS, net current {i0 * 1e9:.3f} nA")
    for name, s in pac + pump:
        print(f"  {name:22s} {s:+.4f} ps/mV")
    print(f"  PAC RSS {rss(pac, True):.4f} ps/mV, sigma {12 * rss(pac, True):.2f} ps; "
          f"pump RSS {rss(pump):.4f} ps/mV, sigma {12 * rss(pump):.2f} ps (12 mV)")


if __name__ == "__main__":
    main(sys.argv[1:])
