"""Oscillator bench: tuning curves of every band of the ring, loaded as in the loop.

Seven decks, run one after the other in $SIGNOFF_DIR: a short probe that sets the
first time step, then four bands decks, fastest first, and two ends decks, which
measure.

Bands decks vco_fast.sp (bands 0 to 3), vco_middle.sp (4 to 7), vco_slow.sp (8 to 11)
and vco_slowest.sp (12 to 15), GROUPS below: the rings of a group side by side, one
for each band code b[3:0], all on one control voltage. The control voltage steps
through the window that the pump can hold, 0.20 V to 0.50 V, in seven points (an
ideal staircase: the bench biases what it tests); the frequency is measured over the
last part (window) of each point from the rising crossings of vdd/2 (interpolated).
Points and windows, first point / later points / window: fast 1.5 / 1.0 / 0.5 ns,
middle 1.7 / 1.2 / 0.7 ns, slow and slowest 3.0 / 1.5 / 1.0 ns. Every later window
starts 0.5 ns after a step (the first 0.7 ns after ren in the fast and middle decks,
1.7 ns in the slow ones, whose slowest rings start more slowly), as in the former single
deck of all sixteen bands (2.0 / 1.5 / 1.0 ns), where the ring settled within 0.5 ns
of a step: run at 2 ns a point, the frequencies of the three successive 0.5 ns
windows before each point's end agreed to four digits; the first period after a step
was up to 0.6 % off (tt 25 C), the second 0.08 %. A window must hold two rising
edges of the group's slowest ring at every corner: the slowest ring of the fast
group (band 3 at 0.20 V) runs at 4.58 GHz at ss 125 C, 2.3 periods in 0.5 ns; of
the middle group (band 7) at 3.26 GHz, 2.3 periods in 0.7 ns (the former 0.6 ns window,
1.95 periods, failed: docs/failures/vco-middle-deck-window.md). The slow groups keep
the former later points: band 15 at 0.20 V (2.03 GHz at ss 125 C) gives only two
rising edges in 1 ns. (Frequencies: signoff sim signoff/eclap.toml vco --corner ss -j 2
on commit 2b80c91, schematic.) Their first point is 3.0 ns, not the former 2.0: with 2.0 ns
the slowest rings were still settling from their start in the window (band 15 at
0.20 V read 0.14 % low at tt 25 C and 0.93 % low at ss 125 C against a 4 ns run,
docs/failures/vco-bottom-end-start-up.md), which made fmin and the slow bands' lowest
frequencies read low, the optimistic side of range_low and band_overlap.
Each deck runs at a maximum time step of 1/50 of the period of its fastest ring
(STEPS_PER_CYCLE, rounded down to 0.01 ps), the fewest steps a cycle that the project
allows for a frequency on this kit: the fast deck's from the probe; each later deck's
from the highest frequency that the deck before it measured in its slowest band (the
band next to it, faster than any ring of the later deck: band 3 for the middle deck,
7 for the slow, 11 for the slowest), and the deck then checks that its own fastest
ring got at least 50 steps a cycle (fails if not). At tt 25 C the steps are 1.81,
2.42, 3.31 and 4.36 ps, at ff -40 C 1.26, 1.67, 2.25 and 2.92 ps, at ss 125 C 2.63,
3.49, 4.77 and 6.27 ps. The run's cost follows its time points times the rings in the
deck; with one deck of sixteen rings at the fastest ring's step, the slow bands ran at
up to 3.6 times the steps a cycle that they need (band 15 at 0.20 V: 178 at tt 25 C).
Each ring drives what it drives in the loop: the output buffer (outbuf) into the
digitizer's clock load of 20 fF, the APD's ring input and the divider's clock input.
In these decks both inputs are stood in for by kit inverters on the ring node (see
STAND_IN below): the real divider (144 transistors) on each of sixteen rings made the
run take more than 15 minutes, and the APD (182, analog/apd.sp) would add more again.
The ends decks measure the difference that the real loads make.

Ends decks vco_bottom.sp and vco_top.sp: the two points that the range rows judge,
band 15 at vctl = 0.20 V and band 0 at vctl = 0.50 V, one ring a deck, loaded by the
real blocks: the divider (analog/div.sp) enabled at m = 28, its output into the aid
PFD's input (a kit inverter), and the APD (analog/apd.sp) held inactive, its window
and reference low, its outputs on wire loads. Each runs as long as its band's first
point and is measured over the same window (bottom 3 ns, the last 1 ns; top 1.5 ns,
the last 0.5 ns), at its bands deck's step (bottom: the slowest deck's, 73 steps a
cycle of its ring at tt 25 C, checked; top: the probe's, as before).

Deck vco_probe.sp, first: band 0 at vctl = 0.50 V (the fastest ring), stand-in loads
as in the bands decks, 1 ns at a maximum step of 1 ps, its frequency measured over the
last 0.4 ns: 11.0 GHz at tt 25 C, 15.8 GHz at ff -40 C, 7.6 GHz at ss 125 C.
Every deck runs with method=trap and the KLU solver (.options klu: the same figures to
every digit as Sparse, faster) and saves only the vectors that it writes with wrdata
(.save), which changes no figure and keeps the run's memory small. No .options interp
(it corrupts the edge times). Each deck's step and the steps a cycle of its fastest
ring are printed for information (GROUP_max_step_ps, GROUP_steps_per_fastest_cycle,
bottom_end_ and top_end_max_step_ps and _steps_per_cycle; max_step_ps and
steps_per_fastest_cycle as before, for the fast deck).

The decks in this form against the former three (one deck of all sixteen bands at the
fastest ring's step, one ends deck of both ends at that step): `signoff sim
signoff/eclap.toml vco --corner C --at temp=T -j 1` on commit 3438c5d (former) and
9855f4f (this form), schematic, one run at a time for each, in the same hour, beside
other work on 8 cores (load 5 to 7); CPU time of the whole run (GNU time):
                tt                      ss                      ff
  temp (C)   -40     25     125      -40     25     125      -40     25     125
  CPU (s)     64     67      45       46     48      52      120     99     104
    former   174    194     144      136    112     138      238    198     178
  fmin_ghz   3.3124 3.1295 3.0416   2.3166 2.2121 2.1933   4.7040 4.4087 4.2033
    former   3.3144 3.1315 3.0434   2.3185 2.2129 2.1951   4.7066 4.4112 4.2063
  fmax_ghz   12.118 11.096 10.125   9.0185 8.2853 7.6412   15.824 14.459 13.085
    former   12.118 11.096 10.125   9.0192 8.2848 7.6413   15.824 14.459 13.085
  overlap_pct, smallest
             38.403 35.152 30.070   38.880 36.478 33.100   38.336 34.777 28.421
    former   38.412 35.168 30.085   38.843 36.481 33.114   38.318 34.745 28.418
In all 645 s against 1511 s (43 %). fmin moved by -0.04 to -0.08 %, fmax by at most
0.007 %, every band pair's overlap by at most 0.31 points (ff 125 C, pair 3-4), each
band's lowest and highest frequency by at most 0.12 %. For information only: the
20-80 % edge times at 7 GHz moved by up to +2.5 % (ff: 6 to 7 ps edges of clk_out in
bands 8 (25 C) and 9 (-40 C), at the slow deck's step, 2.25 ps at -40 C against 1.26
ps before), the ring's power at 7 GHz by -0.79 to +0.38 %, local K_VCO by up to 1.8 %.
The ring's power is now averaged over whole periods in the window
(measure.average_power); a window that ended inside a period weighed part of a
period's current (+3.3 % at tt 25 C with the middle deck's 0.6 ns window, before that
change). fmin's window holds a ring still settling
from its start at tt and ss in that form; the slow decks' first point is now 3 ns, which
reads fmin 3.1340 GHz at tt 25 C and 2.2131 GHz at ss 125 C (the other seven points not
re-run; docs/failures/vco-bottom-end-start-up.md).

Start-up, all decks: the supplies ramp up in 50 ps (the transient starts from zero,
uic), with ren low, so that every ring starts from its stopped state (n1 high, n2 low,
ring high); ren rises at 0.3 ns through a kit inverter, a real edge. Each ring has its
own supply source, so that the ring's own power is measured apart from its loads.

Figures (name = number):
  fmin_ghz      lowest frequency: band 15 (most capacitance) at vctl = 0.20 V (ends
                deck vco_bottom)
  fmax_ghz      highest frequency: band 0 at vctl = 0.50 V (ends deck vco_top)
  overlap_pct   one line for each adjacent band pair (k, k+1), in order: overlap of
                their frequency ranges over the window, in % of the narrower band's
                span (bands decks)
  For information, under other names: the same two ends in the bands decks (stand-in
  loads); each band's lowest and highest frequency, its mean K_VCO over the window and
  its lowest and highest local K_VCO; the ring's power at 7.0 GHz (averaged over whole
  periods of its window, interpolated along the band's curve); the 20-80 % rise
  and fall times of the ring node and of clk_out at the point nearest 7.0 GHz in the
  band that holds 7.0 GHz nearest its middle.
  The ring node's high fraction (the share of each period above vdd/2, over whole
  periods of the measured window, measure.high_fraction), which the APD's early/late
  decision assumes to be one half: duty_min and duty_max over every band and control
  point of the bands decks (stand-in loads), with the band and control voltage of each
  (duty_min_band, duty_min_vctl_v, duty_max_band, duty_max_vctl_v), and bottom_end_duty
  and top_end_duty from the ends decks (the real divider and APD). No row reads them.
The tuning curves go to $SIGNOFF_DIR/tuning.csv (benches/plot_tuning.py plots them),
with each point's high fraction (ring_duty).

All figures come from the schematic (transistors with estimated wire loads).
Exits non-zero, with the reason, if ngspice fails or aborts, a ring does not
oscillate or gives fewer than two rising edges in a window, a period of a ring node
holds more than one falling edge or differs from the window's median period by more
than 10 % (a missing or extra edge), a deck whose step came from
another ring gives its own fastest ring fewer than 50 steps a cycle, or any data is
missing or garbled.
"""

