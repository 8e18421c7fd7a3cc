#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import nfet_sweep  # noqa: E402
import pi_network  # noqa: E402
from conduction import (capacitances, drain_terms, efficiency, network_power, operating_class,  # noqa: E402
                        phase)
from grid_table import TableError, load_grid  # noqa: E402
from nfet_sweep import CORNERS, axis  # noqa: E402

# DESIGN CONSTANTS
F0 = 2.45e9
OMEGA = 2 * math.pi * F0
LOAD = 50.0
CHANNEL_L = nfet_sweep.DEVICE_L
VDD_MAX = 1.05
VDD_MIN = 0.95
STRESS_LIMIT = 1.85  # 0.1 V inside the specification's 1.95 V, kept for extraction
KNEE = 0.2
TRIAL_DB = 2.0  # highest search trial, 8 code steps above target
REACH_DB = 0.75  # power the bias range must still reach above target at every corner
VGB_REACH = 1.10  # gate bias that the DAC gives near code 28 at ss_cold, leaving the top codes as margin
HARMONIC_LIMIT = -22.0
EFFICIENCY_MIN = 22.0  # % at every corner, 2 points above the specification's row for extraction
MIM_FACTORS = (1 - nfet_sweep.MIM_SPREAD, 1.0, 1 + nfet_sweep.MIM_SPREAD)
DRIVER_FACTOR = 1.5
MIM_AREA = 2e-15  # F/um^2, cap_mim_m3_1 at typical
MIM_GROWTH = 0.15  # um added to each side of a cap_mim_m3_1 by the kit's model

# SEARCH GRIDS
VGB_AXIS = axis(0.0, 0.7, 0.025)
VGA_AXIS = axis(0.1, 0.5, 0.025)
INDUCTANCES = axis(0.5, 10.0, 0.05) * 1e-9
FINE_STEP = 0.005e-9
FINE_POINTS = 10
VRF_AXIS = axis(0.30, 0.80, 0.01)
CALIBRATION_VGB = axis(0.0, 1.25, 0.01)
CALIBRATION_SAMPLES = 180
CHECK_BUDGET = 10000
BUILT_ROUNDS = 12

# Corners that fail most often go first, so a rejected point costs one corner.
STRESS_ORDER = ("ff_hot", "ff_cold", "ff_cold_hi18", "ss_hot_low", "ss_cold", "tt")

WORST_FIGURES = (("vds_peak", "VDS peak", True, "V"), ("vgd_peak", "VGD peak", True, "V"),
                 ("knee", "knee", False, "V"), ("eta_pct", "efficiency", False, "%"))

ID_COLUMNS = ("id_per_wl",)
CAP_COLUMNS = ("cgg_per_um", "cdd_per_um", "cgd_per_um", "cdg_per_um")


class DesignError(Exception):
    pass


class NoPoint(DesignError):
    """No map point meets the corner rule. The grid shown is at the drain swing of the most
    efficient point that failed on efficiency alone, or else of the most efficient point."""

    def __init__(self, message, grid):
        super().__init__(message)
        self.grid = grid


# MAP
def network_at(terms, p_network, cd_per_um, inductance, ro_prime, power, qind):
    """Pi network and its worst harmonics over the MIM corners, inductance on the last axis."""
    rp = qind * OMEGA * inductance
    eta_network = rp / (rp + ro_prime)
    w_over_l = power / (eta_network * p_network[..., None])
    width = w_over_l * CHANNEL_L
    c_drain = cd_per_um[..., None] * width
    cs, cp = pi_network.design(inductance, ro_prime, c_drain, LOAD, OMEGA)

    harmonic = {2: np.full(cs.shape, -np.inf), 3: np.full(cs.shape, -np.inf)}
    with np.errstate(divide="ignore", invalid="ignore"):
        for factor in MIM_FACTORS:
            _, z1 = pi_network.transfer(1, OMEGA, inductance, rp, c_drain, cs * factor, cp * factor, LOAD)
            fundamental = np.abs(terms["a1"][..., None] * z1)
            for n in (2, 3):
                _, zn = pi_network.transfer(n, OMEGA, inductance, rp, c_drain, cs * factor, cp * factor, LOAD)
                level = 20 * np.log10(np.abs(terms[f"a{n}"][..., None] * zn) / fundamental)
                harmonic[n] = np.fmax(harmonic[n], np.where(np.isfinite(level), level, -300.0))

    passing = np.isfinite(cs) & (harmonic[2] <= HARMONIC_LIMIT) & (harmonic[3] <= HARMONIC_LIMIT)
    return {"inductance": np.broadcast_to(inductance, cs.shape), "eta_network": np.broadcast_to(eta_network, cs.shape),
            "w_over_l": w_over_l, "c_drain": c_drain, "cs": cs, "cp": cp, "h2": harmonic[2], "h3": harmonic[3],
            "passing": passing}


def largest_passing(network):
    """Values at the largest passing inductance of each point, NaN where none passes."""
    passing = network["passing"]
    found = passing.any(axis=-1)
    last = passing.shape[-1] - 1 - np.argmax(passing[..., ::-1], axis=-1)
    chosen = {}
    for name, values in network.items():
        if name == "passing":
            continue
        picked = np.take_along_axis(values, last[..., None], axis=-1)[..., 0]
        chosen[name] = np.where(found, picked, np.nan)
    return chosen, found


def driver_power(cgg_per_um, width, vdd, driver, corner):
    """Driver chain power: the corner's transistor run per um of M1 where given, else k Cgg VDD^2 f0."""
    if driver is None:
        return DRIVER_FACTOR * cgg_per_um * width * vdd ** 2 * F0
    return driver["runs"][corner]["watt_per_um"] * width


def gate_amplitude(point, corner, driver):
    """Gate swing at a corner: the driver runs' ratio to the map's corner, else the rail's ratio."""
    if driver is None:
        return point["vga"] * corner.vdd / point["vdd"]
    runs = driver["runs"]
    return point["vga"] * runs[corner.name]["vga"] / runs[driver["corner"]]["vga"]


