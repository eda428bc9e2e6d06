"""Design study: the aid loop's dead zone about the main loop's lock point (no row reads it).

What it drives and measures, at one corner (schematic: the kit's transistors with the
estimated wire loads, 0.15 fF a local net; the cells read from analog/ as they stand):

  lock   the APD on the loop's own ring (bench model's capture deck: ibias, refbuf with
         the reference through 200 ohm and 10 fF, wingen, the APD, the aid PFD on refd,
         the PAC's input cells; the ring cell at N x 250 MHz from its settled state),
         one reference cycle at each of the ring offsets -10, 0 and +10 ps from refd:
         the line of the width difference up - dn against the offset, and its zero,
         the estimate of the lock point (the main path's own offsets left out).
  model  bench model's aid deck (model_bench.aid_run: the aid PFD, the dead-zone
         creator, the aid pump into icp held at 0.35 V, the hand-over gate on its own
         clocks and the two pulse stretchers on upd and dnd; the PFD's inputs driven
         through inverters) at the divider's delay that
         model_bench.stage_div measures at N (or --div-delay): coarse offsets, then a
         fill at --fill ps inside each side's bracket. Prints every cycle (offset, upd,
         dnd, aid pump charge), each side's edge (model_measure.dead_zone), the PFD's
         balance, the charge of the first cycles past each edge.
  ring   the real ring (analog/ring.sp at N x 250 MHz, its settled state, vctl held),
         the real divider (m = N, den with ren) into the aid PFD and 5 fF, outbuf into
         20 fF, the APD with the PAC's input cells; refbuf (the reference through 200
         ohm and 10 fF), wingen, the aid PFD on refd, the creator, the aid pump (aen
         high, icp held at the ring's vctl), the hand-over gate on wingen's pg and both
         pulse stretchers into 5 fF, as at the top. After the PFD's first pairing each
         reference edge is placed so that the ring edge that causes div lies at the asked
         offset from refd; every offset, width and charge is measured in the run
         (offset = causing ring edge minus refd). Prints the rows and the edges as in
         model, and the divider's delay on this ring.

How to run, from the project's root (one ngspice process at a time, one thread):

    python3 studies/aid_zone.py CORNER lock|model|ring [--n 28] [--band B --vctl V]
        [--offsets a,b,c (ps)] [--div-delay ps] [--fill ps] [--out DIR]

--band and --vctl (the ring's band and a first control voltage) skip the ring stage's
search of all bands. The run folder (build/aid_zone/CORNER_STEP_N by default) holds
every deck, log and data file. Any failed simulation or measurement stops the script
with the reason (exit 1).
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))

import spice  # noqa: E402
import model as model_bench  # noqa: E402
import model_measure as mm  # noqa: E402
import loopring  # noqa: E402
import ring_noise  # noqa: E402  (the kit's cells as signoff gives them)

CORNERS = {"tt": ("TT", 0.70, 25, 1.0, 1.0), "ss": ("SS", 0.665, 125, 1.15, 1.15),
           "ff": ("FF", 0.735, -40, 0.85, 0.85)}
CELLS = ["ibias", "refbuf", "wingen", "apd", "pac", "pump", "lpf", "prechg", "ring", "outbuf", "div", "pfd",
         "dzc", "pump2", "aidgate", "pstretch"]
KIT = ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVxp67_ASAP7_75t_R")
F_REF = model_bench.F_REF
T_REF = model_bench.T_REF
LOCK_OFFSETS = (-10e-12, 0.0, 10e-12)
COARSE = (0, 5, 10, 15, 20, 25, 30, 35, 40, 50)      # ps, each + and -


class StudyError(RuntimeError):
    pass


def setup(corner, folder, overrides=None):
    """The corner's header and the cells in folder, the environment a command bench gets; a Bench.

    overrides: a folder whose CELL.sp files stand in for analog/CELL.sp (design variants)."""
    model, vdd, temp, rscale, cscale = CORNERS[corner]
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner}\n.include {root}/asap7/models/ngspice/7nm_{model}.pm\n.option seed=1\n"
                      f".temp {temp}\n.param vdd={vdd}\n.param rscale={rscale}\n.param cscale={cscale}\n")
    cells = folder / "cells.spice"
    def source(c):
        if overrides and (Path(overrides) / f"{c}.sp").is_file():
            return Path(overrides) / f"{c}.sp"
        return ROOT / "analog" / f"{c}.sp"
    cells.write_text("\n".join(source(c).read_text() for c in CELLS) + "\n"
                     + ring_noise.kit_cells(KIT))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"osdi {root}/asap7/models/osdi/bsimcmg.osdi\n")
    os.environ.update({"SPICE_USERINIT_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                       "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd),
                       "SIGNOFF_TEMP": str(temp), "SIGNOFF_RSCALE": str(rscale), "SIGNOFF_CSCALE": str(cscale)})
    bench = model_bench.Bench()
    bench.merge_cells()
    return bench


def loop_ring(bench, n, band=None, vctl=None, slope=5e9):
    """The loop's ring at N x 250 MHz (model_bench.capture_ring): from the ring stage's search, or,
    with band and vctl, from a one-band line through vctl (the secant then finds the voltage)."""
    if band is None:
        curves, _ = model_bench.stage_ring(bench)
    else:
        f0 = n * F_REF
        curves = {band: [f0 + slope * (v - vctl) for v in model_bench.VCTL]}
    ring = model_bench.capture_ring(bench, curves, n)
    print(f"ring: N = {n}, band {ring['band']}, vctl {ring['vctl']:.5f} V, {ring['f'] / 1e9:.5f} GHz, "
          f"duty {ring['duty']:.4f}", flush=True)
    return ring


def lock(bench, n, band, vctl):
    """The APD's up - dn line on the loop's ring at LOCK_OFFSETS, and its zero (s)."""
    timing = model_bench.stage_timing(bench)
    ring = loop_ring(bench, n, band, vctl)
    limit = model_bench.outer_limit(1 / (n * F_REF))
    t0 = model_bench.capture_t0(timing, ring, limit)
    ring = dict(ring, t0=t0)
    rows = []
    for k, dt in enumerate(LOCK_OFFSETS):
        t_stop = t0 + timing["refd_delay"] + timing["win"][1] + 0.2e-9
        cols = ["v(ring)", "v(refd)", "v(win)", "v(up)", "v(dn)"]
        name = f"lock{k}"
        deck = model_bench.capture_deck(bench, f"aid_zone study: APD on the loop's ring, N = {n}", f"{name}.txt",
                                        t_stop, model_bench.capture_ren(dt, timing, ring), ring, cols)
        c = model_bench.cycle_figures(bench.run(name, deck, cols, t_end=t_stop), bench.vdd, 0, t0=t0)
        if not c["captured"]:
            raise StudyError(f"the APD gave a one-sided output at {c['dt'] * 1e12:+.2f} ps")
        up, dn = c["up"][1] - c["up"][0], c["dn"][1] - c["dn"][0]
        rows.append((c["dt"], up - dn))
        print(f"lock: ring {c['dt'] * 1e12:+.2f} ps from refd: up {up * 1e12:.2f} ps, dn {dn * 1e12:.2f} ps",
              flush=True)
    slope, icpt = mm.line_fit([r[0] for r in rows], [r[1] for r in rows])
    zero = -icpt / slope
    print(f"lock: N = {n}: up - dn = {slope:.4f} x dt {icpt * 1e12:+.3f} ps; zero at {zero * 1e12:+.2f} ps "
          f"(ring {ring['f'] / 1e9:.5f} GHz, band {ring['band']}, vctl {ring['vctl']:.5f} V)", flush=True)
    return zero


def balance(pfd_rows):
    """The aid PFD's balance point (s): up2 - dn2 against the offset over the four rows nearest 0."""
    near = sorted(pfd_rows, key=lambda r: abs(r[0]))[:4]
    if len(near) < 2 or not all(u > 0 and d > 0 for _, u, d in near):
        print("pfd: no balance (both outputs not pulsed at the offsets nearest 0)", flush=True)
        return None
    bal = mm.zero_crossing([r[0] for r in near], [u - d for _, u, d in near])
    print(f"pfd: balance {bal * 1e12:+.2f} ps (up2 - dn2 = 0, rows at "
          + ", ".join(f"{r[0] * 1e12:+.1f}" for r in near) + f" ps), reset width {min(near[0][1:]) * 1e12:.1f} ps",
          flush=True)
    return bal