import csv
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
import vco_measure as measure  # noqa: E402

BANDS = 16
VCTL = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
STEPS_PER_CYCLE = 50    # maximum time step: this share of the period of the fastest ring in the deck
PROBE = 1.0e-9          # length of the probe run that finds the fastest ring's period
PROBE_WINDOW = 0.4e-9   # the probe measures its last PROBE_WINDOW
PROBE_STEP = 1.0e-12    # maximum time step of the probe run
OPTIONS = "method=trap klu"   # trapezoidal integration; the KLU solver
REN_RISE = 0.3e-9       # ren rises here (through a kit inverter)
CLOCK_LOAD = "20f"      # the digitizer's clock input, on clk_out
TARGET_GHZ = 7.0        # the power and edge rate are reported at this frequency
DIVIDE_BY = 28          # the divider's ratio while it loads the ring
# Stand-ins on the ring node in the bands decks: a kit INVxp67 (2 + 2 fins, l = 20n)
# for each, the same gate as the divider's clock-gate input and as the ring input of
# the APD's input gate; it drives an INVx1 (about the divider's 3-fin clock driver).
STAND_IN = {"apd": "INVxp67_ASAP7_75t_R", "div": "INVxp67_ASAP7_75t_R"}


class Group:
    """One bands deck: some bands, their point lengths and their measured window.

    Each point lasts `point` (the first `first`, which holds the start-up); the
    frequency is measured over the last `window` of each point.
    """

    def __init__(self, name, bands, first, point, window):
        self.name, self.bands = name, tuple(bands)
        self.first, self.point, self.window = first, point, window

    def ends(self):
        """End time of each control-voltage point of this group's deck."""
        return [self.first + index * self.point for index in range(len(VCTL))]

    def t_end(self):
        return self.ends()[-1]


