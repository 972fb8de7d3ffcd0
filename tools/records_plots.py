#!/usr/bin/env python3

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

PLOT_VY = (-200, -100, 0, 100, 200)  # mV
DPI = 90


def read_rows(path):
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        sys.exit(f"records_plots.py: {path}: no rows")
    return rows


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"records_plots.py: {path} ({Path(path).stat().st_size // 1024} kB)")


def linearity(table, png):
    rows = read_rows(table)
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    figure, axes = plt.subplots(2, 2, figsize=(8.0, 5.6), sharex=True, sharey=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for axis, corner in zip(axes.ravel(), corners):
        for colour, level in zip(colours, PLOT_VY):
            chosen = [row for row in rows if row["corner"] == corner and float(row["vy_mv"]) == level]
            vx = np.array([float(row["vx_mv"]) for row in chosen])
            axis.plot(vx, [float(row["model_residual_pct_fs"]) for row in chosen], color=colour,
                      label=f"{level:+d}")
            # transistor points against the model's own fitted line, so both share one reference
            checked = [row for row in chosen if row["difference_pct_fs"]]
            axis.plot([float(row["vx_mv"]) for row in checked],
                      [float(row["model_residual_pct_fs"]) - float(row["difference_pct_fs"]) for row in checked],
                      "o", color=colour, markersize=3.5)
        axis.set_title(corner, fontsize=9)
        axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("Vx (mV)")
    for axis in axes[:, 0]:
        axis.set_ylabel("error (% FS)")
    axes[0, 0].legend(title="Vy (mV)", fontsize=7, title_fontsize=7, ncol=2)
    figure.text(0.5, 0.005, "lines: model on a 10 mV grid, dots: extracted core on the core_dc grid, both against the model's fitted line", ha="center",
                fontsize=7)
    save(figure, png)


def thd(table, png):
    rows = read_rows(table)
    model = [row for row in rows if row["record"] == "model"]
    transistors = [row for row in rows if row["record"] == "transistors"]
    figure, axis = plt.subplots(figsize=(6.0, 3.4))
    vx = [float(row["vx_mvpp"]) for row in model]
    axis.plot(vx, [float(row["thd_pct"]) for row in model], marker=".", label="model, THD")
    axis.plot(vx, [float(row["hd3_pct"]) for row in model], linestyle="--", label="model, HD3")
    axis.plot([float(row["vx_mvpp"]) for row in transistors], [float(row["thd_pct"]) for row in transistors], "s",
              label="extracted core, core_thd")
    axis.axhline(1.0, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Vx (mVpp)")
    axis.set_ylabel("THD at the core output (%)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, png)


def main():
    parser = argparse.ArgumentParser(description="Plot a long record from its table.")
    parser.add_argument("record", choices=("linearity", "thd"))
    parser.add_argument("table")
    parser.add_argument("png")
    args = parser.parse_args()
    (linearity if args.record == "linearity" else thd)(args.table, args.png)


if __name__ == "__main__":
    main()