def edges(rows, pfd_rows=None):
    """(up edge, down edge) offsets (s) by model_measure.dead_zone (None where the rows do not
    bracket it); prints the rows, the charges past each edge and the PFD's balance."""
    rows = sorted(rows)
    for r in rows:
        print(f"row: {r[0] * 1e12:+8.2f} ps  upd {r[1] * 1e12:7.2f}  dnd {r[2] * 1e12:7.2f} ps  "
              f"q {r[3] * 1e15:+8.4f} fC" + (f"  peak {r[4]:.3f} V" if len(r) > 4 else ""), flush=True)
    if pfd_rows:
        balance(pfd_rows)
    wrong = [r for r in rows if (r[0] > 0 and r[2] > 0) or (r[0] < 0 and r[1] > 0)]
    if wrong:
        raise StudyError(f"the wrong side pulsed at {wrong[0][0] * 1e12:+.2f} ps")
    up = [(max(r[0], 0.0), r[1], r[3]) for r in rows if r[0] > -1e-12]
    dn = [(max(-r[0], 0.0), r[2], r[3]) for r in rows if r[0] < 1e-12]
    out = []
    for name, side, sign in (("up", up, 1), ("down", dn, -1)):
        try:
            zone = mm.dead_zone([s[0] for s in side], [s[1] for s in side])
            quiet, active = mm.dead_zone_bracket([s[0] for s in side], [s[1] for s in side])
        except mm.MeasurementError as error:
            print(f"edge: {name}: {error}", flush=True)
            out.append(None)
            continue
        past = [s for s in sorted(side) if s[1] > 0][:5]
        print(f"edge: {name} {sign * zone * 1e12:+.2f} ps (bracket {sign * quiet * 1e12:+.2f} to "
              f"{sign * active * 1e12:+.2f}); first cycles past it: "
              + ", ".join(f"{sign * o * 1e12:+.2f} ps {w * 1e12:.1f} ps {q * 1e15:+.3f} fC" for o, w, q in past),
              flush=True)
        out.append(sign * zone)
    return tuple(out)