# The bands decks, fastest first. The fast and middle groups hold rings of two or more
# periods in their shorter windows at every corner; the two slow groups keep the former
# point timing (band 15 gives only two rising edges in 1 ns at ss 125 C), but their
# first point lasts 3 ns, measured over its last 1 ns: the slowest rings' start from
# their stopped state is not over 0.7 ns after ren (docs/failures/vco-bottom-end-start-up.md).
GROUPS = (Group("fast", range(0, 4), first=1.5e-9, point=1.0e-9, window=0.5e-9),
          Group("middle", range(4, 8), first=1.7e-9, point=1.2e-9, window=0.7e-9),
          Group("slow", range(8, 12), first=3.0e-9, point=1.5e-9, window=1.0e-9),
          Group("slowest", range(12, BANDS), first=3.0e-9, point=1.5e-9, window=1.0e-9))


class End:
    """One ends deck: a ring with the real loads at one point, `length` long, measured
    over its last `window`, at the maximum step of the bands deck of its band."""

    def __init__(self, name, band, vctl):
        self.name, self.band, self.vctl = name, band, vctl
        self.group = group_of(band)
        self.length, self.window = self.group.first, self.group.window


def group_of(code):
    """The group that holds band `code`."""
    for group in GROUPS:
        if code in group.bands:
            return group
    raise measure.MeasurementError(f"no bands deck holds band {code}")


