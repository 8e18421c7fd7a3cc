import csv
import math
import os

import numpy as np


class TableError(Exception):
    pass


class GridTable:
    """Columns sampled on a full (vg, vd) grid, read back by bilinear interpolation."""

    def __init__(self, path, vg, vd, values):
        self.path = path
        self.vg = np.asarray(vg, dtype=float)
        self.vd = np.asarray(vd, dtype=float)
        self.values = values

    def lookup(self, name, vg, vd):
        """Interpolated values of one column, or a list of arrays for a tuple of columns."""
        vg = np.asarray(vg, dtype=float)
        vd = np.asarray(vd, dtype=float)
        self._check_range("gate", vg, self.vg, "vg")
        self._check_range("drain", vd, self.vd, "vd")

        row = np.clip(np.searchsorted(self.vg, vg, side="right") - 1, 0, len(self.vg) - 2)
        column = np.clip(np.searchsorted(self.vd, vd, side="right") - 1, 0, len(self.vd) - 2)
        t = (vg - self.vg[row]) / (self.vg[row + 1] - self.vg[row])
        u = (vd - self.vd[column]) / (self.vd[column + 1] - self.vd[column])

        weights = ((1 - t) * (1 - u), t * (1 - u), (1 - t) * u, t * u)
        flat = row * len(self.vd) + column
        corners = (flat, flat + len(self.vd), flat + 1, flat + len(self.vd) + 1)

        def interpolate(grid):
            grid = grid.ravel()
            return sum(weight * grid[index] for weight, index in zip(weights, corners))

        if isinstance(name, tuple):
            return [interpolate(self.values[item]) for item in name]
        return interpolate(self.values[name])

    def _check_range(self, what, voltage, axis_values, column):
        low, high = float(voltage.min()), float(voltage.max())
        if low < axis_values[0] - 1e-9 or high > axis_values[-1] + 1e-9:
            raise TableError(f"{self.path}: {what} voltage runs from {low:.3f} to {high:.3f} V, "
                             f"outside the table's {column} range {axis_values[0]:.3f} to "
                             f"{axis_values[-1]:.3f} V")


def load_grid(path, columns):
    """Read a CSV grid, vg outer and vd inner, both strictly rising, every point present."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: table not found")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise TableError(f"{path}: table is empty")

    header = [name.strip() for name in rows[0]]
    wanted = ["vg", "vd"] + list(columns)
    missing = [name for name in wanted if name not in header]
    if missing:
        raise TableError(f"{path}: missing column {', '.join(missing)} (header is {', '.join(header)})")
    index = [header.index(name) for name in wanted]

    data = []
    for number, row in enumerate(rows[1:], start=2):
        if not row or all(not field.strip() for field in row):
            continue
        if len(row) != len(header):
            raise TableError(f"{path}, line {number}: {len(row)} fields, header has {len(header)}")
        values = []
        for position in index:
            text = row[position].strip()
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}, line {number}: {header[position]} value {text!r} is not a number")
            if not math.isfinite(value):
                raise TableError(f"{path}, line {number}: {header[position]} value {text!r} is not finite")
            values.append(value)
        data.append((number, values))
    if not data:
        raise TableError(f"{path}: table has a header and no data")

    # GRID STRUCTURE
    blocks = []
    for number, values in data:
        vg, vd = values[0], values[1]
        if not blocks or vg != blocks[-1][0][1][0]:
            if blocks and vg < blocks[-1][0][1][0]:
                raise TableError(f"{path}, line {number}: vg {vg:g} follows {blocks[-1][0][1][0]:g}, "
                                 "so the grid does not rise in vg")
            blocks.append([])
        block = blocks[-1]
        if block and vd <= block[-1][1][1]:
            raise TableError(f"{path}, line {number}: vd {vd:g} follows {block[-1][1][1]:g} at vg {vg:g}, "
                             "so the grid does not rise in vd")
        block.append((number, values))

    vg_axis = [block[0][1][0] for block in blocks]
    vd_axis = [values[1] for _, values in blocks[0]]
    for block in blocks[1:]:
        found = [values[1] for _, values in block]
        if len(found) != len(vd_axis) or any(abs(a - b) > 1e-9 for a, b in zip(found, vd_axis)):
            raise TableError(f"{path}, line {block[0][0]}: the vd values at vg {block[0][1][0]:g} differ "
                             "from those of the first vg, so the grid is incomplete")
    if len(vg_axis) < 2 or len(vd_axis) < 2:
        raise TableError(f"{path}: the grid needs at least two vg and two vd values")

    grids = {}
    for offset, name in enumerate(columns, start=2):
        grids[name] = np.array([[values[offset] for _, values in block] for block in blocks])
    return GridTable(path, vg_axis, vd_axis, grids)


def write_grid(path, vg, vd, values):
    names = list(values)
    temporary = path + ".part"
    with open(temporary, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["vg", "vd"] + names)
        for row, gate in enumerate(vg):
            for column, drain in enumerate(vd):
                writer.writerow([f"{gate:.6g}", f"{drain:.6g}"]
                                + [f"{values[name][row, column]:.7e}" for name in names])
    os.replace(temporary, path)
