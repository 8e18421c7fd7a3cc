#!/usr/bin/env python3
"""Output power, harmonics, efficiency and worst landing from the whole bench's windows."""

import math
import os
import re
import sys

import numpy as np

F0 = 2.45e9
LOAD_OHM = 50.0
CYCLES = 122
COLUMNS = ("tw", "vout", "vpa", "ipa", "v18", "i18")
WHOLE_COLUMNS = COLUMNS + ("vrf_in", "irf_in")  # the whole bench adds the carrier at rf_in

# CODE WINDOW
# Final codes from 8 to 30 are good landings. The bias mismatch in code steps is the line
# through the bias_mc rows' limits, 0.32 codes at code 10 and 0.67 at code 27 (sigma at tt),
# which those rows hold. The threshold's spread is left to the goal code_margin_db, which takes
# it from the detector_mc run.
WINDOW = (8, 30)
BIAS_SIGMA_CODES = (0.1141, 0.0206)


class MeasureError(Exception):
    pass


def read_window(path, columns=COLUMNS):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: window file missing")
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != tuple(columns):
            raise MeasureError(f"{path}: expected columns {' '.join(columns)}, found {' '.join(header)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(columns):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    return {name: data[:, index] for index, name in enumerate(columns)}


def harmonics(time, signal, f0=F0, count=3):
    """Peak amplitudes of the first `count` harmonics over a whole number of periods."""
    steps = np.diff(time)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasureError("samples are not evenly spaced in time")
    samples = len(signal)
    periods = samples * step * f0
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"window holds {periods:.4f} carrier periods, not a whole number")
    spectrum = np.fft.rfft(signal) * 2.0 / samples
    base = int(round(periods))
    if base * count >= len(spectrum):
        raise MeasureError("sampling too coarse for the harmonics asked")
    return [abs(spectrum[base * k]) for k in range(1, count + 1)]


def supply_mw(voltage, current):
    """Mean power delivered by a source whose current ngspice reports into its positive pin."""
    power = -float(np.mean(voltage * current)) * 1e3
    if power <= 0:
        raise MeasureError(f"supply delivers {power:.4g} mW, which is not a supply")
    return power


def rf_in_drive_mw(voltage, current):
    """Mean power into the rf_in pin, from the carrier source's current into its positive pin."""
    power = -float(np.mean(voltage * current)) * 1e3
    if power <= 0:
        raise MeasureError(f"rf_in takes {power:.4g} mW, which a passive input cannot")
    return power


def window_figures(window):
    first, second, third = harmonics(window["tw"], window["vout"])
    if first <= 0:
        raise MeasureError("no carrier at the output")
    pout_mw = first ** 2 / (2 * LOAD_OHM) * 1e3
    p_pa = supply_mw(window["vpa"], window["ipa"])
    p_18 = supply_mw(window["v18"], window["i18"])
    return {
        "pout_dbm": 10 * math.log10(pout_mw),
        "crest_db": 20 * math.log10(float(np.max(window["vout"])) / first),
        "h2_dbc": 20 * math.log10(max(second, 1e-30) / first),
        "h3_dbc": 20 * math.log10(max(third, 1e-30) / first),
        "efficiency_pct": 100 * pout_mw / p_pa,
        "ppa_mw": p_pa,
        "ptotal_mw": p_pa + p_18,
    }


def worst_landing(p_code, p_neighbour):
    """Worst calibrated-power error within one code step of the landing, in dB from 0 dBm."""
    for value in (p_code, p_neighbour):
        if value is None or not math.isfinite(value):
            raise MeasureError("output power of a run is missing")
    if p_code == p_neighbour:
        raise MeasureError("forced code gave the same power as the calibrated code")
    return max(abs(p_neighbour), abs(2 * p_code - p_neighbour))


def read_code(path):
    """Final code as the whole deck printed it in its log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: run log missing")
    codes = []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.fullmatch(r"code = (\S+)", line.strip())
            if match:
                try:
                    codes.append(float(match.group(1)))
                except ValueError:
                    raise MeasureError(f"{path}: code is not a number: {match.group(1)}") from None
    if len(codes) != 1:
        raise MeasureError(f"{path}: expected one 'code = N' line, found {len(codes)}")
    code = codes[0]
    if code != int(code) or not 0 <= code <= 31:
        raise MeasureError(f"{path}: code {code} is not a 5-bit code")
    return int(code)


def code_room(code, step_db):
    """Distance of the code from the window's nearer edge, less 3 sigma of bias mismatch, in dB."""
    if not 0 <= code <= 31:
        raise MeasureError(f"code {code} is not a 5-bit code")
    if step_db is None or not math.isfinite(step_db) or step_db <= 0:
        raise MeasureError(f"code step of {step_db} dB is not a step")
    bias_codes = 3 * (BIAS_SIGMA_CODES[0] + BIAS_SIGMA_CODES[1] * code)
    return (min(code - WINDOW[0], WINDOW[1] - code) - bias_codes) * step_db


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        window = read_window(os.path.join(folder, "window_cal.dat"), WHOLE_COLUMNS)
        calibrated = window_figures(window)
        rf_in_mw = rf_in_drive_mw(window["vrf_in"], window["irf_in"])
        forced = window_figures(read_window(os.path.join(folder, "window_forced.dat"), WHOLE_COLUMNS))
        worst = worst_landing(calibrated["pout_dbm"], forced["pout_dbm"])
        code = read_code(os.path.join(folder, "run.log"))
        step = abs(forced["pout_dbm"] - calibrated["pout_dbm"])
        room = code_room(code, step)
    except MeasureError as error:
        print(f"whole_measure: {error}", file=sys.stderr)
        return 1
    for name in ("pout_dbm", "h2_dbc", "h3_dbc", "crest_db", "efficiency_pct", "ptotal_mw"):
        print(f"{name} = {calibrated[name]:.4f}")
    print(f"rf_in_drive_mw = {rf_in_mw:.4f}")
    print(f"pout_forced_dbm = {forced['pout_dbm']:.4f}")
    print(f"pout_worst_db = {worst:.4f}")
    print(f"step_db = {step:.4f}")
    print(f"code_room_db = {room:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