def bench_aid(bench, n):
    """Bench model's own aid stage (model_bench.stage_div, then model_bench.stage_aid), its figures."""
    div_delay, ratio = model_bench.stage_div(bench, n)
    print(f"div: N = {n}: delay {div_delay * 1e12:.2f} ps (stage_div), ratio {ratio}", flush=True)
    aid = model_bench.stage_aid(bench, div_delay)
    for o, wu, wd, q, *_ in aid["rows"]:
        print(f"row: {o * 1e12:+8.2f} ps  upd {wu * 1e12:7.2f}  dnd {wd * 1e12:7.2f} ps  q {q * 1e15:+8.4f} fC", flush=True)
    print(f"bench aid: dead_zone_up {aid['dz_up'] * 1e12:.2f} ps, dead_zone_dn {aid['dz_dn'] * 1e12:.2f} ps, "
          f"pfd_offset {aid['pfd_offset'] * 1e12:+.2f} ps, pfd_rst {aid['pfd_rst'] * 1e12:.2f} ps, "
          f"i_up {aid['i_up'] * 1e6:.2f} uA, i_dn {aid['i_dn'] * 1e6:.2f} uA", flush=True)


def model(bench, n, div_delay, offsets, fill):
    if div_delay is None:
        div_delay, ratio = model_bench.stage_div(bench, n)
        print(f"div: N = {n}: delay {div_delay * 1e12:.2f} ps (stage_div), ratio {ratio}", flush=True)
    if offsets is None:
        # the drive's skew (the 5 fF on div): one cycle at 0, then the coarse set about it
        _, _, placed, _ = model_bench.aid_run(bench, div_delay, [0.0], f"aid_skew_n{n}")
        skew = placed[0][1] - placed[0][0]
        print(f"skew: measured offset less nominal {skew * 1e12:+.2f} ps", flush=True)
        offsets = [s * o * 1e-12 - skew for o in COARSE[1:] for s in (1, -1)] + [-skew]
    rows, pfd_rows, placed, amps = model_bench.aid_run(bench, div_delay, offsets, f"aid_n{n}", currents=True)
    print(f"pump: up {amps[0] * 1e6:.2f} uA, down {amps[1] * 1e6:.2f} uA at icp = {model_bench.ICP_LEVEL} V",
          flush=True)
    if fill:
        fine = []
        for side in (1, -1):
            try:
                fine += model_bench.fine_offsets(rows, placed, side, fill * 1e-12)
            except mm.MeasurementError as error:
                print(f"fill: {error}", flush=True)
        if fine:
            rows2, pfd2, _, _ = model_bench.aid_run(bench, div_delay, fine, f"aid_fine_n{n}")
            rows, pfd_rows = rows + rows2, pfd_rows + pfd2
    return edges(rows, pfd_rows)