# fmin: band 15 at the bottom of the window; fmax: band 0 at the top (the probe's ring).
ENDS = (End("bottom", BANDS - 1, VCTL[0]), End("top", 0, VCTL[-1]))


def bits(code):
    """Band code as four one-bit values, LSB first."""
    return [(code >> k) & 1 for k in range(4)]


def columns(group):
    """The vectors that a bands deck writes, in order."""
    return ([f"v(ring{code})" for code in group.bands] + [f"v(clk{code})" for code in group.bands]
            + [f"i(vr{code})" for code in group.bands])


def end_columns():
    """The vectors that an ends deck writes."""
    return ["v(ring0)"]


def head(title, header, netlist):
    """Title, corner, cells, wire load, options and the supplies and ren driver's input."""
    return [spice.deck_head(title, header, netlist).rstrip("\n"),
            f".options {OPTIONS}",
            "Vss vss 0 0",
            "Vdd vdd 0 pwl(0 0 50p {vdd})",
            "Vhi hi 0 pwl(0 0 50p {vdd})",
            f"Vrenb renb 0 pwl(0 0 50p {{vdd}} {REN_RISE:.6g} {{vdd}} {REN_RISE + 20e-12:.6g} 0)"]


def ring_with_loads(tag, code, vctl, real):
    """Deck lines: ring `tag` in band `code` on control node `vctl`, with its loop loads.

    real: the divider and the APD as the real blocks; else every load but the output
    buffer is a kit-inverter stand-in (STAND_IN).
    """
    b = " ".join("hi" if bit else "vss" for bit in bits(code))
    lines = [f"* ring {tag}: band {code}",
             f"Vr{tag} vr{tag} 0 pwl(0 0 50p {{vdd}})",
             f"Xen{tag} vss vdd renb ren{tag} INVx1_ASAP7_75t_R",
             f"Xr{tag} {vctl} {b} ren{tag} ring{tag} vr{tag} vss ring",
             f"Xo{tag} ring{tag} clk{tag} vdd vss outbuf",
             f"Cl{tag} clk{tag} vss {CLOCK_LOAD}"]
    if not real:
        for name in ("apd", "div"):
            lines += [f"X{name}{tag} vss vdd ring{tag} {name}{tag} {STAND_IN[name]}",
                      f"X{name}{tag}b vss vdd {name}{tag} {name}b{tag} INVx1_ASAP7_75t_R",
                      f"C{name}{tag} {name}{tag} vss {{cwire}}",
                      f"C{name}{tag}b {name}b{tag} vss {{cwire}}"]
    if real:
        lines += [f"Xapd{tag} vss ring{tag} vss up{tag} dn{tag} vdd vss apd",
                  f"Cup{tag} up{tag} vss {{cwire}}",
                  f"Cdn{tag} dn{tag} vss {{cwire}}"]
    if real:
        m = " ".join("hi" if (DIVIDE_BY >> k) & 1 else "vss" for k in range(5))
        lines += [f"Xdiv{tag} ring{tag} hi {m} div{tag} vdd vss div",
                  f"Xpfd{tag} vss vdd div{tag} divb{tag} INVx1_ASAP7_75t_R",
                  f"Cdivb{tag} divb{tag} vss {{cwire}}"]
    return lines


def tail(t_end, step, data_file, vectors):
    """Deck lines: save only the vectors written, the transient at maximum step `step`, wrdata, the end."""
    return [f".save {' '.join(vectors)}",
            f".tran {step:.6g} {t_end:.6g} 0 {step:.6g} uic",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            f"wrdata {data_file} {' '.join(vectors)}",
            ".endc",
            ".end"]


