"""Design study: the free-running ring's phase noise from its impulse sensitivity
function and its devices' noise at the cycle's bias points (no row reads it).

ngspice has no periodic noise analysis and its devices are silent in a transient, so
every figure here is an estimate from simulated sensitivities and device noise, on the
schematic (the kit's transistors with estimated wire loads, 0.15 fF a local net). The
method is Hajimiri and Lee's impulse sensitivity function (ISF): a small charge dq
injected into node n at phase x of the cycle moves the oscillator's phase for good by

    dphi = Gamma_n(x) dq / q_max,n,        q_max,n = C_n vdd,

Gamma_n in radians per unit of dq/q_max (the form of the literature), C_n the node's
small-signal capacitance (step 3). h_n(x) = Gamma_n(x) / q_max,n (radians a coulomb)
does not depend on how q_max is chosen, and it alone enters L(f).

How to run, from the project's root (it writes into --out, build/ring_noise/CORNER by
default, which git ignores):

    python3 studies/ring_noise.py [NETLIST] [--corner tt|ss|ff] [--band auto|K]
        [--vctl 0.35] [--kicks 32] [--spacing 3] [--instants 32] [--nodes n1,n2,...]
        [--until noise|isf|all]

NETLIST is the file that holds `.subckt ring` (default analog/ring.sp), with the
ports of today's ring (vctl b0 b1 b2 b3 ren ring vdd vss) and only transistors,
resistors and capacitors inside (anything else fails, rather than leaving devices
out); the output buffer is analog/outbuf.sp (--outbuf) and the kit inverters come from
the kit's cell netlist ($PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, the same cells,
parasitics and all, that signoff gives the oscillator bench). Corners: tt 7nm_TT, 0.70
V, 25 C, rscale = cscale = 1.00; ss 7nm_SS, 0.665 V, 125 C, 1.15; ff 7nm_FF, 0.735 V,
-40 C, 0.85. One ngspice process at a time, one thread. The script exits non-zero,
with the reason, on any sign of a failed simulation (an error in a log, an aborted
analysis, a data file missing, cut short or garbled) or a figure that can't be
measured. --until stops after the noise step or after L(f) (no check), for a quick
look.

The steps, in the order the script runs them:

1. The ring, free-running. It is loaded as in the loop, by the oscillator bench's own
   loads (benches/vco.py, ring_with_loads, its stand-in form): the output buffer into
   20 fF, and kit-inverter stand-ins (INVxp67 driving INVx1) for the APD's and the
   divider's inputs; ren rises through a kit inverter at 0.3 ns; vctl is a DC source
   (the bench biases what it tests). With --band auto a probe deck runs all sixteen
   bands at vctl (1.5 ns at 1 ps steps, the frequency over the last 0.6 ns) and takes
   the band whose frequency there lies nearest 7.0 GHz, the loop's top channel (band 4
   at tt on today's ring); a band that gives no frequency in that window runs below
   3.33 GHz (two rising edges in 0.6 ns), and the choice fails if such a band could lie
   nearer 7.0 GHz than the best measured one. A bias run (one ring, SETTLE_CYCLES = 10 cycles and 3 more
   at T/200 steps) gives the period and every node's waveform over one cycle.

2. The noisy nodes, from the netlist: every node that is a drain or source of one of
   the ring's own transistors, but vdd, vss and the input ports; the output port ring
   is one. A node on which every transistor has its gate tied off in this band (the
   plates of the switched-off band capacitors) floats: it is not kicked, and its
   devices (off switches, 1e-28 A^2/Hz) are left out of L(f). Of the others, a node is
   kicked if its devices' noise at 1 MHz, each the largest over the cycle, is at least
   KICK_SHARE (1 %) of the noisiest node's. --nodes gives the list instead.

3. The devices' noise at the cycle's bias points. At --instants phases spread evenly
   over one cycle of the bias run, every node of the ring (its internal nodes and its
   output) and the net of each driven input (ren, which a kit inverter drives) is held
   at its value of that instant by a DC source, the loop broken; these decks hold the
   ring and its own supply only, without its loads, which then bias none of its
   devices (with them the operating point failed at ff, -40 C); and
   `.noise` on the default solver (Sparse; never KLU, which breaks .noise) reads, per
   device (ngspice's per-device output), the noise current into the held nodes
   through noiseless current-sensing sources of 1 ohm. With every terminal held, a
   device's drain-to-source noise flows whole into the sources on its drain and
   source, so each device's part is its own noise current. The nodes are read in
   groups that no device's channel joins (two groups for today's ring), each group's
   sensed currents summed, so that each device is read once. The flicker part is the
   device's 1/f output; the rest is white (channel thermal noise, and gate tunnelling
   shot noise far below it). The kit's model cards have an empty noise section, so
   BSIM-CMG's defaults apply (flicker NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, EF 1,
   EM 4.1e7; TNOIMOD 0, the charge-based thermal noise); the script fails if no device
   shows flicker. One deck an instant (ngspice's plot names then stay known). At every
   CAP_EVERY-th instant a deck of its own reads each node's capacitance C_n = -Im(i) /
   (2 pi f) from a 1 V ac on its holding source at CAP_FREQ = 100 GHz, every other
   node held but the floating ones; C_n is the mean over those instants.

4. The ISF of each kicked node: one transient holds the reference copy of the loaded
   ring and, for every kicked node, a copy kicked with dq = KICK_SIZE q_max,n (0.5 %)
   and a copy kicked with 2 dq, all on one time grid (the kicks' breakpoints are the
   same in every copy, so the integration's own phase error is common to all). Each
   copy carries a current source into its node, trapezoidal pulses of 0.5 ps ramps and
   1 ps flat (1.5 ps times the peak of charge); the reference copy's is the same
   source at zero amplitude, on n1. --kicks kicks (32) alternate in sign and lie
   --spacing + m/K cycles apart (3 + 13/32 for 32), m the integer nearest 0.382 K that
   is prime to K, so that their phases step through the whole cycle in steps of 1/K;
   the first comes 10 cycles after ren. The phase shift of kick k comes from the ring
   node's vdd/2 crossings, both edges, from SKIP_CYCLES = 2 cycles after it to 0.3
   cycles before the next (by then the kicked ring's crossings have settled to within
   about 0.1 % of the shift), each crossing of the copy less the reference copy's:

       dphi_k = -2 pi (D_k - D_{k-1}) / T,   Gamma_n(x_k) = dphi_k q_max,n / dq_k,

   D_k the mean delay in window k (D_{-1} over the three cycles before the first
   kick), x_k the kick's phase from the ring node's rising crossing in the kicked copy
   itself (the reference's, less the copy's delay D_{k-1}). The ISF at q and 2q must
   agree: printed, Gamma_rms and Gamma_dc at both sizes and the difference of the 2q
   ISF (joined by straight lines) at the q kicks' phases, rms and largest, in % of
   max|Gamma|. Gamma_rms = sqrt(<Gamma^2>) and Gamma_dc = <Gamma>, <.> the mean over
   the cycle of the samples joined by straight lines (periodically).

5. L(f) from 10 kHz to 100 MHz (ten .noise points a decade). A device between nodes
   a (drain) and b (source) has the sensitivity g(x) = h_b(x) - h_a(x) (its noise
   current leaves a and enters b; a supply or an unkicked node counts 0). With
   S_w(x, f) and S_fl(x, f) its white and flicker current densities (single-sided,
   A^2/Hz) at phase x, joined by straight lines between the instants,

       L(f) = sum over devices [ <g^2 S_w> + <g sqrt(S_fl)>^2 ] / (2 (2 pi f)^2),

   the white part through the whole ISF (Gamma_rms, for a source that is stationary;
   here cyclostationary by S_w(x)), the flicker part through its mean (Gamma_dc), each
   device's flicker taken as one slow process whose amplitude follows its bias,
   sqrt(S_fl(x)). Printed at 1 MHz and 10 MHz, with the white and flicker parts, the
   1/f^3 corner and each device's share. The free-running ring's integrated jitter,
   for reference only (the loop's needs the loop's transfer, which this study does not
   build), is sigma_t = sqrt(2 int L df) / (2 pi f_0) over 10 kHz to 100 MHz, L a
   power law between the .noise points. No figure here is the jitter of a noiseless
   transient.

6. A check of the ISF against the transistors: one transient with the reference copy
   and a copy into whose n1 (--check-node) three triangular current pulses (8 ps base, CHECK_SIZE =
   1 % of q_max of charge, signs +, -, +, at the phases of the ISF's largest, smallest
   and middle value, five cycles apart) are driven; each pulse's phase shift, measured
   as in step 4, against the ISF's prediction, the integral of h_n1(x(t)) i(t) dt at
   the pulsed copy's own phase.

Figures of today's ring (analog/ring.sp of commit ba0cc3c): `python3
studies/ring_noise.py --corner C`, the script of commit ba0cc3c, one run a corner on
2026-12-21, one ngspice process at a time beside other work on 8 cores; schematic
(the kit's transistors with estimated wire loads); every figure an estimate from
simulated sensitivities and device noise. vctl = 0.35 V, --band auto, 32 kicks, 32
instants.

                                  tt               ss               ff
  band (nearest 7.0 GHz)          4                0                8
  free-running (GHz)              6.7550           7.0810           7.1013
  L(1 MHz) (dBc/Hz)               -79.4            -79.8            -81.1
    white / flicker part          -79.9 / -89.1    -80.3 / -89.7    -81.8 / -89.3
  L(10 MHz) (dBc/Hz)              -99.8            -100.2           -101.7
  1/f^3 corner (MHz)              0.12             0.11             0.18
  free-running jitter, 10 kHz to 100 MHz (ps rms, reference only)
                                  89.5             79.8             81.4
  Gamma_rms / Gamma_dc
    n1                            3.820 / -1.330   2.298 / -0.712   4.222 / -1.625
    n2                            4.487 / -0.064   2.541 / -0.142   4.773 / -0.005
    ring                          0.760 / -0.093   0.574 / -0.054   0.752 / -0.094
    x1, x2, x3                    0.090, 0.150, 0.202 (dc -0.039, -0.019, -0.039) at tt
    s1, s2, s3                    0.061, 0.111, 0.157 (dc -0.027, -0.015, -0.031) at tt
    band-bit plates d12, d22 at tt 0.313, 0.459; d13, d23 at ff 0.317, 0.468 (dc
    below 0.01)
  q_max = C vdd (fC): n1 82.8, n2 83.4, ring 9.9 at tt (C 118.3, 119.1, 14.2 fF)
  share of L(1 MHz), % (of which flicker):
    stage 3 (ring)                47.7 (1.6)       40.5 (1.5)       47.1 (1.8)
    stage 2 (n2)                  24.1 (1.7)       30.9 (2.7)       22.0 (1.8)
    stage 1 (n1)                  23.3 (7.4)       28.5 (6.1)       26.4 (11.3)
    band switches                 4.9              -                4.2
    by device: main PMOS 41.4, fixed footers 28.8 (flicker 7.4), main NMOS 13.9,
    starving footers 8.4, band switches 4.9, enable NMOS 2.6 at tt; the largest
    single devices np3 22.1, np2 12.2, nf1 11.6 (flicker 5.8), nf3 11.1 %
  ISF at q against 2q (rms of the difference, in % of max|Gamma|): at most 1.0 %
    for every node at every corner but n2: 2.4 % (tt), 0.8 % (ss), 3.3 % (ff),
    largest 10.4 % and 12.7 % at tt and ff, where n2's ISF swings from +4.9 to -4.5
    within about 45 degrees, which kicks 11.25 degrees apart resolve coarsely (the
    interpolation between them, not the kick's size: its Gamma_rms at q and 2q agree
    within 0.7 %)
  check pulses into n1, measured against the ISF's prediction: tt +2.6, +0.2, +1.4 %;
    ss +1.2, +0.1, +0.9 %; ff +2.8, +1.1, -1.7 %
  run time (ngspice CPU): tt 17.7, ss 12.8, ff 18.2 minutes (the kicks' transient
    16.4, 11.7 and 16.9 minutes of it: 23, 19 and 23 copies of about 17 ns at T/200)

What these figures leave out: the loads' own noise (the output buffer, the stand-ins,
ren's inverter), the control voltage's and the supply's noise, and the loop; the
flicker level is BSIM-CMG's default, which no kit data calibrates, so the flicker
part and the 1/f^3 corner carry that uncertainty. Not run: other bands or control
voltages, -40 C and 125 C at tt, the wire loads doubled.
"""

