import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import pa_measure  # noqa: E402
from test_whole_measure import write_window  # noqa: E402


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_crest_of_pure_sine_is_zero(tmp_path, capsys):
    write_window(tmp_path / "window_code16")
    assert pa_measure.main(["pa_measure", str(tmp_path)]) == 0
    assert float(printed(capsys)["crest_db_c16"]) == pytest.approx(0.0, abs=0.01)


def test_crest_with_third_harmonic(tmp_path, capsys):
    write_window(tmp_path / "window_code16", h3=0.1)
    assert pa_measure.main(["pa_measure", str(tmp_path)]) == 0
    assert float(printed(capsys)["crest_db_c16"]) > 0.3


def test_step_between_neighbour_codes(tmp_path, capsys):
    write_window(tmp_path / "window_code16", amplitude=0.31623)
    write_window(tmp_path / "window_code17", amplitude=0.31623 * 10 ** (0.25 / 20))
    assert pa_measure.main(["pa_measure", str(tmp_path)]) == 0
    lines = printed(capsys)
    assert float(lines["step_db_c17"]) == pytest.approx(0.25, abs=0.005)
    assert float(lines["pout_dbm_c16"]) == pytest.approx(0.0, abs=0.01)


def test_empty_folder_fails(tmp_path, capsys):
    assert pa_measure.main(["pa_measure", str(tmp_path)]) == 1
    assert "no window_code" in capsys.readouterr().err
