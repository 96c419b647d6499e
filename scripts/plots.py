#!/usr/bin/env python3
# ============================================================================
# plots.py  Datasheet plots from the last sign-off run
# ============================================================================
"""Writes doc/plots/*.png from the run folders of `signoff run`.

The plots are committed. Each one names the run folder that it was made from.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from meas.cds import frame_currents, read_records
from meas.linearity import best_fit

RUN = Path("build/signoff/bilclamp/spec")
OUT = Path("doc/plots")


def chain_plot(folder, label):
    data = np.loadtxt(folder / "chain_wave.txt")
    time = data[:, 0] * 1e6
    out, vint, samp_i, samp_f = data[:, 1], data[:, 3], data[:, 5], data[:, 7]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), height_ratios=[3, 1])
    top.plot(time, out, label="out")
    top.plot(time, vint, label="vint")
    top.set_ylabel("V")
    top.legend(loc="upper left")
    top.set_title("Channel from rst_n, +200 pA step at 205 us (extracted core, tt)", fontsize=10)
    bottom.plot(time, samp_i, label="samp_i")
    bottom.plot(time, samp_f, label="samp_f")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper left", fontsize=8)
    figure.text(0.01, 0.01, label, fontsize=6)
    figure.tight_layout()
    figure.savefig(OUT / "chain_tt.png", dpi=110)
    plt.close(figure)


def linearity_plot(folders, label):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for folder in folders:
        records = read_records(folder / "run.log", expected=7)
        inputs = np.array([record.i_in for record in records])
        currents = np.array(frame_currents(records, c_f=100e-15, gain=1))
        slope, offset = best_fit(inputs, currents)
        deviation = 100 * (currents - (slope * inputs + offset)) / 300e-12
        axis.plot(inputs * 1e12, deviation, marker="o", label=folder.name)
    axis.axhline(1, color="grey", linestyle=":")
    axis.axhline(-1, color="grey", linestyle=":")
    axis.set_xlabel("electrode current (pA)")
    axis.set_ylabel("deviation from best-fit line (% of 300 pA)")
    axis.set_title("Linearity, C_F 100 fF, G = 1 (extracted core, other blocks schematic)", fontsize=9)
    axis.legend(fontsize=7)
    figure.text(0.01, 0.01, label, fontsize=6)
    figure.tight_layout()
    figure.savefig(OUT / "linearity.png", dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="the spec folder of a signoff run")
    parser.add_argument("--label", default=None, help="the run named on each plot (default: its folder)")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)

    chain = args.run / "chain" / "tt"
    lines = sorted((args.run / "linearity").glob("*"))
    if not (chain / "chain_wave.txt").is_file() or not lines:
        sys.exit(f"plots: no chain or linearity run under {args.run}")
    label = args.label or f"from {args.run}"
    chain_plot(chain, label)
    linearity_plot(lines, label)


if __name__ == "__main__":
    main()