import argparse
import math
import os
import re
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import vco  # noqa: E402
import vco_measure  # noqa: E402

TWO_PI = 2 * math.pi


class StudyError(spice.SimulationError):
    """A figure of the study can't be measured, or a simulation can't be trusted."""


# ---------------------------------------------------------------- settings

CORNERS = {  # model file, vdd (V), temperature (C), rscale, cscale
    "tt": ("TT", 0.70, 25.0, 1.00, 1.00),
    "ss": ("SS", 0.665, 125.0, 1.15, 1.15),
    "ff": ("FF", 0.735, -40.0, 0.85, 0.85),
}
TARGET_HZ = 7.0e9        # --band auto: the band nearest this at --vctl (the loop's top channel)
SUPPLIES = ("vdd", "vss", "0")
OUTPUT = "ring"          # the ring's output port, a noisy node
KIT_CELLS = ("INVx1_ASAP7_75t_R", "INVxp67_ASAP7_75t_R")
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"

REN_RISE = vco.REN_RISE  # ren rises here through a kit inverter (as in the oscillator bench)
PROBE_LENGTH, PROBE_WINDOW, PROBE_STEP = 1.5e-9, 0.6e-9, 1.0e-12
SETTLE_CYCLES = 10       # cycles after ren before the bias run's cycle or the first kick
STEPS_PER_CYCLE = 200    # maximum time step: T / 200 (jitter-grade, the project's rule)
KICK_SIZE = 0.005        # dq / q_max of a kick
KICK_RAMP, KICK_FLAT = 0.5e-12, 1.0e-12
SKIP_CYCLES = 2.0        # a kick's window opens this many cycles after it
KICK_SHARE = 0.01        # a node is kicked if its noise is this share of the noisiest node's
CAP_FREQ = 1.0e11        # the capacitance reading's frequency: above the poles of the nets that
                         # the deck does not hold (ren through its kit inverter moved s1's
                         # reading at 1 GHz to -18 fF; at 100 GHz it reads 2.56 fF, as at 1 THz)
CAP_EVERY = 4            # the capacitance is read at every CAP_EVERY-th instant
NOISE_FREQS = (1.0e4, 1.0e8, 10)   # .noise from, to, points a decade
CHECK_SIZE = 0.01        # the check pulses' charge, in q_max of n1
CHECK_BASE = 8.0e-12     # the check pulses' base (triangles)
CHECK_CYCLES = 5         # cycles between check pulses
CHECK_NODE = "n1"


# ---------------------------------------------------------------- measurements

def crossing_times(time, volts, level):
    """(rising, falling) crossing times of level, linearly interpolated."""
    return (spice.crossings(time, volts, level, rising=True),
            spice.crossings(time, volts, level, rising=False))


def window_delays(time, ref, other, level, windows, period):
    """Mean delay (s) of other's crossings of level behind ref's, in each window.

    windows: [(t_start, t_end)]. In each window every crossing of ref (rising and
    falling) is paired with other's crossing of the same direction nearest to it, which
    must lie within a quarter of period. Returns (means, spreads): the mean delay and the
    standard deviation of the delays in each window. A window without a crossing, or a
    crossing without a partner, raises StudyError.
    """
    time, ref, other = (np.asarray(a, float) for a in (time, ref, other))
    if not (time.ndim == 1 and time.shape == ref.shape == other.shape and time.size > 2):
        raise StudyError("time and the two waveforms are not equal one-dimensional arrays")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(other))):
        raise StudyError("a waveform holds a value that is not finite")
    pairs = []
    for ref_edges, other_edges in zip(crossing_times(time, ref, level), crossing_times(time, other, level)):
        if other_edges.size == 0 or ref_edges.size == 0:
            raise StudyError("a waveform does not cross the level")
        index = np.clip(np.searchsorted(other_edges, ref_edges), 1, other_edges.size - 1)
        left, right = other_edges[index - 1], other_edges[index]
        nearest = np.where(np.abs(left - ref_edges) <= np.abs(right - ref_edges), left, right)
        pairs.append((ref_edges, nearest - ref_edges))
    edges = np.concatenate([p[0] for p in pairs])
    delays = np.concatenate([p[1] for p in pairs])
    means, spreads = [], []
    for t_start, t_end in windows:
        keep = (edges >= t_start) & (edges <= t_end)
        if not keep.any():
            raise StudyError(f"no crossing between {t_start:.4g} s and {t_end:.4g} s")
        if np.any(np.abs(delays[keep]) > period / 4):
            raise StudyError(f"a crossing between {t_start:.4g} s and {t_end:.4g} s has no partner "
                             "within a quarter period")
        means.append(float(np.mean(delays[keep])))
        spreads.append(float(np.std(delays[keep])))
    return np.array(means), np.array(spreads)


