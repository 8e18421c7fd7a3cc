import os
import re
import shutil
import subprocess
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIMULATING = ("designmap", "pa", "crossings", "mismatch", "model", "model-params", "sweep", "datasheet", "signoff",
              "layout")
SIMULATION = re.compile(r"\bsignoff (sim|run)\b|\bscripts/(pa|sweep)\.tcl\b|\bdesignmap/designmap\.py\b|\bngspice\b")


def tracked_copy(folder):
    """The tracked files as they stand in the work tree, without build/, as a fresh clone has them."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert listed.returncode == 0 and listed.stdout, f"git ls-files failed: {listed.stderr}"
    for name in listed.stdout.split("\0"):
        source = os.path.join(ROOT, name)
        if not name or name.startswith("build/") or not os.path.isfile(source):
            continue
        target = os.path.join(folder, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy(source, target)
    return folder


def dry_run(folder, target):
    result = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/pdk")))
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def draws_core(line):
    return re.search(r"\bmagic\b", line) is not None and "layout/pa_core.tcl" in line


def order_fault(lines):
    """Why the dry run would simulate before the core is drawn, or None when it draws first."""
    drawn = next((number for number, line in enumerate(lines) if draws_core(line)), None)
    simulated = next((number for number, line in enumerate(lines) if SIMULATION.search(line)), None)
    if simulated is None:
        return "no simulation command"
    if drawn is None:
        return f"simulates ({lines[simulated].strip()[:60]}) without drawing pa_core"
    if drawn > simulated:
        return f"simulates ({lines[simulated].strip()[:60]}) before drawing pa_core"
    return None


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    return tracked_copy(str(tmp_path_factory.mktemp("fresh")))


# FRESH CLONE
@pytest.mark.parametrize("target", SIMULATING)
def test_fresh_clone_draws_the_core_before_simulating(fresh, target):
    assert not os.path.exists(os.path.join(fresh, "build"))
    assert order_fault(dry_run(fresh, target)) is None


def test_check_fails_without_the_dependency(tmp_path):
    folder = tracked_copy(str(tmp_path))
    makefile = os.path.join(folder, "Makefile")
    with open(makefile) as handle:
        text = handle.read()
    cut = re.sub(r"^pa: (.*)\$\(LAYOUT_GDS\)", r"pa: \1", text, flags=re.M)
    assert cut != text
    with open(makefile, "w") as handle:
        handle.write(cut)
    assert "without drawing pa_core" in order_fault(dry_run(folder, "pa"))


def test_no_output_thrown_away(fresh):
    for target in SIMULATING + ("layout-gds",):
        for line in dry_run(fresh, target):
            assert not re.search(r">\s*/dev/null", line), f"make {target}: {line.strip()}"


# STALE CORE
def set_times(folder, newest):
    """Sources an hour back and the drawn core at now, then one named file made newer."""
    gds = os.path.join(folder, "build", "layout", "pa_core.gds")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    with open(gds, "w") as handle:
        handle.write("drawn")
    now = os.path.getmtime(gds)
    for name in ("layout/pa_core.tcl", "spice/pa_core.spice"):
        os.utime(os.path.join(folder, name), (now - 3600, now - 3600))
    if newest:
        os.utime(os.path.join(folder, newest), (now + 60, now + 60))


@pytest.mark.parametrize("newest, redrawn", [(None, False), ("layout/pa_core.tcl", True),
                                             ("spice/pa_core.spice", True)])
def test_core_is_redrawn_only_when_stale(tmp_path, newest, redrawn):
    folder = tracked_copy(str(tmp_path))
    set_times(folder, newest)
    lines = dry_run(folder, "layout-gds")
    assert any(draws_core(line) for line in lines) is redrawn


# CORNERS
def test_corner_lists_name_every_ci_corner(fresh):
    with open(os.path.join(ROOT, "signoff", "adamant_wren.limits.toml"), "rb") as handle:
        corners = {corner["name"] for corner in tomllib.load(handle)["corner"]}
    assert len(corners) == 5
    model = " ".join(dry_run(fresh, "model-params"))
    stress = " ".join(dry_run(fresh, "designmap"))
    assert set(re.search(r"--corner (\S+)", model).group(1).split(",")) == corners
    assert set(re.search(r"--stress-corners (\S+)", stress).group(1).split(",")) == corners
    with open(os.path.join(ROOT, "scripts", "pa.tcl")) as handle:
        accepted = re.search(r"^\s*(tt .*) \{set signoff_corner \$corner\}", handle.read(), re.M).group(1)
    assert set(accepted.split(" - ")) == corners
