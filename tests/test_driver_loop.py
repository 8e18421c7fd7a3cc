import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import driver_loop as dl  # noqa: E402


def driver_text():
    with open(os.path.join(ROOT, "spice", "pa_driver.spice")) as handle:
        return handle.read()


def test_feedback_resistor_opened_at_drv():
    opened = dl.opened_driver("* header\n" + driver_text() + ".subckt other a b\n.ends other\n")
    lines = opened.splitlines()
    assert lines[0] == ".subckt pa_driver_loop rf_in en drv vdd_pa vss drv_loop"
    assert lines[-1] == ".ends pa_driver_loop"
    feedback = [line for line in lines if line.startswith("XRFB1")]
    assert feedback == [line for line in lines if "drv_loop" in line.split()[1:3]]
    assert feedback[0].split()[1:3] == ["drv_loop", "fbd"]
    # drv still reaches the stage's transistors, only the resistor's end moves
    assert any(line.startswith("XN1 drv ") for line in lines)
    assert ".subckt other" not in opened


def test_missing_driver_fails():
    with pytest.raises(dl.BenchError):
        dl.opened_driver(".subckt pa_core drv ibias drain rf_out vdd_pa vss\n.ends pa_core\n")


def test_two_resistors_on_drv_fail():
    text = driver_text().replace(".ends pa_driver",
                                 "XRX drv vss vss sky130_fd_pr__res_high_po w=0.35 l=10\n.ends pa_driver")
    with pytest.raises(dl.BenchError):
        dl.opened_driver(text)


def test_no_resistor_on_drv_fails():
    text = "\n".join(line for line in driver_text().splitlines() if not line.startswith("XRFB1"))
    with pytest.raises(dl.BenchError):
        dl.opened_driver(text)


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(dl.BenchError):
        dl.environment()
