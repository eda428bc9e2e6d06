"""Lock figures of the closed loop from its waveforms (bench loop).

The loop's variable is the offset of each reference cycle: for every rising edge
of ref_buf, the nearest rising edge of the ring, both taken at vdd/2 by linear
interpolation, as ring minus reference in ps (positive: the ring is late).

Lock is judged at the lock point that the design holds (judge()): the offset at
which the main path's charge of a settled cycle is zero, which bench loop measures
for its model (the lock point from refd) and passes in from the reference edge. Over
a run's judged reference cycles:
- locked = 1 only if every judged cycle's offset lies within 10 ps of the lock point
  AND the ring's mean frequency over them (the least-squares slope of the count of
  ring edges against the times of the edges nearest the judged reference edges) is
  N x 250 MHz within 1e-4; else 0. A ring held at another offset (a false lock
  between the two loops, or the next ring edge), one still drifting by more than
  0.4 ps a reference cycle, or one at a multiple or fraction of the channel is not
  locked.
Over the last `span` reference cycles of the run (lock_figures):
- locked as above; lock_offset_ps and lock_worst_ps: the mean and the largest
  |offset - lock point|; freq_err: the relative frequency error;
- phase_offset_ps: the mean offset; centre_offset_ps: the same less the centre of
  the nearest-edge search (refd), signed; fout_ghz: the mean ring frequency, from
  the first to the last ring edge inside the span.
- power_mw: the time average of vdd x the supply's current over the span; an
  ngspice voltage source reports the current that flows into its + terminal, so
  the power drawn is -v x i, and a negative result is an error.
lock_ns is the time, from the first reference edge of the run, of the first
reference edge from which every offset to the end (or to the step, acquisition())
lies within 10 ps of the lock point; it exists only when locked.

spur_dbc (spur()): the reference spur of the ring's output from its edge times
over the span. The edge times t_k (k = 0, 1, ...) are fitted by least squares as
    t_k = c0 + c1 k + c2 k^2 + a cos(2 pi f_ref t_k) + b sin(2 pi f_ref t_k),
where c1 is the ring's period T_o, c0 and c2 take out its phase and the loop's
slow residual drift over the span; the peak phase deviation at f_ref is
    A = 2 pi sqrt(a^2 + b^2) / T_o  (radians),
and narrow-band phase modulation puts A/2 of the carrier's amplitude in each
sideband: spur = 20 log10(A / 2) dBc.

Anything that makes these worthless (a missing column, too few edges, a value
that is not finite, a span longer than the run, a judged reference cycle missing)
raises spice.SimulationError.
"""

import csv

import numpy as np

import spice

F_REF = 250e6          # Hz, the reference
WINDOW_PS = 10.0       # a locked ring edge stays within this of the lock point (ps)
FREQ_TOL = 1e-4        # a locked ring is within this share of N x F_REF
CYCLE_TOL = 0.25       # judged reference edges lie one period apart within this share of it


def _finite(name, values):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"{name} is empty or holds a value that is not a number")
    return values


def rising_edges(time, volts, vdd):
    """Rising crossings of vdd/2, interpolated (s)."""
    time, volts = _finite("time", time), _finite("voltage", volts)
    if not vdd > 0:
        raise spice.SimulationError(f"vdd must be positive, not {vdd}")
    if np.any(np.diff(time) < 0):
        raise spice.SimulationError("time runs backwards")
    return spice.crossings(time, volts, vdd / 2)


def refd_centre(ref_edges, refd_edges, count=5):
    """refd's delay after ref_buf in a run (s): the median, over the first `count` refd
    edges, of each less the ref_buf edge before it. A refd edge with no ref_buf edge
    before it, or no refd edge, raises."""
    ref = _finite("reference edges", ref_edges)
    refd = _finite("refd edges", refd_edges)[:count]
    before = np.searchsorted(ref, refd) - 1
    if np.any(before < 0):
        raise spice.SimulationError("a refd edge comes before every ref_buf edge")
    return float(np.median(refd - ref[before]))


