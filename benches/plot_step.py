"""Plot of the lock transient and the settling after the reference phase step,
transistors against the real-number model, from the record that bench loop writes
(step.csv).

    python3 benches/plot_step.py STEP.csv OUT.png "title naming the run"

One panel against time from the first reference edge: the ring's offset from the lock
point that the main path holds, each reference cycle, for the transistor loop and for
the real-number model where the record holds it (started half a reference period
before the step from the transistors' state and given the same step; a record whose
model is absent throughout says so in the legend); the step's edge; the axis and the
+-10 ps band as in plot_lock. A missing or garbled record fails.
"""

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import loop_measure  # noqa: E402
from plot_lock import clipped, command_line, finish, lock_axes  # noqa: E402


def plot(record, out, title):
    data = loop_measure.read_step_csv(record)
    t = data["time_ns"]
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    lock_axes(ax)
    step_at = t[int(np.argmax(data["step"] > 0))]
    ax.axvline(step_at, color="k", lw=0.6, ls="--", label="the reference step")
    clipped(ax, t, data["transistors_ps"], "transistors (schematic)", ls="-", marker="o", ms=2.5, lw=0.8)
    model = data["model_ps"]
    if np.all(np.isnan(model)):
        ax.plot([], [], " ", label="real-number model: absent (no run)")
    else:
        clipped(ax, t, model, "real-number model", ls="--", marker="s", ms=2.5, lw=0.8)
    ax.set_xlabel("time from the first reference edge (ns)")
    ax.legend(fontsize=7, loc="best")
    finish(fig, ax, title, out)


if __name__ == "__main__":
    command_line(plot, __doc__)
