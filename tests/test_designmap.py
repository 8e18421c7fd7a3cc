import json
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "designmap"))

import designmap  # noqa: E402
import make_cases  # noqa: E402
import pi_network  # noqa: E402
from conduction import drain_terms, efficiency, operating_class  # noqa: E402
from grid_table import TableError, load_grid  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "designmap", "designmap.py")
OMEGA = 2 * math.pi * 2.45e9
G = make_cases.TRANSCONDUCTANCE
VT = make_cases.THRESHOLD


def case(name):
    return os.path.join(CASES, f"designmap_{name}.csv")


def table(name):
    return load_grid(case(name), ("id_per_wl",))


def truncated_sine(vgb, vga, n):
    """Fourier term n of g * max(VGB - VT + VGA sin(theta), 0), textbook closed form."""
    x = (VT - vgb) / vga
    if x <= -1:
        return {0: G * (vgb - VT), 1: G * vga}.get(n, 0.0)
    beta = math.acos(x)
    scale = G * vga / math.pi
    if n == 0:
        return scale * (math.sin(beta) - beta * math.cos(beta))
    if n == 1:
        return scale * (beta - math.sin(beta) * math.cos(beta))
    return 2 * scale * (math.sin((n - 1) * beta) / (2 * (n - 1)) + math.sin((n + 1) * beta) / (2 * (n + 1))
                        - math.cos(beta) * math.sin(n * beta) / n)


# CONDUCTION AND FOURIER TERMS
def test_linear_device_at_threshold_is_class_b():
    vrf, vdd, vga = 0.6, 1.0, 0.3
    terms = drain_terms(table("linear"), VT, vga, vrf, vdd)
    peak = G * vga
    assert terms["i0"] == pytest.approx(peak / math.pi, rel=1e-3)
    assert terms["a1"] == pytest.approx(peak / 2, rel=1e-3)
    assert terms["a2"] == pytest.approx(2 * peak / (3 * math.pi), rel=1e-3)
    assert abs(terms["a3"]) < 1e-3 * peak
    assert efficiency(terms, vrf, vdd) == pytest.approx(math.pi / 4 * vrf / vdd, rel=1e-3)
    threshold_angle = 180 - 2 * math.degrees(math.asin(0.01))
    assert terms["conduction"] == pytest.approx(threshold_angle, abs=1.0)
    assert operating_class(float(terms["conduction"])) == "B"


@pytest.mark.parametrize("vgb, vga", [(0.3, 0.25), (0.45, 0.2), (0.55, 0.35), (0.7, 0.2)])
def test_linear_device_matches_truncated_sine(vgb, vga):
    terms = drain_terms(table("linear"), vgb, vga, 0.5, 1.0)
    for n, key in enumerate(("i0", "a1", "a2", "a3")):
        assert terms[key] == pytest.approx(truncated_sine(vgb, vga, n), abs=2e-3 * G * vga)


def test_square_law_at_threshold():
    vrf, vdd, vga = 0.6, 1.0, 0.3
    terms = drain_terms(table("square"), VT, vga, vrf, vdd)
    peak = make_cases.SQUARE_LAW * vga ** 2
    assert terms["i0"] == pytest.approx(peak / 4, rel=1e-2)
    assert terms["a1"] == pytest.approx(4 * peak / (3 * math.pi), rel=1e-2)
    assert terms["a2"] == pytest.approx(peak / 4, rel=1e-2)
    assert efficiency(terms, vrf, vdd) == pytest.approx(8 / (3 * math.pi) * vrf / vdd, rel=1e-2)


def test_drain_swings_against_the_gate():
    vrf, vdd, vga = 0.6, 1.0, 0.3
    terms = drain_terms(table("triode"), VT, vga, vrf, vdd)
    assert terms["i0"] == pytest.approx(G * vga * (vdd / math.pi - vrf / 4), rel=1e-3)


def test_class_bands():
    assert [operating_class(angle) for angle in (360, 300, 181, 120)] == ["A", "AB", "B", "C"]


def test_bias_well_above_threshold_is_class_a():
    terms = drain_terms(table("linear"), 0.7, 0.2, 0.5, 1.0)
    assert operating_class(float(terms["conduction"])) == "A"
    assert efficiency(terms, 0.5, 1.0) == pytest.approx(0.2 * 0.5 / (2 * 0.3 * 1.0), rel=1e-3)