def offsets(ring_edges, ref_edges, centre=0.0):
    """(reference edges used, offset of the nearest ring edge, ring minus reference, s).

    'Nearest' is taken to the reference edge plus centre (s): with centre at the
    loop's lock point (the window's centre, refd, some 55 ps after ref_buf), an
    offset does not wrap to the previous ring edge when the lock point lies near
    half a ring period (71 ps at 7 GHz). A reference edge is used only if ring
    edges lie on both sides of edge + centre; with none on one side it is left out.
    """
    ring = _finite("ring edges", ring_edges)
    ref = _finite("reference edges", ref_edges)
    if not np.isfinite(centre):
        raise spice.SimulationError("the offset centre is not a number")
    if ring.size < 2:
        raise spice.SimulationError(f"the ring has {ring.size} rising edges: it does not run")
    aim = ref + centre
    keep = (aim > ring[0]) & (aim < ring[-1])
    inside, aim = ref[keep], aim[keep]
    if inside.size == 0:
        raise spice.SimulationError("no reference edge falls while the ring runs")
    after = np.searchsorted(ring, aim)
    late, early = ring[after], ring[after - 1]
    nearest = np.where(late - aim < aim - early, late, early)
    return inside, nearest - inside


def max_deviation(values):
    """The largest |value - mean| (the worst offset from the mean)."""
    values = _finite("offsets", values)
    return float(np.max(np.abs(values - values.mean())))


def mean_frequency(ring_edges, start, stop):
    """Mean frequency (Hz) from the first to the last ring edge within [start, stop]."""
    ring = _finite("ring edges", ring_edges)
    inside = ring[(ring >= start) & (ring <= stop)]
    if inside.size < 3:
        raise spice.SimulationError(f"only {inside.size} ring edges between {start:.4g} s and {stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def average_power(time, vdd_volts, supply_amps, start, stop):
    """Time average of -v x i (W) over [start, stop], from an ngspice source's current."""
    time = _finite("time", time)
    volts = _finite("supply voltage", np.broadcast_to(vdd_volts, time.shape))
    amps = _finite("supply current", supply_amps)
    if amps.shape != time.shape:
        raise spice.SimulationError("the supply current and time differ in length")
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-9)):
        raise spice.SimulationError(f"the power span {start:.4g} s to {stop:.4g} s is outside the run")
    keep = (time >= start) & (time <= stop)
    t, p = time[keep], -(volts * amps)[keep]
    if t.size < 2:
        raise spice.SimulationError("too few points in the power span")
    power = float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(t)) / (t[-1] - t[0]))
    if power <= 0:
        raise spice.SimulationError(f"the supply delivers {power:.3g} W: its current has the wrong sign or no load")
    return float(power)


def judge(ring_edges, used, offset, lock_point, n, first, count):
    """Lock over the judged reference cycles used[first : first + count].

    ring_edges: the ring's rising edges (s); used, offset: as offsets() gives them
    (reference edges, nearest ring edge minus reference edge, s); lock_point: the
    offset (s) at which the design holds lock; n: the channel. Locked when every
    judged cycle's offset lies within WINDOW_PS of the lock point and the ring's mean
    frequency over them (the least-squares slope of the count of ring edges against
    the times of the edges nearest the judged reference edges) lies within FREQ_TOL
    of n x F_REF. A lock
    at another offset, or a ring drifting, slipping or at another multiple, is no lock.
    Returns {locked, mean_ps (mean offset less the lock point), worst_ps (the largest
    |offset - lock point|), freq_err (relative)}. Fewer judged cycles than count, a
    reference cycle missing or doubled among them, or garbled values raise.
    """
    ring = _finite("ring edges", ring_edges)
    used, offset = _finite("reference edges", used), _finite("offsets", offset)
    if not np.isfinite(lock_point):
        raise spice.SimulationError("the lock point is not a number")
    if int(count) != count or count < 2 or int(first) != first or first < 0:
        raise spice.SimulationError(f"the judged cycles must be a count of at least 2 from a cycle, "
                                    f"not {count} from {first}")
    first, count = int(first), int(count)
    if used.size != offset.size or used.size < first + count:
        raise spice.SimulationError(f"{used.size - first} reference cycles from cycle {first}, fewer than "
                                    f"the {count} judged")
    e, o = used[first:first + count], offset[first:first + count]
    gaps = np.diff(e) * F_REF
    if np.any(np.abs(gaps - 1) > CYCLE_TOL):
        raise spice.SimulationError(f"the judged reference edges lie {gaps.min():.3f} to {gaps.max():.3f} "
                                    f"reference periods apart: a cycle is missing or doubled")
    dev = o - lock_point
    nearest = e + o
    after = np.clip(np.searchsorted(ring, nearest), 1, ring.size - 1)
    index = np.where(ring[after] - nearest < nearest - ring[after - 1], after, after - 1)
    if np.any(np.abs(ring[index] - nearest) > 1e-15):
        raise spice.SimulationError("the offsets' ring edges are not among the ring's edges")
    if index[-1] - index[0] <= 0:
        raise spice.SimulationError("the ring gave no edge over the judged cycles")
    # the ring's frequency: the least-squares slope of the nearest edges' count against
    # their times (a cycle slip or a multiple of the channel moves the count)
    x = nearest - nearest.mean()
    y = (index - index[0]).astype(float)
    freq = float(np.sum(x * (y - y.mean())) / np.sum(x * x))
    freq_err = freq / (n * F_REF) - 1
    worst = float(np.max(np.abs(dev)))
    locked = bool(worst <= WINDOW_PS * 1e-12 and abs(freq_err) <= FREQ_TOL)
    return {"locked": int(locked), "mean_ps": float(dev.mean()) * 1e12, "worst_ps": worst * 1e12,
            "freq_err": float(freq_err)}


