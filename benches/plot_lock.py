"""Plot of a lock transient from the record that bench loop writes (lock_vctl.csv).

    python3 benches/plot_lock.py RECORD.csv OUT.png "title naming the run"

Two panels against time: the ring-minus-ref_buf offset of each reference cycle,
and the control voltage at each reference edge. A missing or garbled record fails.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import loop_measure  # noqa: E402


def plot(record, out, title):
    data = loop_measure.read_lock_csv(record)
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(data["time_ns"], data["offset_ps"], ".-", ms=2, lw=0.8)
    top.set_ylabel("ring - ref_buf (ps)")
    top.grid(True, lw=0.3)
    bottom.plot(data["time_ns"], data["vctl_v"] * 1e3, ".-", ms=2, lw=0.8, color="tab:red")
    bottom.set_ylabel("vctl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, lw=0.3)
    finish(fig, top, title, out)


def finish(fig, ax, title, out):
    """Title the top panel, lay the figure out and write it."""
    ax.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def command_line(plot, usage):
    """plot(RECORD, OUT, TITLE) from the command line, or the usage."""
    if len(sys.argv) != 4:
        sys.exit(usage)
    plot(*sys.argv[1:])


if __name__ == "__main__":
    command_line(plot, __doc__)