# PI NETWORK
@pytest.mark.parametrize("inductance, c_drain", [(3e-9, 0.0), (3e-9, 200e-15), (1.5e-9, 1e-12)])
def test_network_shows_ro_prime_and_delivers_the_power(inductance, c_drain):
    ro_prime, load = 200.0, 50.0
    cs, cp = pi_network.design(inductance, ro_prime, c_drain, load, OMEGA)
    z_drain, z21 = pi_network.transfer(1, OMEGA, inductance, 1e15, c_drain, cs, cp, load)
    assert z_drain.real == pytest.approx(ro_prime, rel=1e-6)
    assert abs(z_drain.imag) < 1e-6 * ro_prime
    # Lossless network: power at the drain equals power in the load.
    assert abs(z21) ** 2 / load == pytest.approx(ro_prime, rel=1e-6)


def test_network_does_not_exist_beyond_the_tank():
    cs, cp = pi_network.design(3e-9, 200.0, 2e-12, 50.0, OMEGA)
    assert np.isnan(cs) and np.isnan(cp)
    cs, cp = pi_network.design(3e-9, 40.0, 0.0, 50.0, OMEGA)
    assert np.isnan(cs) and np.isnan(cp)


def test_harmonic_transfer_uses_the_harmonic_frequency():
    inductance, rp, c_drain, load = 3e-9, 500.0, 0.5e-12, 50.0
    for n in (1, 2, 3):
        w = n * OMEGA
        _, z21 = pi_network.transfer(n, OMEGA, inductance, rp, c_drain, 1.0, 1e-30, load)
        expected = 1 / (1 / rp + 1 / load + 1 / (1j * w * inductance) + 1j * w * c_drain)
        assert z21 == pytest.approx(expected, rel=1e-6)


# WORST CORNER
@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_corner_in_both_orders(order):
    values = {"tt": {"vgd_peak": 1.40, "knee": 0.30}, "ff_hot": {"vgd_peak": 1.60, "knee": 0.21}}
    results = {name: values[name] for name in order}
    assert designmap.worst_corner(results, "vgd_peak", True) == ("ff_hot", 1.60)
    assert designmap.worst_corner(results, "knee", False) == ("ff_hot", 0.21)


def test_worst_corner_needs_results():
    with pytest.raises(designmap.DesignError):
        designmap.worst_corner({}, "vgd_peak")


# LOADER
def test_loader_interpolates_between_nodes():
    loaded = table("triode")
    assert loaded.lookup("id_per_wl", 0.63, 1.07) == pytest.approx(G * 0.23 * 1.07, rel=1e-6)


def test_loader_refuses_a_voltage_off_the_table():
    with pytest.raises(TableError, match="outside the table's vg range"):
        table("linear").lookup("id_per_wl", np.array([1.9]), np.array([1.0]))


def test_cases_match_their_generator(tmp_path):
    make_cases.write_cases(str(tmp_path))
    for name in sorted(os.listdir(tmp_path)):
        with open(tmp_path / name) as fresh, open(os.path.join(CASES, name)) as kept:
            assert fresh.read() == kept.read(), name


# COMMAND LINE
def run_map(tmp_path, *options, env=None):
    outputs = [f"--json={tmp_path / 'point.json'}", f"--png={tmp_path / 'eta.png'}",
               f"--build={tmp_path / 'build'}"]
    return subprocess.run([sys.executable, SCRIPT, *outputs, *options], capture_output=True, text=True,
                          timeout=120, env=env)