def lock_time(used, offset, lock_point, first_ref, stop):
    """The time (ns, from first_ref) of the first reference edge from which every offset
    up to reference cycle stop (excluded) lies within WINDOW_PS of the lock point."""
    dev = _finite("offsets", offset)[:stop] - lock_point
    outside = np.nonzero(np.abs(dev) > WINDOW_PS * 1e-12)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= stop:
        return None
    return float((used[first] - first_ref) * 1e9)


def lock_figures(ring_edges, ref_edges, n, span, lock_point, centre=0.0):
    """locked, lock_ns, phase_offset_ps, fout_ghz and the span's (start, stop) in s.

    span: the count of reference cycles at the end of the run over which lock is
    judged (judge(), at lock_point, s, ring minus reference edge); centre: as in
    offsets(). centre_offset_ps is the mean offset less centre: with centre at refd,
    the settled offset from it, positive when the ring is late on it;
    lock_offset_ps, lock_worst_ps, freq_err: judge()'s.
    """
    if int(span) != span or span < 2:
        raise spice.SimulationError(f"the lock span must be a count of at least 2 cycles, not {span}")
    used, offset = offsets(ring_edges, ref_edges, centre)
    if used.size < span + 1:
        raise spice.SimulationError(f"the run holds {used.size} reference cycles with the ring running, "
                                    f"fewer than the span of {span} and one more")
    if np.any(np.diff(used) <= 0.5 / F_REF):
        raise spice.SimulationError("the reference edges are closer than half a reference period")
    verdict = judge(ring_edges, used, offset, lock_point, n, used.size - span, span)
    last = offset[-span:]
    start, stop = used[-span], used[-1]
    mean = float(last.mean())
    fout = mean_frequency(ring_edges, start, stop)
    lock_ns = lock_time(used, offset, lock_point, ref_edges[0], used.size) if verdict["locked"] else None
    return {"locked": verdict["locked"], "lock_ns": lock_ns, "phase_offset_ps": mean * 1e12,
            "centre_offset_ps": (mean - centre) * 1e12, "lock_offset_ps": verdict["mean_ps"],
            "lock_worst_ps": verdict["worst_ps"], "freq_err": verdict["freq_err"],
            "fout_ghz": fout / 1e9, "span": (start, stop), "edges": used, "offsets": offset}


def measure(data, ring, ref, supply, vdd, n, span, lock_point, centre=0.0, start=None):
    """All the loop's figures from wrdata columns (spice.read_wrdata's dict).

    ring, ref, supply: the column names of the ring, ref_buf and the supply current;
    supply None leaves power_mw out (a loop of behavioural stand-ins draws none).
    start: reference edges before this time (s) are left out (a run that powers up
    from zero can show an edge before the first real one).
    """
    for name in ("time", ring, ref) + ((supply,) if supply is not None else ()):
        if name not in data:
            raise spice.SimulationError(f"the waveforms have no column {name}")
    time = data["time"]
    ring_edges = rising_edges(time, data[ring], vdd)
    ref_edges = rising_edges(time, data[ref], vdd)
    if start is not None:
        ref_edges = ref_edges[ref_edges >= start]
    if ref_edges.size < 2:
        raise spice.SimulationError("ref_buf has fewer than two rising edges")
    figures = lock_figures(ring_edges, ref_edges, n, span, lock_point, centre)
    start, stop = figures["span"]
    # the span's whole reference periods: from its first reference edge to its last
    figures["spur_dbc"] = spur(ring_edges, start, span - 1)
    if supply is not None:
        figures["power_mw"] = average_power(time, vdd, data[supply], start, stop) * 1e3
    return figures