# ---------------------------------------------------------------- the real ring

RING_T0 = 0.4e-9           # the first reference edge (50 % of the ref_in source)
RING_STEP = 1e-12          # maximum step, as the aid deck's (the creator's narrow pulses)
RING_OPTIONS = "method=trap abstol=1e-10 klu rshunt=1e10"
PROBE_CYCLES = 2           # paired cycles of the probe run, which gives the ring's edges
COLS = ["v(ring)", "v(div)", "v(refd)", "v(ref_in)", "v(up)", "v(dn)", "v(up2)", "v(dn2)", "v(upda)", "v(dnda)", "v(upl)",
        "v(dnl)", "i(vicp)"]


def ring_deck(bench, n, ring, timing, ref_edges, t_stop, name):
    """The deck: the real ring, divider, reference path, aid PFD, creator, pump, gate and stretchers."""
    t_ren = ref_edges[0] + timing["refd_delay"] - timing["refd_after_ref_buf"] + model_bench.REN_AFTER_REF_BUF
    pts = ["0 0"]
    for t in ref_edges:
        pts += [f"{t - 25e-12:.6e} 0", f"{t + 25e-12:.6e} {{vdd}}", f"{t + T_REF / 2 - 25e-12:.6e} {{vdd}}",
                f"{t + T_REF / 2 + 25e-12:.6e} 0"]
    x = bench.x
    lines = [bench.head(f"aid_zone study: the aid path on the real ring, N = {n}", RING_OPTIONS).rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Vdl vdl 0 pwl(0 0 100p {vdd})",
             x("ib", "ibias", en="vdd", vbn="vbn", vbp="vbp", vdd="vdd", vss="0"),
             f"Vref refs 0 pwl({' '.join(pts)})", "Rref refs ref_in 200", "Cpad ref_in 0 10f",
             x("rb", "refbuf", ref_in="ref_in", ref_buf="ref_buf", vdd="vdl", vss="0"),
             x("wg", "wingen", ref_buf="ref_buf", vc="vbn", win="win", refd="refd", pul="pul", pulb="pulb",
               rst_pac="rst_pac", pg="pg", vdd="vdl", vss="0"),
             "Cpul pul 0 4f", "Cpulb pulb 0 4f", "Crst rst_pac 0 3f",
             x("apd", "apd", ref_buf="refd", ring="ring", win="win", up="up", dn="dn", vdd="vdl", vss="0"),
             *loopring.pac_inputs("vdl"),
             f"Vden dens 0 pwl(0 0 {t_ren - 10e-12:.6e} 0 {t_ren + 10e-12:.6e} {{vdd}})", "Rden dens den 1k",
             *model_bench.code_sources("m", model_bench.bits(n, 5)),
             x("dv", "div", ring="ring", den="den", div="div", vdd="vdl", vss="0",
               **{f"m{i}": f"m{i}" for i in range(5)}),
             "Cdiv div 0 5f",
             x("pf", "pfd", ref_buf="refd", div="div", en="den", up2="up2", dn2="dn2", vdd="vdl", vss="0"),
             x("dz", "dzc", up2="up2", dn2="dn2", vdz="vbn", upd="upda", dnd="dnda", vdd="vdl", vss="0"),
             x("p2", "pump2", upd="upda", dnd="dnda", aen="vdd", icp="icp", vbn="vbn", vbp="vbp", vdd="vdd",
               vss="0"),
             f"Vicp icp 0 {ring['vctl']:.6f}",
             x("ag", "aidgate", upd="upda", dnd="dnda", aen="vdd", ref_buf="ref_buf", refd="refd", pg="pg",
               vdd="vdl", vss="0"),
             x("psu", "pstretch", **{"in": "upda"}, out="upl", vdd="vdl", vss="0"), "Cupl upl 0 5f",
             x("psd", "pstretch", **{"in": "dnda"}, out="dnl", vdd="vdl", vss="0"), "Cdnl dnl 0 5f"]
    ring_part = loopring.ring_lines(x, ring["band"], ring["vctl"], ring["ic"], t_ren=t_ren)
    # the divider itself loads the ring here: the stand-in for its input is left out
    lines += [ln for ln in ring_part if not ln.split()[0].lower().startswith(("xdv", "cdvi", "cdvo"))]
    text = "\n".join(lines) + "\n" + model_bench.tran(RING_STEP, t_stop, f"{name}.txt", COLS)
    return bench.run(name, text, COLS, t_end=t_stop)