def kick_phase_shifts(baseline, delays, period):
    """Phase shift (rad) of each kick: -2 pi (D_k - D_{k-1}) / period, D_{-1} = baseline.

    A delay (later crossings) is a negative phase shift."""
    if not period > 0:
        raise StudyError(f"no phase shift from a period of {period} s")
    steps = np.diff(np.concatenate([[baseline], np.asarray(delays, float)]))
    return -TWO_PI * steps / period


def phases_at(times, rising):
    """Phase (rad, 0 to 2 pi) of each time from the last rising crossing before it,
    over the period from that crossing to the next. Times outside the crossings raise."""
    times, rising = np.asarray(times, float), np.asarray(rising, float)
    if rising.size < 2 or np.any(np.diff(rising) <= 0):
        raise StudyError("fewer than two rising crossings, or crossings out of order")
    index = np.searchsorted(rising, times, side="right") - 1
    if np.any(index < 0) or np.any(index >= rising.size - 1):
        raise StudyError("a time lies outside the rising crossings")
    last, span = rising[index], rising[index + 1] - rising[index]
    return TWO_PI * (times - last) / span


def periodic(x, y, grid):
    """y(x), sampled at phases x (rad, any order), joined by straight lines over the
    cycle, at grid."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape[:1] or x.size < 3:
        raise StudyError("a periodic function needs three samples or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise StudyError("a periodic function holds a value that is not finite")
    x = np.mod(x, TWO_PI)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise StudyError("two samples at the same phase")
    if y.ndim == 1:
        return np.interp(grid, x, y, period=TWO_PI)
    return np.stack([np.interp(grid, x, column, period=TWO_PI) for column in y.T], axis=1)


def phase_grid(points=3600):
    return np.linspace(0.0, TWO_PI, points, endpoint=False)


def isf_stats(x, gamma, grid=None):
    """(Gamma_rms, Gamma_dc) of samples gamma at phases x: the root mean square and the
    mean over the cycle of the samples joined by straight lines."""
    grid = phase_grid() if grid is None else grid
    line = periodic(x, gamma, grid)
    return float(np.sqrt(np.mean(line ** 2))), float(np.mean(line))


def phase_noise(freqs, g, s_white, s_flicker):
    """L(f) (linear, 1/Hz) of one noise source, as (white part, flicker part).

    freqs: offsets (Hz), n_f; g: the source's sensitivity (rad/C) on a uniform phase
    grid, n_x; s_white, s_flicker: its white and flicker current densities (A^2/Hz,
    single-sided) on the same grid at each offset, n_x by n_f.
        white   = <g^2 S_w> / (2 w^2)
        flicker = <g sqrt(S_fl)>^2 / (2 w^2),   w = 2 pi f.
    """
    freqs, g = np.asarray(freqs, float), np.asarray(g, float)
    s_white, s_flicker = np.asarray(s_white, float), np.asarray(s_flicker, float)
    if s_white.shape != (g.size, freqs.size) or s_flicker.shape != s_white.shape:
        raise StudyError("the noise densities are not one row a phase and one column an offset")
    if np.any(s_white < 0) or np.any(s_flicker < 0) or not np.all(np.isfinite(s_white + s_flicker)):
        raise StudyError("a noise density is negative or not finite")
    if np.any(freqs <= 0):
        raise StudyError("an offset frequency is not positive")
    omega2 = (TWO_PI * freqs) ** 2
    white = np.mean(g[:, None] ** 2 * s_white, axis=0) / (2 * omega2)
    flicker = np.mean(g[:, None] * np.sqrt(s_flicker), axis=0) ** 2 / (2 * omega2)
    return white, flicker


def integrate_power_law(freqs, values):
    """The integral over freqs of values, each segment a power law between its ends."""
    f, v = np.asarray(freqs, float), np.asarray(values, float)
    if f.ndim != 1 or f.shape != v.shape or f.size < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise StudyError("the frequencies are not increasing and positive")
    if np.any(v <= 0) or not np.all(np.isfinite(v)):
        raise StudyError("a value to integrate is not positive")
    total = 0.0
    for f0, f1, v0, v1 in zip(f[:-1], f[1:], v[:-1], v[1:]):
        slope = math.log(v1 / v0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += v0 * f0 * math.log(f1 / f0)
        else:
            total += v0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def integrated_jitter(freqs, ssb, f_carrier):
    """sigma_t (s) = sqrt(2 int L(f) df) / (2 pi f_carrier), L linear (1/Hz) over freqs."""
    if not f_carrier > 0:
        raise StudyError(f"no jitter for a carrier of {f_carrier} Hz")
    return math.sqrt(2 * integrate_power_law(freqs, ssb)) / (TWO_PI * f_carrier)


def corner_frequency(freqs, white, flicker):
    """The offset where the flicker part falls to the white part (log interpolation),
    or None if one of them stays above the other over freqs."""
    ratio = np.log(np.asarray(flicker, float) / np.asarray(white, float))
    for k in range(ratio.size - 1):
        if ratio[k] >= 0 > ratio[k + 1]:
            t = ratio[k] / (ratio[k] - ratio[k + 1])
            return float(math.exp(math.log(freqs[k]) + t * (math.log(freqs[k + 1]) - math.log(freqs[k]))))
    return None


def nearest_band(freqs, target=TARGET_HZ):
    """The band code whose frequency ({code: Hz}) lies nearest target; a tie raises."""
    if not freqs:
        raise StudyError("no band was measured")
    ranked = sorted(freqs, key=lambda code: abs(freqs[code] - target))
    if len(ranked) > 1 and abs(freqs[ranked[0]] - target) == abs(freqs[ranked[1]] - target):
        raise StudyError(f"bands {ranked[0]} and {ranked[1]} lie equally near {target / 1e9:g} GHz")
    return ranked[0]


def choose_band(freqs, slow, bound, target=TARGET_HZ):
    """The band nearest target (nearest_band) of the measured ones ({code: Hz}), where
    the bands in slow gave no frequency in the probe's window and so run below bound
    (Hz); if one of them could lie nearer target than the best measured band, raise."""
    best = nearest_band(freqs, target)
    if slow and abs(freqs[best] - target) >= target - bound:
        raise StudyError(f"bands {sorted(slow)} gave no frequency in the probe (below {bound / 1e9:.2f} GHz) and "
                         f"may lie nearer {target / 1e9:g} GHz than band {best}")
    return best


def phase_step(kicks):
    """m, the integer nearest 0.382 kicks that is prime to kicks (the kicks' phase step is m/kicks)."""
    if kicks < 3:
        raise StudyError("fewer than three kicks")
    for offset in range(kicks):
        for m in (round(0.382 * kicks) + offset, round(0.382 * kicks) - offset):
            if 0 < m < kicks and math.gcd(m, kicks) == 1:
                return m
    raise StudyError(f"no phase step for {kicks} kicks")


def kick_times(t_first, period, kicks, spacing):
    """Centres of the kicks: spacing + m/kicks cycles apart, so that their phases step
    through the whole cycle by 1/kicks; and their signs, alternating (+1 first)."""
    step = (spacing + phase_step(kicks) / kicks) * period
    times = t_first + step * np.arange(kicks)
    signs = np.where(np.arange(kicks) % 2 == 0, 1.0, -1.0)
    return times, signs


def trapezoid_pwl(centres, amplitudes, ramp=KICK_RAMP, flat=KICK_FLAT):
    """A PWL list (text) of current pulses: at each centre, ramp up, flat, ramp down.
    Each pulse carries amplitude * (flat + ramp) of charge."""
    points = ["0 0"]
    for t, a in zip(centres, amplitudes):
        half = flat / 2
        points += [f"{t - half - ramp:.9e} 0", f"{t - half:.9e} {a:.9e}", f"{t + half:.9e} {a:.9e}",
                   f"{t + half + ramp:.9e} 0"]
    return " ".join(points)


def triangle_pwl(centres, amplitudes, base=CHECK_BASE):
    """A PWL list (text) of triangular current pulses; each carries amplitude * base / 2."""
    points = ["0 0"]
    for t, a in zip(centres, amplitudes):
        points += [f"{t - base / 2:.9e} 0", f"{t:.9e} {a:.9e}", f"{t + base / 2:.9e} 0"]
    return " ".join(points)


def pulse_prediction(t_grid, current, phase_of_t, x, h):
    """Predicted phase shift (rad) of a current pulse i(t) (A) at t_grid: the integral
    of h(x(t)) i(t) dt, h (rad/C) sampled at phases x."""
    values = periodic(x, h, np.asarray(phase_of_t, float)) * np.asarray(current, float)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(t_grid)))