def read_driver_run(path, width):
    """Driver power per um of M1 and gate swing from one driver bench log."""
    if not os.path.isfile(path):
        raise DesignError(f"{path}: driver run log missing")
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            name, separator, value = line.strip().partition(" = ")
            if separator and name in ("p_driver_mw", "vga_v"):
                if name in found:
                    raise DesignError(f"{path}: {name} printed twice")
                try:
                    found[name] = float(value)
                except ValueError:
                    raise DesignError(f"{path}: {name} is not a number: {value}") from None
    for name in ("p_driver_mw", "vga_v"):
        if name not in found:
            raise DesignError(f"{path}: no {name} line")
        if not found[name] > 0:
            raise DesignError(f"{path}: {name} = {found[name]:g} is not positive")
    return {"watt_per_um": 1e-3 * found["p_driver_mw"] / width, "vga": found["vga_v"], "mw": found["p_driver_mw"]}


def evaluate_map(table, caps, vrf, vdd, power, qind, vgb_axis=VGB_AXIS, driver=None, corner="tt"):
    vgb, vga = np.meshgrid(vgb_axis, VGA_AXIS, indexing="ij")
    terms = drain_terms(table, vgb, vga, vrf, vdd)
    eta_mos = efficiency(terms, vrf, vdd)
    p_network = network_power(terms, vrf)
    cgg_per_um, cd_per_um = capacitances(caps, vgb, vga, vrf, vdd)
    ro_prime = vrf ** 2 / (2 * power)

    # Points that deliver no fundamental get a dummy power and are dropped below.
    usable = (p_network > 0) & (terms["i0"] > 0)
    p_safe = np.where(usable, p_network, 1.0)

    # COARSE THEN FINE INDUCTANCE
    coarse, found = largest_passing(network_at(terms, p_safe, cd_per_um, INDUCTANCES, ro_prime, power, qind))
    start = np.where(found, coarse["inductance"], INDUCTANCES[0])
    fine_grid = start[..., None] + FINE_STEP * np.arange(FINE_POINTS)
    fine, fine_found = largest_passing(network_at(terms, p_safe, cd_per_um, fine_grid, ro_prime, power, qind))
    keep = usable & found & fine_found
    chosen = {name: np.where(keep, values, np.nan) for name, values in fine.items()}

    width = chosen["w_over_l"] * CHANNEL_L
    p_dc = terms["i0"] * chosen["w_over_l"] * vdd
    p_driver = driver_power(cgg_per_um, width, vdd, driver, corner)
    return {
        "vrf": vrf, "vgb": vgb, "vga": vga, "terms": terms, "eta_mos": eta_mos, "p_network": p_network,
        "cd_per_um": cd_per_um, "cgg_per_um": cgg_per_um, "ro_prime": ro_prime, "width": width,
        "p_dc": p_dc, "p_driver": p_driver, "eta": power / (p_dc + p_driver), **chosen,
    }


def point_at(grid, i, j, vdd, power, qind):
    point = {"vrf": grid["vrf"], "vdd": vdd, "power": power, "qind": qind,
             "ro_prime": grid["ro_prime"], "vgb": float(grid["vgb"][i, j]), "vga": float(grid["vga"][i, j])}
    for name in ("eta_mos", "p_network", "cd_per_um", "cgg_per_um", "inductance", "eta_network", "w_over_l",
                 "width", "c_drain", "cs", "cp", "h2", "h3", "p_dc", "p_driver", "eta"):
        point[name] = float(grid[name][i, j])
    for name, values in grid["terms"].items():
        point[name] = float(values[i, j])
    point["rp"] = qind * OMEGA * point["inductance"]
    return point


# STRESS
def solve_bias(biases, curve, needed):
    """Lowest bias whose fundamental reaches needed, by linear interpolation."""
    above = np.nonzero(curve >= needed)[0]
    if len(above) == 0:
        return float(biases[int(np.argmax(curve))]), "below"
    k = int(above[0])
    if k == 0:
        return float(biases[0]), "above"
    share = (needed - curve[k - 1]) / (curve[k] - curve[k - 1])
    return float(biases[k - 1] + share * (biases[k] - biases[k - 1])), "reached"


def drain_swing(terms, impedances, w_over_l):
    """AC drain voltage over one period from the current harmonics and the drain impedance."""
    theta = phase()
    wave = np.zeros_like(theta)
    for n in (1, 2, 3):
        phasor = terms[f"a{n}"] * w_over_l * impedances[n][0]
        wave -= np.real(phasor * np.exp(1j * n * (theta - np.pi / 2)))
    return wave


def off_table(vrf):
    return {"vgb": math.nan, "status": "off table", "vrf": vrf, "pout_dbm": None,
            "vds_peak": math.nan, "vgd_peak": math.nan, "knee": math.nan, "eta_pct": math.nan,
            "h2_dbc": math.nan, "h3_dbc": math.nan}


def load_harmonics(terms, impedances):
    """Second and third harmonics of the load voltage against its fundamental, dBc."""
    fundamental = abs(float(terms["a1"]) * impedances[1][1])
    levels = {}
    for n in (2, 3):
        level = abs(float(terms[f"a{n}"]) * impedances[n][1])
        levels[f"h{n}_dbc"] = 20 * math.log10(level / fundamental) if level > 0 and fundamental > 0 else -math.inf
    return levels


