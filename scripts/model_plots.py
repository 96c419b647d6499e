# ============================================================================
# model_plots.py  Datasheet plots of the model's long records
# ============================================================================
"""Draws doc/plots/events.png or doc/plots/linearity_full.png from the frame
readings that scripts/model_records.py left. Needs matplotlib."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_records import event_stimulus  # noqa: E402

CORNER = "tt"


def events(folder, output):
    data = np.loadtxt(folder / f"events_{CORNER}_frames.csv", delimiter=",")
    start, reading = data[:, 0] * 1e-3, data[:, 1]
    figure, axes = plt.subplots(1, 3, figsize=(7.5, 2.6), sharey=True)
    largest = [event for event in event_stimulus()[1] if event[0] == max(e[0] for e in event_stimulus()[1])]
    for axis, (amplitude, duration, begin, end) in zip(axes, largest):
        low, high = begin * 1e-3 - 1.0, end * 1e-3 + 1.0
        inside = (start >= low) & (start <= high)
        axis.step(start[inside], reading[inside], where="post", lw=0.6)
        axis.set_title(f"{amplitude:.0f} pA, {duration:.0f} ms", fontsize=9)
        axis.set_xlabel("time (ms)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("CDS current (pA)", fontsize=8)
    figure.suptitle("Model, tt, C_F 1 pF, G 10, every frame", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def linearity(folder, output):
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for cf in ("cf0", "cf1"):
        for gain in (1, 5, 10):
            data = np.loadtxt(folder / f"linearity_{CORNER}_{cf}_g{gain}.csv", delimiter=",")
            level, reading = data[:, 0], data[:, 1]
            full_scale = np.max(np.abs(level))
            # the reading at zero stimulus holds the electrode's standing current
            offset = np.interp(0.0, level, reading)
            error = 100 * (reading - offset - level) / full_scale
            label = f"{'1 pF' if cf == 'cf1' else '100 fF'}, G {gain}"
            axis.plot(level / full_scale, error, marker="o", ms=3, lw=0.8, label=label)
    axis.set_xlabel("stimulus / full scale", fontsize=8)
    axis.set_ylabel("reading less stimulus and offset (% FS)", fontsize=8)
    axis.set_title("Model, tt, noise off, every setting at its full scale", fontsize=9)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["events", "linearity"])
    parser.add_argument("folder", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    (events if args.record == "events" else linearity)(args.folder, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
