"""The logic in bench loop: eclap_ctrl (rtl/) in the transistor loop through ngspice's
d_cosim and Verilator.

Build. The RTL is compiled from source in the run folder, every run: rtl/'s files are
copied to $SIGNOFF_DIR/logic/ and ngspice's own script builds them (`ngspice vlnggen --
--top-module eclap_ctrl_cosim FILES`: Verilator to C++, then g++ at -Os with -fpic, no
-march option, into a shared library that d_cosim loads). A build that fails, or that
leaves no library, fails the bench.

The wrapper (rtl/eclap_ctrl_cosim.sv) has one input vector of 18 bits and one output
vector of 31; the d_cosim shim maps an element's nodes to a vector's bits from the most
significant down (IN_BITS, OUT_BITS below list them in that order).

Bridges, stated (BRIDGE_MODELS):
- into the logic, adc_bridge: one threshold at vdd / 2 (in_low = in_high), a delay of
  ADC_DELAY (1 ps) either way; ref_buf,
  div, upd and dnd are the IP's own nodes (each loaded by 5 fF in the deck: the logic's
  input and its wire), rst_n and the register bus come from the bench's sources;
- the logic, d_cosim: every output changes COSIM_DELAY (20 ps, about the clock-to-output
  of the kit's flops at typical) after the input event that moves it (d_cosim's own
  default, 1 ns, would start the ring a quarter of a reference period late);
- out of the logic, dac_bridge: 0 to vdd, edges of DAC_EDGE (20 ps) each way, then
  1 kohm into the IP's port (the codes b, g, p, m and the enables pen, ren, den, aen:
  the source impedance of the former DC and edge sources of the bench, whose preset
  checks start the ring the same way); lock and reg_rdata into 1 Mohm, read only by the
  bench.
So an output of the logic is at its 50 % point ADC_DELAY + COSIM_DELAY + DAC_EDGE / 2
(31 ps) after the ref_buf crossing
that clocks it (its 50 % point), and a port's 50 % point comes later by the 1 kohm into
the port's load.

Register bus. The bench writes its preset as a user would, one register a reference
cycle: reg_we, reg_addr and reg_wdata change midway between ref_buf's rising edges
(BUS_PHASE of a period after a reference edge), so that every write is taken by the
next rising edge; between writes and after the last one reg_we is low and reg_addr
points at STATUS, which the bench reads over the whole run (lock, lol, cal_err,
stopped, the sequencer's state), and for the last READ_TAIL cycles at KCNT_HI (the
event count, restarts and re-arms from lock, in its upper four bits).
"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

import spice

ROOT = Path(__file__).resolve().parent.parent
RTL_FILES = ("eclap_pkg.sv", "eclap_sync.sv", "eclap_rstsync.sv", "eclap_divcnt.sv", "eclap_pulsecatch.sv",
             "eclap_regs.sv", "eclap_seq.sv", "eclap_ctrl.sv", "eclap_ctrl_cosim.sv")
LIBRARY = "eclap_ctrl.so"

# The wrapper's vectors, most significant bit first (the order of the element's nodes).
IN_BITS = tuple([f"wd{i}" for i in range(7, -1, -1)] + [f"ad{i}" for i in range(3, -1, -1)]
                + ["we", "dnd", "upd", "div", "rst_n", "ref_buf"])
OUT_BITS = tuple([f"rd{i}" for i in range(7, -1, -1)] + ["lock", "aen", "den", "ren"]
                 + [f"m{i}" for i in range(4, -1, -1)] + ["pen"] + [f"p{i}" for i in range(3, -1, -1)]
                 + [f"g{i}" for i in range(4, -1, -1)] + [f"b{i}" for i in range(3, -1, -1)])
# The logic's outputs that drive the IP's ports (through 1 kohm); the rest are read by the bench.
TO_PORTS = tuple([f"b{i}" for i in range(4)] + [f"g{i}" for i in range(5)] + [f"p{i}" for i in range(4)]
                 + ["pen"] + [f"m{i}" for i in range(5)] + ["ren", "den", "aen"])
FROM_IP = ("ref_buf", "div", "upd", "dnd")
BUS = ("rst_n", "we") + tuple(f"ad{i}" for i in range(4)) + tuple(f"wd{i}" for i in range(8))

ADC_DELAY = 1e-12
COSIM_DELAY = 20e-12
DAC_EDGE = 20e-12
PORT_R = "1k"
BUS_PHASE = 0.5
READ_TAIL = 2

# Register addresses and fields (rtl/eclap_pkg.sv, the register map of rtl/eclap_regs.sv).
A_CTRL, A_CHAN, A_BAND_SET, A_GAIN_SET, A_PRE_SET = 0x0, 0x1, 0x3, 0x4, 0x5
A_LOCK_WIN, A_STATUS, A_KCNT_HI, A_PRE_ACQ = 0x7, 0x8, 0xD, 0xE
CTRL_RECAL, CTRL_BYPASS, CTRL_HOLD = 1 << 1, 1 << 2, 1 << 3
STATES = {0: "S_IDLE", 1: "S_PRE0", 2: "S_BAND", 3: "S_TRIM_LO", 4: "S_TRIM_HI", 5: "S_GAIN", 6: "S_PCODE",
          7: "S_PREACQ", 8: "S_RESTART", 9: "S_ACQ", 10: "S_LOCK", 11: "S_STBY", 12: "S_WAKE", 13: "S_ERR",
          14: "S_REALIGN", 15: "S_ARM"}


class LogicError(spice.SimulationError):
    """The logic could not be built, or its run is not what the bench set."""


def build(folder, rtl=ROOT / "rtl", runner=subprocess.run):
    """Build the wrapper from rtl/'s sources in folder/logic; returns the library's path."""
    work = Path(folder) / "logic"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for name in RTL_FILES:
        source = Path(rtl) / name
        if not source.is_file():
            raise LogicError(f"the logic's source {source} is missing")
        shutil.copy(source, work / name)
    command = ["ngspice", "vlnggen", "--", "--top-module", "eclap_ctrl_cosim", *RTL_FILES]
    env = dict(os.environ)
    env.pop("CFLAGS", None)
    try:
        done = runner(command, cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True, env=env)
    except FileNotFoundError as error:
        raise LogicError(f"the logic's build could not start: {error}") from None
    (work / "build.log").write_text((done.stdout or "") + (done.stderr or ""))
    # vlnggen names the library after the first *.v source; with none it is ".so"
    built = work / ".so"
    if done.returncode != 0 or not built.is_file():
        raise LogicError(f"the logic's build failed (exit {done.returncode}); see {work / 'build.log'}")
    if "-march" in (done.stdout or "") + (done.stderr or ""):
        raise LogicError("the logic's build used a -march option")
    library = work / LIBRARY
    built.rename(library)
    return library


def bridge_lines(library, prefix="lg"):
    """The d_cosim element and its bridges (deck lines). Analog nodes: the IP's ports by
    their names (ref_buf, div, upd, dnd in; b0.., g0.., p0.., pen, m0.., ren, den, aen out,
    each through PORT_R), the bench's bus sources at {prefix}_s_NAME, and the read-back
    nodes {prefix}_NAME (lock, rd0..rd7)."""
    d_in = [f"{prefix}_i_{b}" for b in IN_BITS]
    d_out = [f"{prefix}_o_{b}" for b in OUT_BITS]
    analog_in = [b if b in FROM_IP else f"{prefix}_s_{b}" for b in IN_BITS]
    lines = [f".model {prefix}_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} "
             f"rise_delay={ADC_DELAY:.3e} fall_delay={ADC_DELAY:.3e})",
             f".model {prefix}_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
             f"t_rise={DAC_EDGE:.3e} t_fall={DAC_EDGE:.3e})",
             f".model {prefix}_ctrl d_cosim simulation=\"{Path(library).resolve()}\" delay={COSIM_DELAY:.3e}",
             f"A{prefix}_in [{' '.join(analog_in)}] [{' '.join(d_in)}] {prefix}_adc",
             f"A{prefix}_ctrl [{' '.join(d_in)}] [{' '.join(d_out)}] {prefix}_ctrl",
             f"A{prefix}_out [{' '.join(d_out)}] [{' '.join(out_node(b, prefix) for b in OUT_BITS)}] {prefix}_dac"]
    for b in OUT_BITS:
        if b in TO_PORTS:
            lines.append(f"R{prefix}_{b} {out_node(b, prefix)} {b} {PORT_R}")
        else:
            lines.append(f"R{prefix}_{b} {out_node(b, prefix)} 0 1meg")
    return lines


def out_node(bit, prefix="lg"):
    """The dac bridge's node of an output bit: before PORT_R for a port, the read-back node
    (into 1 Mohm) for lock and reg_rdata."""
    return f"{prefix}_d_{bit}" if bit in TO_PORTS else f"{prefix}_{bit}"


def bus_program(n, band, gain, pre, lock_win, pre_acq, hold=True):
    """The preset's writes, in order: [(address, data)] (one a reference cycle).

    CTRL first (bypass and hold, with recal): the cold start that the sequencer begins
    out of reset is replaced at once by a bypass start that leaves the ring, the
    divider and the precharge off and waits PRE_ACQ's reset value in S_PREACQ; then
    the codes, the lock window and the pre-acquisition wait; last CHAN, whose write of
    a valid N restarts the start with every code in place. hold False leaves CTRL.hold
    out: the start of a wake, the precharge driving the filter at PRE_SET's code in
    S_PREACQ and S_RESTART until S_ARM (rtl/eclap_seq.sv, bypass start)."""
    for name, value, top in (("band", band, 15), ("gain", gain, 31), ("pre", pre, 15), ("lock_win", lock_win, 255),
                             ("pre_acq", pre_acq, 255), ("n", n, 28)):
        if not (isinstance(value, (int, np.integer)) and 0 <= value <= top):
            raise LogicError(f"the preset's {name} is {value!r}, outside 0 to {top}")
    if not 20 <= n <= 28:
        raise LogicError(f"channel {n} is outside 20 to 28")
    return [(A_CTRL, CTRL_BYPASS | (CTRL_HOLD if hold else 0) | CTRL_RECAL), (A_BAND_SET, band), (A_GAIN_SET, gain),
            (A_PRE_SET, pre), (A_LOCK_WIN, lock_win), (A_PRE_ACQ, pre_acq), (A_CHAN, n)]


def bus_sources(edges, writes, first_write, rst_at, read_tail_from, prefix="lg", t_edge=20e-12, vdd=None):
    """PWL sources of rst_n and the register bus (deck lines).

    edges: the reference's rising edges at ref_buf (s, every cycle of the run, in
    order); write i is taken by edges[first_write + i]: its values stand from
    BUS_PHASE of a period after edges[first_write + i - 1] to as long after
    edges[first_write + i]. After the writes the address is STATUS, from edge index
    read_tail_from on KCNT_HI. rst_n rises at rst_at.

    read_tail_from None: the run's length is decided while it runs (bench loop's
    driven run, benches/loop_drive.py), so the address stays at STATUS in the PWL
    sources, and each address bit that KCNT_HI sets otherwise gets a DC source in
    series below its PWL source, at 0 V, which the run's driver sets to the difference
    (+-vdd, the number vdd) once it has chosen the tail's edge. Returns (lines,
    [(the DC source's name, its value for the tail)]) then, and the lines alone
    otherwise."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise LogicError("the reference's edges do not rise in time")
    driven = read_tail_from is None
    if driven and not (isinstance(vdd, (int, float)) and vdd > 0):
        raise LogicError(f"a tail set while the run goes needs the supply as a number, not {vdd!r}")
    if first_write < 1 or first_write + len(writes) >= edges.size or (
            not driven and (first_write + len(writes) > read_tail_from or read_tail_from >= edges.size)):
        raise LogicError("the writes, the status reads and the run's edges do not fit")
    if not rst_at < edges[first_write - 1]:
        raise LogicError("rst_n rises after the first write")

    # value of each bus bit in each interval [change_k, change_k+1)
    changes = [bus_mid(edges, first_write + i - 1) for i in range(len(writes) + 1)]
    values = []
    for i, (addr, data) in enumerate(writes):
        values.append({"we": 1, **{f"ad{b}": (addr >> b) & 1 for b in range(4)},
                       **{f"wd{b}": (data >> b) & 1 for b in range(8)}})
    idle = {"we": 0, **{f"ad{b}": (A_STATUS >> b) & 1 for b in range(4)}, **{f"wd{b}": 0 for b in range(8)}}
    tail = {"we": 0, **{f"ad{b}": (A_KCNT_HI >> b) & 1 for b in range(4)}, **{f"wd{b}": 0 for b in range(8)}}
    values.append(idle)
    if not driven:
        changes.append(bus_mid(edges, read_tail_from - 1))
        values.append(tail)
    lines = [f"V{prefix}_rst {prefix}_s_rst_n 0 PWL(0 0 {rst_at - t_edge / 2:.6e} 0 {rst_at + t_edge / 2:.6e} {{vdd}})"]
    steps = []
    for bit in BUS[1:]:
        points = [(0.0, idle[bit])]
        for t, v in zip(changes, values):
            if v[bit] != points[-1][1]:
                points += [(t - t_edge / 2, points[-1][1]), (t + t_edge / 2, v[bit])]
        text = " ".join(f"{t:.6e} {'{vdd}' if v else '0'}" for t, v in points)
        low = f"{prefix}_t_{bit}" if driven and tail[bit] != idle[bit] else "0"
        lines.append(f"V{prefix}_{bit} {prefix}_s_{bit} {low} PWL({text})")
        if low != "0":
            lines.append(f"V{prefix}t_{bit} {low} 0 dc 0")
            steps.append((f"v{prefix}t_{bit}", (tail[bit] - idle[bit]) * float(vdd)))
    return (lines, steps) if driven else lines


def bus_mid(edges, k):
    """The time at which the bus moves between edges[k] and edges[k + 1] (BUS_PHASE of
    that period after edges[k]; after the last edge, of a 4 ns period)."""
    edges = np.asarray(edges, dtype=float)
    if not 0 <= k < edges.size:
        raise LogicError(f"edge {k} is not one of the run's {edges.size}")
    return float(edges[k] + BUS_PHASE * (edges[k + 1] - edges[k]) if k + 1 < edges.size
                 else edges[k] + BUS_PHASE * 4e-9)


def read_bits(time, columns, vdd, at):
    """The value of a vector of bits (columns: arrays, least significant first) at each
    time of `at`: each bit high above vdd / 2. A sample that lies outside the data or
    within 30 % to 70 % of vdd (a bit changing) fails."""
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    if time.size < 2 or at.size == 0 or at.min() < time[0] or at.max() > time[-1]:
        raise LogicError("a read-back time lies outside the run")
    value = np.zeros(at.size, dtype=int)
    for k, column in enumerate(columns):
        v = np.interp(at, time, np.asarray(column, dtype=float))
        if not np.all(np.isfinite(v)):
            raise LogicError("a read-back bit is not a number")
        if np.any((v > 0.3 * vdd) & (v < 0.7 * vdd)):
            raise LogicError(f"read-back bit {k} is between the levels at a sample")
        value |= (v > vdd / 2).astype(int) << k
    return value


def status_fields(status):
    """STATUS values -> (lock, lol, cal_err, stopped, state) arrays."""
    status = np.asarray(status, dtype=int)
    return status & 1, (status >> 1) & 1, (status >> 2) & 1, (status >> 3) & 1, (status >> 4) & 15


def state_runs(cycles, states):
    """[(first cycle, state name)] for each run of equal states, in order."""
    runs = []
    for c, s in zip(cycles, states):
        if not runs or runs[-1][1] != STATES[int(s)]:
            runs.append((int(c), STATES[int(s)]))
    return runs
