"""Bench detpump: Eclap's detector and pump with threshold mismatch, 20 fixed seeds.

Run by signoff (bench `detpump`, `signoff sim signoff/eclap.toml detpump --corner tt
-j 1 --out build/signoff/detpump`); it starts in the project's root with
$SIGNOFF_HEADER (models, corner, rscale, cscale), $SIGNOFF_NETLIST (the cells),
$SIGNOFF_DIR (the run folder) and $SIGNOFF_VDD. Schematic: the kit's transistors with
estimated wire loads ({cwire} = 0.15 fF on every local net); nothing is drawn.

What is simulated: for each seed one copy of the main loop's detector path, joined as
at the top (analog/eclap.sp), every block its own transistors:
  the 250 MHz reference (a 0-to-vdd square, 50 ps edges, 50 % duty cycle) through
  200 ohm and a 10 fF pad into refbuf; ref_buf into wingen and 5 fF (the logic's
  input, as in bench loop); wingen's vc on vbn of the real bias reference ibias; refd
  and win into the APD, refd also into 1 fF standing in for the aid PFD's input; the
  ring-like edge into the APD's ring input; up, dn and rst_pac into the PAC; vp, vn,
  pul and pulb into the pump; the pump's icp through a 0 V meter into the loop
  filter lpf (analog/lpf.sp, as in analog/eclap.sp); 5 fF on vbn and on vbp for the
  mirror gates of the aid path (dzc, pump2), which the bench leaves out; the gain
  code g[4:0] from DC sources through 1 kohm. Left out, and so not in the figures:
  the precharge's and the aid pump's leaks into the filter node (bench bias gives
  0.05 nA for the precharge at tt, about 0.01 ps of phase at the measured G_t).
The ring-like edge is a real clock: an ideal pulse source (20 ps edges) through
1 kohm into a kit inverter (INVx1), which drives the APD's ring input and C_RING =
1.8 fF standing in for the rest of the ring node's load (the output buffer, the
divider's clock input, the ring's first stage). C_RING sets the edge's 20-80 % rise
to 13.8 ps at tt (ring_rise_ps; 9.7 ps at ff), near the ring's own 13 ps at 7 GHz
(analog/ring.sp). The zero depends on that slope: with 3 fF (20.9 ps rise) the
nominal zero lay about 2 ps earlier (trial runs outside signoff, tt). In each
reference cycle the ring node rises at the set offset from refd, and also carries
the ring cycle before (high from one 7 GHz period before that edge, for half a
period) and half a period high after it: within +-1.5 ring periods of the compared
edge, which covers the APD's window (about -45 to +48 ps of refd), the node is that
of a 7.0 GHz ring, the shortest ring period of the channels. Outside that it rests
low. Every copy has its own reference, ring, code and bias sources; the supplies are
ideal DC sources shared by all copies (no impedance through which they could couple).

Mismatch (benches/mismatch.py): a threshold offset drawn from a normal distribution
of one sigma SIGMA_VT = 12 mV (the specification's) for every transistor of the
blocks under test (ibias, refbuf, wingen, apd, pac with its ten kit inverters, pump:
423 transistors a seed), as BSIM-CMG's instance parameter delvtrand, from numpy's
default_rng(seed) for the stated SEEDS 1 to 20; untrimmed. A device with m = k gets
one offset for its k devices (the pessimistic reading). The nominal copies have no
mismatch, nor has the ring's inverter (the bench's source). Every seed's offsets
are in mismatch.csv in $SIGNOFF_DIR.

Gain code: GAIN_CODE = 0, the code that bench loop uses today (the trim, not built
yet, will pick others per band and corner). It is also the worst code for this row:
the lowest PAC current gives the smallest K_PAC, so a threshold offset in the pump
(volts at its inputs) costs the most picoseconds there, while a PAC current mismatch
(a ratio) costs the same picoseconds at every code.

The filter node: the filter itself. Its nodes (icp, the C1 node, vctl) are held at
VCTL0 = 0.35 V, the middle of the control window that bench loop presets to (0.25 to
0.45 V), by .ic during the operating point and released at the start of the
transient; from then on the filter holds icp as it does in the loop, since it is the
pump's next stage: the pump's pulses go into C2 and through R1 into C1 (16 pF), so a
net charge of a few hundred aC a cycle moves icp by well under a millivolt, and the
pump sees the filter's real impedance at its output.

Start: from a DC operating point, no uic. ibias, the PAC and the pump run on the DC
supply vdd, so their bias nodes (the PAC's local bias and reset level, the pump's
cascode levels, ibias's decoupling) start settled; refbuf, wingen, the APD and the
ring's inverter hang on vdl, which is 0 V at the operating point and ramps to vdd in
the first 100 ps, as in bench window (with wingen or the APD powered, the operating
point failed at ff: docs/failures/detpump-operating-point-ff.md). The logic takes no
DC current from the bias, so the point is that of the running bias, PAC and pump.
`.options rshunt=1e10` (100 pS from every node to ground) is a simulator aid that
the operating point needs at ff (same note). The first reference edge comes at T0 =
0.85 ns, once wingen has settled from its ramp. The first cycle from the operating
point is not periodic (docs/failures/detpump-first-cycle-memory.md): its zero lay
about 3 ps from the settled one at tt.

Runs (one ngspice process at a time, one thread, trap, largest step MAX_STEP =
2.5 ps: docs/failures/detpump-time-step.md; klu, abstol 1e-10, probes saved only):
  A. refd: one nominal copy, one reference edge and one ring edge: the delay from the
     reference source's 50 % point to refd and from the ring source's falling 50 %
     point to the ring's rising one, so that the next runs place the ring edges at the
     offsets they want (the offsets used are the measured ones); pul's fall.
  N. nominal: the nominal copy at -STEP, 0 and +STEP (15 ps) of refd, to cycle
     NOMINAL_CYCLES = 2: in each cycle the zero of the parabola through the three
     points (the charge is convex in the offset: docs/failures/detpump-outer-secant.md),
     and the ratio by which the zeros settle from cycle to cycle, (z2 - z1)/(z1 - z0).
  B. first: every seed at 0 from the nominal refd, to cycle MEASURED = 1.
  C. second: every seed at the zero that the nominal parabola, shifted along the
     offset through the seed's point of B, predicts, held within +-LIMIT = 28 ps
     (inside the APD's capture, about -40 to +32 ps at tt), placed from the seed's
     own refd delay measured in B (mismatch in refbuf and wingen moves refd: by -8 to
     +4 ps at ss, and by up to +168 ps at ff, seed 8). A seed whose refd lies more
     than half a ring period from the nominal's has no point in B; it is measured from
     its point of C alone, with the nominal curve shifted through it, and its log line
     says so.
  A seed's zero in a cycle is that of the secant through its two points (B, C) of that
  cycle; its static phase error is the zero of cycle 1 extrapolated with the nominal
  settling ratio from cycles 0 and 1 (detpump_measure.settled). The static phase
  error is the offset of the ring from refd at which the net charge into the filter
  over one reference period is zero: refd, not ref_buf, is the reference edge, the
  APD's reference input and the centre of its window, the point that the loop locks
  the ring to (bench loop's refd_offset_ps); the designed delay from ref_buf to refd
  is no error. The net charge of a period is integrated from 0.2 ns before refd to
  0.3 ns after pul falls, plus the mean current of that span's last 0.1 ns (the
  pump's leak into the filter, tens of pA, offset-dependent) over the rest of the
  period; against the whole period integrated the zero moved by 0.02 ps (nominal,
  tt, trial run outside signoff).
Figures printed:
  spe_ps = |static phase error| (ps), one line a seed; the signed value is in the log
    line of the seed (positive: the ring settles late on refd).
  seeds = the number of seeds that gave a static phase error.
  td_ratio = T_d / T_ref, pul's width at half swing, one line a seed (run B, cycle 1).
  For information: refd_delay_ps, ring_rise_ps, gt_na_ps (nominal G_t = dQ/dx / T_ref
  in cycle 1), settling_ratio, spe_nominal_ps (signed, settled), td_ratio_nominal,
  second_step_ps (the largest distance from a seed's second point to its zero),
  detpump_minutes (the bench's wall time).
Any ngspice error, an aborted run, missing or garbled data, an edge that is not where
it must be, or a charge that does not rise with the offset fails the bench.

Figures (schematic, estimated wire loads; `signoff sim signoff/eclap.toml detpump
--corner C -j 1 --out build/signoff/detpump[_C]`, one run a corner, two runs side by
side on a loaded 8-core machine):
  tt (bench code of commit 5d36b58, which placed run C's ring edges from the nominal
  refd; at tt every seed's refd lay within -5 to +12 ps of it but seed 8's, +39 ps):
    |spe| 0.44 to 59.15 ps, 8 of 20 seeds above 15 ps; signed mean -0.22 ps, one
    sigma 22.1 ps; spe_nominal_ps -2.41; gt_na_ps 3.52; settling_ratio 0.181;
    td_ratio 0.238 to 0.330 (nominal 0.2569); refd_delay_ps 104.4; ring_rise_ps
    13.8; second_step_ps 82 (several seeds' charge hardly moves with the offset
    inside the capture, so their zeros are extrapolations:
    docs/failures/detpump-static-phase-error.md); 43.4 minutes (A 19 s, N 199 s,
    B 1207 s, C 1177 s).
  ss, ff (bench code of commit 382797e, each seed's run C placed from its own refd):
    run C had not ended at either corner when this header was written, so no spe_ps
    of theirs is recorded here (their run folders hold them). What they had given:
      ss: refd_delay_ps 131.1, ring_rise_ps 21.2, gt_na_ps 4.41, settling_ratio 0.109,
        spe_nominal_ps -3.46, td_ratio_nominal 0.2957; runs A 18 s, N 219 s, B 1270 s.
      ff: refd_delay_ps 88.6, ring_rise_ps 9.7, gt_na_ps 2.43, settling_ratio 0.304,
        spe_nominal_ps -1.41, td_ratio_nominal 0.2376; runs A 12 s, N 152 s, B 912 s,
        C 1859 s, which then failed: seed 8's refd lay 168 ps after the nominal copy's
        and its charge span ran past run C's end (docs/failures/detpump-run-end.md);
        seeds 1 to 7 gave |spe| 17.95, 6.07, 23.56, 13.50, 13.34, 161 (extrapolated),
        16.71 ps. Run C now ends past each seed's own charge span of run B; that
        version has not been run whole.
The bench costs several times the 8 core-minutes a corner that CI has for it:
docs/failures/detpump-ci-budget.md.
"""