def slips(ring_edges, used, offset, n):
    """Cycle slips: for each pair of consecutive reference cycles, the count of ring
    edges between their nearest ring edges less n (0 when the ring kept its edge;
    +1 when it made one edge more, gaining a ring period; -1 one fewer, losing one).

    ring_edges, used, offset: as judge() takes them. Reference edges that are not one
    reference period apart (a missing cycle) raise.
    """
    ring = _finite("ring edges", ring_edges)
    used, offset = _finite("reference edges", used), _finite("offsets", offset)
    if used.size != offset.size or used.size < 2:
        raise spice.SimulationError("slips need at least two reference cycles with their offsets")
    gaps = np.diff(used) * F_REF
    if np.any(np.abs(gaps - 1) > CYCLE_TOL):
        raise spice.SimulationError("the reference edges are not one period apart: a cycle is missing")
    nearest = used + offset
    after = np.clip(np.searchsorted(ring, nearest), 1, ring.size - 1)
    index = np.where(ring[after] - nearest < nearest - ring[after - 1], after, after - 1)
    if np.any(np.abs(ring[index] - nearest) > 1e-15):
        raise spice.SimulationError("the offsets' ring edges are not among the ring's edges")
    return np.diff(index) - int(n)


def pulse_cycles(time, volts, vdd, ref_edges):
    """The reference cycle (index of the nearest reference edge, from 0) of every
    pulse of a logic signal: each rising crossing of vdd/2 (the aid path's upd and
    dnd pulse around refd, less than half a ring period from it)."""
    ref = _finite("reference edges", ref_edges)
    if ref.size < 2 or np.any(np.diff(ref) <= 0):
        raise spice.SimulationError("pulse cycles need at least two rising reference edges")
    rises = rising_edges(time, volts, vdd)
    after = np.clip(np.searchsorted(ref, rises), 1, ref.size - 1)
    index = np.where(ref[after] - rises < rises - ref[after - 1], after, after - 1)
    return index.astype(int)


SPUR_MIN_EDGES = 40    # edges a reference period at least twice over, for a spur figure


def spur(ring_edges, start, periods, f_ref=F_REF):
    """The reference spur (dBc) of a clock from its rising edges (s), spur_dbc above.

    start: the first reference edge of the span (s); periods: the whole count of
    reference periods from it over which the ring's edges are taken.
    """
    ring = _finite("ring edges", ring_edges)
    if int(periods) != periods or periods < 2:
        raise spice.SimulationError(f"the spur span must be a count of at least 2 reference periods, not {periods}")
    if not (np.isfinite(start) and f_ref > 0):
        raise spice.SimulationError("the spur span's start or the reference frequency is not a number")
    stop = start + periods / f_ref
    if ring.size == 0 or ring[-1] < stop or ring[0] > start:
        raise spice.SimulationError("the ring's edges do not cover the spur span")
    t = ring[(ring >= start) & (ring < stop)]
    if t.size < SPUR_MIN_EDGES or np.any(np.diff(t) <= 0):
        raise spice.SimulationError(f"{t.size} ring edges in the spur span: too few, or not rising in time")
    k = np.arange(t.size, dtype=float)
    w = 2 * np.pi * f_ref * t
    basis = np.column_stack([np.ones_like(k), k, k ** 2, np.cos(w), np.sin(w)])
    scale = np.abs(basis).max(axis=0)
    coef, *_ = np.linalg.lstsq(basis / scale, t - t[0], rcond=None)
    coef = coef / scale
    period = coef[1]
    if not period > 0:
        raise spice.SimulationError("the ring's edges give no positive period")
    amplitude = 2 * np.pi * np.hypot(coef[3], coef[4]) / period
    if amplitude <= 0:
        raise spice.SimulationError("the ring's phase shows no component at the reference frequency")
    return float(20 * np.log10(amplitude / 2))