def corner_stress(point, corner, table, caps, driver=None):
    # The driver runs from the drain rail, so the gate swing follows the corner's supply.
    vga = gate_amplitude(point, corner, driver)
    vrf = point["vrf"]
    result = {"corner": corner.name, "vdd": corner.vdd, "vga": vga, "mim_factor": corner.mim_factor}

    # A corner's larger swing can carry the gate past the kit's tables, and so past the
    # device's rating; the point fails there rather than stopping the search.
    if point["vgb"] - vga < caps.vg[0] or point["vgb"] + vga > caps.vg[-1]:
        result.update({case: off_table(math.nan) for case in ("cal", "reach", "trial")})
        result.update(vds_peak=math.nan, vgd_peak=math.nan, knee=math.nan, eta_pct=math.nan, **{"pass": False},
                      failures=[f"gate swing of {vga:.3f} V about VGB {point['vgb']:.3f} V leaves the table"])
        return result

    cgg_per_um, cd_per_um = capacitances(caps, point["vgb"], vga, vrf, corner.vdd)
    c_drain = float(cd_per_um) * point["width"]
    p_driver = driver_power(float(cgg_per_um), point["width"], corner.vdd, driver, corner.name)
    cs = point["cs"] * corner.mim_factor
    cp = point["cp"] * corner.mim_factor
    impedances = {n: pi_network.transfer(n, OMEGA, point["inductance"], point["rp"], c_drain, cs, cp, LOAD)
                  for n in (1, 2, 3)}
    swing_ratio = abs(impedances[1][0]) / abs(impedances[1][1])
    v_out = math.sqrt(2 * point["power"] * LOAD)

    inside = (CALIBRATION_VGB - vga >= table.vg[0]) & (CALIBRATION_VGB + vga <= table.vg[-1])
    biases = CALIBRATION_VGB[inside]
    if len(biases) < 2:
        raise DesignError(f"{table.path}: no calibration bias keeps a gate swing of {vga:.3f} V on the table")
    for case, gain in (("cal", 1.0), ("reach", 10 ** (REACH_DB / 20)), ("trial", 10 ** (TRIAL_DB / 20))):
        target = v_out * gain
        vrf_corner = target * swing_ratio
        low, high = corner.vdd - vrf_corner, corner.vdd + vrf_corner
        if low < table.vd[0] or high > table.vd[-1]:
            result[case] = off_table(vrf_corner)
            continue
        needed = target / abs(impedances[1][1]) / point["w_over_l"]
        curve = drain_terms(table, biases, vga, vrf_corner, corner.vdd, CALIBRATION_SAMPLES)["a1"]
        vgb, status = solve_bias(biases, curve, needed)
        terms = drain_terms(table, vgb, vga, vrf_corner, corner.vdd)
        reach = float(terms["a1"]) * point["w_over_l"] * abs(impedances[1][1])
        # A trial that the device cannot deliver is still held to the full
        # trial swing, with its harmonics scaled up alike, to stay on the safe side.
        if status == "below" and terms["a1"] > 0:
            scale = needed / float(terms["a1"])
            terms = {name: values * scale if name.startswith("a") else values for name, values in terms.items()}
        drain = drain_swing(terms, impedances, point["w_over_l"])
        gate = vgb + vga * np.sin(phase())
        result[case] = {
            "vgb": vgb, "status": status, "vrf": vrf_corner,
            "pout_dbm": 10 * math.log10(reach ** 2 / (2 * LOAD) / 1e-3) if reach > 0 else None,
            "vds_peak": VDD_MAX + float(drain.max()),
            "vgd_peak": float((VDD_MAX + drain - gate).max()),
            "knee": VDD_MIN + float(drain.min()),
            "eta_pct": 100 * point["power"] / (float(terms["i0"]) * point["w_over_l"] * corner.vdd + p_driver),
            **load_harmonics(terms, impedances),
        }

    cal, trial = result["cal"], result["trial"]
    result["vds_peak"] = float(np.nanmax([cal["vds_peak"], trial["vds_peak"], -math.inf]))
    result["vgd_peak"] = float(np.nanmax([cal["vgd_peak"], trial["vgd_peak"], -math.inf]))
    result["knee"] = cal["knee"]
    result["eta_pct"] = cal["eta_pct"]
    failures = []
    for case in ("cal", "reach", "trial"):
        if result[case]["status"] == "off table":
            failures.append(f"{case} drain swing of {result[case]['vrf']:.2f} V leaves the table")
    if cal["status"] == "below":
        failures.append(f"target out of reach for VGB up to {biases[-1]:g} V")
    if cal["status"] == "above":
        failures.append(f"target exceeded already at VGB {biases[0]:g} V")
    reach = result["reach"]
    if reach["status"] != "reached" or reach["vgb"] > VGB_REACH:
        failures.append(f"+{REACH_DB:g} dB needs VGB {reach['vgb']:.3f} V ({reach['status']}), above {VGB_REACH:g} V")
    if result["vds_peak"] > STRESS_LIMIT:
        failures.append(f"VDS peak {result['vds_peak']:.3f} V")
    if result["vgd_peak"] > STRESS_LIMIT:
        failures.append(f"VGD peak {result['vgd_peak']:.3f} V")
    if result["knee"] < KNEE:
        failures.append(f"knee {result['knee']:.3f} V")
    if math.isfinite(result["eta_pct"]) and result["eta_pct"] < EFFICIENCY_MIN:
        failures.append(f"efficiency {result['eta_pct']:.1f} % below {EFFICIENCY_MIN:g} %")
    result["failures"] = failures
    result["pass"] = not failures
    return result


# A compromise may miss these rules, never the stress limits, the calibrated target or the tables.
SOFT_RULES = ("efficiency", "knee", f"+{REACH_DB:g} dB needs")


def efficiency_only(result):
    return bool(result["failures"]) and all(failure.startswith("efficiency") for failure in result["failures"])


def soft_only(result):
    return all(failure.startswith(SOFT_RULES) for failure in result["failures"])


def stress_check(point, tables, names, stop_early, driver=None, floor=None):
    """Corner results in order. With stop_early the check stops at a corner that breaks a rule
    outside SOFT_RULES, or whose efficiency is at or below floor (%); a corner that misses only
    soft rules does not stop it, so a compromise can still be ranked by its worst corner."""
    results = {}
    for name in names:
        table, caps = tables[name]
        result = corner_stress(point, CORNERS[name], table, caps, driver)
        results[name] = result
        if not stop_early or result["pass"]:
            continue
        if not soft_only(result) or (floor is not None and result["eta_pct"] <= floor):
            break
    return results


def worst_corner(results, key, highest=True):
    """Corner name and value of the worst figure, the highest or the lowest."""
    if not results:
        raise DesignError(f"no corner results to pick the worst {key} from")
    for name, result in results.items():
        if result[key] is None or math.isnan(result[key]):
            return name, math.nan
    pick = max if highest else min
    name = pick(results, key=lambda corner: results[corner][key])
    return name, results[name][key]


# BUILT STAGE
SPICE_SCALES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3))


def spice_number(text, where):
    lowered = text.lower()
    for suffix, scale in SPICE_SCALES:
        if lowered.endswith(suffix):
            lowered, factor = lowered[:-len(suffix)], scale
            break
    else:
        factor = 1.0
    try:
        return float(lowered) * factor
    except ValueError:
        raise DesignError(f"{where}: {text} is not a number") from None