import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import spice
import mismatch
import detpump_measure as dm

SEEDS = tuple(range(1, 21))
SIGMA_VT = 12e-3             # V, one sigma, every transistor of the blocks under test
BLOCKS = ("ibias", "refbuf", "wingen", "apd", "pac", "pump")
GAIN_CODE = 0
VCTL0 = 0.35                 # V, the filter's nodes at the start
T_REF = dm.T_REF
T0 = 0.85e-9                 # s: start of the first rising edge of the reference source (50 % point 25 ps later)
MEASURED = 1                 # the reference cycle (from 0) whose figures the seeds give
NOMINAL_CYCLES = 2           # the nominal copies run to this cycle (the settling ratio)
STEP = 15e-12                # s: the nominal copies' offsets -STEP, 0, +STEP
LIMIT = 28e-12               # s: the second point's offset is held within this (inside the APD's capture)
RING_PERIOD = dm.RING_PERIOD
C_RING = 1.8e-15              # F: stand-in for the rest of the ring node's load
RING_SOURCE_EDGE = 20e-12    # s: the ring source's edges
MAX_STEP = 2.5e-12           # s: the transient's largest time step
REFD_GUESS = 105e-12        # s: refd after the reference source's 50 % point, for run A's ring edge
HELD_READ = 0.12e-9         # s: run A reads the PAC's held level this long after refd
STOP_MARGIN = 0.6e-9        # s: the run goes on this long past the nominal charge span (mismatch moved T_d by -7 to +28 % at tt)
SECOND_MARGIN = 50e-12       # s: run C goes on this long past the seeds' latest charge span of run B
VDD = 0.7


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def ring_source_points(rise_times, delay, vdd_text="{vdd}"):
    """PWL points of the ring source: the inverter's output is high from each rise time
    for half a ring period, and for half a period one ring period before it.

    delay: from the source's falling 50 % point to the ring's rising one (s).
    """
    half = RING_SOURCE_EDGE / 2
    points = [(0.0, vdd_text)]
    for t in sorted(rise_times):
        for start in (t - RING_PERIOD, t):
            a, b = start - delay, start + RING_PERIOD / 2 - delay
            if a - half <= float(points[-1][0]):
                raise spice.SimulationError("the ring source's edges overlap")
            points += [(a - half, vdd_text), (a + half, "0"), (b - half, "0"), (b + half, vdd_text)]
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def copy_lines(k, names, ring_points, code=GAIN_CODE):
    """Deck lines of copy k: its sources, blocks (names: {block: subckt}), filter and loads."""
    lines = [f"* ---- copy {k}",
             f"Vref{k} rs{k} 0 PULSE(0 {{vdd}} {T0:.6e} 50p 50p 1.95n 4n)",
             f"Rref{k} rs{k} ri{k} 200", f"Cpad{k} ri{k} 0 10f",
             f"xib{k} vdd vbn{k} vbp{k} vdd 0 {names['ibias']}",
             f"Cbn{k} vbn{k} 0 5f", f"Cbp{k} vbp{k} 0 5f",
             f"xrb{k} ri{k} rb{k} vdl 0 {names['refbuf']}", f"Crb{k} rb{k} 0 5f",
             f"xwg{k} rb{k} vbn{k} win{k} refd{k} pul{k} pulb{k} rst{k} vdl 0 {names['wingen']}",
             f"Cpfd{k} refd{k} 0 1f",
             f"xapd{k} refd{k} ring{k} win{k} up{k} dn{k} vdl 0 {names['apd']}",
             f"xpac{k} up{k} dn{k} rst{k} " + " ".join(f"g{i}_{k}" for i in range(5))
             + f" vbp{k} vp{k} vn{k} vdd 0 {names['pac']}",
             f"xpmp{k} vp{k} vn{k} pul{k} pulb{k} icp{k} vbn{k} vdd 0 {names['pump']}",
             f"Vm{k} icp{k} icf{k} 0",
             f"xlpf{k} icf{k} vctl{k} 0 lpf",
             f"Vrs{k} rr{k} 0 PWL({ring_points})",
             f"Rr{k} rr{k} rri{k} 1k",
             f"xri{k} 0 vdl rri{k} ring{k} INVx1_ASAP7_75t_R",
             f"Cring{k} ring{k} 0 {C_RING:.4e}"]
    for i, bit in enumerate(bits(code, 5)):
        lines += [f"Vg{i}_{k} g{i}_{k}s 0 {'{vdd}' if bit else '0'}", f"Rg{i}_{k} g{i}_{k}s g{i}_{k} 1k"]
    return lines