def test_command_line_on_a_linear_device(tmp_path):
    result = run_map(tmp_path, "--table", case("linear"), "--caps", case("caps"), "--stress-corners", "tt",
                     "--vrf", "0.6")
    assert result.returncode == 0, result.stderr
    point = json.loads((tmp_path / "point.json").read_text())
    assert "compromise" not in point
    chosen = point["chosen"]
    assert chosen["pout_dbm"] == pytest.approx(0.0, abs=0.01)
    assert chosen["vrf_v"] == pytest.approx(0.6)
    assert chosen["eta_pct"] == pytest.approx(100 / (chosen["pdc_mw"] + chosen["pdriver_mw"]), rel=1e-6)
    p_network = chosen["i1_per_wl_a"] * 0.6 / 2
    assert chosen["w_over_l"] == pytest.approx(1e-3 / (chosen["eta_nw"] * p_network), rel=1e-6)
    assert chosen["eta_mos"] == pytest.approx(
        truncated_sine(chosen["vgb_v"], chosen["vga_v"], 1) * 0.6
        / (2 * truncated_sine(chosen["vgb_v"], chosen["vga_v"], 0)), rel=2e-3)
    assert max(chosen["h2_dbc"], chosen["h3_dbc"]) <= -22.0

    # DRIVER, SUPPLY AND DRAIN CAPACITANCE FROM THE CONSTANT TABLE
    width = chosen["w_um"]
    assert chosen["pdriver_mw"] == pytest.approx(1.5 * 1.2e-15 * width * 2.45e9 * 1e3, rel=1e-6)
    assert chosen["pdc_mw"] == pytest.approx(chosen["i0_per_wl_a"] * chosen["w_over_l"] * 1e3, rel=1e-6)
    miller = 0.25 * chosen["vga_v"] / 0.6
    assert chosen["c_drain_ff"] == pytest.approx((0.8 + miller) * width, rel=1e-6)

    # At its own corner the calibrated bias must land back on the chosen point.
    stress = point["stress"]["tt"]
    assert stress["cal"]["vgb"] == pytest.approx(chosen["vgb_v"], abs=0.005)
    assert stress["cal"]["vrf"] == pytest.approx(0.6, rel=1e-6)
    assert stress["trial"]["vrf"] == pytest.approx(0.6 * 10 ** 0.1, rel=1e-6)
    # The second and third harmonics at the drain move the peaks by a few tens of mV.
    assert stress["cal"]["vds_peak"] == pytest.approx(1.05 + 0.6, abs=0.06)
    assert stress["cal"]["vgd_peak"] == pytest.approx(1.05 + 0.6 + chosen["vga_v"] - chosen["vgb_v"], abs=0.06)
    assert stress["knee"] == pytest.approx(0.95 - 0.6, abs=0.06)
    assert 0 < (tmp_path / "eta.png").stat().st_size < 100_000


@pytest.mark.parametrize("strong_corner", ["ss_cold", "ff_cold"])
def test_strongest_device_sets_the_worst_gate_drain_stress(tmp_path, strong_corner):
    weak_corner = "ff_cold" if strong_corner == "ss_cold" else "ss_cold"
    result = run_map(tmp_path, "--table", case("linear"), "--caps", case("caps"),
                     "--table", f"{strong_corner}={case('strong')}", "--caps", f"{strong_corner}={case('caps')}",
                     "--table", f"{weak_corner}={case('linear')}", "--caps", f"{weak_corner}={case('caps')}",
                     "--stress-corners", "ss_cold,ff_cold", "--vrf", "0.55")
    assert result.returncode == 0, result.stderr
    point = json.loads((tmp_path / "point.json").read_text())
    assert point["worst"]["vgd_peak"]["corner"] == strong_corner
    stress = point["stress"]
    assert stress[strong_corner]["cal"]["vgb"] < stress[weak_corner]["cal"]["vgb"]


@pytest.mark.parametrize("vgb, passes", [(0.9, True), (1.5, False)])
def test_gate_swing_past_the_table_fails_the_corner(vgb, passes):
    caps = load_grid(case("caps"), designmap.CAP_COLUMNS)
    point = {"vgb": vgb, "vga": 0.4, "vdd": 1.0, "vrf": 0.5, "width": 40.0, "w_over_l": 40 / 0.15,
             "inductance": 3.75e-9, "rp": 366.0, "cs": 2e-12, "cp": 1.8e-12, "power": 1e-3}
    result = designmap.corner_stress(point, designmap.CORNERS["tt"], table("linear"), caps)
    leaves = any("leaves the table" in failure and "gate swing" in failure for failure in result["failures"])
    assert leaves is not passes
    if not passes:
        assert result["pass"] is False


@pytest.mark.parametrize("name, message", [
    ("missing_column", "missing column id_per_wl"),
    ("non_numeric", "is not a number"),
    ("non_monotonic", "does not rise in vd"),
    ("vg_falling", "does not rise in vg"),
    ("incomplete", "grid is incomplete"),
    ("header_only", "no data"),
    ("absent", "table not found"),
])
def test_garbled_table_fails_and_writes_nothing(tmp_path, name, message):
    (tmp_path / "point.json").write_text("{}")
    result = run_map(tmp_path, "--table", case(name), "--caps", case("caps"), "--stress-corners", "tt",
                     "--vrf", "0.6")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "point.json").exists()
    assert not (tmp_path / "eta.png").exists()