def deck_probe(header, netlist):
    """The probe deck, as text: the fastest ring (band 0 at the top of the window), stand-in loads."""
    lines = head("Eclap oscillator bench: the fastest ring, for the time step", header, netlist)
    lines.append(f"Vctl0 vctl0 0 {VCTL[-1]}")
    lines += ring_with_loads("0", 0, "vctl0", real=False)
    return "\n".join(lines + tail(PROBE, PROBE_STEP, "vco_probe.txt", probe_columns())) + "\n"


def probe_columns():
    """The vectors that the probe deck writes."""
    return ["v(ring0)"]


def step_for(f_fastest):
    """Maximum time step for the decks: 1/STEPS_PER_CYCLE of the fastest period, rounded down to 0.01 ps."""
    if not f_fastest > 0:
        raise measure.MeasurementError(f"no time step for a fastest ring of {f_fastest} Hz")
    return math.floor(1e14 / (STEPS_PER_CYCLE * f_fastest)) * 1e-14


def check_steps(f_fastest, step, what):
    """Raise MeasurementError if a ring at f_fastest gets fewer than STEPS_PER_CYCLE steps of `step` a cycle.

    For the decks whose step was set from another ring than their own fastest.
    """
    if not (f_fastest > 0 and step > 0):
        raise measure.MeasurementError(f"{what}: no steps a cycle from {f_fastest} Hz and a step of {step} s")
    if 1 / (f_fastest * step) < STEPS_PER_CYCLE:
        raise measure.MeasurementError(f"{what}: {1 / (f_fastest * step):.2f} steps a cycle at "
                                       f"{f_fastest / 1e9:.4f} GHz, fewer than {STEPS_PER_CYCLE}")
    return 1 / (f_fastest * step)


def group_step(curves, group, probe_step):
    """A bands deck's maximum step: the probe's for the first group; for a later one,
    step_for the fastest frequency that the group before it measured in its slowest
    band (the band next to this group's fastest, and faster than every ring of it)."""
    index = GROUPS.index(group)
    if not index:
        return probe_step
    before = GROUPS[index - 1]
    try:
        return step_for(max(curves[before.bands[-1]]["f"]))
    except KeyError:
        raise measure.MeasurementError(f"bands deck {group.name}: band {before.bands[-1]} "
                                       "was not measured before it") from None


def data_file(group):
    return f"vco_{group.name}.txt"


def deck(header, netlist, group, step=PROBE_STEP):
    """A bands deck, as text: the group's rings over the control window."""
    ends = group.ends()
    staircase = [f"0 {VCTL[0]}"]
    for index in range(1, len(VCTL)):
        start = ends[index - 1]
        staircase.append(f"{start:.6g} {VCTL[index - 1]} {start + 5e-12:.6g} {VCTL[index]}")
    lines = head(f"Eclap oscillator bench: bands {group.bands[0]} to {group.bands[-1]} over the control window",
                 header, netlist)
    lines.append(f"Vctl vctl 0 pwl({' '.join(staircase)})")
    for code in group.bands:
        lines += ring_with_loads(str(code), code, "vctl", real=False)
    return "\n".join(lines + tail(ends[-1], step, data_file(group), columns(group))) + "\n"


def deck_end(header, netlist, end, step=PROBE_STEP):
    """An ends deck, as text: one ring at one point with the real loads."""
    lines = head(f"Eclap oscillator bench: band {end.band} at {end.vctl:.2f} V, real loads", header, netlist)
    lines.append(f"Vctl0 vctl0 0 {end.vctl}")
    lines += ring_with_loads("0", end.band, "vctl0", real=True)
    return "\n".join(lines + tail(end.length, step, f"vco_{end.name}.txt", end_columns())) + "\n"