def subcircuit_lines(path, name):
    """Lines of one subcircuit, continuations joined and comments dropped."""
    if not os.path.isfile(path):
        raise DesignError(f"{path}: netlist missing")
    with open(path, errors="replace") as handle:
        text = handle.read()
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    inside, lines = False, []
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
    raise DesignError(f"{path}: no complete subcircuit {name}")


def instance(line, where):
    """Nodes, model and parameters of an X line."""
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = spice_number(value, f"{where} {words[0]}")
    return words[0], nodes[:-1], nodes[-1].lower(), params


def read_built_stage(core_path, inductor_path):
    """M1's width, the network's MIM capacitors and the inductor of the built amplifier."""
    width, cs, cp = [], [], []
    for line in subcircuit_lines(core_path, "pa_core"):
        if not line[0] in "xX":
            continue
        name, nodes, model, params = instance(line, core_path)
        if model.endswith("nfet_01v8") and nodes[:1] == ["drain"]:
            if "w" not in params:
                raise DesignError(f"{core_path}: {name} has no w")
            width.append(params["w"])
        elif model.endswith("cap_mim_m3_1"):
            if "w" not in params or "l" not in params:
                raise DesignError(f"{core_path}: {name} needs w and l")
            capacitance = MIM_AREA * (params["w"] + MIM_GROWTH) * (params["l"] + MIM_GROWTH)
            if sorted(nodes) == ["drain", "rf_out"]:
                cs.append(capacitance)
            elif sorted(nodes) == ["rf_out", "vss"]:
                cp.append(capacitance)
    for found, label in ((width, "output device on drain"), (cs, "MIM capacitor from drain to rf_out"),
                         (cp, "MIM capacitor from rf_out to vss")):
        if not found:
            raise DesignError(f"{core_path}: no {label} in pa_core")

    values = {}
    for line in subcircuit_lines(inductor_path, "inductor_q10"):
        words = line.replace(" = ", "=").split()
        if words[0].lower() == ".param":
            for word in words[1:]:
                key, _, value = word.partition("=")
                values[key.lower()] = value
    for key in ("lind", "qind"):
        if key not in values:
            raise DesignError(f"{inductor_path}: no .param {key} in inductor_q10")
    inductance = spice_number(values["lind"], inductor_path)
    qind = spice_number(values["qind"], inductor_path)
    if not (inductance > 0 and qind > 0 and sum(width) > 0):
        raise DesignError(f"{core_path}, {inductor_path}: width, lind and qind must be positive")
    return {"width": sum(width), "w_over_l": sum(width) / CHANNEL_L, "cs": sum(cs), "cp": sum(cp),
            "inductance": inductance, "qind": qind, "rp": qind * OMEGA * inductance}


def built_check(built, tables, names, driver, power, vdd):
    """The built stage at each corner's calibrated bias, with the driver bench's own swing and power.

    The bias and drain swing that set the drain capacitance are found by
    repeating the corner check until both settle.
    """
    results = {}
    for name in names:
        table, caps = tables[name]
        point = dict(built, power=power, vdd=vdd, vga=driver["runs"][driver["corner"]]["vga"], vgb=0.8,
                     vrf=0.6 * vdd)
        for _ in range(BUILT_ROUNDS):
            result = corner_stress(point, CORNERS[name], table, caps, driver)
            cal = result["cal"]
            if not math.isfinite(cal["vgb"]):
                break
            settled = abs(cal["vgb"] - point["vgb"]) < 1e-4 and abs(cal["vrf"] - point["vrf"]) < 1e-4
            point.update(vgb=cal["vgb"], vrf=cal["vrf"])
            if settled:
                break
        else:
            raise DesignError(f"built stage at {name}: the calibrated bias did not settle in {BUILT_ROUNDS} rounds")
        results[name] = result
    return results


# SEARCH
COMPROMISE_RULE = (f"the highest worst-corner efficiency among the checked points that hold VDS and VGD at "
                   f"{STRESS_LIMIT:g} V and reach the calibrated target at every corner")


def search(design_table, design_caps, tables, stress_names, vdd, power, qind, vrf_choices, vgb_axis=VGB_AXIS,
           driver=None, corner="tt"):
    """Most efficient map point, over every drain swing, that meets the corner rule at every corner.

    Candidates are checked in falling efficiency, so the first that passes
    is the optimum and only points better than it are ever checked. When none
    passes, the compromise is returned with a summary, else NoPoint is raised.
    """
    ordered = [name for name in STRESS_ORDER if name in stress_names]
    ordered += [name for name in stress_names if name not in ordered]

    grids = [evaluate_map(design_table, design_caps, vrf, vdd, power, qind, vgb_axis, driver, corner)
             for vrf in vrf_choices]
    candidates = []
    best = -math.inf
    for number, grid in enumerate(grids):
        for i, j in zip(*np.nonzero(np.isfinite(grid["eta"]))):
            eta = float(grid["eta"][i, j])
            best = max(best, eta)
            if 100 * eta >= EFFICIENCY_MIN:
                candidates.append((eta, number, int(i), int(j)))
    if best == -math.inf:
        raise DesignError("no point of the map has a pi network that meets the harmonic limit")
    best_grid = max(grids, key=lambda grid: np.nanmax(grid["eta"], initial=-np.inf))
    if not candidates:
        raise NoPoint(f"no point of the map reaches the {EFFICIENCY_MIN:g} % efficiency budget at {corner} "
                      f"(best {100 * best:.1f} %)", best_grid)
    candidates.sort(key=lambda item: (-item[0], -vrf_choices[item[1]], item[2], item[3]))

    # Each rejected point is charged to the first corner and rule that it failed. A point that
    # misses only soft rules is checked to its last corner, unless one of its corners already
    # falls to the best compromise so far, since it can no longer beat it.
    efficiency_limited = 0
    first_limited = None
    compromise = None
    for checks, (_, number, i, j) in enumerate(candidates[:CHECK_BUDGET], start=1):
        point = point_at(grids[number], i, j, vdd, power, qind)
        floor = compromise["worst_pct"] if compromise else None
        results = stress_check(point, tables, ordered, True, driver, floor)
        failed = [result for result in results.values() if not result["pass"]]
        if not failed:
            return point, grids[number], checks, None
        if efficiency_only(failed[0]):
            efficiency_limited += 1
            if first_limited is None:
                first_limited = (point, failed[0])
                best_grid = grids[number]
        if len(results) == len(ordered) and all(soft_only(result) for result in failed):
            name, worst = worst_corner(results, "eta_pct", False)
            if compromise is None or worst > compromise["worst_pct"]:
                compromise = {"point": point, "grid": grids[number], "worst_pct": worst, "corner": name}

    checked = min(len(candidates), CHECK_BUDGET)
    if len(candidates) > CHECK_BUDGET:
        message = (f"search stopped after {CHECK_BUDGET} checks without a point that holds "
                   f"{EFFICIENCY_MIN:g} % efficiency and the stress rule at every corner.")
    else:
        message = (f"none of the {checked} map points with at least {EFFICIENCY_MIN:g} % at {corner} holds "
                   f"{EFFICIENCY_MIN:g} % efficiency and the stress rule at every corner.")
    message += (f" {efficiency_limited} of them fail on efficiency alone at their first failing corner and "
                f"{checked - efficiency_limited} on stress or reach.")
    if compromise is not None:
        return compromise["point"], compromise["grid"], checked, {
            "search": message, "worst_eta_pct": compromise["worst_pct"], "worst_corner": compromise["corner"]}

    if first_limited is not None:
        point, result = first_limited
        message += (f" The most efficient of the first kind (VGB {point['vgb']:.3f} V, VGA {point['vga']:.3f} V, "
                    f"vRF {point['vrf']:.2f} V, {100 * point['eta']:.1f} % at {corner}) falls to "
                    f"{result['eta_pct']:.1f} % at {result['corner']}.")
    message += (f" No checked point holds VDS and VGD at {STRESS_LIMIT:g} V and reaches the calibrated target "
                "at every corner, so no compromise is marked.")
    raise NoPoint(message, best_grid)