def test_missing_capacitance_table_fails(tmp_path):
    result = run_map(tmp_path, "--table", case("linear"), "--stress-corners", "tt")
    assert result.returncode != 0
    assert "give --table and --caps together" in result.stderr


def test_missing_simulator_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    environment = dict(os.environ, PATH=str(empty))
    result = run_map(tmp_path, "--stress-corners", "tt", env=environment)
    assert result.returncode != 0
    assert "ngspice not found" in result.stderr
    assert not (tmp_path / "point.json").exists()


# DRIVER FROM A TRANSISTOR RUN
def test_driver_run_sets_the_driver_power(tmp_path):
    result = run_map(tmp_path, "--table", case("linear"), "--caps", case("caps"), "--stress-corners", "tt",
                     "--vrf", "0.6", "--driver-run", f"tt={os.path.join(CASES, 'driver_run.log')}", "--driver-width", "40")
    assert result.returncode == 0, result.stderr
    chosen = json.loads((tmp_path / "point.json").read_text())["chosen"]
    assert chosen["pdriver_mw"] == pytest.approx(0.6 * chosen["w_um"] / 40, rel=1e-6)
    assert chosen["eta_pct"] == pytest.approx(100 / (chosen["pdc_mw"] + chosen["pdriver_mw"]), rel=1e-6)


@pytest.mark.parametrize("options, message", [
    (("--driver-run", f"tt={os.path.join(CASES, 'driver_run_garbled.log')}", "--driver-width", "40"), "vga_v is not a number"),
    (("--driver-run", f"tt={os.path.join(CASES, 'absent.log')}", "--driver-width", "40"), "driver run log missing"),
    (("--driver-run", f"tt={os.path.join(CASES, 'driver_run.log')}",), "needs a positive --driver-width"),
    (("--driver-run", f"tt={os.path.join(CASES, 'driver_run.log')}", "--driver-width", "40", "--stress-corners", "tt,ss_cold",
      "--table", f"ss_cold={case('linear')}", "--caps", f"ss_cold={case('caps')}"), "no --driver-run for ss_cold"),
])
def test_bad_driver_run_fails(tmp_path, options, message):
    base = ["--table", case("linear"), "--caps", case("caps"), "--vrf", "0.6"]
    if "--stress-corners" not in options:
        base += ["--stress-corners", "tt"]
    result = run_map(tmp_path, *base, *options)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "point.json").exists()


# EFFICIENCY AT EVERY CORNER
def test_no_point_reaches_the_efficiency_budget(tmp_path):
    result = run_map(tmp_path, "--table", case("leaky"), "--caps", case("caps"), "--stress-corners", "tt")
    assert result.returncode == 1
    assert "no point of the map reaches the 22 % efficiency budget at tt" in result.stderr
    assert "Design map at tt" in result.stdout
    assert not (tmp_path / "point.json").exists()
    assert 0 < (tmp_path / "eta.png").stat().st_size < 100_000