def analyse(data, vdd, group):
    """{code: {'f': [Hz], 'p': [W]}} from a bands deck's waveforms, for the group's bands."""
    ends = group.ends()
    time = data["time"]
    curves = {}
    for code in group.bands:
        volts = data[f"v(ring{code})"]
        current = data[f"i(vr{code})"]
        freqs, powers, duties = [], [], []
        for vctl, end in zip(VCTL, ends):
            try:
                freqs.append(measure.frequency(time, volts, vdd, end - group.window, end))
                duties.append(measure.high_fraction(time, volts, vdd, end - group.window, end))
            except measure.MeasurementError as error:
                raise measure.MeasurementError(f"band {code} at vctl = {vctl:.2f} V: {error}") from None
            powers.append(measure.average_power(time, volts, current, vdd, end - group.window, end))
        curves[code] = {"f": freqs, "p": powers, "d": duties}
    return curves


def analyse_end(data, vdd, end):
    """(frequency in Hz, high fraction of the ring node) of an ends deck's ring."""
    try:
        args = (data["time"], data["v(ring0)"], vdd, end.length - end.window, end.length)
        return measure.frequency(*args), measure.high_fraction(*args)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"band {end.band} at vctl = {end.vctl:.2f} V, real loads: {error}") from None


def duty_figures(curves, duty_end):
    """The ring node's high fraction, for information: {figure name: value}.

    duty_min and duty_max over every band and control point of the bands decks, the
    band and control voltage of each, and the two ends decks' (real loads).
    """
    points = [(d, code, vctl) for code in sorted(curves) for vctl, d in zip(VCTL, curves[code]["d"])]
    if len(points) != len(curves) * len(VCTL) or not points:
        raise measure.MeasurementError("the high fraction is missing for some band or control point")
    low, high = min(points), max(points)
    figures = {"duty_min": low[0], "duty_min_band": low[1], "duty_min_vctl_v": low[2],
               "duty_max": high[0], "duty_max_band": high[1], "duty_max_vctl_v": high[2]}
    for name in ("bottom", "top"):
        figures[f"{name}_end_duty"] = duty_end[name]
    return figures