def ring_cycles(data, vdd, count):
    """Rows (offset, upda width, dnda width, charge, peak, upd width, dnd width, D_div, up2, dn2) of the
    paired cycles: each div edge after den with its causing ring edge and the refd edge before it."""
    t = data["time"]
    ring = spice.crossings(t, data["v(ring)"], vdd / 2)
    divs = spice.crossings(t, data["v(div)"], vdd / 2)
    refds = spice.crossings(t, data["v(refd)"], vdd / 2)
    rows = []
    for td in divs[:count]:
        cause = mm.ring_edge_after(ring, td)
        refd = refds[np.argmin(np.abs(refds - cause))]
        span = (refd - 0.5e-9, refd + 0.9e-9)
        w = {}
        for net in ("upda", "dnda", "upl", "dnl", "up2", "dn2", "up", "dn"):
            pul = mm.pulse(t, data[f"v({net})"], vdd, *span)
            w[net] = 0.0 if pul is None else pul[1] - pul[0]
        keep = (t > span[0]) & (t < span[1])
        peak = max(float(data["v(upda)"][keep].max()), float(data["v(dnda)"][keep].max()))
        q = mm.charge(t, data["i(vicp)"], refd - 1.0e-9, refd + 1.5e-9)
        rows.append((cause - refd, w["upda"], w["dnda"], q, peak, w["upl"], w["dnl"], td - cause, w["up2"],
                     w["dn2"], w["up"] - w["dn"], w["up"] > 0 and w["dn"] > 0))
    return rows, ring, divs, refds


APD_LINE_SPAN = 25e-12      # the APD's rows within this of refd make its line


def apd_line(rows):
    """The APD's width difference up - dn against the offset over the rows within APD_LINE_SPAN
    (both sides pulsed): its line and zero, printed."""
    pts = [(r[0], r[10]) for r in rows if abs(r[0]) <= APD_LINE_SPAN and r[11]]
    if len(pts) < 2:
        print(f"apd: {len(pts)} cycles within {APD_LINE_SPAN * 1e12:.0f} ps of refd: no line", flush=True)
        return None
    slope, icpt = mm.line_fit([p[0] for p in pts], [p[1] for p in pts])
    print(f"apd: up - dn = {slope:.4f} x dt {icpt * 1e12:+.3f} ps over {len(pts)} cycles; zero at "
          f"{-icpt / slope * 1e12:+.2f} ps", flush=True)
    return -icpt / slope


