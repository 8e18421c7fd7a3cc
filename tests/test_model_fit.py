import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
UT = fit.thermal_voltage(27.0)

# A DAC of 2 uA units with a slightly short MSB, into a 3 kohm R_F, a 10 kohm R_B and a foot
# of VT 0.6 V, n 1.4 and Is 1 uA
DAC = {"dac_bit0_a": 2e-6, "dac_bit1_a": 4e-6, "dac_bit2_a": 8e-6, "dac_bit3_a": 16e-6, "dac_bit4_a": 31e-6,
       "dac_knee_v": 1.9, "dac_knee_slope_v": 0.2, "rf_ohm": 3e3, "rb_ohm": 10e3,
       "foot_vt_v": 0.6, "foot_n": 1.4, "foot_is_a": 1e-6}


def dac_rows(params=DAC):
    rows = []
    for code in range(32):
        if code == 0:
            rows.append([0, 0.02, 0.02, 0.0, 0.02])
            continue
        gate = fit.gate_bias(params, code, UT)
        nominal = float(fit.code_bits([code])[0] @ np.array([params[f"dac_bit{b}_a"] for b in range(5)]))
        low, high = 0.0, nominal
        for _ in range(60):
            current = (low + high) / 2
            foot = float(fit.foot_voltage(current, params["foot_vt_v"], params["foot_n"], params["foot_is_a"], UT))
            output = foot + current * (params["rb_ohm"] + params["rf_ohm"])
            if current < nominal * (1 - math.exp((output - params["dac_knee_v"]) / params["dac_knee_slope_v"])):
                low = current
            else:
                high = current
        rows.append([code, gate, foot, current, output])
    return rows


def test_foot_voltage_is_the_inverse_ekv_law():
    # I = Is ln^2(1 + exp((V - VT) / (2 n UT))) at V = VT gives Is ln^2(2)
    current = 1e-6 * math.log(2) ** 2
    assert fit.foot_voltage(current, 0.6, 1.4, 1e-6, UT) == pytest.approx(0.6, abs=1e-9)


def test_dac_fit_recovers_the_gate_network():
    fitted, quality = fit.fit_dac(dac_rows(), 27.0)
    assert fitted["rb_ohm"] == pytest.approx(10e3, rel=1e-3)
    assert fitted["rf_ohm"] == pytest.approx(3e3, rel=1e-3)
    assert fitted["foot_vt_v"] == pytest.approx(0.6, abs=2e-3)
    assert fitted["foot_n"] == pytest.approx(1.4, rel=0.01)
    assert fitted["dac_bit4_a"] / fitted["dac_bit0_a"] == pytest.approx(15.5, rel=0.01)
    assert quality["dac_error_mv"] < 0.1


def test_dac_gate_at_code_16_by_hand():
    # 31 uA with the knee far off: the foot at 31 uA plus 0.31 V across R_B
    params = dict(DAC, dac_knee_v=100.0)
    foot = 0.6 + 2 * 1.4 * UT * math.log(math.exp(math.sqrt(31.0)) - 1)
    assert fit.gate_bias(params, 16, UT) == pytest.approx(foot + 0.31, abs=1e-6)


def test_dac_fit_rejects_a_missing_code():
    with pytest.raises(fit.FitError, match="not 0 to 31"):
        fit.fit_dac(dac_rows()[:-1], 27.0)


def test_dac_fit_rejects_a_falling_gate():
    rows = dac_rows()
    rows[20][1], rows[21][1] = rows[21][1], rows[20][1]
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit_dac(rows, 27.0)


# DEVICE
LAW = (0.16, 0.78, 1.6, 0.036, 8.9, 0.1, 0.22, 0.11, 2.4)


def device_grid(law=LAW):
    vgs, vds = np.meshgrid(np.arange(0, 2.001, 0.05), np.arange(0, 2.001, 0.05), indexing="ij")
    return vgs.ravel(), vds.ravel(), fit.device_current(law, vgs.ravel(), vds.ravel(), UT)


def test_device_current_in_saturation_by_hand():
    # theta, DIBL, CLM off and a sharp knee: beta VOV^2 well above threshold and the knee
    law = (0.2, 0.5, 1.0, 0.0, 0.0, 0.0, 0.0, 0.01, 20.0)
    assert fit.device_current(law, 1.0, 1.0, UT) == pytest.approx(0.2 * 0.25, rel=1e-4)
    assert fit.device_current(law, 1.0, -1.0, UT) == pytest.approx(-0.2 * 0.25, rel=1e-4)


def test_device_fit_recovers_a_known_law():
    law = (0.12, 0.65, 1.4, 0.03, 6.0, 0.08, 0.25, 0.1, 2.0)
    fitted, quality = fit.fit_device(*device_grid(law), 27.0)
    assert fitted["m1_vt_v"] == pytest.approx(0.65, abs=0.01)
    assert quality["device_rms_error_pct"] < 0.5
    recovered = tuple(fitted[name] for name in fit.DEVICE_NAMES)
    assert fit.device_current(recovered, 1.2, 0.5, UT) == pytest.approx(fit.device_current(law, 1.2, 0.5, UT), rel=0.01)


def test_device_fit_rejects_a_short_sweep():
    vgs, vds, current = device_grid()
    keep = vgs <= 1.0
    with pytest.raises(fit.FitError, match="stops at"):
        fit.fit_device(vgs[keep], vds[keep], current[keep], 27.0)


def test_device_fit_rejects_a_non_finite_current():
    vgs, vds, current = device_grid()
    current[10] = np.nan
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.fit_device(vgs, vds, current, 27.0)


