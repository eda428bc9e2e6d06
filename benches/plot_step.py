"""Plot of the lock transient and the settling after the reference phase step,
transistors against the loop model, from the record that bench loop writes (step.csv).

    python3 benches/plot_step.py STEP.csv OUT.png "title naming the run"

One panel against time from the first reference edge: the ring's offset from the lock
point that the main path holds, each reference cycle, for the transistor loop and for
the sampled model started from the same offset and given the same step; the +-10 ps
band of the settling time. A missing or garbled record fails.
"""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import loop_measure  # noqa: E402
from plot_lock import command_line, finish  # noqa: E402


def plot(record, out, title):
    data = loop_measure.read_step_csv(record)
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.plot(data["time_ns"], data["transistors_ps"], "o-", ms=3, lw=0.8, label="transistors (schematic)")
    ax.plot(data["time_ns"], data["model_ps"], "s--", ms=3, lw=0.8, label="sampled model")
    band = loop_measure.SETTLE_BAND * 1e12
    for edge in (-band, band):
        ax.axhline(edge, color="grey", lw=0.6, ls=":")
    ax.set_xlabel("time from the first reference edge (ns)")
    ax.set_ylabel("ring - lock point (ps)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    finish(fig, ax, title, out)


if __name__ == "__main__":
    command_line(plot, __doc__)