def ring_step(bench, n, band, vctl, offsets, probe_from=None):
    """The aid path on the real ring: a probe run for the ring's edges, then the asked offsets."""
    timing = model_bench.stage_timing(bench)
    ring = loop_ring(bench, n, band, vctl)
    # probe: the reference unshifted; the divider's first edges and the ring's edges
    edges0 = [RING_T0 + k * T_REF for k in range(PROBE_CYCLES + 2)]
    if probe_from:
        # the same ring, divider and start as that folder's probe: its data stand in for a new run
        data = spice.read_wrdata(Path(probe_from) / "ring_probe.txt", COLS)
        print(f"ring probe: read from {probe_from}", flush=True)
    else:
        data = ring_deck(bench, n, ring, timing, edges0, edges0[-1] - 0.2e-9, "ring_probe")
    rows, rises, divs, refds = ring_cycles(data, bench.vdd, PROBE_CYCLES)
    first = int(np.nonzero(rises == mm.ring_edge_after(rises, divs[0]))[0][0])
    late = rises[rises > rises[first] - 1e-12]
    period, start = np.polyfit(np.arange(late.size), late, 1)
    d_ref = float(np.mean([refds[(refds > e) & (refds < e + 0.4e-9)][0] - e for e in edges0[1:-1]]))
    apd_line(rows)
    print(f"ring probe: ring {1 / period / 1e9:.5f} GHz over {late.size} edges after the first pairing, "
          f"refd {d_ref * 1e12:.1f} ps after the ref_in source's edge; cycles: "
          + ", ".join(f"{r[0] * 1e12:+.2f} ps (D_div {r[7] * 1e12:.2f})" for r in rows), flush=True)
    if offsets is None:
        return
    # every later reference edge: the causing ring edge of pairing j, less the offset and refd's delay
    ref_edges = [edges0[0]]
    for j, o in enumerate(offsets):
        cause = start + j * n * period
        ref_edges.append(cause - o - d_ref)
    if any(b - a < 0.9 * T_REF for a, b in zip(ref_edges, ref_edges[1:])):
        raise StudyError("the offsets ask reference edges closer than 0.9 of a period")
    # the run ends after the last cycle's charge window (refd + 1.5 ns)
    data = ring_deck(bench, n, ring, timing, ref_edges, ref_edges[-1] + d_ref + 1.6e-9, "ring_sweep")
    rows, _, _, _ = ring_cycles(data, bench.vdd, len(offsets))
    for (o, *_), want in zip(rows, offsets):
        if abs(o - want) > 3e-12:
            print(f"note: asked {want * 1e12:+.2f} ps, got {o * 1e12:+.2f} ps", flush=True)
    print("ring rows: offset, upda, dnda, q, peak, upd (stretched), dnd (stretched), D_div, up2, dn2, APD up - dn",
          flush=True)
    for r in rows:
        print("ring: " + "  ".join(f"{v * 1e12:8.2f}" if k != 3 and k != 4 else
                                   (f"{v * 1e15:+8.4f}" if k == 3 else f"{v:.3f}") for k, v in enumerate(r[:11]))
              + ("" if r[11] else " (APD one-sided)"), flush=True)
    edges_found = edges([(r[0], r[1], r[2], r[3], r[4]) for r in rows],
                        [(r[0], r[8], r[9]) for r in rows])
    apd_line(rows)
    print(f"ring: D_div {np.mean([r[7] for r in rows]) * 1e12:.2f} ps (mean), edges "
          + " / ".join("-" if e is None else f"{e * 1e12:+.2f} ps" for e in edges_found), flush=True)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("corner", choices=sorted(CORNERS))
    p.add_argument("step", choices=("lock", "model", "ring", "bench"))
    p.add_argument("--n", type=int, default=28)
    p.add_argument("--band", type=int)
    p.add_argument("--vctl", type=float)
    p.add_argument("--offsets", help="ps, commas between")
    p.add_argument("--div-delay", type=float, help="ps")
    p.add_argument("--fill", type=float, default=1.0, help="ps; 0: no fill")
    p.add_argument("--out")
    p.add_argument("--cells", help="a folder of CELL.sp files that stand in for analog/'s")
    p.add_argument("--probe-from", help="ring: a folder whose ring_probe.txt (same corner, N, band, vctl) "
                   "stands in for the probe run")
    p.add_argument("--top-loads", action="store_true",
                   help="(obsolete: model_bench.aid_run's deck has the top's loads on upd and dnd itself)")
    a = p.parse_args(argv)
    folder = Path(a.out or ROOT / "build" / "aid_zone" / f"{a.corner}_{a.step}_{a.n}").resolve()
    bench = setup(a.corner, folder, a.cells)
    offsets = None if a.offsets is None else [float(x) * 1e-12 for x in a.offsets.split(",")]
    div_delay = None if a.div_delay is None else a.div_delay * 1e-12
    print(f"aid_zone study: corner {a.corner}, N = {a.n}, step {a.step}, folder {folder}", flush=True)
    if a.step == "lock":
        lock(bench, a.n, a.band, a.vctl)
    elif a.step == "bench":
        bench_aid(bench, a.n)
    elif a.step == "model":
        if a.top_loads:
            print("--top-loads: aid_run's deck already loads upd and dnd as the top does", flush=True)
        model(bench, a.n, div_delay, offsets, a.fill)
    else:
        ring_step(bench, a.n, a.band, a.vctl, offsets, a.probe_from)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, spice.SimulationError, mm.MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"aid_zone study failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