# NETWORK
NETWORK = {"g": 1 / 577.0, "l": 3.75e-9, "cd": 60e-15, "cs": 2.1e-12, "cp": 1.8e-12}


def ac_run(extra_g=0.0, extra_c=0.0, net=NETWORK):
    frequency = np.linspace(1e9, 8e9, 36)
    omega = 2 * np.pi * frequency
    branch, shunt = fit.branch_impedance(omega, net["cs"], net["cp"])
    drain = 1 / (net["g"] + extra_g + 1 / (1j * omega * net["l"]) + 1j * omega * (net["cd"] + extra_c) + 1 / branch)
    return frequency, drain, drain * shunt / branch


def test_network_fit_recovers_the_elements():
    frequency, drain_off, out_off = ac_run()
    _, drain_bias, out_bias = ac_run(extra_g=1e-3, extra_c=10e-15)
    fitted, quality = fit.fit_network(frequency, drain_off, out_off, drain_bias, out_bias)
    assert fitted["net_l_h"] == pytest.approx(3.75e-9, rel=1e-4)
    assert fitted["net_g_s"] == pytest.approx(1 / 577.0, rel=1e-4)
    assert fitted["net_cs_f"] == pytest.approx(2.1e-12, rel=1e-4)
    assert fitted["net_cp_f"] == pytest.approx(1.8e-12, rel=1e-4)
    assert fitted["net_cd_f"] == pytest.approx(70e-15, rel=1e-3)
    assert quality["net_m1_g_ms"] == pytest.approx(1.0, rel=1e-3)


def test_network_fit_rejects_a_non_finite_point():
    frequency, drain, out = ac_run()
    out[5] = np.nan
    with pytest.raises(fit.FitError, match="incomplete"):
        fit.fit_network(frequency, drain, out, drain, out)


# GATE DRIVE
def gate_window(vgb, amplitude, h3=0.15, phase3=-2.3, driver_current=-1e-3, periods=24, points=64):
    theta = 2 * np.pi * np.arange(periods * points) / points + 0.7
    gate = vgb + amplitude * (np.cos(theta) + h3 * np.cos(3 * theta + phase3))
    return gate, np.full(len(theta), driver_current), periods


def test_gate_fit_reads_swing_slope_and_third_harmonic():
    windows = {16: gate_window(0.83, 0.53), 8: gate_window(0.66, 0.54), 24: gate_window(1.0, 0.52)}
    fitted, _ = fit.fit_gate(windows, 16)
    assert fitted["vga_v"] == pytest.approx(0.53, rel=1e-6)
    assert fitted["vgb_ref_v"] == pytest.approx(0.83, abs=1e-9)
    assert fitted["vga_slope"] == pytest.approx(-0.02 / 0.34, rel=0.01)
    assert fitted["gate_h3_ratio"] == pytest.approx(0.15, rel=1e-6)
    assert fitted["gate_h3_phase_rad"] == pytest.approx(-2.3, abs=1e-6)
    assert fitted["gate_h2_ratio"] < 1e-9
    assert fitted["driver_current_a"] == pytest.approx(1e-3, rel=1e-9)


def test_gate_fit_rejects_a_supply_that_sinks():
    windows = {16: gate_window(0.83, 0.53, driver_current=1e-3), 8: gate_window(0.66, 0.54)}
    with pytest.raises(fit.FitError, match="not a supply"):
        fit.fit_gate(windows, 16)


def test_gate_fit_needs_its_reference_code():
    with pytest.raises(fit.FitError, match="reference code"):
        fit.fit_gate({8: gate_window(0.66, 0.54), 24: gate_window(1.0, 0.52)}, 16)


# PARAMETER FILE
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    fit.write_params(path, {"rb_ohm": 10796.0, "vdd_v": 1.0}, ["made by a test"])
    assert fit.read_params(path) == {"rb_ohm": 10796.0, "vdd_v": 1.0}
    assert path.read_text().startswith("# made by a test\n")


def test_garbled_parameter_file_fails():
    with pytest.raises(fit.FitError, match="unparsed line"):
        fit.read_params(os.path.join(CASES, "model_params_garbled.txt"))


def test_missing_parameter_file_fails():
    with pytest.raises(OSError):
        fit.read_params(os.path.join(CASES, "model_params_absent.txt"))


def test_cycle_mask_marks_antiphase_points_only():
    theta = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    cycles = [0.8 + 0.5 * np.cos(theta)]
    vgs = np.array([1.3, 0.8, 1.3, 0.3])
    vds = np.array([0.5, 1.0, 1.5, 0.1])
    # gate peak with drain low, and the midpoint, lie on a cycle; gate and drain both high
    # or both low do not
    assert fit.cycle_mask(vgs, vds, theta, cycles, 1.0, 0.02).tolist() == [True, True, False, False]


def test_device_fit_needs_a_point_on_a_cycle():
    vgs, vds, current = device_grid()
    with pytest.raises(fit.FitError, match="class-C cycle"):
        fit.fit_device(vgs, vds, current, 27.0, np.zeros(len(vgs), dtype=bool))


def test_knee_drop_puts_the_bias_on_the_carrier_means():
    carrier = dict(DAC, dac_knee_drop_v=0.1)
    means = {code: fit.gate_bias(carrier, code, UT) for code in (8, 16, 24)}
    fitted, quality = fit.fit_knee_drop(DAC, means, 27.0)
    assert fitted["dac_knee_drop_v"] == pytest.approx(0.1, abs=1e-3)
    assert quality["carrier_bias_error_mv"] < 0.01
    # a lower gate under the carrier is a drop, never a rise
    assert means[24] < fit.gate_bias(DAC, 24, UT, carrier=False)
