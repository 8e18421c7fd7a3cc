import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import whole_measure as wm  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_window(path, amplitude=0.31623, h2=0.0, h3=0.0, ipa=-4e-3, i18=-1e-4, periods=122, points=64,
                 rf_in=None):
    """A window file; rf_in = (conductance, capacitance) adds the whole bench's carrier columns."""
    samples = periods * points
    time = 20e-9 + np.arange(samples) / (wm.F0 * points)
    phase = 2 * math.pi * wm.F0 * (time - time[0])
    vout = amplitude * (np.sin(phase) + h2 * np.sin(2 * phase + 0.3) + h3 * np.cos(3 * phase))
    columns = [time, vout, np.full(samples, 1.0), np.full(samples, ipa), np.full(samples, 1.8), np.full(samples, i18)]
    names = wm.COLUMNS
    if rf_in is not None:
        conductance, capacitance = rf_in
        # 0.5 V on a 0.5 V mean into G parallel C; the source's current is the pin's, negated
        vin = 0.5 + 0.5 * np.sin(phase)
        pin = 0.5 * conductance * np.sin(phase) + 0.5 * capacitance * 2 * math.pi * wm.F0 * np.cos(phase)
        columns += [vin, -pin]
        names = wm.WHOLE_COLUMNS
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return str(path)


def test_zero_dbm_sine(tmp_path):
    figures = wm.window_figures(wm.read_window(write_window(tmp_path / "w.dat")))
    assert figures["pout_dbm"] == pytest.approx(0.0, abs=0.01)
    assert figures["efficiency_pct"] == pytest.approx(25.0, abs=0.05)
    assert figures["ptotal_mw"] == pytest.approx(4.18, abs=0.001)


def test_half_amplitude_is_six_db_down(tmp_path):
    figures = wm.window_figures(wm.read_window(write_window(tmp_path / "w.dat", amplitude=0.158115)))
    assert figures["pout_dbm"] == pytest.approx(-6.02, abs=0.01)


def test_crest_of_a_pure_sine_is_zero(tmp_path):
    figures = wm.window_figures(wm.read_window(write_window(tmp_path / "w.dat")))
    assert figures["crest_db"] == pytest.approx(0.0, abs=0.01)


def test_crest_of_an_in_phase_third_harmonic(tmp_path):
    # sin(x) - 0.1 sin(3x) peaks at x = 90 degrees with 1.1 times the fundamental
    path = tmp_path / "w.dat"
    write_window(path)
    window = wm.read_window(str(path))
    phase = 2 * math.pi * wm.F0 * (window["tw"] - window["tw"][0])
    window["vout"] = 0.31623 * (np.sin(phase) - 0.1 * np.sin(3 * phase))
    assert wm.window_figures(window)["crest_db"] == pytest.approx(20 * math.log10(1.1), abs=0.01)


def test_harmonics_in_dbc(tmp_path):
    figures = wm.window_figures(wm.read_window(write_window(tmp_path / "w.dat", h2=0.1, h3=0.0316228)))
    assert figures["h2_dbc"] == pytest.approx(-20.0, abs=0.01)
    assert figures["h3_dbc"] == pytest.approx(-30.0, abs=0.01)


def test_supply_sign_is_checked(tmp_path):
    with pytest.raises(wm.MeasureError, match="not a supply"):
        wm.window_figures(wm.read_window(write_window(tmp_path / "w.dat", ipa=4e-3)))


def test_fractional_window_fails(tmp_path):
    path = write_window(tmp_path / "w.dat", periods=122, points=63)
    window = wm.read_window(path)
    window = {name: values[:-10] for name, values in window.items()}
    with pytest.raises(wm.MeasureError, match="whole number"):
        wm.window_figures(window)


def test_worst_landing_known_answer():
    assert wm.worst_landing(-0.12, 0.18) == pytest.approx(0.42)


def test_worst_landing_below_target_on_both_codes():
    # both codes low: the landing's mirror image across one step is the worst
    assert wm.worst_landing(-0.35, -0.05) == pytest.approx(0.65)
    assert wm.worst_landing(-0.05, -0.35) == pytest.approx(0.35)


def test_worst_landing_both_orders():
    assert wm.worst_landing(0.18, -0.12) == pytest.approx(0.48)
    assert wm.worst_landing(0.5, 0.2) == pytest.approx(0.8)
    assert wm.worst_landing(0.2, 0.5) == pytest.approx(0.5)