def check_predictions(centres, peaks, base, rising, own_phases, x, h, points=401):
    """The ISF's prediction (rad) for each triangular check pulse (centre, peak current,
    base): pulse_prediction over the pulse, at the pulsed copy's own phase, which is
    the reference copy's phase (from its rising crossings) shifted so that it equals
    own_phases (the copy's phase at each centre, the copy's delay from the pulses
    before taken off)."""
    out = []
    for c, peak, own in zip(centres, peaks, own_phases):
        t = np.linspace(c - base / 2, c + base / 2, points)
        current = peak * (1 - np.abs(t - c) / (base / 2))
        phase = phases_at(t, rising) + (own - phases_at([c], rising)[0])
        out.append(pulse_prediction(t, current, phase, x, h))
    return np.array(out)


def device_groups(nodes, devices):
    """The held nodes in groups that no device's channel joins (greedy colouring).

    devices: [(name, drain, source)]. Returns a list of lists of nodes."""
    joined = {node: set() for node in nodes}
    for _, drain, source in devices:
        if drain in joined and source in joined and drain != source:
            joined[drain].add(source)
            joined[source].add(drain)
    groups = []
    for node in sorted(nodes, key=lambda n: (-len(joined[n]), n)):
        for group in groups:
            if not joined[node] & set(group):
                group.append(node)
                break
        else:
            groups.append([node])
    return groups