def test_compromise_is_marked_when_no_point_holds_every_corner(tmp_path):
    result = run_map(tmp_path, "--table", case("linear"), "--caps", case("caps"),
                     "--table", f"ss_cold={case('leaky')}", "--caps", f"ss_cold={case('caps')}",
                     "--stress-corners", "tt,ss_cold", "--vrf", "0.6")
    assert result.returncode == 0, result.stderr
    assert "holds 22 % efficiency and the stress rule at every corner" in result.stdout
    assert "compromise, with the highest worst-corner efficiency" in result.stdout
    document = json.loads((tmp_path / "point.json").read_text())
    chosen, stress = document["chosen"], document["stress"]
    compromise = document["compromise"]
    assert compromise["worst_corner"] == "ss_cold"
    assert stress["tt"]["pass"] and stress["tt"]["eta_pct"] >= 22.0
    assert all(failure.startswith(designmap.SOFT_RULES) for failure in stress["ss_cold"]["failures"])
    assert {miss["corner"] for miss in compromise["misses"]} == {"ss_cold"}
    assert len(compromise["misses"]) == len(stress["ss_cold"]["failures"])
    for miss in compromise["misses"]:
        assert f"  {miss['text']}\n" in result.stdout
    miss = next(miss for miss in compromise["misses"] if miss["rule"] == "efficiency")
    assert miss["amount"] == pytest.approx(22.0 - stress["ss_cold"]["eta_pct"])
    assert f"efficiency at ss_cold: {miss['value']:.1f} %, {miss['amount']:.1f} points below the 22 % rule" in result.stdout
    assert 0 < (tmp_path / "eta.png").stat().st_size < 100_000

    # Known answer: the leaky table's constant current adds only to the DC power at ss_cold.
    point = {"vgb": chosen["vgb_v"], "vga": chosen["vga_v"], "vdd": 1.0, "vrf": 0.6, "width": chosen["w_um"],
             "w_over_l": chosen["w_over_l"], "inductance": chosen["inductance_nh"] * 1e-9, "rp": chosen["rp_ohm"],
             "cs": chosen["cs_pf"] * 1e-12, "cp": chosen["cp_pf"] * 1e-12, "power": 1e-3}
    caps = load_grid(case("caps"), designmap.CAP_COLUMNS)
    linear = designmap.corner_stress(point, designmap.CORNERS["ss_cold"], table("linear"), caps)
    added = make_cases.LEAKAGE * chosen["w_over_l"] * 0.95 / 1e-3
    assert 100 / miss["value"] == pytest.approx(100 / linear["eta_pct"] + added, rel=1e-6)

    # No point that holds the stress rule at both corners does better at its worst corner.
    tables = {"tt": (table("linear"), caps), "ss_cold": (table("leaky"), caps)}
    grid = designmap.evaluate_map(table("linear"), caps, 0.6, 1.0, 1e-3, 10.0)
    best = -math.inf
    for i, j in zip(*np.nonzero(100 * grid["eta"] >= 22.0)):
        results = designmap.stress_check(designmap.point_at(grid, i, j, 1.0, 1e-3, 10.0), tables,
                                         ["tt", "ss_cold"], False)
        if all(designmap.soft_only(result) for result in results.values()):
            best = max(best, min(result["eta_pct"] for result in results.values()))
    assert compromise["worst_eta_pct"] == pytest.approx(best)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_misses_give_each_rule_and_its_amount(order):
    def corner(eta, vds, knee, reach_status, reach_vgb, reach_pout):
        return {"eta_pct": eta, "vds_peak": vds, "vgd_peak": 1.2, "knee": knee, "cal": {"pout_dbm": 0.0},
                "reach": {"status": reach_status, "vgb": reach_vgb, "pout_dbm": reach_pout}}

    corners = {"tt": corner(23.0, 1.90, 0.15, "reached", 1.13, 0.75),
               "ss_cold": corner(20.5, 1.80, 0.30, "below", 1.25, 0.40)}
    misses = designmap.rule_misses({name: corners[name] for name in order})
    found = {(miss["corner"], miss["rule"]): miss["amount"] for miss in misses}
    assert found == pytest.approx({("tt", "VDS peak"): 0.05, ("tt", "knee"): 0.05, ("tt", "reach"): 0.03,
                                   ("ss_cold", "efficiency"): 1.5, ("ss_cold", "reach"): 0.35})
    assert "+0.75 dB at ss_cold: out of reach, at most +0.40 dB (VGB 1.250 V), 0.35 dB short" in [
        miss["text"] for miss in misses]


def test_no_compromise_without_a_point_that_holds_the_stress_rule(tmp_path):
    result = run_map(tmp_path, "--table", case("linear"), "--caps", case("caps"),
                     "--table", f"ss_cold={case('leaky')}", "--caps", f"ss_cold={case('caps')}",
                     "--stress-corners", "tt,ss_cold", "--vrf", "0.7")
    assert result.returncode == 1
    assert "no compromise is marked" in result.stderr
    assert not (tmp_path / "point.json").exists()