def main():
    header, netlist, folder = spice.sign_off_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The fast group's time step: STEPS_PER_CYCLE a cycle of the fastest ring at this
    # corner and temperature.
    (folder / "vco_probe.sp").write_text(deck_probe(header, netlist))
    spice.run(folder / "vco_probe.sp", folder / "vco_probe.log")
    probe = spice.read_wrdata(folder / "vco_probe.txt", probe_columns(), t_end=PROBE)
    try:
        f_probe = measure.frequency(probe["time"], probe["v(ring0)"], vdd, PROBE - PROBE_WINDOW, PROBE)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"probe, band 0 at vctl = {VCTL[-1]:.2f} V: {error}") from None
    probe_step = step_for(f_probe)

    # The bands decks, fastest first (group_step); a later group's deck checks its step
    # against the fastest ring that it measured.
    curves, data, steps = {}, {}, {}
    for index, group in enumerate(GROUPS):
        step = group_step(curves, group, probe_step)
        name = f"vco_{group.name}"
        (folder / f"{name}.sp").write_text(deck(header, netlist, group, step))
        spice.run(folder / f"{name}.sp", folder / f"{name}.log")
        data[group.name] = spice.read_wrdata(folder / data_file(group), columns(group), t_end=group.t_end())
        curves.update(analyse(data[group.name], vdd, group))
        fastest = max(max(curves[code]["f"]) for code in group.bands)
        steps[group.name] = (step, 1 / (fastest * step) if not index else
                             check_steps(fastest, step, f"bands deck {group.name}"))

    # The ends with the real loads, each at the step of its band's deck; a deck whose
    # step was set from another ring checks it against its own.
    f_end, duty_end, end_steps = {}, {}, {}
    for end in ENDS:
        step = steps[end.group.name][0]
        name = f"vco_{end.name}"
        (folder / f"{name}.sp").write_text(deck_end(header, netlist, end, step))
        spice.run(folder / f"{name}.sp", folder / f"{name}.log")
        f_end[end.name], duty_end[end.name] = analyse_end(
            spice.read_wrdata(folder / f"{name}.txt", end_columns(), t_end=end.length), vdd, end)
        end_steps[end.name] = (step, 1 / (f_end[end.name] * step) if end.group is GROUPS[0] else
                               check_steps(f_end[end.name], step, f"ends deck {end.name}"))
    f_min, f_max = f_end["bottom"], f_end["top"]

    with open(folder / "tuning.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "temp_c", "vdd_v", "band", "vctl_v", "f_ghz", "ring_power_mw", "ring_duty"])
        for code in range(BANDS):
            for vctl, f, p, d in zip(VCTL, curves[code]["f"], curves[code]["p"], curves[code]["d"]):
                writer.writerow([os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("SIGNOFF_TEMP", ""),
                                 f"{vdd:.4g}", code, f"{vctl:.3f}", f"{f / 1e9:.5f}", f"{p * 1e3:.5f}",
                                 f"{d:.4f}"])

    spice.print_figure("fmin_ghz", f_min / 1e9)
    spice.print_figure("fmax_ghz", f_max / 1e9)
    spice.print_figure("max_step_ps", steps[GROUPS[0].name][0] * 1e12)
    spice.print_figure("steps_per_fastest_cycle", 1 / (max(f_max, curves[0]["f"][-1]) * steps[GROUPS[0].name][0]))
    for name, (value, per_cycle) in steps.items():
        spice.print_figure(f"{name}_max_step_ps", value * 1e12)
        spice.print_figure(f"{name}_steps_per_fastest_cycle", per_cycle)
    for name, (value, per_cycle) in end_steps.items():
        spice.print_figure(f"{name}_end_max_step_ps", value * 1e12)
        spice.print_figure(f"{name}_end_steps_per_cycle", per_cycle)
    for name, value in duty_figures(curves, duty_end).items():
        spice.print_figure(name, value)
    spice.print_figure("fmin_stand_in_loads_ghz", curves[BANDS - 1]["f"][0] / 1e9)
    spice.print_figure("fmax_stand_in_loads_ghz", curves[0]["f"][-1] / 1e9)
    ranges = {code: measure.band_range([f / 1e9 for f in curves[code]["f"]]) for code in range(BANDS)}
    overlaps = [measure.overlap_pct(ranges[code], ranges[code + 1]) for code in range(BANDS - 1)]
    for value in overlaps:
        spice.print_figure("overlap_pct", value)
    for code, value in enumerate(overlaps):
        spice.print_figure(f"pair{code}_{code + 1}_overlap_pct", value)
    for code in range(BANDS):
        mean, low, high = measure.kvco(VCTL, [f / 1e9 for f in curves[code]["f"]])
        spice.print_figure(f"band{code}_flo_ghz", ranges[code][0])
        spice.print_figure(f"band{code}_fhi_ghz", ranges[code][1])
        spice.print_figure(f"band{code}_kvco_ghz_v", mean)
        spice.print_figure(f"band{code}_kvco_local_min_ghz_v", low)
        spice.print_figure(f"band{code}_kvco_local_max_ghz_v", high)

    # Power and edge rates at 7.0 GHz: in the band whose range puts 7.0 GHz nearest its middle.
    target = TARGET_GHZ
    reach = [code for code in range(BANDS) if ranges[code][0] <= target <= ranges[code][1]]
    if not reach:
        print(f"note: no band reaches {target} GHz; power and edge rates not measured", flush=True)
        return
    code = min(reach, key=lambda k: abs((ranges[k][0] + ranges[k][1]) / 2 - target))
    group = group_of(code)
    f_ghz = [f / 1e9 for f in curves[code]["f"]]
    spice.print_figure("ring_power_7g_mw", measure.at_frequency(f_ghz, curves[code]["p"], target) * 1e3)
    spice.print_figure("ring_power_7g_band", code)
    index = min(range(len(VCTL)), key=lambda k: abs(f_ghz[k] - target))
    end = group.ends()[index]
    waves = data[group.name]
    rise, fall = measure.transition_times(waves["time"], waves[f"v(ring{code})"], vdd, end - group.window, end)
    spice.print_figure("ring_rise_20_80_ps", rise * 1e12)
    spice.print_figure("ring_fall_80_20_ps", fall * 1e12)
    rise, fall = measure.transition_times(waves["time"], waves[f"v(clk{code})"], vdd, end - group.window, end)
    spice.print_figure("clk_out_rise_20_80_ps", rise * 1e12)
    spice.print_figure("clk_out_fall_80_20_ps", fall * 1e12)
    spice.print_figure("edges_at_ghz", f_ghz[index])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, ValueError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