def read_columns(path, scale, names, rows=None):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames.

    Returns {name: array} with scale and each name. A missing or empty file, other
    columns, a value that is not a number or not finite, or (with rows) another number
    of rows raises StudyError."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise StudyError(f"the simulator wrote no data file {path}")
    with open(path) as stream:
        head = stream.readline().split()
        wanted = [scale, *names]
        if [w.lower() for w in head] != [w.lower() for w in wanted]:
            raise StudyError(f"{path.name} has the columns {head[:6]}..., not {wanted[:6]}...")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise StudyError(f"{path.name} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 1 or data.shape[1] != len(wanted):
        raise StudyError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, not {len(wanted)}")
    if rows is not None and data.shape[0] != rows:
        raise StudyError(f"{path.name} holds {data.shape[0]} rows, not {rows}")
    if not np.all(np.isfinite(data)):
        raise StudyError(f"{path.name} holds a value that is not finite")
    return {name: data[:, k] for k, name in enumerate(wanted)}


def printed_values(text, names):
    """{name: value} of the lines 'name = number' that ngspice's print wrote; a name
    missing or not a finite number raises StudyError."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", text):
        found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name.lower() not in found:
            raise StudyError(f"the log holds no value of {name}")
        try:
            value = float(found[name.lower()])
        except ValueError:
            raise StudyError(f"{name} = {found[name.lower()]!r} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{name} = {value} is not finite")
        values[name] = value
    return values


# ---------------------------------------------------------------- netlists

class Ring:
    """The ring's subcircuit: its ports, body, transistors and nodes."""

    def __init__(self, path, name="ring"):
        self.path = Path(path)
        text = self.path.read_text()
        body, ports, inside = [], None, False
        for kind, lines in spice._logical_lines(text):
            if kind == "comment":
                continue
            head = lines[0].strip().lower()
            words = spice._words(lines, f"{self.path.name}: '{lines[0].strip()[:50]}'")
            if head.startswith(".subckt") and len(words) > 1 and words[1].lower() == name:
                ports, inside = [w.lower() for w in words[2:] if "=" not in w], True
            elif inside and head.startswith(".ends"):
                inside = False
                break
            elif inside:
                body.append((lines, words))
        if ports is None or inside:
            raise StudyError(f"{self.path} holds no whole .subckt {name}")
        if OUTPUT not in ports:
            raise StudyError(f".subckt {name} has no port {OUTPUT}")
        self.name, self.ports, self.devices, self.lines, nodes = name, ports, [], [], set()
        for lines, words in body:
            letter = words[0][0].lower()
            self.lines += lines
            if letter in "nm":
                device_name, nodes4, model, _ = spice._device(words, words[0])
                if len(nodes4) != 4:
                    raise StudyError(f"{words[0]}: a transistor with {len(nodes4)} nodes, not four")
                drain, gate, source, bulk = (n.lower() for n in nodes4)
                self.devices.append({"name": device_name.lower(), "drain": drain, "gate": gate,
                                     "source": source, "bulk": bulk, "model": model.lower()})
                nodes.update((drain, gate, source, bulk))
            elif letter in "cr":
                nodes.update(w.lower() for w in words[1:3])
            else:
                raise StudyError(f"{words[0]}: the study reads the ring's own transistors, resistors and "
                                 "capacitors only (no subcircuit, source or other element)")
        if not self.devices:
            raise StudyError(f".subckt {name} holds no transistor")
        self.internal = sorted(nodes - set(ports) - set(SUPPLIES))
        self.held = self.internal + [OUTPUT]
        inputs = set(ports) - {OUTPUT} - set(SUPPLIES)
        noisy = set()
        for d in self.devices:
            noisy.update(n for n in (d["drain"], d["source"]) if n not in SUPPLIES and n not in inputs)
        self.noisy = [n for n in self.held if n in noisy]

    def driven_inputs(self, instance_lines, sources=("vss", "0", "vdd", "hi", "vctl")):
        """The nets of this copy's input ports that a bench gate drives (not a supply, the
        band's tie-offs or the control source): ren's, driven by a kit inverter."""
        words = next(line.split() for line in instance_lines if line.startswith("Xr"))
        mapping = dict(zip(self.ports, (w.lower() for w in words[1:1 + len(self.ports)])))
        return [mapping[p] for p in self.ports
                if p != OUTPUT and p not in SUPPLIES and mapping[p] not in sources]

    def floating(self, instance_lines):
        """The internal nodes on which every transistor is off for good in this copy: an
        NMOS whose gate is tied low or a PMOS whose gate is tied high (ports mapped by
        the copy's instance line, whose nets vss and 0 are low, vdd and hi high)."""
        words = next(line.split() for line in instance_lines if line.startswith("Xr"))
        mapping = dict(zip(self.ports, (w.lower() for w in words[1:1 + len(self.ports)])))
        level = {"vss": 0, "0": 0, "vdd": 1, "hi": 1}

        def tied(node):
            return level.get(mapping.get(node, node))

        def off(d):
            gate = tied(d["gate"])
            return (d["model"].startswith("nmos") and gate == 0) or (d["model"].startswith("pmos") and gate == 1)

        out = []
        for node in self.internal:
            on_node = [d for d in self.devices if node in (d["drain"], d["source"])]
            if on_node and all(off(d) for d in on_node):
                out.append(node)
        return out

    def open_subckt(self):
        """The ring's subcircuit as ring_open, its internal nodes added as ports (for
        holding, kicking and saving them from the deck)."""
        return "\n".join([f"* {self.path.name}: .subckt {self.name} with its internal nodes as ports "
                          "(written by studies/ring_noise.py)",
                          f".subckt {self.name}_open {' '.join(self.ports + self.internal)}",
                          *self.lines, f".ends {self.name}_open"]) + "\n"


def net(node, tag):
    """The deck's net for the ring's node in copy tag."""
    return f"ring{tag}" if node == OUTPUT else f"{node}_{tag}"


def kit_cells(names=KIT_CELLS):
    """The kit's cells (and the parasitic subcircuits they call) as ngspice text, from
    the kit's cell netlist: transistors named N..., without w (as signoff gives them)."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_NETLIST
    if not path.is_file():
        raise StudyError(f"no kit cell netlist {path}")
    blocks = {}
    for part in re.split(r"(?im)^\.subckt\s+", path.read_text(errors="replace"))[1:]:
        blocks[part.split(None, 1)[0].lower()] = ".subckt " + part.split("\n.ends", 1)[0] + "\n.ends"
    out, done = [], set()

    def add(name):
        key = name.lower()
        if key in done:
            return
        if key not in blocks:
            raise StudyError(f"the kit's netlist has no cell {name}")
        done.add(key)
        text = re.sub(r"\n\+", " ", blocks[key])
        lines = []
        for line in text.split("\n"):
            if re.match(r"(?i)^m\w*\s", line):
                line = "N" + re.sub(r"(?i)\sW=\S+", "", line)
            elif re.match(r"(?i)^x", line):
                add(line.split("$")[0].split()[-1])
            lines.append(line)
        out.append("\n".join(lines))

    for name in names:
        add(name)
    return f"* kit cells from {path} (studies/ring_noise.py)\n" + "\n".join(out) + "\n"


# ---------------------------------------------------------------- decks

def header(corner):
    model, vdd, temp, rscale, cscale = CORNERS[corner]
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join([f".include {root}/asap7/models/ngspice/7nm_{model}.pm", f".temp {temp:g}",
                      f".param vdd={vdd:g}", f".param rscale={rscale:g}", f".param cscale={cscale:g}",
                      ".param cwire=0.15f"])


def head(title, corner, cells, options, dc=False):
    supply = "{vdd}" if dc else "pwl(0 0 50p {vdd})"
    renb = "0" if dc else f"pwl(0 0 50p {{vdd}} {REN_RISE:.6g} {{vdd}} {REN_RISE + 20e-12:.6g} 0)"
    return [f"* {title}", header(corner), f".include {cells}", options,
            "Vss vss 0 0", f"Vdd vdd 0 {supply}", f"Vhi hi 0 {supply}", f"Vrenb renb 0 {renb}"]


def loaded_ring(ring, tag, band, vctl_net, dc=False):
    """The oscillator bench's ring with its loads (stand-in form), the ring drawn as
    ring_open with its internal nodes on nets of this copy."""
    lines = vco.ring_with_loads(tag, band, vctl_net, real=False)
    instance = f"Xr{tag} "
    found = [k for k, line in enumerate(lines) if line.startswith(instance)]
    if len(found) != 1 or not lines[found[0]].endswith(f" {ring.name}"):
        raise StudyError("benches/vco.py's ring_with_loads no longer draws the ring as this study expects")
    k = found[0]
    lines[k] = (lines[k][: -len(ring.name)] + " ".join(net(n, tag) for n in ring.internal)
                + f" {ring.name}_open")
    if dc:
        supply = [j for j, line in enumerate(lines) if line.startswith(f"Vr{tag} ")]
        if len(supply) != 1 or "pwl(0 0 50p {vdd})" not in lines[supply[0]]:
            raise StudyError("benches/vco.py's ring supply is not the ramp this study expects")
        lines[supply[0]] = lines[supply[0]].replace("pwl(0 0 50p {vdd})", "{vdd}")
    return lines


def tran_tail(step, t_end, data, vectors):
    return [f".save {' '.join(vectors)}", f".tran {step:.6g} {t_end:.9e} 0 {step:.6g} uic", ".control",
            "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {data} {' '.join(vectors)}", ".endc", ".end"]


def write_cells(folder, ring, outbuf):
    path = folder / "cells.sp"
    path.write_text("\n".join([f".include {ring.path.resolve()}", ring.open_subckt(),
                               f".include {Path(outbuf).resolve()}", kit_cells()]) + "\n")
    return path


def probe_deck(corner, cells, ring, bands, vctl):
    lines = head("ring noise study: the bands at the control voltage (probe)", corner, cells, ".options method=trap klu")
    lines.append(f"Vctl vctl 0 {vctl:g}")
    for code in bands:
        lines += vco.ring_with_loads(str(code), code, "vctl", real=False)
    return "\n".join(lines + tran_tail(PROBE_STEP, PROBE_LENGTH, "probe.txt",
                                       [f"v(ring{code})" for code in bands])) + "\n"


def bias_deck(corner, cells, ring, band, vctl, period):
    lines = head("ring noise study: the free-running ring (bias run)", corner, cells, ".options method=trap klu")
    lines.append(f"Vctl vctl 0 {vctl:g}")
    lines += loaded_ring(ring, "0", band, "vctl")
    t_end = REN_RISE + (SETTLE_CYCLES + 3) * period
    vectors = [f"v({net(n, '0')})" for n in ring.held] + [f"v({n})" for n in ring.driven_inputs(lines)]
    return "\n".join(lines + tran_tail(period / STEPS_PER_CYCLE, t_end, "bias.txt", vectors)) + "\n", t_end


def noise_vector(device, suffix=""):
    return f"onoise_n.xr0.{device}{suffix}" if device.startswith("n") else f"onoise_m.xr0.{device}{suffix}"


def noise_plan(ring):
    """(groups of held nodes, {group index: [device names read there]}): each device is
    read in the group of its drain if that is held, else of its source."""
    pairs = [(d["name"], d["drain"], d["source"]) for d in ring.devices]
    groups = device_groups(ring.held, pairs)
    where = {node: k for k, group in enumerate(groups) for node in group}
    read = {k: [] for k in range(len(groups))}
    for name, drain, source in pairs:
        node = drain if drain in where else source if source in where else None
        if node is not None:
            read[where[node]].append(name)
    return groups, read


def noise_deck(corner, cells, ring, band, vctl, held, index, inputs):
    """The deck of one instant: the nodes held at held ({node: volts}) and the driven
    input nets at inputs ({net: volts}), .noise for each group of nodes
    (noise_INDEX_GROUP.txt). One deck an instant, so that its noise plots are noise1,
    noise3, ... of its run."""
    lines = head(f"ring noise study: device noise held at instant {index}", corner, cells, ".options method=trap",
                 dc=True)
    lines.append(f"Vctl vctl 0 {vctl:g}")
    # The ring and its own supply only: with every node of the ring and its driven inputs
    # held, the loads bias no device of the ring and their noise is not read, and with
    # them the operating point failed at ff (docs/failures/ring-noise-held-operating-point.md).
    lines += [line for line in loaded_ring(ring, "0", band, "vctl", dc=True) if line.startswith(("Xr0 ", "Vr0 "))]
    groups, read = noise_plan(ring)
    for node in ring.held:
        lines.append(f"Vh_{node} {net(node, '0')} 0 dc {held[node]:.9g} ac 0")
    for name, value in inputs.items():
        lines.append(f"Vi_{name} {name} 0 dc {value:.9g}")
    for k, group in enumerate(groups):
        # noiseless current sensing, stacked: v(sense_k) is the sum of the group's held currents
        for j, node in enumerate(group):
            low = "0" if j == 0 else f"sense{k}_{j - 1}"
            top = f"sense{k}" if j == len(group) - 1 else f"sense{k}_{j}"
            lines.append(f"Hs{k}_{j} {top} {low} Vh_{node} 1")
    lines += ["Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k", ".control", "set wr_singlescale", "set wr_vecnames"]
    f_lo, f_hi, per_decade = NOISE_FREQS
    for k in range(len(groups)):
        lines.append(f"noise v(sense{k}) vnin dec {per_decade} {f_lo:g} {f_hi:g} 1")
        lines.append(f"setplot noise{2 * k + 1}")
        vectors = ["onoise_spectrum"] + [noise_vector(d, s) for d in read[k] for s in ("", "_1overf")]
        lines.append(f"wrdata noise_{index}_{k}.txt {' '.join(vectors)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", groups, read


def capacitance_deck(corner, cells, ring, band, vctl, held, index, floating):
    """The deck that reads each held node's capacitance at one instant (printed as
    cap_INDEX_NODE): a 1 V ac on its holding source, every other node held but the
    floating ones (released, so that a switched-off band capacitor counts in series
    with its plate), C = -Im(i) / (2 pi CAP_FREQ)."""
    lines = head(f"ring noise study: node capacitances at instant {index}", corner, cells, ".options method=trap",
                 dc=True)
    lines.append(f"Vctl vctl 0 {vctl:g}")
    lines += loaded_ring(ring, "0", band, "vctl", dc=True)
    nodes = [node for node in ring.held if node not in floating]
    for node in nodes:
        lines.append(f"Vh_{node} {net(node, '0')} 0 dc {held[node]:.9g} ac 0")
    lines.append(".control")
    for node in nodes:
        lines += [f"alter @vh_{node}[acmag] = 1", f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}",
                  f"let cap_{index}_{node} = -imag(i(vh_{node})) / (2 * pi * {CAP_FREQ:g})",
                  f"print cap_{index}_{node}", f"alter @vh_{node}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def kicked_deck(corner, cells, ring, band, vctl, period, copies, t_end, title, data="kicks.txt"):
    """The reference copy (tag 0) and the kicked copies, one grid.

    copies: [(tag, node, pwl text)]; the reference copy's source is given as one of them."""
    lines = head(title, corner, cells, ".options method=trap klu")
    lines.append(f"Vctl vctl 0 {vctl:g}")
    for tag, node, pwl in copies:
        lines += loaded_ring(ring, tag, band, "vctl")
        lines.append(f"Ik{tag} vss {net(node, tag)} pwl({pwl})")
    vectors = [f"v(ring{tag})" for tag, _, _ in copies]
    return "\n".join(lines + tran_tail(period / STEPS_PER_CYCLE, t_end, data, vectors)) + "\n"