# REPORT
def crest_factors(point):
    """Positive peak of the load voltage over its fundamental amplitude, in dB, at each MIM factor."""
    theta = phase()
    crest = {}
    for factor in MIM_FACTORS:
        wave = np.zeros_like(theta)
        phasors = {}
        for n in (1, 2, 3):
            _, z21 = pi_network.transfer(n, OMEGA, point["inductance"], point["rp"], point["c_drain"],
                                         point["cs"] * factor, point["cp"] * factor, LOAD)
            phasors[n] = point[f"a{n}"] * z21
            wave -= np.real(phasors[n] * np.exp(1j * n * (theta - np.pi / 2)))
        crest[f"{factor:.3f}"] = 20 * math.log10(wave.max() / abs(phasors[1]))
    return crest


def predicted_pout(point):
    _, z21 = pi_network.transfer(1, OMEGA, point["inductance"], point["rp"], point["c_drain"],
                                 point["cs"], point["cp"], LOAD)
    amplitude = abs(point["a1"] * point["w_over_l"] * z21)
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD) / 1e-3)


def print_map(grid, corner, args):
    vgb_axis, vga_axis = grid["vgb"][:, 0], grid["vga"][0, :]
    step = max(1, math.ceil(len(vgb_axis) / 15))
    columns = range(0, len(vgb_axis), step)
    print(f"Design map at {corner}, POUT {args.pout:g} dBm, VDD {args.vdd:g} V, QIND {args.qind:g}, "
          f"vRF {grid['vrf']:.2f} V")
    print(f"Efficiency (%) with the best network at each point, VGB every {1000 * step * 0.025:.0f} mV "
          "and VGA every 50 mV shown, - where no network meets the harmonic limit")
    print("VGA \\ VGB " + "".join(f"{vgb_axis[i]:6.2f}" for i in columns))
    for j in reversed(range(0, len(vga_axis), 2)):
        cells = []
        for i in columns:
            value = grid["eta"][i, j]
            cells.append(f"{100 * value:6.1f}" if np.isfinite(value) else "     -")
        print(f"{vga_axis[j]:9.3f} " + "".join(cells))
    print()


def map_edges(grid, point):
    """Edges of the map on which the chosen point lies."""
    edges = []
    for name, values in (("VGB", grid["vgb"][:, 0]), ("VGA", grid["vga"][0, :])):
        key = name.lower()
        if abs(point[key] - values[-1]) < 1e-9:
            edges.append(f"{name} {values[-1]:.3f} V")
        elif abs(point[key] - values[0]) < 1e-9:
            edges.append(f"{name} {values[0]:.3f} V")
    return edges


def print_point(point, pout_dbm, crest, title="Chosen point"):
    rows = [
        ("VGB", f"{point['vgb']:.3f}", "V"),
        ("VGA", f"{point['vga']:.3f}", "V"),
        ("vRF", f"{point['vrf']:.2f}", "V"),
        ("conduction angle", f"{point['conduction']:.0f}", f"deg (class {operating_class(point['conduction'])})"),
        ("W", f"{point['width']:.1f}", "um"),
        ("L", f"{CHANNEL_L:g}", "um"),
        ("Lind", f"{point['inductance'] * 1e9:.2f}", "nH"),
        ("Rp", f"{point['rp']:.0f}", "ohm"),
        ("RO'", f"{point['ro_prime']:.0f}", "ohm"),
        ("Cs", f"{point['cs'] * 1e12:.3f}", "pF"),
        ("Cp", f"{point['cp'] * 1e12:.3f}", "pF"),
        ("drain capacitance", f"{point['c_drain'] * 1e15:.0f}", "fF (absorbed)"),
        ("H2, H3 worst of MIM corners", f"{point['h2']:.1f}, {point['h3']:.1f}", "dBc"),
        ("positive crest over fundamental", ", ".join(f"{value:+.2f}" for value in crest.values()),
         "dB (MIM low, typical, high)"),
        ("etaMOS, etaNW", f"{100 * point['eta_mos']:.1f}, {100 * point['eta_network']:.1f}", "%"),
        ("predicted Pout", f"{pout_dbm:.2f}", "dBm"),
        ("PDC", f"{point['p_dc'] * 1e3:.3f}", "mW"),
        ("Pdriver", f"{point['p_driver'] * 1e3:.3f}", "mW"),
        ("eta", f"{100 * point['eta']:.1f}", "%"),
    ]
    print(title)
    for name, value, unit in rows:
        print(f"  {name:30s} {value:>14s} {unit}")
    print()


