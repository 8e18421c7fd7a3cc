import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
MODEL = os.path.join(HERE, "..", "model")
sys.path.insert(0, MODEL)
import compare  # noqa: E402
import fit  # noqa: E402

SQUARE_LAW = os.path.join(HERE, "cases", "model_params_square_law.txt")


def build(tmp_path, top):
    binary = str(tmp_path / f"{top}.vvp")
    sources = [os.path.join(MODEL, "pa_model.sv"), os.path.join(MODEL, f"{top}.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True)
    return binary


def run(binary, *plusargs):
    return subprocess.run(["vvp", "-n", binary] + list(plusargs), capture_output=True, text=True)


def checks(output):
    lines = {}
    for line in output.splitlines():
        if line.startswith("check "):
            fields = line.split()
            lines[fields[1]] = dict(field.split("=") for field in fields[2:])
    return lines


def test_square_law_stage_by_hand(tmp_path):
    result = run(build(tmp_path, "model_table"), f"+model_params={SQUARE_LAW}")
    assert result.returncode == 0, result.stdout + result.stderr
    row = compare.parse_model_table(result.stdout)[16]

    # gate bias: foot at sqrt(I / Is) = 1 plus 32 uA across 10 kohm
    ut = fit.thermal_voltage(27.0)
    vgb = 0.5 + 2 * ut * math.log(math.e - 1) + 0.32
    assert row["vgb_v"] == pytest.approx(vgb, abs=1e-5)

    # i = beta (VGB + VGA cos)^2: I1 = 2 beta VGB VGA into 50 ohm, I2 = beta VGA^2 / 2
    first = 2 * 0.01 * vgb * 0.2
    pout_mw = (50 * first) ** 2 / 100 * 1e3
    assert row["pout_dbm"] == pytest.approx(10 * math.log10(pout_mw), abs=0.005)
    omega = 2 * math.pi * 2.45e9
    z2 = 1 / abs(1 / 50 + 1j * (2 * omega * 4.2199576694e-12 - 1 / (2 * omega * 1e-9)))
    assert row["h2_dbc"] == pytest.approx(20 * math.log10(z2 * 0.01 * 0.04 / 2 / (50 * first)), abs=0.02)
    assert row["h3_dbc"] < -100
    supply_mw = 1e3 * (0.01 * (vgb ** 2 + 0.2 ** 2 / 2) + 1e-3)
    assert row["supply_mw"] == pytest.approx(supply_mw, rel=1e-4)
    assert row["efficiency_pct"] == pytest.approx(100 * pout_mw / supply_mw, rel=1e-3)


def test_trip_level_and_enable(tmp_path):
    binary = build(tmp_path, "model_check")
    power = compare.parse_model_table(run(build(tmp_path, "model_table"), f"+model_params={SQUARE_LAW}").stdout)
    low = run(binary, f"+model_params={SQUARE_LAW}", f"+trip_dbm={power[16]['pout_dbm'] - 0.01:.4f}")
    high = run(binary, f"+model_params={SQUARE_LAW}", f"+trip_dbm={power[16]['pout_dbm'] + 0.01:.4f}")
    below, over = checks(high.stdout), checks(low.stdout)
    assert over["en_settled"]["above"] == "1"
    assert below["en_settled"]["above"] == "0"
    for label in ("en_low", "en_rising", "carrier_low", "en_falling"):
        assert float(over[label]["pout_dbm"]) == -200.0
        assert over[label]["above"] == "0"


def test_code_change_waits_for_the_gate(tmp_path):
    result = run(build(tmp_path, "model_check"), f"+model_params={SQUARE_LAW}")
    lines = checks(result.stdout)
    assert lines["code_changed"]["pout_dbm"] == lines["en_settled"]["pout_dbm"]
    assert float(lines["code_settled"]["pout_dbm"]) > float(lines["en_settled"]["pout_dbm"])


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("rb_ohm 10000\n", ""), "lacks parameter rb_ohm"),
    (lambda text: text.replace("rb_ohm 10000", "rb_ohm 10000 ohm"), "unparsed line"),
    (lambda text: text.replace("rb_ohm 10000", "rb_ohm ten"), "unparsed line"),
    (lambda text: text + "rb_ohm 10000\n", "given twice"),
    (lambda text: text.replace("rb_ohm", "rb_kohm"), "unknown parameter"),
])
def test_bad_parameter_file_stops_the_model(tmp_path, edit, message):
    with open(SQUARE_LAW) as handle:
        path = tmp_path / "params.txt"
        path.write_text(edit(handle.read()))
    result = run(build(tmp_path, "model_table"), f"+model_params={path}")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_parameter_file_stops_the_model(tmp_path):
    result = run(build(tmp_path, "model_table"), f"+model_params={tmp_path / 'absent.txt'}")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


def test_garbled_trip_level_stops_the_model(tmp_path):
    result = run(build(tmp_path, "model_check"), f"+model_params={SQUARE_LAW}", "+trip_dbm=0dBm")
    assert result.returncode != 0
    assert "not a number" in result.stdout + result.stderr