# ---------------------------------------------------------------- running

def check_held_log(text, where):
    """The log check of a deck with held nodes: spice.check_log without the lines
    "Warning: singular matrix", which the first Newton attempt of the operating point
    prints on the output buffer's inner nodes (held ring node at mid-swing) before gmin
    or source stepping converges; an operating point that does not converge (source
    stepping failed, or an error) still fails."""
    kept = [line for line in text.splitlines() if not spice.SINGULAR_WARNING.match(line)]
    spice.check_log("\n".join(kept), where)
    if "source stepping failed" in text.lower():
        raise StudyError(f"the operating point did not converge; see {where}")


def run(folder, name, text, quiet=False, check=None):
    (folder / f"{name}.sp").write_text(text)
    started = clock.monotonic()
    log = spice.run(folder / f"{name}.sp", folder / f"{name}.log", check=check)
    if "simulation(s) aborted" in log.lower():
        raise StudyError(f"ngspice aborted {name}; see {folder / (name + '.log')}")
    if not quiet:
        print(f"  ran {name}: {clock.monotonic() - started:.0f} s", flush=True)
    return log


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def estimate(name, value, unit, note=""):
    """One figure line: every one is an estimate from simulated sensitivities and device noise."""
    print(f"  {name} = {value:.4g} {unit}   (estimate from simulated sensitivities and device noise{note})",
          flush=True)


# ---------------------------------------------------------------- analysis of the runs

def kick_windows(kicks, period, t_end):
    """The measurement windows: the baseline (three cycles up to half a cycle before the
    first kick), then from SKIP_CYCLES after each kick to 0.3 cycles before the next
    (or t_end)."""
    kicks = np.asarray(kicks, float)
    windows = [(kicks[0] - 3 * period, kicks[0] - 0.5 * period)]
    ends = np.append(kicks[1:], t_end)
    for tk, end in zip(kicks, ends):
        if end - 0.3 * period <= tk + SKIP_CYCLES * period:
            raise StudyError("the kicks lie too close together for their windows")
        windows.append((tk + SKIP_CYCLES * period, end - 0.3 * period))
    return windows


def kick_response(time, ref, kicked, level, kicks, charges, period, t_end):
    """(phases x_k, h_k = dphi_k / dq_k in rad/C, largest spread of the delays in a
    window) of one kicked copy against the reference copy on the same time grid.

    kicks: the kicks' centres; charges: their signed charges (C). x_k is the kick's
    phase from the reference copy's rising crossing of level before it, less the copy's
    delay before the kick."""
    charges = np.asarray(charges, float)
    if charges.shape != np.shape(kicks) or np.any(charges == 0):
        raise StudyError("every kick needs a charge other than zero")
    means, spreads = window_delays(time, ref, kicked, level, kick_windows(kicks, period, t_end), period)
    rising = spice.crossings(time, ref, level)
    here = rising[rising > kicks[0] - 4 * period]
    if here.size < 3:
        raise StudyError("the reference copy holds too few rising crossings in the kicks' span")
    run_period = float(np.mean(np.diff(here)))
    dphi = kick_phase_shifts(means[0], means[1:], run_period)
    x = np.mod(phases_at(kicks, rising) - TWO_PI * means[:-1] / run_period, TWO_PI)
    return x, dphi / charges, float(np.max(spreads))


def device_sensitivity(h_line, drain, source, points):
    """g(x) (rad/C) of a device's drain-to-source noise current: h_source - h_drain (the
    current leaves the drain's node and enters the source's); a node without an ISF
    (a supply, an unkicked node) counts 0."""
    zero = np.zeros(points)
    return h_line.get(source, zero) - h_line.get(drain, zero)


def ring_phase_noise(freqs, devices, noise, h_line, x_inst, grid):
    """{device: (white L, flicker L)} over freqs, linear (1/Hz), for every device with a
    kicked node. noise: {device: (S_total[instant, f], S_flicker[instant, f])} at phases
    x_inst; h_line: {node: h on grid}."""
    out = {}
    for d in devices:
        if d["name"] not in noise:
            continue
        g = device_sensitivity(h_line, d["drain"], d["source"], grid.size)
        if not np.any(g):
            continue
        s_tot, s_fl = noise[d["name"]]
        s_w = np.clip(s_tot - s_fl, 0, None)
        out[d["name"]] = phase_noise(freqs, g, periodic(x_inst, s_w, grid), periodic(x_inst, s_fl, grid))
    if not out:
        raise StudyError("no device has a kicked node")
    return out


def load_noise(folder, instants, groups, read):
    """(freqs, {device: (S_total[instant, f], S_flicker[instant, f])}) from the noise
    decks' files noise_J_K.txt (A^2/Hz from the 1-ohm sensing). A missing or garbled
    file, unequal frequencies, or devices whose parts exceed their group's total raise
    StudyError."""
    freqs, per = None, {d: ([], []) for k in range(len(groups)) for d in read[k]}
    for j in range(instants):
        for k in range(len(groups)):
            names = ["onoise_spectrum"] + [noise_vector(d, s) for d in read[k] for s in ("", "_1overf")]
            data = read_columns(Path(folder) / f"noise_{j}_{k}.txt", "frequency", names,
                                rows=None if freqs is None else freqs.size)
            if freqs is None:
                freqs = data["frequency"]
            elif not np.allclose(data["frequency"], freqs, rtol=1e-9):
                raise StudyError(f"noise_{j}_{k}.txt holds other frequencies")
            total = data["onoise_spectrum"] ** 2
            parts = sum(data[noise_vector(d)] ** 2 for d in read[k])
            if np.any(parts > total * (1 + 1e-6)):
                raise StudyError(f"noise_{j}_{k}.txt: the devices' parts exceed the group's total")
            for d in read[k]:
                tot, fl = data[noise_vector(d)] ** 2, data[noise_vector(d, "_1overf")] ** 2
                if np.any(fl > tot * (1 + 1e-6)):
                    raise StudyError(f"noise_{j}_{k}.txt: {d}'s flicker exceeds its total")
                per[d][0].append(tot)
                per[d][1].append(fl)
    if freqs is None or freqs.size < 2:
        raise StudyError("the noise decks wrote fewer than two frequencies")
    return freqs, {d: (np.array(a), np.array(b)) for d, (a, b) in per.items()}


def at_offset(freqs, values, offset):
    """values at the point of freqs equal to offset (within 1e-6); none raises."""
    k = int(np.argmin(np.abs(np.log(np.asarray(freqs, float) / offset))))
    if abs(freqs[k] / offset - 1) > 1e-6:
        raise StudyError(f"the .noise points hold no {offset:g} Hz")
    return values[k]