def print_stress(results):
    print(f"Corners at the calibrated bias, at +{REACH_DB:g} dB and at the highest trial (+{TRIAL_DB:g} dB), peaks at "
          f"VDD {VDD_MAX:g} V and the knee at {VDD_MIN:g} V, efficiency at the calibrated bias")
    print(f"  {'corner':12s} {'VGB cal':>8s} {'VGB +' + format(REACH_DB, 'g') + 'dB':>9s} {'VGB trial':>10s} "
          f"{'vRF cal':>8s} {'vRF trial':>10s} "
          f"{'VDS pk':>7s} {'VGD pk':>7s} {'knee':>6s} {'eta %':>6s} {'H2 dBc':>7s} {'H3 dBc':>7s}  result")
    for name, result in results.items():
        cal, trial = result["cal"], result["trial"]
        verdict = "pass" if result["pass"] else "FAIL " + "; ".join(result["failures"])
        limited = "*" if trial["status"] == "below" else " "
        print(f"  {name:12s} {cal['vgb']:8.3f} {result['reach']['vgb']:9.3f} {trial['vgb']:9.3f}{limited} "
              f"{cal['vrf']:8.3f} {trial['vrf']:10.3f} "
              f"{result['vds_peak']:7.3f} {result['vgd_peak']:7.3f} {result['knee']:6.3f} {cal['eta_pct']:6.1f} "
              f"{cal['h2_dbc']:7.1f} {cal['h3_dbc']:7.1f}  {verdict}")
    if any(result["trial"]["status"] == "below" for result in results.values()):
        print(f"  * +{TRIAL_DB:g} dB is out of reach with the gate peak inside the table, so the harmonics "
              "at the largest swing are scaled up to the full trial swing")
    for key, label, highest, unit in WORST_FIGURES:
        name, value = worst_corner(results, key, highest)
        print(f"  worst {label}: {value:.{3 if unit == 'V' else 1}f} {unit} at {name}")
    print()


def rule_misses(results):
    """Every corner's miss of the efficiency, reach, stress and knee rules, with its amount and a line to print."""
    misses = []
    for name, result in results.items():
        for key, label, limit, highest, unit in (("eta_pct", "efficiency", EFFICIENCY_MIN, False, "%"),
                                                 ("vds_peak", "VDS peak", STRESS_LIMIT, True, "V"),
                                                 ("vgd_peak", "VGD peak", STRESS_LIMIT, True, "V"),
                                                 ("knee", "knee", KNEE, False, "V")):
            value = result[key]
            if value is None or not math.isfinite(value):
                continue
            amount = value - limit if highest else limit - value
            if amount > 0:
                digits, unit_text = (1, "points") if unit == "%" else (3, "V")
                side = "above" if highest else "below"
                misses.append({"corner": name, "rule": label, "value": value, "limit": limit, "amount": amount,
                               "unit": unit, "text": f"{label} at {name}: {value:.{digits}f} {unit}, "
                               f"{amount:.{digits}f} {unit_text} {side} the {limit:g} {unit} rule"})

        reach = result["reach"]
        if reach["status"] == "reached" and reach["vgb"] > VGB_REACH:
            amount = reach["vgb"] - VGB_REACH
            misses.append({"corner": name, "rule": "reach", "value": reach["vgb"], "limit": VGB_REACH,
                           "amount": amount, "unit": "V",
                           "text": f"+{REACH_DB:g} dB at {name}: needs VGB {reach['vgb']:.3f} V, {amount:.3f} V "
                                   f"above the {VGB_REACH:g} V rule"})
        elif reach["status"] == "below" and None not in (reach["pout_dbm"], result["cal"]["pout_dbm"]):
            target = result["cal"]["pout_dbm"]
            reached = reach["pout_dbm"] - target
            misses.append({"corner": name, "rule": "reach", "value": reached, "limit": REACH_DB,
                           "amount": REACH_DB - reached, "unit": "dB",
                           "text": f"+{REACH_DB:g} dB at {name}: out of reach, at most {reached:+.2f} dB "
                                   f"(VGB {reach['vgb']:.3f} V), {REACH_DB - reached:.2f} dB short"})
    return misses


def print_compromise(shortfall, misses):
    search = shortfall["search"]
    print(f"{search[0].upper()}{search[1:]}")
    print(f"The chosen point is a compromise, with {COMPROMISE_RULE} "
          f"({shortfall['worst_eta_pct']:.1f} % at {shortfall['worst_corner']}). It misses:")
    for miss in misses:
        print(f"  {miss['text']}")
    print()


def print_built(built, results, core_path, inductor_path):
    print(f"Built stage from {core_path} and {inductor_path}: M1 {built['width']:g} um, "
          f"{built['inductance'] * 1e9:.2f} nH with Q {built['qind']:g}, Cs {built['cs'] * 1e12:.3f} pF and "
          f"Cp {built['cp'] * 1e12:.3f} pF as drawn, gate swing and driver power from the driver bench at each corner")
    print_stress(results)


