import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
LOAD_OHM = 50.0
F0 = 2.45e9
DAC_BITS = 5

# M1's law is fitted over every grid point above this gate voltage, weighted by the current
# plus this share of the grid's largest current, so that the peak of the cycle carries the fit
# and the subthreshold tail still counts. Points that no class-C cycle of the codes reaches
# (gate and drain both high, or both low) count a tenth.
DEVICE_VGS_FROM = 0.2
DEVICE_FLOOR_SHARE = 0.01
DEVICE_OFF_CYCLE_WEIGHT = 0.1
DRAIN_SWINGS = np.arange(0.1, 0.95, 0.05)  # of VDD, the drain swings that the cycles cover
CYCLE_SAMPLES = 720

# Fixed delay from a code change to settled outputs, about three time constants of the gate
# node (R_B times about 0.9 pF), inside the 50 ns that the search leaves before each decision.
SETTLE_S = 30e-9


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def levenberg_marquardt(residual, start, iterations=400, tolerance=1e-12):
    """Least squares with a forward-difference Jacobian; returns the parameters and the cost."""
    params = np.array(start, dtype=float)
    errors = residual(params)
    if not np.all(np.isfinite(errors)):
        raise FitError("residual is not finite at the starting point")
    cost = float(errors @ errors)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(errors), len(params)))
        for index in range(len(params)):
            step = 1e-6 * max(abs(params[index]), 1e-6)
            trial = params.copy()
            trial[index] += step
            jacobian[:, index] = (residual(trial) - errors) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        while True:
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            except np.linalg.LinAlgError:
                delta = None
            if delta is not None:
                trial = params + delta
                trial_errors = residual(trial)
                trial_cost = float(trial_errors @ trial_errors)
                if np.isfinite(trial_cost) and trial_cost < cost:
                    improvement = cost - trial_cost
                    params, errors, cost = trial, trial_errors, trial_cost
                    damping = max(damping / 3, 1e-12)
                    break
            damping *= 4
            if damping > 1e12:
                return params, cost
        if improvement <= tolerance * cost:
            break
    return params, cost


# DAC TRANSFER
def code_bits(codes):
    codes = np.asarray(codes, dtype=int)
    return ((codes[:, None] >> np.arange(DAC_BITS)) & 1).astype(float)


def dac_current(bit_currents, knee_v, knee_slope_v, codes, output_v):
    """Steered current for the codes, each bit a current source that loses headroom near its knee."""
    return code_bits(codes) @ np.asarray(bit_currents) * (1 - np.exp((np.asarray(output_v) - knee_v) / knee_slope_v))


def foot_voltage(current, vt, slope, specific_current, ut):
    """Inverse of the EKV law, I = Is ln^2(1 + exp((V - VT) / (2 n UT)))."""
    return vt + 2 * slope * ut * np.log(np.expm1(np.sqrt(np.asarray(current) / specific_current)))


