"""Measurements of the oscillator bench (benches/vco.py): frequency, band ranges, overlap, duty.

The bench runs every band of the ring over the control window and writes the ring
nodes with wrdata; these functions turn the waveforms into the figures. Anything that
makes a figure worthless (a ring that does not swing, too few edges, a missing or
garbled value, a band range that is empty) raises MeasurementError, and the bench
fails.
"""

import math

import numpy as np

from spice import SimulationError, crossings


class MeasurementError(SimulationError):
    """A figure of the oscillator bench can't be measured from the data given."""


def _window(time, volts, t_start, t_end):
    """The samples of (time, volts) from t_start to t_end, which the data must cover."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise MeasurementError("time and voltage are not two equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if not t_end > t_start:
        raise MeasurementError(f"empty measurement window {t_start:.4g} s to {t_end:.4g} s")
    if time[0] > t_start or time[-1] < t_end * (1 - 1e-9):
        raise MeasurementError(f"the waveform ({time[0]:.4g} s to {time[-1]:.4g} s) does not cover "
                               f"the window {t_start:.4g} s to {t_end:.4g} s")
    keep = (time >= t_start) & (time <= t_end)
    return time[keep], volts[keep]


def check_swing(time, volts, vdd, t_start, t_end, low=0.2, high=0.8):
    """Raise MeasurementError unless the node swings below low*vdd and above high*vdd."""
    _, v = _window(time, volts, t_start, t_end)
    if v.min() > low * vdd or v.max() < high * vdd:
        raise MeasurementError(f"the node does not oscillate rail to rail: it stays between "
                               f"{v.min():.3f} V and {v.max():.3f} V (vdd = {vdd:.3f} V)")


def frequency(time, volts, vdd, t_start, t_end, min_edges=2):
    """Frequency in Hz from the rising crossings of vdd/2 between t_start and t_end.

    The frequency is (number of periods) / (time from the first to the last rising
    crossing in the window). The node must swing rail to rail in the window and cross
    vdd/2 upwards at least min_edges times.
    """
    check_swing(time, volts, vdd, t_start, t_end)
    t, v = _window(time, volts, t_start, t_end)
    edges = crossings(t, v, vdd / 2, rising=True)
    if edges.size < max(2, min_edges):
        raise MeasurementError(f"only {edges.size} rising edges between {t_start:.4g} s and {t_end:.4g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def average_power(time, volts, current, vdd, t_start, t_end):
    """Mean power in W that a ring draws over whole periods of its node `volts`.

    current is the ring's supply source's current, which flows into the source's +
    node (the ring draws -current from vdd). The mean runs from the first to the last
    rising crossing of vdd/2 between t_start and t_end (at least two), so that a
    window that ends inside a period does not weigh part of a period's current.
    """
    check_swing(time, volts, vdd, t_start, t_end)
    t, v = _window(time, volts, t_start, t_end)
    _, i = _window(time, current, t_start, t_end)
    edges = crossings(t, v, vdd / 2, rising=True)
    if edges.size < 2:
        raise MeasurementError(f"only {edges.size} rising edges between {t_start:.4g} s and {t_end:.4g} s")
    charge = np.concatenate([[0.0], np.cumsum((i[1:] + i[:-1]) / 2 * np.diff(t))])
    q_first, q_last = np.interp([edges[0], edges[-1]], t, charge)
    return -vdd * float(q_last - q_first) / float(edges[-1] - edges[0])


# high_fraction: the largest share by which one period may differ from the window's
# median period. A ring settled at one control voltage holds its period within well
# under 1 % (benches/vco.py: the first period after a step is up to 0.6 % off); two
# periods merged by a missing edge pair are 100 % off.
PERIOD_SPREAD = 0.1


def high_fraction(time, volts, vdd, t_start, t_end):
    """Share of the time that the node spends above vdd/2, over whole periods in the window.

    The periods run from each rising crossing of vdd/2 to the next (at least two
    rising crossings in the window); each must hold exactly one falling crossing, and
    the node is high from the rising crossing to it. The figure is the sum of those
    high times over the span from the first to the last rising crossing, so that a
    window that ends inside a period does not weigh part of one. A period with more
    than one falling crossing (an extra pulse), or a period more than PERIOD_SPREAD
    away from the median period (a falling and a rising edge both missing, so that
    two periods read as one) is a missing or extra edge: MeasurementError, as for a
    node that does not swing rail to rail.
    """
    check_swing(time, volts, vdd, t_start, t_end)
    t, v = _window(time, volts, t_start, t_end)
    rises = crossings(t, v, vdd / 2, rising=True)
    falls = crossings(t, v, vdd / 2, rising=False)
    if rises.size < 2:
        raise MeasurementError(f"only {rises.size} rising edges between {t_start:.4g} s and {t_end:.4g} s")
    periods = np.diff(rises)
    median = float(np.median(periods))
    if np.any(np.abs(periods - median) > PERIOD_SPREAD * median):
        raise MeasurementError(f"the periods between {t_start:.4g} s and {t_end:.4g} s run from "
                               f"{periods.min():.4g} s to {periods.max():.4g} s: an edge is missing or extra")
    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasurementError(f"the period from {start:.6g} s to {stop:.6g} s holds {inside.size} "
                                   "falling edges, not one")
        high += inside[0] - start
    return float(high / (rises[-1] - rises[0]))


def transition_times(time, volts, vdd, t_start, t_end, low=0.2, high=0.8):
    """Mean (rise, fall) times in seconds between low*vdd and high*vdd in the window."""
    check_swing(time, volts, vdd, t_start, t_end, low, high)
    t, v = _window(time, volts, t_start, t_end)
    result = []
    for rising in (True, False):
        starts = crossings(t, v, (low if rising else high) * vdd, rising=rising)
        ends = crossings(t, v, (high if rising else low) * vdd, rising=rising)
        spans = []
        for start in starts:
            later = ends[ends > start]
            if later.size:
                spans.append(later[0] - start)
        if not spans:
            raise MeasurementError("no complete transition in the window")
        result.append(float(np.mean(spans)))
    return tuple(result)


def band_range(freqs):
    """(lowest, highest) frequency of one band over the control window."""
    values = np.asarray(freqs, float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("a band needs at least two points of its tuning curve")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"a band's tuning curve holds a value that is not a frequency: {values}")
    return float(values.min()), float(values.max())


def overlap_pct(band_a, band_b):
    """Overlap of two bands' frequency ranges, in % of the narrower band's span.

    band_a and band_b are (low, high) pairs, in either order. Bands that do not meet
    give a negative figure (the gap over the narrower span).
    """
    (lo_a, hi_a), (lo_b, hi_b) = band_a, band_b
    for lo, hi in (band_a, band_b):
        if not (math.isfinite(lo) and math.isfinite(hi)) or not hi > lo:
            raise MeasurementError(f"a band's range ({lo}, {hi}) has no span")
    narrower = min(hi_a - lo_a, hi_b - lo_b)
    return 100.0 * (min(hi_a, hi_b) - max(lo_a, lo_b)) / narrower


def kvco(vctl, freqs):
    """(mean, lowest local, highest local) slope of a tuning curve, in the units given."""
    v, f = np.asarray(vctl, float), np.asarray(freqs, float)
    if v.ndim != 1 or v.shape != f.shape or v.size < 2 or np.any(np.diff(v) <= 0):
        raise MeasurementError("a tuning curve needs increasing control voltages, one frequency each")
    if not np.all(np.isfinite(f)):
        raise MeasurementError("a tuning curve holds a value that is not finite")
    local = np.diff(f) / np.diff(v)
    return float((f[-1] - f[0]) / (v[-1] - v[0])), float(local.min()), float(local.max())


def at_frequency(freqs, values, target):
    """values interpolated at the frequency target along one band's tuning curve.

    freqs must rise monotonically along the curve and reach target; else MeasurementError.
    """
    f, y = np.asarray(freqs, float), np.asarray(values, float)
    if f.shape != y.shape or f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasurementError("the tuning curve does not rise monotonically")
    if not f[0] <= target <= f[-1]:
        raise MeasurementError(f"the band ({f[0]:.4g} to {f[-1]:.4g}) does not reach {target:.4g}")
    return float(np.interp(target, f, y))