def write_png(path, grid, point, corner, note=None):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=80)
    vgb_axis, vga_axis = grid["vgb"][:, 0], grid["vga"][0, :]
    eta = np.ma.masked_invalid(100 * grid["eta"].T)
    filled = axes.contourf(vgb_axis, vga_axis, eta, levels=12, cmap="viridis")
    figure.colorbar(filled, ax=axes, label="efficiency (%)")
    axes.contour(vgb_axis, vga_axis, grid["terms"]["conduction"].T, levels=[180.0],
                 colors="white", linestyles="dashed", linewidths=1)
    title = f"nfet_01v8 design map, {corner}, vRF {grid['vrf']:.2f} V, dashed 180 deg"
    if point is None:
        title += "\nno point meets every corner"
    else:
        axes.plot(point["vgb"], point["vga"], marker="x", color="red", markersize=9, mew=2, clip_on=False)
        if note:
            title += "\n" + note
    axes.set_xlabel("VGB (V)")
    axes.set_ylabel("VGA (V)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    temporary = path + ".part.png"
    figure.savefig(temporary, dpi=80)
    plt.close(figure)
    size = os.path.getsize(temporary)
    if size > 100_000:
        os.remove(temporary)
        raise DesignError(f"plot came out at {size} bytes, above the 100 kB limit")
    os.replace(temporary, path)


def finite(value):
    """The document with every NaN or infinity as null, which strict JSON readers need."""
    if isinstance(value, dict):
        return {key: finite(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [finite(item) for item in value]
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value


def write_json(path, document):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    temporary = path + ".part"
    with open(temporary, "w") as handle:
        json.dump(finite(document), handle, indent=2, allow_nan=False)
        handle.write("\n")
    os.replace(temporary, path)


# COMMAND LINE
def table_arguments(entries, corner, kind):
    found = {}
    for entry in entries or []:
        name, separator, path = entry.partition("=")
        if not separator:
            name, path = corner, entry
        if name not in CORNERS:
            raise DesignError(f"--{kind} {entry}: unknown corner {name} (known: {', '.join(CORNERS)})")
        if name in found:
            raise DesignError(f"--{kind} given twice for corner {name}")
        found[name] = path
    return found


def gather_tables(args, stress_names):
    given_id = table_arguments(args.table, args.corner, "table")
    given_caps = table_arguments(args.caps, args.corner, "caps")
    unpaired = sorted(set(given_id) ^ set(given_caps))
    if unpaired:
        name = unpaired[0]
        raise DesignError(f"corner {name} has a {'drain-current' if name in given_id else 'capacitance'} "
                          "table but not the other one, give --table and --caps together")

    names = [args.corner] + [name for name in stress_names if name != args.corner]
    unused = sorted(set(given_id) - set(names))
    if unused:
        raise DesignError(f"tables given for {', '.join(unused)}, which is neither the map corner nor a stress corner")
    paths = {name: (given_id[name], given_caps[name]) for name in names if name in given_id}
    missing = [name for name in names if name not in paths]
    if missing:
        started = time.time()
        # Two sweeps at a time, each on one thread in its own folder.
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {name: pool.submit(nfet_sweep.run_sweep, CORNERS[name], os.path.join(args.build, name))
                    for name in missing}
            for name, run_future in runs.items():
                paths[name] = run_future.result()
        print(f"ngspice sweeps at {', '.join(missing)} took {time.time() - started:.1f} s, tables in {args.build}")

    return {name: (load_grid(paths[name][0], ID_COLUMNS), load_grid(paths[name][1], CAP_COLUMNS))
            for name in names}


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Efficiency design map of the nfet_01v8 output stage.")
    parser.add_argument("--pout", type=float, default=0.0, help="output power, dBm")
    parser.add_argument("--vdd", type=float, default=1.0, help="drain rail, V")
    parser.add_argument("--qind", type=float, default=10.0, help="inductor Q at f0")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS), help="corner of the map")
    parser.add_argument("--json", required=True, help="chosen point, written as JSON")
    parser.add_argument("--png", required=True, help="efficiency contour plot")
    parser.add_argument("--table", action="append", metavar="[CORNER=]CSV",
                        help="drain-current table in place of the ngspice sweep (vg, vd, id_per_wl)")
    parser.add_argument("--caps", action="append", metavar="[CORNER=]CSV",
                        help="capacitance table to go with --table (vg, vd, cgg/cdd/cgd/cdg_per_um)")
    parser.add_argument("--stress-corners", default="tt,ss_cold,ff_hot,ff_cold,ff_cold_hi18",
                        help="comma-separated corners for the stress rule")
    parser.add_argument("--vrf", type=float, help="hold the drain swing at this value instead of searching")
    parser.add_argument("--vgb-max", type=float, default=float(VGB_AXIS[-1]),
                        help="top of the VGB axis of the map, V (25 mV steps from 0)")
    parser.add_argument("--build", default="build/designmap", help="folder for the ngspice runs")
    parser.add_argument("--driver-run", action="append", metavar="CORNER=LOG",
                        help="driver bench log (p_driver_mw, vga_v) at a corner, for the map and every stress corner")
    parser.add_argument("--driver-width", type=float, help="M1 width of the driver runs, um")
    parser.add_argument("--built-core", metavar="SPICE", help="pa_core netlist of the built stage (M1, Cs, Cp)")
    parser.add_argument("--built-inductor", metavar="SPICE", help="inductor_q10 netlist of the built stage")
    return parser.parse_args(argv)


def run(args):
    for path in (args.json, args.png):
        if os.path.exists(path):
            os.remove(path)

    stress_names = [name.strip() for name in args.stress_corners.split(",") if name.strip()]
    unknown = [name for name in stress_names if name not in CORNERS]
    if unknown or not stress_names:
        raise DesignError(f"--stress-corners {args.stress_corners}: unknown or empty (known: {', '.join(CORNERS)})")
    if not (args.qind > 0 and args.vdd > 0):
        raise DesignError("--qind and --vdd must be positive")
    if args.vrf is not None and not 0 < args.vrf < args.vdd:
        raise DesignError(f"--vrf {args.vrf:g} must lie between 0 and VDD")
    steps = args.vgb_max / 0.025
    if not 0.1 <= args.vgb_max <= CALIBRATION_VGB[-1] or abs(steps - round(steps)) > 1e-6:
        raise DesignError(f"--vgb-max {args.vgb_max:g} must be a multiple of 0.025 V from 0.1 to "
                          f"{CALIBRATION_VGB[-1]:g} V")
    vgb_axis = axis(0.0, args.vgb_max, 0.025)
    driver = None
    if args.driver_run or args.driver_width is not None:
        if not args.driver_run or args.driver_width is None or not args.driver_width > 0:
            raise DesignError("--driver-run needs a positive --driver-width, and the other way round")
        logs = table_arguments(args.driver_run, args.corner, "driver-run")
        missing = [name for name in [args.corner] + stress_names if name not in logs]
        if missing:
            raise DesignError(f"no --driver-run for {', '.join(sorted(set(missing)))}")
        driver = {"corner": args.corner, "width_um": args.driver_width,
                  "runs": {name: read_driver_run(path, args.driver_width) for name, path in logs.items()}}

    built = None
    if args.built_core or args.built_inductor:
        if not (args.built_core and args.built_inductor):
            raise DesignError("--built-core and --built-inductor go together")
        if driver is None:
            raise DesignError("the built stage needs the driver bench's runs (--driver-run)")
        built = read_built_stage(args.built_core, args.built_inductor)

    tables = gather_tables(args, stress_names)
    design_table, design_caps = tables[args.corner]
    power = 1e-3 * 10 ** (args.pout / 10)
    vrf_choices = [args.vrf] if args.vrf is not None else [v for v in VRF_AXIS if v < args.vdd]

    document = {
        "source": "design map (Python over an ngspice sweep of nfet_01v8)",
        "corner": args.corner,
        "pout_target_dbm": args.pout,
        "vdd": args.vdd,
        "qind": args.qind,
        "f0_hz": F0,
        "load_ohm": LOAD,
        "stress_corners": stress_names,
        "rules": {"harmonic_limit_dbc": HARMONIC_LIMIT, "mim_factors": list(MIM_FACTORS),
                  "stress_limit_v": STRESS_LIMIT, "efficiency_min_pct": EFFICIENCY_MIN, "knee_v": KNEE,
                  "trial_db": TRIAL_DB, "vdd_max_v": VDD_MAX, "vdd_min_v": VDD_MIN, "reach_db": REACH_DB,
                  "vgb_reach_v": VGB_REACH,
                  "driver": ({"source": "driver bench", "width_um": driver["width_um"],
                              "runs": {name: {"p_driver_mw": run["mw"], "vga_v": run["vga"]}
                                       for name, run in driver["runs"].items()}} if driver else
                             {"source": "estimate", "factor": DRIVER_FACTOR})},
    }

    # BUILT STAGE
    if built is not None:
        names = [args.corner] + [name for name in stress_names if name != args.corner]
        built_results = built_check(built, tables, names, driver, power, args.vdd)
        document["built"] = {
            "source": f"{args.built_core} and {args.built_inductor}, drive from the driver bench",
            "w_um": built["width"], "inductance_nh": built["inductance"] * 1e9, "qind": built["qind"],
            "rp_ohm": built["rp"], "cs_pf": built["cs"] * 1e12, "cp_pf": built["cp"] * 1e12,
            "stress": built_results,
        }

    # SEARCH
    # With no passing point the map, its plot and the built stage are still written, so that
    # make pa can show the built stage beside the whole bench, and the run fails.
    started = time.time()
    try:
        point, grid, checks, shortfall = search(design_table, design_caps, tables, stress_names, args.vdd, power,
                                                args.qind, vrf_choices, vgb_axis, driver, args.corner)
    except NoPoint as error:
        print_map(error.grid, args.corner, args)
        if built is not None:
            print_built(built, built_results, args.built_core, args.built_inductor)
        write_png(args.png, error.grid, None, args.corner)
        if built is not None:
            document.update(chosen=None, search_failure=str(error))
            write_json(args.json, document)
            print(f"wrote {args.json} with the built stage alone, and {args.png} with no point marked")
        else:
            print(f"wrote {args.png} with no point marked")
        raise
    edges = map_edges(grid, point)
    stress = stress_check(point, tables, stress_names, False, driver)
    pout_dbm = predicted_pout(point)
    crest = crest_factors(point)

    misses = rule_misses(stress)
    if shortfall is None and misses:
        raise DesignError("the chosen point misses a rule on its full corner check: "
                          + "; ".join(f"{miss['rule']} at {miss['corner']}" for miss in misses))

    print_map(grid, args.corner, args)
    print_point(point, pout_dbm, crest, "Chosen point" if shortfall is None else "Chosen point (compromise)")
    print_stress(stress)
    if shortfall is not None:
        print_compromise(shortfall, misses)
    if built is not None:
        print_built(built, built_results, args.built_core, args.built_inductor)
    if edges:
        print(f"Note: the chosen point lies on the map's edge at {' and '.join(edges)}, "
              "so a better point may lie outside the map.")
    print(f"search: {checks} stress checks in {time.time() - started:.1f} s")

    worst = {}
    for key, _, highest, _ in WORST_FIGURES:
        name, value = worst_corner(stress, key, highest)
        worst[key] = {"corner": name, "value": value}
    document.update({
        "map": {"vgb_v": [float(vgb_axis[0]), float(vgb_axis[-1])], "vga_v": [float(VGA_AXIS[0]), float(VGA_AXIS[-1])],
                "step_v": 0.025, "chosen_on_edge": edges},
        "chosen": {
            "vgb_v": point["vgb"], "vga_v": point["vga"], "vrf_v": point["vrf"],
            "conduction_deg": point["conduction"], "class": operating_class(point["conduction"]),
            "w_um": point["width"], "l_um": CHANNEL_L, "w_over_l": point["w_over_l"],
            "inductance_nh": point["inductance"] * 1e9, "rp_ohm": point["rp"], "ro_prime_ohm": point["ro_prime"],
            "cs_pf": point["cs"] * 1e12, "cp_pf": point["cp"] * 1e12, "c_drain_ff": point["c_drain"] * 1e15,
            "h2_dbc": point["h2"], "h3_dbc": point["h3"], "crest_db_by_mim_factor": crest,
            "i0_per_wl_a": point["i0"], "i1_per_wl_a": point["a1"], "i2_per_wl_a": point["a2"],
            "i3_per_wl_a": point["a3"], "eta_mos": point["eta_mos"], "eta_nw": point["eta_network"],
            "pout_dbm": pout_dbm, "pdc_mw": point["p_dc"] * 1e3, "pdriver_mw": point["p_driver"] * 1e3,
            "eta_pct": 100 * point["eta"],
            "cgg_per_um_ff": point["cgg_per_um"] * 1e15, "cd_per_um_ff": point["cd_per_um"] * 1e15,
        },
        "stress": stress,
        "worst": worst,
    })
    note = None
    if shortfall is not None:
        document["compromise"] = {"rule": COMPROMISE_RULE, "search": shortfall["search"],
                                  "worst_eta_pct": shortfall["worst_eta_pct"],
                                  "worst_corner": shortfall["worst_corner"], "misses": misses}
        corners = {}
        for miss in misses:
            corners.setdefault(miss["rule"], []).append(miss["corner"])
        note = "compromise, misses " + "; ".join(f"{rule} at {', '.join(names)}" for rule, names in corners.items())
    write_png(args.png, grid, point, args.corner, note)
    write_json(args.json, document)
    print(f"wrote {args.json} and {args.png}")


def main(argv=None):
    args = parse_arguments(argv)
    try:
        run(args)
    except (TableError, DesignError) as error:
        print(f"designmap: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