LOCK_COLUMNS = ("time_ns", "offset_ps", "from_lock_ps", "vctl_v")


def write_lock_csv(path, edges, offset, time, vctl, lock_point, every=1):
    """One row a reference cycle (every `every`-th): time (ns), offset (ring minus
    ref_buf, ps), the same from the lock point (lock_point, s, ring minus ref_buf) and
    vctl (V) at that edge."""
    edges, offset = _finite("edges", edges), _finite("offsets", offset)
    if edges.size != offset.size:
        raise spice.SimulationError("the lock record's edges and offsets differ in length")
    if not np.isfinite(lock_point):
        raise spice.SimulationError("the lock record's lock point is not a number")
    vctl_at = np.interp(edges, _finite("time", time), _finite("vctl", vctl))
    with open(path, "w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(LOCK_COLUMNS)
        for k in range(0, edges.size, max(1, int(every))):
            out.writerow([f"{edges[k] * 1e9:.4f}", f"{offset[k] * 1e12:.3f}",
                          f"{(offset[k] - lock_point) * 1e12:.3f}", f"{vctl_at[k]:.5f}"])


ABSENT = "absent"      # a model's value that does not exist in a record


def _read_rows(path, columns, what):
    """The rows of a record written with header `columns` (lists of text); a missing
    file, another header, a row of another length or fewer than two rows raises."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise spice.SimulationError(f"can't read {path}: {error}") from None
    if not rows or tuple(c.strip() for c in rows[0]) != tuple(columns):
        raise spice.SimulationError(f"{path} is not a {what}: its header is not {', '.join(columns)}")
    body = rows[1:]
    if len(body) < 2:
        raise spice.SimulationError(f"{path} holds {len(body)} rows: too few for a {what}")
    if any(len(r) != len(columns) for r in body):
        raise spice.SimulationError(f"{path}: a row of another length than its header")
    return body


def _column(path, body, index, name, absent=False):
    """A column of finite numbers; NaN where `absent` allows the word ABSENT."""
    out = []
    for row in body:
        text = row[index].strip()
        if absent and text == ABSENT:
            out.append(np.nan)
            continue
        try:
            value = float(text)
        except ValueError:
            raise spice.SimulationError(f"{path}: {name} is {text!r}, not a number") from None
        if not np.isfinite(value):
            raise spice.SimulationError(f"{path}: {name} is {text!r}, not a number")
        out.append(value)
    return np.array(out)


def read_lock_csv(path):
    """The columns of write_lock_csv ({name: array}); a missing or garbled file raises."""
    body = _read_rows(path, LOCK_COLUMNS, "lock record")
    data = {name: _column(path, body, k, name) for k, name in enumerate(LOCK_COLUMNS)}
    if np.any(np.diff(data["time_ns"]) <= 0):
        raise spice.SimulationError(f"{path}: the times do not rise")
    return data


# ---------------------------------------------------------------- a reference phase step

SETTLE_BAND = 10e-12   # s: the specification's bound on the phase error for relock and cold start
SETTLE_AFTER = 2       # samples inside the band, at least, after the last one outside


def settle_time(times, deviation, band=SETTLE_BAND, after=SETTLE_AFTER):
    """The settling of a step response sampled once a cycle (s, from times[0]).

    times: the sampling instants (s, rising); deviation: the response less its
    settled value, one a sample (s). The settling time is the moment at which the
    response last enters the band +-band, by linear interpolation between the last
    sample outside it and the next one: the time after which every sample lies inside.
    The first sample must lie outside the band (a step that moves nothing has no
    settling time); the response must end inside it for at least `after` samples
    (the run or the model must outlast its settling). Anything else raises.
    """
    t = _finite("settling times", times)
    d = _finite("settling deviations", deviation)
    if t.size != d.size or t.size < after + 2:
        raise spice.SimulationError(f"a step response of {d.size} samples at {t.size} instants: "
                                    f"too few or unequal")
    if np.any(np.diff(t) <= 0):
        raise spice.SimulationError("the step response's instants do not rise")
    if not (band > 0 and np.isfinite(band)) or int(after) != after or after < 1:
        raise spice.SimulationError(f"settling band {band} or count {after} is not usable")
    outside = np.nonzero(np.abs(d) > band)[0]
    if outside.size == 0 or outside[0] != 0:
        raise spice.SimulationError(f"the step response starts {d[0] * 1e12:+.2f} ps from its settled value, "
                                    f"inside the band of {band * 1e12:g} ps: no step")
    last = int(outside[-1])
    if last >= d.size - after:
        raise spice.SimulationError(f"the step response is still outside +-{band * 1e12:g} ps "
                                    f"{d.size - 1 - last} samples before its end: not settled")
    edge = np.copysign(band, d[last])
    frac = (d[last] - edge) / (d[last] - d[last + 1])
    return float(t[last] - t[0] + frac * (t[last + 1] - t[last]))


def acquisition(ring_edges, edges, offset, first_ref, until, cycles, lock_point, n):
    """Lock before a step, over the last `cycles` reference edges before `until`.

    ring_edges: the ring's rising edges (s); edges, offset: as offsets() gives them;
    first_ref: the run's first reference edge (s); until: the first edge of the step
    (s); lock_point, n: as judge() takes them. Returns judge()'s verdict with lock_ns:
    the time, from first_ref, of the first edge from which every offset up to the step
    lies within WINDOW_PS of the lock point (None when not locked).
    """
    edges, offset = _finite("edges", edges), _finite("offsets", offset)
    before = int(np.count_nonzero(edges < until))
    if int(cycles) != cycles or cycles < 2 or before < cycles:
        raise spice.SimulationError(f"{before} reference cycles before the step, fewer than {cycles}")
    verdict = judge(ring_edges, edges, offset, lock_point, n, before - int(cycles), cycles)
    verdict["lock_ns"] = lock_time(edges, offset, lock_point, first_ref, before) if verdict["locked"] else None
    return verdict


STEP_COLUMNS = ("cycle", "time_ns", "step", "transistors_ps", "model_ps")


def write_step_csv(path, times, transistors, model, step_cycle):
    """One row a reference cycle of the run: the cycle (from the first, 0), its time from
    the first (ns), 1 from the step's cycle step_cycle on (else 0), the transistors' and
    the model's offset from the lock point (ps); model None, or NaN in it, is written
    ABSENT (the model gave no value there)."""
    times, transistors = _finite("step times", times), _finite("step offsets", transistors)
    model = np.full(times.size, np.nan) if model is None else np.asarray(model, float)
    if model.ndim != 1 or not times.size == transistors.size == model.size:
        raise spice.SimulationError("the step record's columns differ in length")
    if np.any(np.isinf(model)):
        raise spice.SimulationError("the model's offsets hold an infinite value")
    if int(step_cycle) != step_cycle or not 0 < step_cycle < times.size:
        raise spice.SimulationError(f"the step's cycle {step_cycle} lies outside the record's {times.size} cycles")
    with open(path, "w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(STEP_COLUMNS)
        for k in range(times.size):
            out.writerow([k, f"{(times[k] - times[0]) * 1e9:.4f}", int(k >= step_cycle),
                          f"{transistors[k] * 1e12:.3f}", ABSENT if np.isnan(model[k]) else f"{model[k] * 1e12:.3f}"])


def read_step_csv(path):
    """The columns of write_step_csv ({name: array}, the model's NaN where absent); a
    missing or garbled file (cycles not 0, 1, 2, ..., times that do not rise, a step
    column that is not 0 before the step and 1 from it) raises."""
    body = _read_rows(path, STEP_COLUMNS, "step record")
    data = {name: _column(path, body, k, name, absent=(name == "model_ps")) for k, name in enumerate(STEP_COLUMNS)}
    if np.any(data["cycle"] != np.arange(len(body))):
        raise spice.SimulationError(f"{path}: the cycles are not 0, 1, 2, ...")
    if np.any(np.diff(data["time_ns"]) <= 0):
        raise spice.SimulationError(f"{path}: the times do not rise")
    step = data["step"]
    if np.any((step != 0) & (step != 1)) or np.any(np.diff(step) < 0) or step[0] != 0 or step[-1] != 1:
        raise spice.SimulationError(f"{path}: the step column is not 0 before the step and 1 from it")
    return data
