"""Plot the ring's tuning curves from the oscillator bench's CSV.

    python3 benches/plot_tuning.py [CSV] [PNG]

CSV defaults to the typical run at 25 C of
    signoff sim signoff/eclap.toml vco --corner tt
(build/signoff/eclap.sim.vco/spec/vco/tt_temp_25/tuning.csv), PNG to
docs/plots/tuning_tt.png. The figures come from the schematic (transistors with
estimated wire loads). Fails if the CSV is missing, garbled or incomplete.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CSV = ROOT / "build/signoff/eclap.sim.vco/spec/vco/tt_temp_25/tuning.csv"
DEFAULT_PNG = ROOT / "docs/plots/tuning_tt.png"
BANDS = 16


def read(path):
    """{band: ([vctl], [f_ghz])} and the (corner, temp) of the run."""
    curves, runs = {}, set()
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            try:
                band, vctl, freq = int(row["band"]), float(row["vctl_v"]), float(row["f_ghz"])
            except (KeyError, TypeError, ValueError) as error:
                raise SystemExit(f"{path}: a row that is not a tuning point: {row} ({error})")
            curves.setdefault(band, ([], []))
            curves[band][0].append(vctl)
            curves[band][1].append(freq)
            runs.add((row.get("corner", ""), row.get("temp_c", "")))
    if sorted(curves) != list(range(BANDS)) or any(len(v) < 2 for v, _ in curves.values()):
        raise SystemExit(f"{path}: expected {BANDS} bands of at least two points, found {sorted(curves)}")
    if len(runs) != 1:
        raise SystemExit(f"{path}: holds more than one run: {sorted(runs)}")
    return curves, runs.pop()


def plot(curves, run, png):
    corner, temp = run
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    ax.axhspan(5.0, 7.0, color="0.9", zorder=0, label="5.0 to 7.0 GHz")
    colours = plt.cm.viridis([k / (BANDS - 1) for k in range(BANDS)])
    for band in range(BANDS):
        vctl, freq = curves[band]
        ax.plot(vctl, freq, marker=".", color=colours[band], lw=1)
        ax.annotate(str(band), (vctl[-1], freq[-1]), xytext=(3, 0), textcoords="offset points",
                    fontsize=6, va="center")
    ax.set_xlabel("vctl (V)")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title(f"Ring tuning curves, bands 0 to 15: {corner} corner, {temp} C\n"
                 "schematic (transistors, estimated wire loads); "
                 f"signoff sim signoff/eclap.toml vco --corner {corner}", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left", fontsize=7)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)


def main(argv):
    source = Path(argv[1]) if len(argv) > 1 else DEFAULT_CSV
    png = Path(argv[2]) if len(argv) > 2 else DEFAULT_PNG
    if not source.is_file():
        raise SystemExit(f"no tuning curves at {source}: run signoff sim signoff/eclap.toml vco --corner tt")
    curves, run = read(source)
    plot(curves, run, png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
