#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import compare  # noqa: E402
import fit  # noqa: E402
import whole_measure as wm  # noqa: E402

PERIOD = 1 / fit.F0
STEP = "6.37755p"  # the pa bench's print step, 64 points a carrier period
POINTS = 64
WINDOW_CYCLES = 24
REFERENCE_CODE = 16

# The driver's input bias needs about 150 ns, and the gate bias follows it: at ss_cold the gate
# is still 2.8 mV low at 150 ns and settled at 200 ns, so the first window starts there.
SETTLE_NS = 200.0

# Each later code follows a one-code step down. The foot's own time constant grows as its
# current falls (about 30 ns at code 1), so the low codes settle longer before their window.
# At code 0 the foot is off and the gate discharges over microseconds, which no slot covers,
# so the transistor figures of code 0 are not settled values.
def settle_cycles(code):
    if code >= 8:
        return 98  # 40 ns
    if code >= 4:
        return 245  # 100 ns
    if code >= 2:
        return 392  # 160 ns
    if code == 1:
        return 612  # 250 ns
    return 98


PA_RUNS = [list(range(31, 23, -1)), list(range(23, 15, -1)), list(range(15, 7, -1)), [7, 6, 5, 4], [3, 2, 1, 0]]

# Midscale first, then 100 ns after each step. Code 31 is there because the carrier's loss of
# DAC headroom is largest at the top code.
DRIVER_CODES = (16, 8, 24, 31)
DRIVER_SETTLE_CYCLES = 245

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    values = {name: os.environ.get(name) for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            raise BenchError(f"{name} {values[name]} does not exist")
    return values


def m1_instance():
    """M1 as spice/pa_core.spice draws it, on nodes d and g."""
    path = os.path.join(ROOT, "spice", "pa_core.spice")
    with open(path) as handle:
        for line in handle:
            if line.startswith("XM1 "):
                fields = line.split()
                return f"XM1 d g 0 0 {' '.join(fields[5:])}"
    raise BenchError(f"{path} has no XM1 line")


# DECKS
def head(title, env):
    return f"""* {title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
"""


def stepped_codes(codes, switch_ns):
    """Supplies, reference and en as fixed_code.inc has them, the code bits stepping at switch_ns."""
    lines = [f".include {os.path.join(ROOT, 'benches', 'supplies.inc')}", "", "* CODE"]
    for bit in range(5):
        level = (codes[0] >> bit) & 1
        points = [f"0 {{{level}*vdd18}}"]
        for time, code in zip(switch_ns, codes[1:]):
            next_level = (code >> bit) & 1
            points.append(f"{time:.4f}n {{{level}*vdd18}} {time + 0.1:.4f}n {{{next_level}*vdd18}}")
            level = next_level
        lines.append(f"Vc{bit} c{bit}_s 0 pwl({' '.join(points)})")
        lines.append(f"Rc{bit} c{bit}_s c{bit} 100")
    return "\n".join(lines) + "\n"


def window_plan(codes, settle=settle_cycles):
    """Window starts and code switch times in ns; code k+1 follows the end of window k."""
    window_ns = WINDOW_CYCLES * PERIOD * 1e9
    starts = [SETTLE_NS]
    for code in codes[1:]:
        starts.append(starts[-1] + window_ns + settle(code) * PERIOD * 1e9)
    switches = [start + window_ns for start in starts[:-1]]
    return starts, switches, starts[-1] + window_ns + 0.05


def window_lines(name, start_ns, vectors):
    return f"""let i1 = floor({start_ns:.6f}n/{STEP})
let i2 = i1 + {WINDOW_CYCLES * POINTS - 1}
let tw = time[$&i1,$&i2]
{chr(10).join(f'let {short} = {long}[$&i1,$&i2]' for short, long in vectors)}
setscale tw
wrdata {name} {' '.join(short for short, _ in vectors)}
"""


def pa_deck(codes, env):
    starts, switches, stop = window_plan(codes)
    vectors = [("vout", "v(rf_out)"), ("vpa", "v(vdd_pa)"), ("ipa", "i(vpa)"), ("v18", "v(vdd18)"),
               ("i18", "i(v18)"), ("vgate", "v(xcore.gate)")]
    windows = "".join(window_lines(f"window_code{code}", start, vectors) for code, start in zip(codes, starts))
    return head(f"pa bench circuit stepping codes {' '.join(map(str, codes))}", env) + stepped_codes(codes, switches) + f"""
.include {os.path.join(ROOT, 'benches', 'pa_circuit.inc')}

.control
save v(rf_out) v(vdd_pa) i(vpa) v(vdd18) i(v18) v(xcore.gate)
tran {STEP} {stop:.4f}n 0 5p
linearize v(rf_out) v(vdd_pa) i(vpa) v(vdd18) i(v18) v(xcore.gate)
set wr_vecnames
set wr_singlescale
{windows}
.endc
.end
"""


def driver_deck(env):
    starts, switches, stop = window_plan(DRIVER_CODES, lambda code: DRIVER_SETTLE_CYCLES)
    vectors = [("vgate", "v(xcore.gate)"), ("idrv", "i(vdrv)")]
    windows = "".join(window_lines(f"gate_code{code}", start, vectors) for code, start in zip(DRIVER_CODES, starts))
    return head("driver chain and core: gate swing and driver supply at four codes", env) + \
        stepped_codes(DRIVER_CODES, switches) + f"""
.include {os.path.join(ROOT, 'benches', 'pa_circuit.inc')}

.control
save v(xcore.gate) i(vdrv)
tran {STEP} {stop:.4f}n 0 5p
linearize v(xcore.gate) i(vdrv)
set wr_vecnames
set wr_singlescale
{windows}
.endc
.end
"""


def dac_deck(env):
    return head("bias DAC into the core's gate network at every code", env) + f"""
.param code=0
.include {os.path.join(ROOT, 'benches', 'fixed_code.inc')}

* DEVICE UNDER TEST
* the dac bench's circuit, with a 0 V source to read the steered current
Xdac c4 c3 c2 c1 c0 en vref ibias_dac vdd18 0 bias_dac
Vib ibias_dac ibias 0
Xcore drv ibias drain rf_out vdd_pa 0 pa_core
Vdrv drv 0 0
L1 vdd_pa drain 3.1n
Rload rf_out 0 50

.control
option numdgt=9
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let gate = v(xcore.gate)
  let foot = v(xcore.foot)
  let steered = i(vib)
  let output = v(ibias)
  echo "dac $&k $&gate $&foot $&steered $&output"
  let k = k + 1
end
.endc
.end
"""


DEVICE_VGS = (0.0, 2.0, 0.02)
DEVICE_VDS = (0.0, 2.0, 0.02)


def device_deck(env):
    return head("M1 drain current over gate and drain voltage", env) + f"""
Vg g 0 0
Vd d 0 0
{m1_instance()}

.control
option numdgt=9
set wr_singlescale
set wr_vecnames
dc Vd {DEVICE_VDS[0]} {DEVICE_VDS[1]} {DEVICE_VDS[2]} Vg {DEVICE_VGS[0]} {DEVICE_VGS[1]} {DEVICE_VGS[2]}
let id = -i(Vd)
wrdata device.txt v(g) v(d) id
.endc
.end
"""


def network_deck(env):
    return head("pi network from the drain, M1 at its quiescent bias and off", env) + f"""
.param code={REFERENCE_CODE}
.include {os.path.join(ROOT, 'benches', 'fixed_code.inc')}
.include {os.path.join(ROOT, 'benches', 'pa_circuit.inc')}
Idrain 0 drain dc 0 ac 1

.control
option numdgt=9
set wr_singlescale
set wr_vecnames
ac lin 36 1e9 8e9
wrdata ac_bias.txt v(drain) v(rf_out)
alterparam code = 0
reset
ac lin 36 1e9 8e9
wrdata ac_off.txt v(drain) v(rf_out)
.endc
.end
"""


# RUNS
def start(folder, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    log = open(os.path.join(folder, "run.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=dict(os.environ, TMPDIR="/tmp"))
    return process, log


def finish(runs):
    failed = []
    for name, (process, log) in runs.items():
        code = process.wait()
        log.close()
        if code != 0:
            failed.append(f"{name} (exit {code})")
    if failed:
        raise BenchError(f"ngspice failed: {', '.join(failed)}")


def log_errors(folder):
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b|too small|singular", line, re.I)]
    if errors:
        raise BenchError(f"{folder}/run.log: {errors[0].strip()}")
    return text


# READING THE RUNS
def read_dac(folder):
    rows = []
    for line in log_errors(folder).splitlines():
        if line.startswith("dac "):
            fields = line.split()
            if len(fields) != 6:
                raise BenchError(f"{folder}/run.log: unparsed line: {line}")
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise BenchError(f"{folder}/run.log: not a number: {line}") from None
    if len(rows) != 32:
        raise BenchError(f"{folder}/run.log: {len(rows)} DAC codes, expected 32")
    return rows


def read_table(path, columns):
    if not os.path.isfile(path):
        raise BenchError(f"{path} missing")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != columns:
            raise BenchError(f"{path}: {len(header)} columns, expected {columns}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) == 0 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: incomplete or non-finite table")
    return data


def read_device(folder):
    log_errors(folder)
    data = read_table(os.path.join(folder, "device.txt"), 4)
    expected = (round((DEVICE_VGS[1] - DEVICE_VGS[0]) / DEVICE_VGS[2]) + 1) * \
        (round((DEVICE_VDS[1] - DEVICE_VDS[0]) / DEVICE_VDS[2]) + 1)
    if len(data) != expected:
        raise BenchError(f"{folder}/device.txt: {len(data)} points, expected {expected}")
    return data[:, 1], data[:, 2], data[:, 3]


def read_network(folder):
    log_errors(folder)
    runs = {}
    for name in ("ac_bias", "ac_off"):
        data = read_table(os.path.join(folder, f"{name}.txt"), 5)
        runs[name] = (data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])
    frequency = runs["ac_off"][0]
    if len(runs["ac_bias"][0]) != len(frequency) or np.any(runs["ac_bias"][0] != frequency):
        raise BenchError(f"{folder}: the two AC runs differ in frequency")
    return frequency, runs["ac_off"][1], runs["ac_off"][2], runs["ac_bias"][1], runs["ac_bias"][2]


def read_driver(folder):
    log_errors(folder)
    windows = {}
    for code in DRIVER_CODES:
        try:
            window = wm.read_window(os.path.join(folder, f"gate_code{code}"), ("tw", "vgate", "idrv"))
        except wm.MeasureError as error:
            raise BenchError(str(error)) from None
        if len(window["tw"]) != WINDOW_CYCLES * POINTS:
            raise BenchError(f"{folder}/gate_code{code}: {len(window['tw'])} samples")
        windows[code] = (window["vgate"], window["idrv"], WINDOW_CYCLES)
    return windows


def read_pa(folder, codes):
    figures = {}
    log_errors(folder)
    for code in codes:
        try:
            window = wm.read_window(os.path.join(folder, f"window_code{code}"), wm.COLUMNS + ("vgate",))
            if len(window["tw"]) != WINDOW_CYCLES * POINTS:
                raise wm.MeasureError(f"window_code{code}: {len(window['tw'])} samples")
            figures[code] = wm.window_figures(window)
        except wm.MeasureError as error:
            raise BenchError(f"{folder}: {error}") from None
        figures[code]["vgb_v"] = float(np.mean(window["vgate"]))
    return figures


# FIT
def fit_parameters(folders, env):
    """DAC and gate drive first, because they set the class-C cycles over which M1's law is fitted."""
    temp = float(env["SIGNOFF_TEMP"])
    params = {"vdd_v": float(env["SIGNOFF_VDD"]), "temp_c": temp, "settle_s": fit.SETTLE_S}
    report = {}
    for fitted, quality in (fit.fit_dac(read_dac(folders["dac"]), temp),
                            fit.fit_gate(read_driver(folders["driver"]), REFERENCE_CODE),
                            fit.fit_network(*read_network(folders["network"]))):
        params.update(fitted)
        report.update(quality)
    means = {code: report[f"vgb_carrier_c{code}_v"] for code in DRIVER_CODES}
    fitted, quality = fit.fit_knee_drop(params, means, temp)
    params.update(fitted)
    report.update(quality)

    vgs, vds, current = read_device(folders["device"])
    theta, cycles = fit.gate_cycles(params, range(1, 32))
    on_cycle = fit.cycle_mask(vgs, vds, theta, cycles, params["vdd_v"], DEVICE_VGS[2])
    fitted, quality = fit.fit_device(vgs, vds, current, temp, on_cycle)
    params.update(fitted)
    report.update(quality)
    return params, report


def fitted_figures(params):
    """Printed figures of the fit, in the units that a reader expects."""
    ut = fit.thermal_voltage(params["temp_c"])
    midscale = [fit.gate_bias(params, code, ut, carrier=False) for code in (15, 16, 17)]
    return {
        "vgb_code16_v": midscale[1],
        "gate_step_mv": 1e3 * (midscale[2] - midscale[0]) / 2,
        "vgb_code31_v": fit.gate_bias(params, 31, ut, carrier=False),
        "vgb_carrier_code16_v": fit.gate_bias(params, 16, ut),
        "dac_knee_drop_mv": 1e3 * params["dac_knee_drop_v"],
        "dac_unit_ua": 1e6 * params["dac_bit0_a"],
        "dac_msb_units": params["dac_bit4_a"] / params["dac_bit0_a"],
        "rb_kohm": 1e-3 * params["rb_ohm"],
        "rf_kohm": 1e-3 * params["rf_ohm"],
        "foot_vt_v": params["foot_vt_v"],
        "foot_n": params["foot_n"],
        "vga_v": params["vga_v"],
        "vga_slope": params["vga_slope"],
        "gate_h2_ratio": params["gate_h2_ratio"],
        "gate_h3_ratio": params["gate_h3_ratio"],
        "driver_mw": 1e3 * params["vdd_v"] * params["driver_current_a"],
        "m1_vt_v": params["m1_vt_v"],
        "m1_n": params["m1_n"],
        "m1_beta": params["m1_beta"],
        "m1_dibl": params["m1_dibl"],
        "net_l_nh": 1e9 * params["net_l_h"],
        "net_rp_ohm": 1 / params["net_g_s"],
        "net_cd_ff": 1e15 * params["net_cd_f"],
        "net_cs_pf": 1e12 * params["net_cs_f"],
        "net_cp_pf": 1e12 * params["net_cp_f"],
    }


# MODEL
def run_model(params_path, folder):
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "model_table.vvp")
    sources = [os.path.join(HERE, "pa_model.sv"), os.path.join(HERE, "model_table.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", binary, f"+model_params={params_path}"], capture_output=True, text=True)
    with open(os.path.join(folder, "model_table.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise BenchError(f"model run failed (exit {ran.returncode}), see {folder}/model_table.log")
    try:
        return compare.parse_model_table(ran.stdout)
    except compare.CompareError as error:
        raise BenchError(str(error)) from None


def main(argv):
    parser = argparse.ArgumentParser(description="fit the real-number model and compare it with the pa bench")
    parser.add_argument("--fit-only", action="store_true", help="block runs and fit, no transistor pa runs")
    args = parser.parse_args(argv[1:])
    try:
        env = environment()
        base = env["SIGNOFF_DIR"]
        decks = {"dac": dac_deck(env), "device": device_deck(env), "network": network_deck(env),
                 "driver": driver_deck(env)}
        if not args.fit_only:
            for run, codes in enumerate(PA_RUNS):
                decks[f"pa{run}"] = pa_deck(codes, env)
        folders = {name: os.path.join(base, name) for name in decks}
        runs = {name: start(folders[name], deck) for name, deck in decks.items()}
        finish(runs)

        params, quality = fit_parameters(folders, env)
        params_path = os.path.join(base, "model_params.txt")
        fit.write_params(params_path, params, [
            f"Fitted by model/bench.py from block runs at {env['SIGNOFF_CORNER']} "
            f"(vdd {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C): DAC, driver chain, M1 and pi network"])
        figures = dict(fitted_figures(params))
        figures.update(quality)
        model = run_model(params_path, os.path.join(base, "model"))
        figures["model_pout_dbm_c16"] = model[16]["pout_dbm"]

        if not args.fit_only:
            transistor = {}
            for run, codes in enumerate(PA_RUNS):
                transistor.update(read_pa(folders[f"pa{run}"], codes))
            worst, worst_code, compared = compare.agreement(
                {code: row["pout_dbm"] for code, row in model.items()},
                {code: row["pout_dbm"] for code, row in transistor.items()})
            for code in sorted(transistor):
                for name in ("pout_dbm", "h2_dbc", "h3_dbc", "efficiency_pct", "vgb_v"):
                    figures[f"model_{name}_c{code}"] = model[code][name]
                    figures[f"pa_{name}_c{code}"] = transistor[code][name]
                figures[f"model_supply_mw_c{code}"] = model[code]["supply_mw"]
                figures[f"pa_supply_mw_c{code}"] = transistor[code]["ppa_mw"]
            figures["codes_compared"] = len(compared)
            figures["lowest_code_compared"] = compared[0]
            figures["agreement_code"] = worst_code
            figures["agreement_db"] = worst
    except (BenchError, fit.FitError, compare.CompareError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
