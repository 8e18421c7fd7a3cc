#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from grid_table import write_grid  # noqa: E402
from nfet_sweep import axis  # noqa: E402

THRESHOLD = 0.4  # V, on every grid below so the kink falls on a node
TRANSCONDUCTANCE = 4e-5  # A/V per W/L
SQUARE_LAW = 5e-5  # A/V^2 per W/L
LEAKAGE = 1.5e-5  # A per W/L, enough to keep every point of the map below 22 %


def linear(vg, vd, gain=TRANSCONDUCTANCE):
    return gain * np.maximum(vg - THRESHOLD, 0.0)


def leaky(vg, vd):
    return linear(vg, vd) + LEAKAGE


def square(vg, vd):
    return SQUARE_LAW * np.maximum(vg - THRESHOLD, 0.0) ** 2


def triode(vg, vd):
    return TRANSCONDUCTANCE * np.maximum(vg - THRESHOLD, 0.0) * vd


def current_grid(law, vg_step, vd_step, **options):
    vg = axis(-0.6, 1.8, vg_step)
    vd = axis(0.0, 2.4, vd_step)
    gate, drain = np.meshgrid(vg, vd, indexing="ij")
    return vg, vd, {"id_per_wl": law(gate, drain, **options)}


def capacitance_grid():
    vg = axis(-0.6, 1.8, 0.6)
    vd = axis(0.0, 2.4, 1.2)
    shape = (len(vg), len(vd))
    return vg, vd, {"cgg_per_um": np.full(shape, 1.2e-15), "cdd_per_um": np.full(shape, 0.8e-15),
                    "cgd_per_um": np.full(shape, 0.25e-15), "cdg_per_um": np.full(shape, 0.25e-15)}


def write_cases(folder):
    os.makedirs(folder, exist_ok=True)

    def path(name):
        return os.path.join(folder, f"designmap_{name}.csv")

    # KNOWN ANSWERS
    write_grid(path("linear"), *current_grid(linear, 0.05, 0.4))
    write_grid(path("strong"), *current_grid(linear, 0.05, 0.4, gain=2 * TRANSCONDUCTANCE))
    write_grid(path("square"), *current_grid(square, 0.01, 1.2))
    write_grid(path("triode"), *current_grid(triode, 0.05, 0.2))
    write_grid(path("leaky"), *current_grid(leaky, 0.05, 0.4))
    write_grid(path("caps"), *capacitance_grid())

    # GARBLED TABLES
    write_grid(path("small"), *current_grid(linear, 0.3, 0.8))
    with open(path("small")) as handle:
        lines = handle.read().splitlines()
    garbled = {
        "missing_column": [lines[0].replace("id_per_wl", "id")] + lines[1:],
        "non_numeric": lines[:6] + [lines[6].rsplit(",", 1)[0] + ",n/a"] + lines[7:],
        "non_monotonic": lines[:6] + [lines[7], lines[6]] + lines[8:],
        "vg_falling": lines[:1] + lines[5:9] + lines[1:5] + lines[9:],
        "incomplete": lines[:9] + lines[10:],
        "header_only": lines[:1],
    }
    for name, content in garbled.items():
        with open(path(name), "w") as handle:
            handle.write("\n".join(content) + "\n")
    os.remove(path("small"))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Write the design map's test tables.")
    parser.add_argument("folder", nargs="?", default="tests/cases")
    write_cases(parser.parse_args().folder)