def fit_dac(rows, temp_c):
    """rows: code, gate, foot, steered current and DAC output voltage, codes 0 to 31."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 5:
        raise FitError("DAC rows need code, gate, foot, current and output voltage")
    codes = rows[:, 0].astype(int)
    if sorted(codes.tolist()) != list(range(2 ** DAC_BITS)):
        raise FitError(f"DAC run covers codes {sorted(codes.tolist())}, not 0 to 31")
    order = np.argsort(codes)
    codes, gate, foot, current, output = (rows[order, column] for column in range(5))
    codes = codes.astype(int)
    on = codes >= 1
    if np.any(np.diff(gate[on]) <= 0) or np.any(current[on] <= 0):
        raise FitError("DAC gate voltage does not rise with the code")
    ut = thermal_voltage(temp_c)

    # resistors from the drops across them
    rb = float(np.sum((gate - foot)[on] * current[on]) / np.sum(current[on] ** 2))
    rf = float(np.sum((output - gate)[on] * current[on]) / np.sum(current[on] ** 2))

    # bit currents with their headroom knee
    single = np.linalg.lstsq(code_bits(codes[on]), current[on], rcond=None)[0]
    scale = float(single[0])

    def current_error(params):
        return (dac_current(params[:DAC_BITS] * scale, params[5], params[6], codes[on], output[on])
                - current[on]) / scale

    start = np.r_[single / scale, float(np.max(output)) + 0.6, 0.15]
    params, _ = levenberg_marquardt(current_error, start)
    bit_currents = params[:DAC_BITS] * scale
    knee_v, knee_slope_v = float(params[5]), float(params[6])
    if knee_slope_v <= 0 or np.any(bit_currents <= 0):
        raise FitError("DAC fit gave a negative bit current or knee slope")

    # foot law
    def foot_error(params):
        return foot_voltage(current[on], params[0], params[1], params[2] * 1e-6, ut) - foot[on]

    params, _ = levenberg_marquardt(foot_error, [float(foot[on][0]) + 0.1, 1.4, 1.0])
    foot_vt, foot_n, foot_is = float(params[0]), float(params[1]), float(params[2]) * 1e-6
    if foot_n <= 0 or foot_is <= 0:
        raise FitError("foot fit gave a negative slope or specific current")

    fitted = {
        "dac_knee_v": knee_v, "dac_knee_slope_v": knee_slope_v, "rf_ohm": rf, "rb_ohm": rb,
        "foot_vt_v": foot_vt, "foot_n": foot_n, "foot_is_a": foot_is,
    }
    for bit, value in enumerate(bit_currents):
        fitted[f"dac_bit{bit}_a"] = float(value)
    model_gate = np.array([gate_bias(fitted, code, ut, carrier=False) for code in codes])
    error_mv = 1e3 * (model_gate - gate)[on]
    return fitted, {"dac_error_mv": float(np.max(np.abs(error_mv)))}


def gate_bias(params, code, ut, carrier=True, iterations=60):
    """Settled gate bias at a code, the same equations that the model solves.

    With the carrier running, the knee sits dac_knee_drop_v lower. The steered current is found
    by bisection between zero and the bits' sum, because its headroom loss falls as the current
    rises and a plain fixed point can overshoot the knee.
    """
    if code == 0:
        return 0.0
    knee = params["dac_knee_v"] - (params.get("dac_knee_drop_v", 0.0) if carrier else 0.0)
    bits = [params[f"dac_bit{bit}_a"] for bit in range(DAC_BITS)]
    nominal = float(code_bits([code])[0] @ np.array(bits))

    def foot(current):
        return float(foot_voltage(current, params["foot_vt_v"], params["foot_n"], params["foot_is_a"], ut))

    low, high = 0.0, nominal
    for _ in range(iterations):
        current = (low + high) / 2
        output = foot(current) + current * (params["rb_ohm"] + params["rf_ohm"])
        if current < nominal * (1 - math.exp((output - knee) / params["dac_knee_slope_v"])):
            low = current
        else:
            high = current
    current = (low + high) / 2
    return foot(current) + current * params["rb_ohm"]


def fit_knee_drop(params, gate_means, temp_c, span=(-0.3, 0.6)):
    """Knee drop that puts the DAC's gate bias on the gate means of the driver run.

    The carrier reaches ibias through R_F, and the unit sources lose mean current on the ripple
    near their knee, which the model takes as a lower knee.
    """
    if len(gate_means) < 2:
        raise FitError("knee drop needs gate means at two codes at least")
    ut = thermal_voltage(temp_c)

    def error(drop):
        trial = dict(params, dac_knee_drop_v=drop)
        return sum((gate_bias(trial, code, ut) - mean) ** 2 for code, mean in gate_means.items())

    grid = np.arange(span[0], span[1] + 1e-9, 0.01)
    best = float(grid[int(np.argmin([error(drop) for drop in grid]))])
    low, high = best - 0.01, best + 0.01
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    drop = (low + high) / 2
    if drop <= span[0] + 0.01 or drop >= span[1] - 0.01:
        raise FitError(f"knee drop {drop:.3f} V lies at the edge of its search")
    residual = max(abs(gate_bias(dict(params, dac_knee_drop_v=drop), code, ut) - mean)
                   for code, mean in gate_means.items())
    return {"dac_knee_drop_v": drop}, {"carrier_bias_error_mv": 1e3 * residual}


# GATE DRIVE
def fourier(samples, periods, count=3):
    """Mean and complex cosine amplitudes of harmonics 1 to count over a whole number of periods."""
    spectrum = np.fft.rfft(samples) * 2.0 / len(samples)
    if periods * count >= len(spectrum):
        raise FitError("window too coarse for the harmonics asked")
    return float(spectrum[0].real / 2), [complex(spectrum[periods * k]) for k in range(1, count + 1)]


def fit_gate(windows, reference_code):
    """windows: code -> (gate samples, driver supply current samples, periods in the window)."""
    if reference_code not in windows or len(windows) < 2:
        raise FitError(f"gate drive needs the reference code {reference_code} and at least one other")
    rows = []
    for code, (gate, driver_current, periods) in sorted(windows.items()):
        mean, harmonics = fourier(np.asarray(gate, dtype=float), periods)
        if abs(harmonics[0]) <= 0:
            raise FitError(f"no gate swing at code {code}")
        supply = -float(np.mean(driver_current))
        if supply <= 0:
            raise FitError(f"driver supply at code {code} delivers {supply:.4g} A, which is not a supply")
        rows.append((code, mean, harmonics, supply))
    bias = np.array([row[1] for row in rows])
    amplitude = np.array([abs(row[2][0]) for row in rows])
    supply = np.array([row[3] for row in rows])
    if np.ptp(bias) < 0.01:
        raise FitError("gate drive windows do not span the gate bias")
    reference = next(row for row in rows if row[0] == reference_code)
    vgb_ref = reference[1]
    amplitude_slope = float(np.polyfit(bias - vgb_ref, amplitude, 1)[0])
    supply_slope = float(np.polyfit(bias - vgb_ref, supply, 1)[0])
    first = reference[2][0]
    fitted = {
        "vgb_ref_v": vgb_ref,
        "vga_v": abs(first),
        "vga_slope": amplitude_slope,
        "driver_current_a": reference[3],
        "driver_current_slope_a_per_v": supply_slope,
    }
    for k in (2, 3):
        relative = reference[2][k - 1] * np.exp(-1j * k * np.angle(first))
        fitted[f"gate_h{k}_ratio"] = abs(reference[2][k - 1]) / abs(first)
        fitted[f"gate_h{k}_phase_rad"] = float(np.angle(relative))
    report = {f"vga_c{row[0]}_v": abs(row[2][0]) for row in rows}
    report.update({f"vgb_carrier_c{row[0]}_v": row[1] for row in rows})
    return fitted, report


# DEVICE LAW
def device_current(params, vgs, vds, ut):
    """EKV-type drain current with DIBL, mobility loss, channel-length modulation and a smooth knee."""
    beta, vt, slope, dibl, theta, clm, alpha, v0, knee = params
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    overdrive = 2 * slope * ut * np.logaddexp(0, (vgs - vt + dibl * vds) / (2 * slope * ut))
    saturation = alpha * overdrive + v0
    ratio = vds / saturation
    shape = ratio / (1 + np.abs(ratio) ** knee) ** (1 / knee)
    return beta * overdrive ** 2 / (1 + theta * overdrive) * (1 + clm * vds) * shape


DEVICE_NAMES = ("m1_beta", "m1_vt_v", "m1_n", "m1_dibl", "m1_theta", "m1_clm", "m1_alpha", "m1_v0_v", "m1_knee")
DEVICE_START = (0.16, 0.78, 1.6, 0.036, 8.9, 0.1, 0.22, 0.11, 2.4)


def gate_cycles(params, codes, samples=CYCLE_SAMPLES):
    """Gate voltage over one carrier period at each code, as the model drives it."""
    ut = thermal_voltage(params["temp_c"])
    theta = 2 * np.pi * (np.arange(samples) + 0.5) / samples
    shape = (np.cos(theta) + params["gate_h2_ratio"] * np.cos(2 * theta + params["gate_h2_phase_rad"])
             + params["gate_h3_ratio"] * np.cos(3 * theta + params["gate_h3_phase_rad"]))
    cycles = []
    for code in codes:
        bias = gate_bias(params, code, ut)
        amplitude = params["vga_v"] + params["vga_slope"] * (bias - params["vgb_ref_v"])
        cycles.append(bias + amplitude * shape)
    return theta, cycles


def cycle_mask(vgs, vds, theta, cycles, vdd, cell):
    """Grid points within one cell of a class-C cycle: each gate cycle against a drain swing in
    antiphase, for every swing of DRAIN_SWINGS."""
    visited = set()
    for gate in cycles:
        for swing in DRAIN_SWINGS * vdd:
            drain = vdd - swing * np.cos(theta)
            visited.update(zip(np.round(gate / cell).astype(int).tolist(), np.round(drain / cell).astype(int).tolist()))
    keys = zip(np.round(vgs / cell).astype(int).tolist(), np.round(vds / cell).astype(int).tolist())
    return np.array([key in visited for key in keys])


def fit_device(vgs, vds, current, temp_c, on_cycle=None):
    """Law of M1 from a DC sweep; on_cycle marks the grid points that the class-C cycles reach."""
    vgs, vds, current = (np.asarray(x, dtype=float).ravel() for x in (vgs, vds, current))
    if not (len(vgs) == len(vds) == len(current)) or len(vgs) < 100:
        raise FitError("device sweep has too few points")
    if not np.all(np.isfinite(current)):
        raise FitError("device sweep has a non-finite current")
    if vgs.max() < 1.2 or vds.max() < 1.5:
        raise FitError(f"device sweep stops at VGS {vgs.max():.2f} V and VDS {vds.max():.2f} V")
    if on_cycle is None:
        on_cycle = np.ones(len(vgs), dtype=bool)
    on_cycle = np.asarray(on_cycle, dtype=bool)
    used = vgs >= DEVICE_VGS_FROM
    if not np.any(on_cycle & used):
        raise FitError("no sweep point lies on a class-C cycle")
    vgs, vds, current, on_cycle = vgs[used], vds[used], current[used], on_cycle[used]
    peak = float(np.max(current))
    if peak <= 0:
        raise FitError("device sweep carries no current")
    ut = thermal_voltage(temp_c)
    weight = np.where(on_cycle, 1.0, DEVICE_OFF_CYCLE_WEIGHT) / (np.abs(current) + DEVICE_FLOOR_SHARE * peak)

    def error(params):
        return (device_current(params, vgs, vds, ut) - current) * weight

    params, _ = levenberg_marquardt(error, np.array(DEVICE_START), iterations=600)
    if not np.all(np.isfinite(params)) or params[0] <= 0 or params[2] <= 0 or params[8] <= 0:
        raise FitError(f"device fit failed: {params}")
    strong = on_cycle & (current > 0.1 * peak)
    relative = (device_current(params, vgs, vds, ut) - current)[strong] / current[strong]
    fitted = dict(zip(DEVICE_NAMES, (float(value) for value in params)))
    return fitted, {"device_rms_error_pct": 100 * float(np.sqrt(np.mean(relative ** 2))),
                    "device_max_error_pct": 100 * float(np.max(np.abs(relative)))}


# NETWORK
def branch_impedance(omega, cs, cp, load=LOAD_OHM):
    shunt = load / (1 + 1j * omega * cp * load)
    return 1 / (1j * omega * cs) + shunt, shunt


def fit_network(frequency, drain_off, out_off, drain_bias, out_bias):
    """Pi network from AC runs, 1 A into the drain, with M1 off and at its quiescent bias.

    Cs and Cp come from the ratio of output to drain voltage, the inductor, its loss and the
    drain capacitance from the drain admittance less the load branch. M1's extra drain
    capacitance at its bias is the difference of the two runs; its conductance there is left
    to the device law.
    """
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 6 or np.any(np.diff(frequency) <= 0):
        raise FitError("network sweep needs at least 6 rising frequencies")
    omega = 2 * np.pi * frequency
    for name, values in (("drain_off", drain_off), ("out_off", out_off), ("drain_bias", drain_bias),
                         ("out_bias", out_bias)):
        if len(values) != len(frequency) or not np.all(np.isfinite(values)):
            raise FitError(f"network sweep {name} is incomplete")
    drain_off, out_off, drain_bias = (np.asarray(x, dtype=complex) for x in (drain_off, out_off, drain_bias))

    excess = drain_off / np.asarray(out_off, dtype=complex) - 1
    cs = float(1 / np.mean(-excess.imag * omega * LOAD_OHM))
    cp = float(np.mean(excess.real) * cs)
    if cs <= 0 or cp <= 0:
        raise FitError(f"network fit gave Cs {cs:.3g} F and Cp {cp:.3g} F")
    branch, _ = branch_impedance(omega, cs, cp)

    admittance = 1 / drain_off - 1 / branch
    columns = np.column_stack([-1e10 / omega, omega * 1e-10])
    solution = np.linalg.lstsq(columns, admittance.imag, rcond=None)[0]
    inductance = 1 / (solution[0] * 1e10)
    c_drain = solution[1] * 1e-10
    conductance = float(np.mean(admittance.real))
    if inductance <= 0 or conductance <= 0:
        raise FitError(f"network fit gave L {inductance:.3g} H and G {conductance:.3g} S")

    bias_excess = 1 / drain_bias - 1 / drain_off
    c_m1 = float(np.linalg.lstsq((omega * 1e-10)[:, None], bias_excess.imag, rcond=None)[0][0] * 1e-10)
    fitted = {"net_g_s": conductance, "net_l_h": float(inductance), "net_cd_f": float(c_drain + c_m1),
              "net_cs_f": cs, "net_cp_f": cp, "load_ohm": LOAD_OHM, "f0_hz": F0}
    residual = admittance.imag - columns @ solution
    return fitted, {"net_m1_g_ms": 1e3 * float(np.mean(bias_excess.real)), "net_m1_cd_ff": 1e15 * c_m1,
                    "net_fit_residual_ms": 1e3 * float(np.max(np.abs(residual)))}


# PARAMETER FILE
NAME_PATTERN = re.compile(r"[a-z][a-z0-9_]*")


def write_params(path, params, header):
    with open(path, "w") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        for name in sorted(params):
            value = params[name]
            if not NAME_PATTERN.fullmatch(name) or not math.isfinite(value):
                raise FitError(f"parameter {name} = {value} cannot be written")
            handle.write(f"{name} {value:.9e}\n")


def read_params(path):
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2 or not NAME_PATTERN.fullmatch(fields[0]):
                raise FitError(f"{path}:{number}: unparsed line: {line.strip()}")
            try:
                params[fields[0]] = float(fields[1])
            except ValueError:
                raise FitError(f"{path}:{number}: not a number: {fields[1]}") from None
    return params
