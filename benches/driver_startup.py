#!/usr/bin/env python3
"""Settling of x's mean from en, and from a late carrier, in the driver start-up bench's runs."""

import os
import sys

import numpy as np

PERIOD = 408.163e-12
EN_NS = 20.0
LATE_NS = 420.0
BAND_V = 2e-3  # settled within 2 mV of the last 20 ns
FINAL_NS = 20.0


class MeasureError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    if data.ndim == 2 and data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    if data.ndim != 2 or len(data) < 100:
        raise MeasureError(f"{path} holds too few points")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    time = data[:, 0]
    x = next((values for name, values in columns.items() if name.endswith("x)") or name.endswith(".x")), None)
    if x is None:
        raise MeasureError(f"{path} has no x column")
    return time, x


def period_means(time, x, start):
    """Mean of x over each whole carrier period from start to the end of the run."""
    edges = np.arange(start, time[-1] - PERIOD, PERIOD)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (x[1:] + x[:-1]) / 2)))
    at = np.interp(edges, time, integral)
    ends = np.interp(edges + PERIOD, time, integral)
    return edges, (ends - at) / PERIOD


def settling(time, x, start, stop=None):
    if stop is not None:
        keep = time <= stop
        time, x = time[keep], x[keep]
    edges, means = period_means(time, x, start)
    final_from = time[-1] - FINAL_NS * 1e-9
    tail = means[edges >= final_from]
    if len(tail) == 0:
        raise MeasureError("the run ends before its final window")
    final = tail.mean()
    outside = np.nonzero(np.abs(means - final) > BAND_V)[0]
    settle = edges[outside[-1]] + PERIOD - start if len(outside) else 0.0
    first = means[0]
    excursion = (means - final) if final >= first else (final - means)
    overshoot = max(0.0, excursion.max())
    return final, settle * 1e9, overshoot * 1e3, means


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, x = read(os.path.join(folder, "startup_at_en"))
        final, settle, overshoot, _ = settling(time, x, EN_NS * 1e-9)
        print(f"x_final_v = {final:.4f}")
        print(f"startup_settle_ns = {settle:.1f}")
        print(f"startup_overshoot_mv = {overshoot:.2f}")

        # no carrier from en to its arrival
        time, x = read(os.path.join(folder, "startup_late"))
        idle, idle_settle, idle_overshoot, _ = settling(time, x, EN_NS * 1e-9, stop=LATE_NS * 1e-9)
        print(f"x_idle_v = {idle:.4f}")
        print(f"idle_settle_ns = {idle_settle:.1f}")
        print(f"idle_overshoot_mv = {idle_overshoot:.2f}")
        late_final, late_settle, late_overshoot, _ = settling(time, x, LATE_NS * 1e-9)
        print(f"late_x_final_v = {late_final:.4f}")
        print(f"late_settle_ns = {late_settle:.1f}")
        print(f"late_overshoot_mv = {late_overshoot:.2f}")
    except MeasureError as error:
        print(f"driver_startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