# ---------------------------------------------------------------- the study

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", nargs="?", default=str(ROOT / "analog" / "ring.sp"))
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--band", default="auto")
    parser.add_argument("--vctl", type=float, default=0.35)
    parser.add_argument("--kicks", type=int, default=32)
    parser.add_argument("--spacing", type=int, default=3)
    parser.add_argument("--instants", type=int, default=32)
    parser.add_argument("--nodes", default="")
    parser.add_argument("--outbuf", default=str(ROOT / "analog" / "outbuf.sp"))
    parser.add_argument("--out", default="")
    parser.add_argument("--until", choices=("noise", "isf", "all"), default="all")
    parser.add_argument("--check-node", default=CHECK_NODE)
    args = parser.parse_args(argv)
    if not 20 <= args.kicks <= 50:
        raise StudyError("the method takes 20 to 50 kicks")
    if args.spacing < 3:
        raise StudyError("kicks must lie three cycles apart or more")
    started_wall, started_cpu = clock.monotonic(), cpu_seconds()
    corner = args.corner
    model, vdd, temp, rscale, cscale = CORNERS[corner]
    folder = Path(args.out or ROOT / "build" / "ring_noise" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    ring = Ring(args.netlist)
    cells = write_cells(folder, ring, args.outbuf)
    print(f"ring noise study: {ring.path}, corner {corner} ({model} models, {vdd:g} V, {temp:g} C, "
          f"rscale {rscale:g}, cscale {cscale:g}); schematic: transistors with estimated wire loads", flush=True)
    print("  every figure below is an estimate from simulated sensitivities (the ISF, from charge kicks in "
          "transients) and device noise (.noise at held bias points), not a noise simulation", flush=True)

    # 1. The band and the free-running ring.
    bands = list(range(vco.BANDS)) if args.band == "auto" else [int(args.band)]
    run(folder, "probe", probe_deck(corner, cells, ring, bands, args.vctl))
    probe = spice.read_wrdata(folder / "probe.txt", [f"v(ring{b})" for b in bands], t_end=PROBE_LENGTH)
    freqs, slow = {}, []
    for b in bands:
        try:
            freqs[b] = vco_measure.frequency(probe["time"], probe[f"v(ring{b})"], vdd, PROBE_LENGTH - PROBE_WINDOW,
                                             PROBE_LENGTH)
        except vco_measure.MeasurementError as error:
            if args.band != "auto":
                raise
            slow.append(b)
            print(f"  probe: band {b} gives no frequency in the last {PROBE_WINDOW * 1e9:g} ns ({error}): slower "
                  f"than {2 / PROBE_WINDOW / 1e9:.2f} GHz or not yet running")
    band = choose_band(freqs, slow, 2 / PROBE_WINDOW) if args.band == "auto" else bands[0]
    if args.band == "auto":
        print("  probe, vctl = {:.3f} V: ".format(args.vctl)
              + ", ".join(f"band {b} {freqs[b] / 1e9:.3f}" for b in bands if b in freqs) + " GHz")
    print(f"  band {band}: {freqs[band] / 1e9:.4f} GHz at vctl = {args.vctl:.3f} V (probe"
          + (f"; the band nearest {TARGET_HZ / 1e9:g} GHz" if args.band == "auto" else "") + ")")
    text, t_bias = bias_deck(corner, cells, ring, band, args.vctl, 1 / freqs[band])
    run(folder, "bias", text)
    driven = ring.driven_inputs(loaded_ring(ring, "0", band, "vctl"))
    bias = spice.read_wrdata(folder / "bias.txt", [f"v({net(n, '0')})" for n in ring.held]
                             + [f"v({n})" for n in driven], t_end=t_bias)
    rising = spice.crossings(bias["time"], bias[f"v({net(OUTPUT, '0')})"], vdd / 2)
    rising = rising[rising > REN_RISE + SETTLE_CYCLES / freqs[band]]
    if rising.size < 3:
        raise StudyError("the bias run holds fewer than three settled rising edges")
    period = float(np.mean(np.diff(rising)))
    t_a, t_b = rising[-2], rising[-1]
    print(f"  free-running: {1 / period / 1e9:.4f} GHz (bias run, {rising.size - 1} settled periods)")

    # 3. The devices' noise at the cycle's bias points, and the nodes' capacitance.
    x_inst = TWO_PI * np.arange(args.instants) / args.instants
    t_inst = t_a + (t_b - t_a) * x_inst / TWO_PI
    instants = [{n: float(np.interp(t, bias["time"], bias[f"v({net(n, '0')})"])) for n in ring.held}
                for t in t_inst]
    floating = ring.floating(loaded_ring(ring, "0", band, "vctl"))
    cap_instants = list(range(0, args.instants, CAP_EVERY))
    caps = {}
    for j, held in enumerate(instants):
        inputs = {n: float(np.interp(t_inst[j], bias["time"], bias[f"v({n})"])) for n in driven}
        text, groups, read = noise_deck(corner, cells, ring, band, args.vctl, held, j, inputs)
        run(folder, f"noise_{j}", text, quiet=True, check=check_held_log)
        if j in cap_instants:
            text, measured = capacitance_deck(corner, cells, ring, band, args.vctl, held, j, floating)
            log = run(folder, f"cap_{j}", text, quiet=True, check=check_held_log)
            caps.update(printed_values(log, [f"cap_{j}_{n}" for n in measured]))
    print(f"  ran {args.instants} noise decks ({len(groups)} .noise each) and {len(cap_instants)} capacitance decks; "
          f"floating (every device on them off in this band, not kicked): {', '.join(floating) or 'none'}")
    cap = {n: float(np.mean([caps[f"cap_{j}_{n}"] for j in cap_instants])) for n in ring.held if n not in floating}
    for n, value in cap.items():
        if not value > 0:
            raise StudyError(f"node {n}: capacitance {value} F is not positive")
    q_max = {n: cap[n] * vdd for n in cap}
    freqs_n, noise = load_noise(folder, args.instants, groups, read)
    flicker_peak = max(float(np.max(fl)) for _, fl in noise.values())
    if not flicker_peak > 0:
        raise StudyError("no device shows flicker noise")
    s_1m = {d: (at_offset(freqs_n, tot.T, 1e6), at_offset(freqs_n, fl.T, 1e6)) for d, (tot, fl) in noise.items()}
    node_noise = {n: 0.0 for n in ring.noisy}
    for d in ring.devices:
        if d["name"] in s_1m:
            for n in {d["drain"], d["source"]} & set(node_noise):
                node_noise[n] += float(np.max(s_1m[d["name"]][0]))
    if args.nodes:
        kicked = [n.strip().lower() for n in args.nodes.split(",") if n.strip()]
        unknown = [n for n in kicked if n not in cap]
        if unknown:
            raise StudyError(f"--nodes names nodes that the ring does not hold or that float: {unknown}")
    else:
        top = max(node_noise.values())
        kicked = [n for n in ring.noisy if node_noise[n] >= KICK_SHARE * top and n not in floating]
    print("  nodes: capacitance (mean over the instants), noise current at 1 MHz of its devices, each the "
          "largest over the cycle (A^2/Hz)")
    for n in ring.held:
        mark = "kicked" if n in kicked else "floating, not kicked" if n in floating else "not kicked"
        c_text = f"{cap[n] * 1e15:7.2f} fF" if n in cap else "   (floating)"
        print(f"    {n:6s} C = {c_text}   noise {node_noise.get(n, 0.0):.3e}   {mark}")
    print("  devices: noise current at 1 MHz (A^2/Hz), white and flicker, mean and largest over the cycle")
    for d in ring.devices:
        if d["name"] in s_1m:
            tot, fl = s_1m[d["name"]]
            w = np.clip(tot - fl, 0, None)
            print(f"    {d['name']:6s} white {np.mean(w):.2e} (max {np.max(w):.2e})   flicker {np.mean(fl):.2e} "
                  f"(max {np.max(fl):.2e})")
    with open(folder / "device_noise.csv", "w") as stream:
        stream.write("device,instant,phase_rad,white_1mhz_a2_hz,flicker_1mhz_a2_hz\n")
        for d, (tot, fl) in s_1m.items():
            for j in range(args.instants):
                stream.write(f"{d},{j},{x_inst[j]:.6f},{tot[j] - fl[j]:.6e},{fl[j]:.6e}\n")
    if args.until == "noise":
        return

    # 4. The ISF of each kicked node at q and 2q, with the reference copy, one grid.
    times, signs = kick_times(REN_RISE + SETTLE_CYCLES * period, period, args.kicks, args.spacing)
    step = (args.spacing + phase_step(args.kicks) / args.kicks) * period
    t_end = times[-1] + step
    charge = KICK_FLAT + KICK_RAMP
    check_node = args.check_node.lower()
    reference_node = check_node if check_node in cap else kicked[0]
    copies = [("0", reference_node, trapezoid_pwl(times, 0 * signs))]
    plan = []
    for n in kicked:
        for size in (1, 2):
            dq = size * KICK_SIZE * q_max[n]
            plan.append((str(len(copies)), n, size, dq))
            copies.append((plan[-1][0], n, trapezoid_pwl(times, signs * dq / charge)))
    print(f"  kicks: {args.kicks} a copy, {args.spacing} + {phase_step(args.kicks)}/{args.kicks} cycles apart, "
          f"{len(copies)} copies (the reference and {len(kicked)} nodes at q and 2q), {t_end * 1e9:.2f} ns at "
          f"{period / STEPS_PER_CYCLE * 1e12:.3f} ps steps", flush=True)
    run(folder, "kicks", kicked_deck(corner, cells, ring, band, args.vctl, period, copies, t_end,
                                     "ring noise study: charge kicks for the ISF"))
    waves = spice.read_wrdata(folder / "kicks.txt", [f"v(ring{tag})" for tag, _, _ in copies], t_end=t_end)
    isf, spread = {}, 0.0
    for tag, n, size, dq in plan:
        x, h, worst = kick_response(waves["time"], waves["v(ring0)"], waves[f"v(ring{tag})"], vdd / 2, times,
                                    signs * dq, period, t_end)
        isf[(n, size)] = (x, h)
        spread = max(spread, worst)
    grid = phase_grid()
    print("  ISF (Gamma in rad per unit dq/q_max, q_max = C vdd; kicks of 0.5 % of q_max, and of 1 % for 2q):")
    h_line = {}
    for n in kicked:
        x1, h1 = isf[(n, 1)]
        x2, h2 = isf[(n, 2)]
        g1 = h1 * q_max[n]
        g2 = periodic(x2, h2, x1) * q_max[n]
        rms, dc = isf_stats(x1, g1, grid)
        rms2, dc2 = isf_stats(x2, h2 * q_max[n], grid)
        worst = float(np.max(np.abs(g2 - g1)) / np.max(np.abs(g1)) * 100)
        typical = float(np.sqrt(np.mean((g2 - g1) ** 2)) / np.max(np.abs(g1)) * 100)
        h_line[n] = periodic(x1, h1, grid)
        print(f"    {n:6s} q_max {q_max[n] * 1e15:6.2f} fC   Gamma_rms {rms:.4f} (2q {rms2:.4f})   "
              f"Gamma_dc {dc:+.5f} (2q {dc2:+.5f})   max|Gamma| {np.max(np.abs(g1)):.3f}   "
              f"2q - q at the q kicks' phases: rms {typical:.1f} %, largest {worst:.1f} % of max|Gamma|")
    print(f"  the delays inside one window scatter by at most {spread * 1e15:.2f} fs (standard deviation)")
    with open(folder / "isf.csv", "w") as stream:
        stream.write("node,size,phase_rad,gamma\n")
        for (n, size), (x, h) in isf.items():
            for xk, hk in zip(x, h):
                stream.write(f"{n},{size},{xk:.6f},{hk * q_max[n]:.6g}\n")

    # 5. L(f).
    contributions = ring_phase_noise(freqs_n, ring.devices, noise, h_line, x_inst, grid)
    white = sum(c[0] for c in contributions.values())
    flicker = sum(c[1] for c in contributions.values())
    ssb = white + flicker
    f0 = 1 / period
    print(f"  figures, corner {corner}, band {band}, vctl {args.vctl:.3f} V, free-running at {f0 / 1e9:.4f} GHz:")
    for f_off in (1e6, 1e7):
        estimate(f"L({f_off / 1e6:g} MHz)", 10 * math.log10(at_offset(freqs_n, ssb, f_off)), "dBc/Hz",
                 f"; white part {10 * math.log10(at_offset(freqs_n, white, f_off)):.1f}, flicker part "
                 f"{10 * math.log10(at_offset(freqs_n, flicker, f_off)):.1f}")
    estimate("free-running ring's integrated jitter, 10 kHz to 100 MHz", integrated_jitter(freqs_n, ssb, f0) * 1e12,
             "ps rms", "; the free-running ring, for reference only: not the loop's jitter")
    corner_f = corner_frequency(freqs_n, white, flicker)
    print("  1/f^3 corner (the flicker part equal to the white part): "
          + (f"{corner_f / 1e6:.3g} MHz" if corner_f else "outside 10 kHz to 100 MHz"))
    print("  L(f), dBc/Hz (white part, flicker part): " + "; ".join(
        f"{f_off / 1e6:g} MHz {10 * math.log10(at_offset(freqs_n, ssb, f_off)):.1f} "
        f"({10 * math.log10(at_offset(freqs_n, white, f_off)):.1f}, "
        f"{10 * math.log10(at_offset(freqs_n, flicker, f_off)):.1f})" for f_off in (1e4, 1e5, 1e6, 1e7, 1e8)))
    print("  share of each device in L, %, at 1 MHz and 10 MHz (of which flicker):")
    ranked = sorted(contributions.items(), key=lambda item: -at_offset(freqs_n, item[1][0] + item[1][1], 1e6))
    for name, (w, fl) in ranked:
        cells_text = []
        for f_off in (1e6, 1e7):
            total = at_offset(freqs_n, ssb, f_off)
            cells_text.append(f"{100 * at_offset(freqs_n, w + fl, f_off) / total:5.1f} "
                              f"({100 * at_offset(freqs_n, fl, f_off) / total:5.1f})")
        print(f"    {name:6s} {cells_text[0]}   {cells_text[1]}")
    with open(folder / "phase_noise.csv", "w") as stream:
        stream.write("offset_hz,l_dbc_hz,white_dbc_hz,flicker_dbc_hz\n")
        for f_off, a, b, c in zip(freqs_n, ssb, white, flicker):
            stream.write(f"{f_off:.6g},{10 * math.log10(a):.3f},{10 * math.log10(b):.3f},{10 * math.log10(c):.3f}\n")
    if args.until == "isf":
        return

    # 6. The check against the transistors.
    if check_node not in kicked:
        raise StudyError(f"the check pulses go into {check_node}, which was not kicked")
    x1, h1 = isf[(check_node, 1)]
    g1 = h1 * q_max[check_node]
    middle = int(np.argmin(np.abs(g1 - (g1.max() + g1.min()) / 2)))
    targets = [x1[int(np.argmax(g1))], x1[int(np.argmin(g1))], x1[middle]]
    pulse_signs = np.array([1.0, -1.0, 1.0])
    start = REN_RISE + SETTLE_CYCLES * period
    first = rising[0] + period * math.ceil((start - rising[0]) / period)
    centres = np.array([first + CHECK_CYCLES * k * period + targets[k] / TWO_PI * period for k in range(3)])
    dq = CHECK_SIZE * q_max[check_node]
    peak = pulse_signs * 2 * dq / CHECK_BASE
    t_check = centres[-1] + CHECK_CYCLES * period
    check_copies = [("0", check_node, triangle_pwl(centres, 0 * peak)), ("1", check_node, triangle_pwl(centres, peak))]
    run(folder, "check", kicked_deck(corner, cells, ring, band, args.vctl, period, check_copies, t_check,
                                     "ring noise study: check pulses against the ISF", "check.txt"))
    cw = spice.read_wrdata(folder / "check.txt", ["v(ring0)", "v(ring1)"], t_end=t_check)
    x_meas, h_meas, _ = kick_response(cw["time"], cw["v(ring0)"], cw["v(ring1)"], vdd / 2, centres,
                                      pulse_signs * dq, period, t_check)
    c_rising = spice.crossings(cw["time"], cw["v(ring0)"], vdd / 2)
    print(f"  check: triangular pulses of {CHECK_BASE * 1e12:g} ps base and {dq * 1e15:.3f} fC "
          f"({CHECK_SIZE * 100:g} % of q_max) into {check_node}, one transient (schematic):")
    predicted = check_predictions(centres, peak, CHECK_BASE, c_rising, x_meas, x1, h1)
    for k in range(len(centres)):
        measured = h_meas[k] * pulse_signs[k] * dq
        print(f"    pulse {k + 1} at {x_meas[k] / TWO_PI * 360:6.1f} deg, {'+' if pulse_signs[k] > 0 else '-'}: "
              f"measured {measured * 1e3:+.4f} mrad, the ISF's prediction {predicted[k] * 1e3:+.4f} mrad "
              f"({(measured - predicted[k]) / max(abs(predicted[k]), 1e-30) * 100:+.1f} %)")
    cpu = cpu_seconds() - started_cpu
    print(f"  run time: {cpu / 60:.1f} minutes of ngspice CPU, {(clock.monotonic() - started_wall) / 60:.1f} "
          "minutes of wall time", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, KeyError, ValueError, OSError) as error:
        print(f"ring noise study failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
