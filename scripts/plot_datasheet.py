#!/usr/bin/env python3
"""Datasheet curves from the model bench at the four CI corners, transistors beside the model."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold", "ff_cold_hi18")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red", "ff_cold": "tab:purple",
           "ff_cold_hi18": "tab:orange"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def read_figures(path):
    if not os.path.exists(path):
        raise PlotError(f"missing {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return figures


def per_code(figures, name):
    """{code: value} for every figure NAME_cCODE."""
    pattern = re.compile(rf"^{re.escape(name)}_c(\d+)$")
    values = {}
    for key, value in figures.items():
        match = pattern.match(key)
        if match:
            values[int(match.group(1))] = value
    return dict(sorted(values.items()))


def corner_logs(folder, bench, log):
    logs = {}
    for corner in CORNERS:
        logs[corner] = read_figures(os.path.join(folder, "spec", bench, corner, log))
    return logs


def series(logs, corner, name):
    values = per_code(logs[corner], name)
    if not values:
        raise PlotError(f"no {name}_c* in the model bench at {corner}")
    return values


def plot_pout(logs, path):
    figure, axis = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    for corner in CORNERS:
        # code 0 leaves the foot off, so the run has no settled figure there
        transistor = {c: v for c, v in series(logs, corner, "pa_pout_dbm").items() if c >= 1}
        curve = {c: v for c, v in series(logs, corner, "model_pout_dbm").items() if c >= 1}
        axis.plot(list(transistor), list(transistor.values()), "o", color=COLOURS[corner],
                  markersize=3, label=f"{corner} transistors")
        axis.plot(list(curve), list(curve.values()), "-", color=COLOURS[corner],
                  linewidth=1, label=f"{corner} model")
    axis.axhspan(-1, 1, color="0.92", zorder=0)
    axis.set_xlabel("bias code", fontsize=8)
    axis.set_ylabel("output power (dBm)", fontsize=8)
    axis.set_xlim(0, 31)
    axis.set_ylim(-14, 6)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_efficiency(logs, path):
    figure, axis = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    for corner in CORNERS:
        pout = series(logs, corner, "pa_pout_dbm")
        efficiency = series(logs, corner, "pa_efficiency_pct")
        codes = [code for code in pout if code in efficiency and code >= 1]
        axis.plot([pout[c] for c in codes], [efficiency[c] for c in codes], "o-",
                  color=COLOURS[corner], markersize=2, linewidth=1, label=corner)
    axis.axhline(20, color="0.4", linewidth=0.8, linestyle="--")
    axis.set_xlabel("output power (dBm)", fontsize=8)
    axis.set_ylabel("efficiency from the 1.0 V rail (%)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_harmonics(logs, path):
    figure, axes = plt.subplots(1, 2, figsize=(6.0, 2.8), dpi=100, sharey=True)
    for axis, name, title in ((axes[0], "h2_dbc", "H2"), (axes[1], "h3_dbc", "H3")):
        for corner in CORNERS:
            values = {c: v for c, v in series(logs, corner, "pa_" + name).items() if c >= 1}
            curve = {c: v for c, v in series(logs, corner, "model_" + name).items() if c >= 1}
            axis.plot(list(values), list(values.values()), "o", color=COLOURS[corner],
                      markersize=2, label=f"{corner} transistors")
            axis.plot(list(curve), list(curve.values()), "-", color=COLOURS[corner],
                      linewidth=0.8, label=f"{corner} model")
        axis.axhline(-20, color="0.4", linewidth=0.8, linestyle="--")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("bias code", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("harmonic (dBc)", fontsize=8)
    axes[1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="signoff sim folder of the model bench")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args(argv[1:])
    try:
        logs = corner_logs(args.model, "model", "command.log")
        plot_pout(logs, os.path.join(args.plots, "pout_vs_code.png"))
        plot_efficiency(logs, os.path.join(args.plots, "efficiency_vs_pout.png"))
        plot_harmonics(logs, os.path.join(args.plots, "harmonics_vs_code.png"))
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