@pytest.mark.parametrize("worst, chosen", [((20.0, 21.0), 1), ((21.0, 20.0), 0)])
def test_compromise_takes_the_best_worst_corner_in_both_orders(monkeypatch, worst, chosen):
    grid = designmap.evaluate_map(table("linear"), load_grid(case("caps"), designmap.CAP_COLUMNS), 0.6, 1.0,
                                  1e-3, 10.0)
    ranked = sorted(zip(*np.nonzero(100 * grid["eta"] >= 22.0)), key=lambda ij: -grid["eta"][ij])
    tops = {(float(grid["vgb"][ij]), float(grid["vga"][ij])): number for number, ij in enumerate(ranked[:2])}

    # The two best points miss on efficiency alone at ss_cold, every other point fails on stress there.
    def corner_stress(point, corner, table_, caps, driver=None):
        key = (point["vgb"], point["vga"])
        if corner.name == "tt":
            return {"corner": "tt", "eta_pct": 25.0, "failures": [], "pass": True}
        if key in tops:
            eta = worst[tops[key]]
            return {"corner": corner.name, "eta_pct": eta, "failures": [f"efficiency {eta:.1f} % below 22 %"],
                    "pass": False}
        return {"corner": corner.name, "eta_pct": 30.0, "failures": ["VDS peak 1.900 V"], "pass": False}

    monkeypatch.setattr(designmap, "corner_stress", corner_stress)
    tables = {"tt": (None, None), "ss_cold": (None, None)}
    point, _, _, shortfall = designmap.search(table("linear"), load_grid(case("caps"), designmap.CAP_COLUMNS),
                                              tables, ["tt", "ss_cold"], 1.0, 1e-3, 10.0, [0.6])
    expected = ranked[chosen]
    assert (point["vgb"], point["vga"]) == (float(grid["vgb"][expected]), float(grid["vga"][expected]))
    assert shortfall["worst_corner"] == "ss_cold"
    assert shortfall["worst_eta_pct"] == max(worst)


@pytest.mark.parametrize("p_driver_mw, passes", [(0.6, True), (6.0, False)])
def test_corner_fails_below_the_efficiency_budget(tmp_path, p_driver_mw, passes):
    log = tmp_path / "driver.log"
    log.write_text(f"p_driver_mw = {p_driver_mw}\nvga_v = 0.4\n")
    driver = {"corner": "tt", "runs": {"tt": designmap.read_driver_run(str(log), 40.0)}}
    caps = load_grid(case("caps"), designmap.CAP_COLUMNS)
    point = {"vgb": 0.45, "vga": 0.4, "vdd": 1.0, "vrf": 0.6, "width": 40.0, "w_over_l": 40 / 0.15,
             "inductance": 3.75e-9, "rp": 577.0, "cs": 1.6e-12, "cp": 2.0e-12, "power": 1e-3}
    result = designmap.corner_stress(point, designmap.CORNERS["tt"], table("linear"), caps, driver)
    below = [failure for failure in result["failures"] if failure.startswith("efficiency")]
    assert (result["eta_pct"] >= 22.0) is passes
    assert bool(below) is not passes


# BUILT STAGE
def test_built_stage_is_read_from_the_netlists():
    built = designmap.read_built_stage(os.path.join(CASES, "designmap_core.spice"),
                                       os.path.join(CASES, "designmap_inductor.spice"))
    assert built["width"] == pytest.approx(40.0)
    assert built["cs"] == pytest.approx(2e-15 * (20 * 25 + 10 * 10))
    assert built["cp"] == pytest.approx(2e-15 * 30 * 20)
    assert built["inductance"] == pytest.approx(2.5e-9)
    assert built["rp"] == pytest.approx(8 * OMEGA * 2.5e-9)


@pytest.mark.parametrize("old, new, message", [
    ("XCS1 rf_out drain", "XCS1 rf_out gate", None),
    ("XCP rf_out vss", "XCP rf_out vdd_pa", "no MIM capacitor from rf_out to vss"),
    ("XM1 drain", "XM1 gate", "no output device on drain"),
    ("w=29.85", "w=2x9", "is not a number"),
    (".ends pa_core", "", "no complete subcircuit pa_core"),
])
def test_garbled_built_netlist_fails(tmp_path, old, new, message):
    with open(os.path.join(CASES, "designmap_core.spice")) as handle:
        text = handle.read()
    core = tmp_path / "core.spice"
    core.write_text(text.replace(old, new))
    inductor = os.path.join(CASES, "designmap_inductor.spice")
    if message is None:
        built = designmap.read_built_stage(str(core), inductor)
        assert built["cs"] == pytest.approx(2e-15 * 10 * 10)
        return
    with pytest.raises(designmap.DesignError, match=message):
        designmap.read_built_stage(str(core), inductor)


