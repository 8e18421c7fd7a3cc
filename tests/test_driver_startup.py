import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import driver_startup as ds  # noqa: E402

START = 20e-9
TAU = 20e-9
STEP = ds.PERIOD / 64


def settling_wave(final, initial, stop=420e-9, bump=0.0):
    """x with a carrier ripple that averages out over each period, settling exponentially from start."""
    time = np.arange(0.0, stop, STEP)
    x = np.full_like(time, initial)
    after = time >= START
    x[after] = final + (initial - final) * np.exp(-(time[after] - START) / TAU)
    x += 0.3 * np.sin(2 * np.pi * time / ds.PERIOD)
    x += bump * np.exp(-((time - 150e-9) / 10e-9) ** 2)
    return time, x


def write(path, time, x):
    with open(path, "w") as handle:
        handle.write(" time v(xdrv.x) v(en)\n")
        for t, value in zip(time, x):
            handle.write(f" {t:.10e} {value:.10e} 1.8\n")


# KNOWN ANSWER
# 0.1 V decaying with 20 ns falls inside 2 mV after 20 ns * ln(50) = 78.2 ns.
def test_rising_settle_time():
    final, settle, overshoot, _ = ds.settling(*settling_wave(0.46, 0.36), START)
    assert final == pytest.approx(0.46, abs=1e-4)
    assert settle == pytest.approx(TAU * np.log(50) * 1e9, abs=1.0)
    assert overshoot == pytest.approx(0.0, abs=0.01)


def test_falling_settle_time():
    final, settle, overshoot, _ = ds.settling(*settling_wave(0.46, 0.56), START)
    assert final == pytest.approx(0.46, abs=1e-4)
    assert settle == pytest.approx(TAU * np.log(50) * 1e9, abs=1.0)
    assert overshoot == pytest.approx(0.0, abs=0.01)


def test_time_constant_twice_as_long_doubles_settling():
    time, x = settling_wave(0.46, 0.36)
    slow = 0.46 - 0.1 * np.exp(-(time - START) / (2 * TAU)) + 0.3 * np.sin(2 * np.pi * time / ds.PERIOD)
    slow[time < START] = x[time < START]
    _, settle, _, _ = ds.settling(time, slow, START)
    assert settle == pytest.approx(2 * TAU * np.log(50) * 1e9, abs=1.5)


def test_overshoot_in_both_directions():
    _, _, up, _ = ds.settling(*settling_wave(0.46, 0.36, bump=0.005), START)
    _, _, down, _ = ds.settling(*settling_wave(0.46, 0.56, bump=-0.005), START)
    assert up == pytest.approx(5.0, abs=0.3)
    assert down == pytest.approx(5.0, abs=0.3)


def test_stop_cuts_the_idle_part():
    time, x = settling_wave(0.46, 0.36)
    final, _, _, _ = ds.settling(time, x + 0.1 * (time > 300e-9), START, stop=300e-9)
    assert final == pytest.approx(0.46, abs=1e-4)


# MISSING AND GARBLED INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(ds.MeasureError):
        ds.read(str(tmp_path / "startup_at_en"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "startup_at_en"
    path.write_text(" time v(xdrv.x) v(en)\n 0.0 0.4 1.8\n 1e-12 nan? 1.8\n")
    with pytest.raises(ds.MeasureError):
        ds.read(str(path))


def test_run_too_short_for_its_final_window_fails(tmp_path):
    path = tmp_path / "startup_at_en"
    time, x = settling_wave(0.46, 0.36, stop=40e-9)
    write(str(path), time, x)
    t, v = ds.read(str(path))
    with pytest.raises(ds.MeasureError):
        ds.settling(t, v, 60e-9)


def test_main_reads_both_runs(tmp_path, capsys):
    write(str(tmp_path / "startup_at_en"), *settling_wave(0.46, 0.36, stop=220e-9))
    time, x = settling_wave(0.40, 0.0, stop=620e-9)
    late = time >= 420e-9
    x[late] = 0.46 + (0.40 - 0.46) * np.exp(-(time[late] - 420e-9) / TAU) + 0.3 * np.sin(2 * np.pi * time[late] / ds.PERIOD)
    write(str(tmp_path / "startup_late"), time, x)
    assert ds.main(["driver_startup.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "startup_settle_ns = 78." in out
    assert "x_idle_v = 0.4000" in out
    assert "late_settle_ns = " in out


def test_main_fails_without_the_late_run(tmp_path):
    write(str(tmp_path / "startup_at_en"), *settling_wave(0.46, 0.36, stop=220e-9))
    assert ds.main(["driver_startup.py", str(tmp_path)]) == 1