def test_worst_landing_missing_input():
    with pytest.raises(wm.MeasureError):
        wm.worst_landing(None, 0.1)
    with pytest.raises(wm.MeasureError):
        wm.worst_landing(0.1, float("nan"))


def test_missing_file():
    with pytest.raises(wm.MeasureError, match="missing"):
        wm.read_window(os.path.join(CASES, "no_such_window.dat"))


def test_missing_column():
    with pytest.raises(wm.MeasureError, match="expected columns"):
        wm.read_window(os.path.join(CASES, "whole_window_missing_column.dat"))


def test_not_a_number():
    with pytest.raises(wm.MeasureError, match="not a number"):
        wm.read_window(os.path.join(CASES, "whole_window_not_a_number.dat"))


def test_main_fails_on_empty_folder(tmp_path, capsys):
    assert wm.main(["whole_measure", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


# CODE WINDOW

def test_code_room_known_answer():
    # code 19: 11 codes to the top edge, bias 3 sigma 3 x (0.1141 + 0.0206 x 19) = 1.5165 codes
    assert wm.code_room(19, 0.3) == pytest.approx((11 - 1.5165) * 0.3, abs=1e-4)


def test_code_room_takes_the_nearer_edge():
    low = wm.code_room(10, 0.3)
    high = wm.code_room(28, 0.3)
    assert low == pytest.approx((2 - 3 * (0.1141 + 0.206)) * 0.3, abs=1e-4)
    assert high == pytest.approx((2 - 3 * (0.1141 + 0.0206 * 28)) * 0.3, abs=1e-4)
    assert low > high


def test_code_room_grows_with_the_step():
    assert wm.code_room(27, 0.3) == pytest.approx(2 * wm.code_room(27, 0.15))


@pytest.mark.parametrize("step", [None, 0.0, -0.2, float("nan")])
def test_code_room_rejects_a_missing_step(step):
    with pytest.raises(wm.MeasureError):
        wm.code_room(17, step)


def test_code_room_rejects_a_code_outside_five_bits():
    with pytest.raises(wm.MeasureError):
        wm.code_room(32, 0.3)


def test_read_code_from_run_log():
    assert wm.read_code(os.path.join(CASES, "whole_run.log")) == 17


def test_read_code_missing_log(tmp_path):
    with pytest.raises(wm.MeasureError, match="missing"):
        wm.read_code(str(tmp_path / "run.log"))


@pytest.mark.parametrize("text, message", [
    ("clipped = 0\n", "found 0"),
    ("code = 17\ncode = 18\n", "found 2"),
    ("code = seventeen\n", "not a number"),
    ("code = 17.5\n", "5-bit"),
])
def test_read_code_garbled_log(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(wm.MeasureError, match=message):
        wm.read_code(str(path))


# RF_IN DRIVE

def test_rf_in_drive_known_answer(tmp_path):
    # 1 mS with 0.5 V peak takes 0.125 mW; the 100 fF carries only reactive current
    path = write_window(tmp_path / "w.dat", rf_in=(1e-3, 100e-15))
    window = wm.read_window(path, wm.WHOLE_COLUMNS)
    assert wm.rf_in_drive_mw(window["vrf_in"], window["irf_in"]) == pytest.approx(0.125, abs=0.001)


def test_rf_in_drive_rejects_a_swapped_sign(tmp_path):
    path = write_window(tmp_path / "w.dat", rf_in=(1e-3, 100e-15))
    window = wm.read_window(path, wm.WHOLE_COLUMNS)
    with pytest.raises(wm.MeasureError, match="passive"):
        wm.rf_in_drive_mw(window["vrf_in"], -window["irf_in"])


def whole_folder(folder, rf_in=(1e-3, 100e-15)):
    write_window(folder / "window_cal.dat", rf_in=rf_in)
    write_window(folder / "window_forced.dat", amplitude=0.3273, rf_in=rf_in)
    (folder / "run.log").write_text("code = 17\nclipped = 0\n")


def test_main_prints_rf_in_drive(tmp_path, capsys):
    whole_folder(tmp_path)
    assert wm.main(["whole_measure", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "rf_in_drive_mw = 0.1250" in lines
    assert "ptotal_mw = 4.1800" in lines


def test_main_fails_without_rf_in_columns(tmp_path, capsys):
    whole_folder(tmp_path)
    write_window(tmp_path / "window_cal.dat")
    assert wm.main(["whole_measure", str(tmp_path)]) == 1
    assert "expected columns" in capsys.readouterr().err