def probes(k):
    return [f"v(refd{k})", f"v(ring{k})", f"v(pul{k})", f"i(vm{k})"]


def write_deck(path, head, cells, body, t_stop, saved, data_name, ics):
    text = head + cells + "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vdl vdl 0 PWL(0 0 100p {vdd})",
        *body,
        ".ic " + " ".join(ics),
        # abstol: at -40 C the kit's models cannot meet the default 1 pA (benches
        # window and apd); klu and .save of the probes only, as bench loop; rshunt
        # (a simulator aid, see the header): without it the operating point failed at ff.
        ".options method=trap klu abstol=1e-10 rshunt=1e10",
        f".save {' '.join(saved)}",
        f".tran {MAX_STEP:.6e} {t_stop:.6e} 0 {MAX_STEP:.6e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        f"wrdata {data_name} {' '.join(saved)}",
        "quit",
        ".endc",
        ".end"]) + "\n"
    Path(path).write_text(text)


def filter_ics(k, held=None):
    """.ic entries of copy k: the filter's nodes at VCTL0 and, with held (V), the pump's
    held input gates vpi and vni at the PAC's locked level."""
    ics = [f"v(icf{k})={VCTL0}", f"v(xlpf{k}.n1)={VCTL0}", f"v(vctl{k})={VCTL0}"]
    if held is not None:
        ics += [f"v(xpmp{k}.vpi)={held:.6f}", f"v(xpmp{k}.vni)={held:.6f}"]
    return ics