def test_built_stage_needs_its_inductance(tmp_path):
    inductor = tmp_path / "inductor.spice"
    inductor.write_text(".subckt inductor_q10 a b\n.param qind=10\nL1 a b 1n\n.ends inductor_q10\n")
    with pytest.raises(designmap.DesignError, match="no .param lind"):
        designmap.read_built_stage(os.path.join(CASES, "designmap_core.spice"), str(inductor))


def test_built_stage_at_the_maps_own_point_predicts_what_the_map_does(tmp_path):
    base = ["--table", case("linear"), "--caps", case("caps"), "--stress-corners", "tt", "--vrf", "0.6",
            "--driver-width", "40"]
    first = run_map(tmp_path, *base, "--driver-run", f"tt={os.path.join(CASES, 'driver_run.log')}")
    assert first.returncode == 0, first.stderr
    chosen = json.loads((tmp_path / "point.json").read_text())["chosen"]

    # The driver log gives the chosen swing, so the map and the built stage share one gate drive.
    log = tmp_path / "driver.log"
    log.write_text(f"p_driver_mw = 0.6\nvga_v = {chosen['vga_v']:.9f}\n")
    core = tmp_path / "core.spice"
    sides = {name: math.sqrt(chosen[f"{name}_pf"] * 1e-12 / 2e-15) - 0.15 for name in ("cs", "cp")}
    core.write_text(".subckt pa_core drv ibias drain rf_out vdd_pa vss\n"
                    f"XM1 drain gate vss vss sky130_fd_pr__nfet_01v8 w={chosen['w_um']:.9f} l=0.15\n"
                    f"XCS rf_out drain sky130_fd_pr__cap_mim_m3_1 w={sides['cs']:.9f} l={sides['cs']:.9f}\n"
                    f"XCP rf_out vss sky130_fd_pr__cap_mim_m3_1 w={sides['cp']:.9f} l={sides['cp']:.9f}\n"
                    ".ends pa_core\n")
    inductor = tmp_path / "inductor.spice"
    inductor.write_text(f".subckt inductor_q10 a b\n.param lind={chosen['inductance_nh']:.9f}n qind=10\n"
                        ".ends inductor_q10\n")
    second = run_map(tmp_path, *base, "--driver-run", f"tt={log}", "--built-core", str(core),
                     "--built-inductor", str(inductor))
    assert second.returncode == 0, second.stderr
    document = json.loads((tmp_path / "point.json").read_text())
    assert document["chosen"]["vgb_v"] == pytest.approx(chosen["vgb_v"])
    built = document["built"]["stress"]["tt"]["cal"]
    assert built["eta_pct"] == pytest.approx(chosen["eta_pct"], abs=0.1)
    assert built["vgb"] == pytest.approx(chosen["vgb_v"], abs=0.005)
    assert built["pout_dbm"] == pytest.approx(0.0, abs=0.01)
    assert "Built stage from" in second.stdout


def test_built_stage_is_written_when_no_point_passes(tmp_path):
    result = run_map(tmp_path, "--table", case("leaky"), "--caps", case("caps"), "--stress-corners", "tt",
                     "--driver-run", f"tt={os.path.join(CASES, 'driver_run.log')}", "--driver-width", "40",
                     "--built-core", os.path.join(CASES, "designmap_core.spice"),
                     "--built-inductor", os.path.join(CASES, "designmap_inductor.spice"))
    assert result.returncode == 1
    assert "efficiency budget" in result.stderr
    document = json.loads((tmp_path / "point.json").read_text())
    assert document["chosen"] is None
    assert "efficiency budget" in document["search_failure"]
    assert document["built"]["stress"]["tt"]["cal"]["eta_pct"] < 22.0


@pytest.mark.parametrize("options, message", [
    (("--built-core", os.path.join(CASES, "designmap_core.spice")), "go together"),
    (("--built-core", os.path.join(CASES, "designmap_core.spice"),
      "--built-inductor", os.path.join(CASES, "designmap_inductor.spice")), "needs the driver bench"),
])
def test_built_stage_options_fail_alone(tmp_path, options, message):
    result = run_map(tmp_path, "--table", case("linear"), "--caps", case("caps"), "--stress-corners", "tt",
                     "--vrf", "0.6", *options)
    assert result.returncode != 0
    assert message in result.stderr
