#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import DatasheetError, read_columns, read_figures  # noqa: E402

SIZE = (6.0, 3.4)  # in
DPI = 90


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: {path} ({path.stat().st_size // 1024} kB)")


def axes(xlabel, ylabel):
    figure, axis = plt.subplots(figsize=SIZE)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    return figure, axis


def dc_transfer(curves, doc):
    table = read_columns(curves / "core_dc/tt/core_dc.dat", "vx", "vy", "vout")
    figure, axis = axes("Vx (mV)", "core output (mV)")
    for level in np.unique(np.round(table["vy"], 6)):
        chosen = np.isclose(table["vy"], level)
        order = np.argsort(table["vx"][chosen])
        axis.plot(table["vx"][chosen][order] * 1e3, table["vout"][chosen][order] * 1e3, marker=".",
                  label=f"{level * 1e3:+.0f}")
    axis.legend(title="Vy (mV)", fontsize=7, title_fontsize=7, ncol=3)
    save(figure, doc / "datasheet_dc_transfer.png")


def core_response(curves, doc):
    table = read_columns(curves / "core_ac/tt/core_ac.dat", "frequency", "gain")
    figure, axis = axes("frequency (Hz)", "gain from Vx (dB, to low frequency)")
    axis.semilogx(table["frequency"], 20 * np.log10(table["gain"] / table["gain"][0]))
    axis.axhline(-3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_ylim(-30, 3)
    save(figure, doc / "datasheet_core_response.png")


def filter_response(curves, doc):
    table = read_columns(curves / "datasheet_filter/tt/datasheet_filter.dat", "frequency", "filter_db",
                         "filter_deg")
    figure, axis = axes("frequency (Hz)", "filter gain (dB)")
    axis.semilogx(table["frequency"], table["filter_db"], label="gain")
    axis.axhline(-3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_ylim(-100, 5)
    phase = axis.twinx()
    phase.semilogx(table["frequency"], table["filter_deg"], color="tab:orange", label="phase")
    phase.set_ylabel("phase (deg)", color="tab:orange")
    axis.set_ylabel("filter gain (dB)", color="tab:blue")
    save(figure, doc / "datasheet_filter_response.png")


def settling(curves, doc):
    table = read_columns(curves / "demod/tt/demod.dat", "time", "vout")
    figure, axis = axes("time (us)", "output (mV)")
    axis.plot(table["time"] * 1e6, table["vout"] * 1e3, linewidth=0.8)
    save(figure, doc / "datasheet_settling.png")


def noise(run, doc):
    table = read_columns(run / "noise/tt/noise.dat", "frequency", "onoise", "inoise")
    figures = read_figures(run / "noise/tt/post.log")
    missing = [name for name in ("density_10hz_uv_rthz", "flicker_corner_hz") if name not in figures]
    if missing:
        raise DatasheetError(f"{run}/noise/tt/post.log: no {', '.join(missing)}")
    figure, axis = axes("frequency (Hz)", "density (nV/rtHz)")
    axis.loglog(table["frequency"], table["onoise"] * 1e9, label="output")
    axis.loglog(table["frequency"], table["inoise"] * 1e9, label="referred to Vx")
    axis.plot([10.0], [figures["density_10hz_uv_rthz"] * 1e3], "o", color="black",
              label=f"{figures['density_10hz_uv_rthz']:.2f} uV/rtHz at 10 Hz")
    axis.axvline(figures["flicker_corner_hz"], color="grey", linestyle="--",
                 label=f"flicker corner {figures['flicker_corner_hz']:.0f} Hz")
    axis.legend(fontsize=8)
    save(figure, doc / "datasheet_noise.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from its curve run.")
    parser.add_argument("--curves", required=True, help="spec folder of the datasheet's curve run")
    parser.add_argument("--noise", required=True, help="spec folder of the noise run on the schematic configuration")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args()
    curves, doc = Path(args.curves), Path(args.doc)
    try:
        for draw in (dc_transfer, core_response, filter_response, settling):
            draw(curves, doc)
        noise(Path(args.noise), doc)
    except DatasheetError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