def ref_edge(j):
    """The 50 % point of the reference source's rising edge of cycle j (s)."""
    return T0 + 25e-12 + j * T_REF


GMIN_DONE = re.compile(r"(?i)(dynamic|true) gmin stepping completed")
SINGULAR = re.compile(r"(?i)^\s*warning: singular matrix")


def check_log(text, where):
    """spice.check_log, but a "singular matrix" warning of the operating point's first
    Newton attempt is no failure when gmin stepping then completed before the transient
    (the first Newton attempt leaves a series stack of off devices in wingen without a
    DC path; gmin stepping is ngspice's own remedy, and the point it finds is checked
    by the transient that starts from it).
    """
    lines = text.split("\n")
    start = next((i for i, line in enumerate(lines) if "Initial Transient Solution" in line), None)
    if start is None:
        raise spice.SimulationError(f"the transient never started; see {where}")
    op = lines[:start]
    if any(GMIN_DONE.search(line) for line in op):
        op = [line for line in op if not SINGULAR.match(line)]
    spice.check_log("\n".join(op + lines[start:]), where)


def ngspice(deck, log):
    """Run ngspice in batch on deck, writing log; SimulationError on any sign of failure."""
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise spice.SimulationError("ngspice is not installed") from None
    text = done.stdout.decode(errors="replace")
    log.write_text(text)
    check_log(text, str(log))
    if done.returncode != 0:
        raise spice.SimulationError(f"ngspice exited with code {done.returncode}; see {log}")


