"""Plot of a lock transient from the record that bench loop writes (lock_vctl.csv).

    python3 benches/plot_lock.py RECORD.csv OUT.png "title naming the run"

Two panels against time from the first reference edge: the ring's offset from the
lock point each reference cycle, at the scale of the lock window (the judge's +-10 ps
band about the lock point shaded, the axis +-CLIP_PS; cycles beyond it drawn on the
edge as triangles and counted in the legend: a slip, a stopped ring), and the
control voltage at each reference edge. A missing or garbled record fails.
"""

import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import loop_measure  # noqa: E402

CLIP_PS = 45.0       # the offset axis: +-this about the lock point (ps): the 30 ps step and an overshoot


def clipped(ax, x, y, label, clip=CLIP_PS, **style):
    """Plot y against x within +-clip; values beyond drawn on the edge as triangles.
    NaN (a value that does not exist) leaves a gap. Returns the count clipped."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    beyond = np.abs(y) > clip
    shown = np.where(beyond, np.nan, y)
    n = int(np.count_nonzero(beyond))
    ax.plot(x, shown, label=label + (f" ({n} beyond +-{clip:g} ps, on the edge)" if n else ""), **style)
    color = ax.lines[-1].get_color()
    for sign, marker in ((1, "^"), (-1, "v")):
        at = beyond & (np.sign(y) == sign)
        if np.any(at):
            ax.plot(x[at], np.full(np.count_nonzero(at), sign * clip * 0.97), marker, ms=4, color=color,
                    clip_on=False)
    return n


def lock_axes(ax, clip=CLIP_PS):
    """The offset axis at the lock window's scale: +-clip, the judge's band shaded."""
    band = loop_measure.WINDOW_PS
    ax.axhspan(-band, band, color="tab:green", alpha=0.12, lw=0, label=f"+-{band:g} ps of the lock point")
    ax.axhline(0.0, color="grey", lw=0.5)
    ax.set_ylim(-clip, clip)
    ax.set_ylabel("ring - lock point (ps)")
    ax.grid(True, lw=0.3)


def plot(record, out, title):
    data = loop_measure.read_lock_csv(record)
    t = data["time_ns"] - data["time_ns"][0]
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=100)
    lock_axes(top)
    clipped(top, t, data["from_lock_ps"], "transistors (schematic)", ls="-", marker=".", ms=2, lw=0.8)
    top.legend(fontsize=7, loc="best")
    bottom.plot(t, data["vctl_v"] * 1e3, ".-", ms=2, lw=0.8, color="tab:red")
    bottom.set_ylabel("vctl (mV)")
    bottom.set_xlabel("time from the first reference edge (ns)")
    bottom.grid(True, lw=0.3)
    finish(fig, top, title, out)


def finish(fig, ax, title, out):
    """Title the top panel, lay the figure out and write it."""
    ax.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def command_line(plot, usage):
    """plot(RECORD, OUT, TITLE) from the command line, or the usage; a record that
    can't be read ends it with its reason and exit status 1."""
    if len(sys.argv) != 4:
        sys.exit(usage)
    try:
        plot(*sys.argv[1:])
    except loop_measure.spice.SimulationError as error:
        print(f"{sys.argv[0]}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    command_line(plot, __doc__)
