import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import fit  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run_folder(tmp_path, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "run.log")
    return str(tmp_path)


def test_dac_run_at_tt_gives_r_b(tmp_path):
    # res_high_po at 1.41 um by 45.67 um is about 10.8 kohm at tt
    rows = bench.read_dac(run_folder(tmp_path, "model_dac_run.log"))
    fitted, quality = fit.fit_dac(rows, 27.0)
    assert fitted["rb_ohm"] == pytest.approx(10.8e3, rel=0.01)
    assert fitted["rf_ohm"] == pytest.approx(3.0e3, rel=0.01)
    assert quality["dac_error_mv"] < 1.0


def test_garbled_dac_run_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unparsed line"):
        bench.read_dac(run_folder(tmp_path, "model_dac_garbled.log"))


def test_dac_run_with_an_error_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no such vector"):
        bench.read_dac(run_folder(tmp_path, "model_dac_error.log"))


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(OSError):
        bench.read_dac(str(tmp_path))


def test_pa_runs_cover_every_code_once_in_single_steps_down():
    codes = [code for run in bench.PA_RUNS for code in run]
    assert sorted(codes) == list(range(32))
    for run in bench.PA_RUNS:
        assert all(first - second == 1 for first, second in zip(run, run[1:]))


def test_low_codes_settle_longer():
    starts, _, _ = bench.window_plan([9, 8, 7, 2, 1])
    window = 24 / 2.45
    assert [later - earlier - window for earlier, later in zip(starts, starts[1:])] == pytest.approx(
        [40.0, 100.0, 160.0, 250.0], rel=1e-3)


def test_code_sources_step_at_the_window_ends():
    starts, switches, stop = bench.window_plan([31, 30, 29])
    assert starts[0] == pytest.approx(bench.SETTLE_NS)
    assert switches[0] - starts[0] == pytest.approx(24 / 2.45, rel=1e-6)
    assert starts[1] - switches[0] == pytest.approx(98 / 2.45, rel=1e-6)
    lines = bench.stepped_codes([31, 30, 29], switches)
    # bit 0 of 31, 30, 29 is 1, 0, 1
    source = next(line for line in lines.splitlines() if line.startswith("Vc0 "))
    assert source.split("pwl(")[1].split() == [
        "0", "{1*vdd18}", f"{switches[0]:.4f}n", "{1*vdd18}", f"{switches[0] + 0.1:.4f}n", "{0*vdd18}",
        f"{switches[1]:.4f}n", "{0*vdd18}", f"{switches[1] + 0.1:.4f}n", "{1*vdd18})"]