def run_deck(folder, head, cells, stage, copies, t_stop, held=None, extra=()):
    """Run copies [(k, names, ring rise times, ring delay)] in one deck; returns the data.

    held: the pump's held gates' start level (filter_ics); extra: more vectors to save.
    """
    body, saved, ics = [], [], []
    for k, names, rises, delay in copies:
        body += copy_lines(k, names, ring_source_points(rises, delay))
        saved += probes(k)
        ics += filter_ics(k, held)
    saved += list(extra)
    deck = folder / f"{stage}.sp"
    write_deck(deck, head, cells, body, t_stop, saved, f"{stage}.txt", ics)
    began = time.time()
    ngspice(deck, folder / f"{stage}.log")
    seconds = time.time() - began
    print(f"run {stage}: {len(copies)} copies, {t_stop * 1e9:.2f} ns, {seconds:.0f} s", flush=True)
    return spice.read_wrdata(folder / f"{stage}.txt", saved, t_end=t_stop)


def figures_of(data, k, cycle, refd_delay, full=False):
    return dm.cycle_figures(data["time"], data[f"v(refd{k})"], data[f"v(ring{k})"], data[f"v(pul{k})"],
                            data[f"i(vm{k})"], VDD, ref_edge(cycle) + refd_delay, full)


def stage_refd(folder, head):
    """Run A, nominal copy, one reference edge and one ring edge placed at REFD_GUESS:
    (refd delay, ring inverter delay, ring 20-80 % rise, pul's fall after refd, the
    PAC's locked level).

    The locked level is the held vp or vn of the side whose pulse is the shorter
    (the later input's, t_rst wide), read after the APD's pulses and before pul
    rises: it is what the PAC holds at lock, whichever side of refd the ring edge
    fell on, as long as it fell inside the capture.
    """
    nominal = {block: block for block in BLOCKS}
    t_probe = ref_edge(0) + REFD_GUESS
    data = run_deck(folder, head, "", "refd", [(0, nominal, [t_probe], 0.0)], ref_edge(0) + 1.8e-9,
                    extra=("v(vp0)", "v(vn0)"))
    half = VDD / 2
    t_refd = dm.first_crossing(data["time"], data["v(refd0)"], half, ref_edge(0), ref_edge(0) + 0.5e-9)
    t_ring = dm.first_crossing(data["time"], data["v(ring0)"], half, t_probe - 0.1e-9, t_probe + 0.2e-9)
    r20 = dm.first_crossing(data["time"], data["v(ring0)"], 0.2 * VDD, t_probe - 0.1e-9, t_probe + 0.2e-9)
    r80 = dm.first_crossing(data["time"], data["v(ring0)"], 0.8 * VDD, t_probe - 0.1e-9, t_probe + 0.2e-9)
    t_rise = dm.first_crossing(data["time"], data["v(pul0)"], half, t_refd, t_refd + 1e-9)
    t_fall = dm.first_crossing(data["time"], data["v(pul0)"], half, t_rise, t_refd + 1.7e-9, rising=False)
    t_read = t_refd + HELD_READ
    if t_read >= t_rise:
        raise spice.SimulationError("pul rises before the PAC's held level can be read")
    held = min(float(np.interp(t_read, data["time"], data["v(vp0)"])),
               float(np.interp(t_read, data["time"], data["v(vn0)"])))
    print(f"run refd: ring inverter delay {(t_ring - t_probe) * 1e12:.2f} ps, ring edge "
          f"{(t_ring - t_refd) * 1e12:+.2f} ps from refd, pul from {(t_rise - t_refd) * 1e9:.4f} to "
          f"{(t_fall - t_refd) * 1e9:.4f} ns after refd, PAC locked level {held:.4f} V", flush=True)
    return t_refd - ref_edge(0), t_ring - t_probe, (r80 - r20), t_fall - t_refd, held


