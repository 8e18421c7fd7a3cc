#!/usr/bin/env python3
"""Calibrated output power and code over the make sweep grid, one column per process corner."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plot_sweep: no rows in {path}")
    return rows


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_sweep.py SWEEP_CSV PNG")
    rows = read(argv[1])
    processes = list(dict.fromkeys(row["process"] for row in rows))

    figure, axes = plt.subplots(2, len(processes), figsize=(2.4 * len(processes) + 1.4, 4.6),
                                sharey="row", sharex=True, dpi=100, squeeze=False)
    for column, process in enumerate(processes):
        points = [row for row in rows if row["process"] == process]
        supplies = sorted({(row["vdd_pa_v"], row["vdd18_v"]) for row in points})
        for vdd, vdd18 in supplies:
            line = sorted((float(row["temp_c"]), float(row["pout_dbm"]), int(row["code"]))
                          for row in points if (row["vdd_pa_v"], row["vdd18_v"]) == (vdd, vdd18))
            label = f"{float(vdd):.2f} / {float(vdd18):.2f} V"
            axes[0][column].plot([t for t, _, _ in line], [p for _, p, _ in line], marker="o",
                                 markersize=3, linewidth=1, label=label)
            axes[1][column].plot([t for t, _, _ in line], [c for _, _, c in line], marker="o",
                                 markersize=3, linewidth=1, label=label)
        axes[0][column].axhspan(-1, 1, color="0.9", zorder=0)
        axes[1][column].axhspan(8, 30, color="0.9", zorder=0)
        axes[0][column].set_title(process, fontsize=9)
        axes[1][column].set_xlabel("temperature (°C)", fontsize=8)
        for axis in (axes[0][column], axes[1][column]):
            axis.tick_params(labelsize=7)
            axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("calibrated output power (dBm)", fontsize=8)
    axes[1][0].set_ylabel("final code", fontsize=8)
    axes[0][0].set_ylim(-1.2, 1.2)
    axes[1][0].set_ylim(0, 31)
    axes[0][-1].legend(fontsize=6, title="vdd_pa / vdd18", title_fontsize=6,
                       loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.suptitle("make sweep, real-number model with the FSM", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