def stop_time(refd_delay, pul_fall, cycle):
    """The run's end: past the charge span of reference cycle `cycle` (with a margin for mismatch)."""
    return ref_edge(cycle) + refd_delay + pul_fall + dm.SETTLE + STOP_MARGIN


def rises(refd_delay, offset, cycles):
    return [ref_edge(j) + refd_delay + offset for j in range(cycles + 1)]


def write_mismatch(folder, subckts):
    """The seeds' netlists and {seed: names}; every offset into mismatch.csv."""
    seeded, record, cells = {}, [], ""
    for seed in SEEDS:
        text, names, offsets = mismatch.seed_netlist(subckts, BLOCKS, f"s{seed:02d}", seed, SIGMA_VT)
        cells += text
        seeded[seed] = names
        record += [(seed, path, dvt) for path, dvt in offsets]
    with open(folder / "mismatch.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["seed", "device", "dvt_mv"])
        writer.writerows((s, p, f"{d * 1e3:.4f}") for s, p, d in record)
    print(f"mismatch: {len(record) // len(SEEDS)} transistors a seed, sigma {SIGMA_VT * 1e3:.0f} mV, "
          f"seeds {SEEDS[0]} to {SEEDS[-1]}; drawn sigma {np.std([d for _, _, d in record]) * 1e3:.2f} mV",
          flush=True)
    return cells, seeded


def main():
    global VDD
    began = time.time()
    try:
        header, netlist, folder = spice.sign_off_inputs()
        try:
            VDD = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise spice.SimulationError("$SIGNOFF_VDD is not set to a number") from None
        subckts = mismatch.parse_subckts(netlist.read_text())
        for block in BLOCKS + ("lpf", "invx1_asap7_75t_r"):
            if block not in subckts:
                raise spice.SimulationError(f"the netlist holds no .subckt {block}")
        head = spice.deck_head("Eclap detector and pump with mismatch", header, netlist)
        nominal = {block: block for block in BLOCKS}
        cells, seeded = write_mismatch(folder, subckts)

        # A: where refd and the ring edge sit
        refd_delay, ring_delay, ring_rise, pul_fall, _ = stage_refd(folder, head)
        spice.print_figure("refd_delay_ps", refd_delay * 1e12)
        spice.print_figure("ring_rise_ps", ring_rise * 1e12)

        # N: the nominal copy at -STEP, 0, +STEP for NOMINAL_CYCLES + 1 cycles
        offsets = (-STEP, 0.0, STEP)
        copies = [(k, nominal, rises(refd_delay, x, NOMINAL_CYCLES), ring_delay) for k, x in enumerate(offsets)]
        data = run_deck(folder, head, "", "nominal", copies, stop_time(refd_delay, pul_fall, NOMINAL_CYCLES))
        zn, slope = [], None
        for cycle in range(NOMINAL_CYCLES + 1):
            nom = [figures_of(data, k, cycle, refd_delay) for k in range(3)]
            if cycle == MEASURED:
                shape = ([f["offset"] for f in nom], [f["charge"] for f in nom])
            zn.append(dm.quadratic_zero([f["offset"] for f in nom], [f["charge"] for f in nom]))
            g = dm.gain([f["offset"] for f in nom], [f["charge"] for f in nom])
            if cycle == MEASURED:
                slope, td_nominal = g, nom[1]["td_ratio"]
            print(f"nominal, cycle {cycle}: zero {zn[-1] * 1e12:+.3f} ps, G_t {g / T_REF * 1e-3:.4f} nA/ps; " + "; ".join(
                f"{f['offset'] * 1e12:+.3f} ps {f['charge'] * 1e18:+.3f} aC (leak {f['leak'] * 1e12:+.2f} pA)"
                for f in nom), flush=True)
        ratio = dm.settling_ratio(*zn[MEASURED - 1:MEASURED + 2])
        spe_nominal = dm.settled(zn[-2], zn[-1], ratio)
        spice.print_figure("gt_na_ps", slope / T_REF * 1e-3)
        spice.print_figure("settling_ratio", ratio)
        spice.print_figure("spe_nominal_ps", spe_nominal * 1e12)
        spice.print_figure("td_ratio_nominal", td_nominal)

        # B: every seed at offset 0 from the nominal refd
        t_stop = stop_time(refd_delay, pul_fall, MEASURED)
        copies = [(i, seeded[s], rises(refd_delay, 0.0, MEASURED), ring_delay) for i, s in enumerate(SEEDS)]
        data = run_deck(folder, head, cells, "first", copies, t_stop)
        first, delays, falls = {}, {}, {}
        for i, s in enumerate(SEEDS):
            # the seed's own refd delay (mismatch in refbuf and wingen moves it)
            t_refd = dm.first_crossing(data["time"], data[f"v(refd{i})"], VDD / 2, ref_edge(MEASURED),
                                       ref_edge(MEASURED) + 0.5e-9)
            delays[s] = t_refd - ref_edge(MEASURED)
            # the seed's own pul fall in that cycle, for run C's end (pul does not depend on the ring)
            falls[s] = dm.first_crossing(data["time"], data[f"v(pul{i})"], VDD / 2, t_refd, data["time"][-1],
                                         rising=False)
            try:
                first[s] = [figures_of(data, i, c, delays[s]) for c in range(MEASURED + 1)]
            except dm.NoRingEdge:
                first[s] = None
                print(f"seed {s}: refd lies {(delays[s] - refd_delay) * 1e12:+.1f} ps from the nominal copy's, "
                      f"too far for the ring edge of run B; run C places it on the seed's own refd", flush=True)

        # C: every seed at the zero that the nominal curve, shifted through its point of B, predicts,
        # from its own refd; a seed with no point of B at its own refd
        targets = {s: dm.predicted_zero(first[s][MEASURED]["offset"], first[s][MEASURED]["charge"], *shape, LIMIT)
                   if first[s] else 0.0 for s in SEEDS}
        copies = [(i, seeded[s], rises(delays[s], targets[s], MEASURED), ring_delay) for i, s in enumerate(SEEDS)]
        # run C ends past the latest of the seeds' own charge spans (their pul falls in run B)
        data = run_deck(folder, head, cells, "second", copies, max(falls.values()) + dm.SETTLE + SECOND_MARGIN)
        worst_step = 0.0
        spes, tds = [], []
        for i, s in enumerate(SEEDS):
            second = [figures_of(data, i, c, delays[s]) for c in range(MEASURED + 1)]
            if first[s]:
                z = [dm.zero_offset(a["offset"], a["charge"], b["offset"], b["charge"])
                     for a, b in zip(first[s], second)]
                worst_step = max(worst_step, abs(second[-1]["offset"] - z[-1]))
                a = first[s][-1]
                points = (f"from {a['offset'] * 1e12:+.3f} ps {a['charge'] * 1e18:+.3f} aC and ")
                td = a["td_ratio"]
            else:
                # one point: the nominal curve shifted through it (the prediction that run C uses)
                z = [dm.predicted_zero(b["offset"], b["charge"], *shape, 1e-9) for b in second]
                points = "one point only, the nominal curve shifted through it: "
                td = second[-1]["td_ratio"]
            b = second[-1]
            spe = dm.settled(z[-2], z[-1], ratio)
            spes.append(spe)
            tds.append(td)
            span = "" if abs(spe) <= LIMIT else f", beyond the +-{LIMIT * 1e12:.0f} ps of the second point: extrapolated"
            print(f"seed {s}: static phase error {spe * 1e12:+.3f} ps (cycle {MEASURED}: {z[-1] * 1e12:+.3f} ps "
                  f"{points}{b['offset'] * 1e12:+.3f} ps {b['charge'] * 1e18:+.3f} aC; cycle {MEASURED - 1}: "
                  f"{z[-2] * 1e12:+.3f} ps{span}), refd {(delays[s] - refd_delay) * 1e12:+.2f} ps from the nominal's, "
                  f"T_d/T_ref {td:.5f}", flush=True)
        for spe in spes:
            spice.print_figure("spe_ps", abs(spe) * 1e12)
        for td in tds:
            spice.print_figure("td_ratio", td)
        spice.print_figure("seeds", len(spes))
        index, value = dm.worst(spes)
        print(f"worst seed: {SEEDS[index]}, static phase error {value * 1e12:+.3f} ps; over the seeds: mean "
              f"{np.mean(spes) * 1e12:+.3f} ps, one sigma {np.std(spes, ddof=1) * 1e12:.3f} ps", flush=True)
        spice.print_figure("second_step_ps", worst_step * 1e12)
        spice.print_figure("detpump_minutes", (time.time() - began) / 60)
    except spice.SimulationError as error:
        print(f"detpump bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
