import os
import subprocess
from dataclasses import dataclass

import numpy as np

from grid_table import TableError, write_grid


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str  # nom, high or low
    cap: str
    mim_factor: float  # MIM capacitance against typical


MIM_SPREAD = 0.115  # sw_cap_mim_ca of the kit's cap high and cap low corners

CORNERS = {
    "tt": Corner("tt", "tt", 27.0, 1.00, "nom", "nom", 1.0),
    "ss_cold": Corner("ss_cold", "ss", -20.0, 0.95, "high", "high", 1 + MIM_SPREAD),
    "ff_hot": Corner("ff_hot", "ff", 85.0, 1.05, "high", "high", 1 + MIM_SPREAD),
    "ff_cold": Corner("ff_cold", "ff", -20.0, 1.05, "high", "high", 1 + MIM_SPREAD),
    "ff_cold_hi18": Corner("ff_cold_hi18", "ff", -20.0, 1.05, "low", "low", 1 - MIM_SPREAD),
    # weakest crossing of the specification's ranges, where the reach rule binds
    "ss_hot_low": Corner("ss_hot_low", "ss", 85.0, 0.95, "high", "high", 1 + MIM_SPREAD),
}

DEVICE_W = 10.0  # um, one finger
DEVICE_L = 0.15  # um
DIFFUSION = 0.29  # um, contacted source or drain length

# SWEEP GRIDS
# The gate grid starts below zero because an AC-coupled gate swings below
# ground whenever VGA exceeds VGB.
ID_VG = (-0.6, 1.8, 0.01)
ID_VD = (0.0, 2.4, 0.01)
CAP_VG = (-0.6, 1.8, 0.1)
CAP_VD = (0.0, 2.4, 0.1)
CAP_FREQUENCY = 2.45e9

COMBINED = "libs.tech/combined"


def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def model_header(corner, pdk_root):
    base = os.path.join(pdk_root, "sky130A", COMBINED)
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    includes = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{corner.res}.spice",
        f"continuous/parameters_cap_{corner.cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/res_{rescap[corner.res]}__cap_{rescap[corner.cap]}.spice",
        f"rescap/res_{rescap[corner.res]}__cap_{rescap[corner.cap]}__lin.spice",
    ]
    for name in includes:
        path = os.path.join(base, name)
        if not os.path.isfile(path):
            raise TableError(f"model file {path} not found (is PDK_ROOT right?)")
        lines.append(f".include {path}")
    lines.append(f".temp {corner.temp:g}")
    return "\n".join(lines)


def device_line(name, drain, gate):
    area = DEVICE_W * DIFFUSION
    perimeter = 2 * (DEVICE_W + DIFFUSION)
    return (f"X{name} {drain} {gate} 0 0 sky130_fd_pr__nfet_01v8 w={DEVICE_W:g} l={DEVICE_L:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def sweep_deck(corner, pdk_root):
    vg_cap = axis(*CAP_VG)
    vd_cap = axis(*CAP_VD)
    body = f"""* nfet_01v8 drain current and capacitance sweep at {corner.name}
{model_header(corner, pdk_root)}

* DC TABLE
Vg g 0 0
Vd d 0 0
{device_line("dc", "d", "g")}

* CAPACITANCE, AC ON DRAIN
Vgdrive gdrive 0 dc 0 ac 0
Vddrive ddrive 0 dc 0 ac 1
{device_line("drain", "ddrive", "gdrive")}

* CAPACITANCE, AC ON GATE
Vggate ggate 0 dc 0 ac 1
Vdgate dgate 0 dc 0 ac 0
{device_line("gate", "dgate", "ggate")}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc Vd {ID_VD[0]} {ID_VD[1]} {ID_VD[2]} Vg {ID_VG[0]} {ID_VG[1]} {ID_VG[2]}
let id = -i(Vd)
wrdata dc_table.txt v(g) v(d) id
destroy all

let omega = 2*pi*{CAP_FREQUENCY:g}
let ig = 0
while ig < {len(vg_cap)}
  let vgv = {CAP_VG[0]} + ig*{CAP_VG[2]}
  let jd = 0
  while jd < {len(vd_cap)}
    let vdv = {CAP_VD[0]} + jd*{CAP_VD[2]}
    alter Vgdrive dc = $&vgv
    alter Vggate dc = $&vgv
    alter Vddrive dc = $&vdv
    alter Vdgate dc = $&vdv
    ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
    let cdd = imag(-i(Vddrive))/omega
    let cgd = imag(i(Vgdrive))/omega
    let cgg = imag(-i(Vggate))/omega
    let cdg = imag(i(Vdgate))/omega
    echo capacitance $&vgv $&vdv $&cgg $&cdd $&cgd $&cdg
    destroy
    let jd = jd + 1
  end
  let ig = ig + 1
end
.endc
.end
"""
    return body


def run_sweep(corner, folder, pdk_root=None, timeout=120):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set, so the kit's models cannot be found")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "sweep.sp")
    with open(deck, "w") as handle:
        handle.write(sweep_deck(corner, pdk_root))
    for stale in ("dc_table.txt", "sweep.log"):
        path = os.path.join(folder, stale)
        if os.path.exists(path):
            os.remove(path)

    try:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise TableError("ngspice not found on PATH, so the device sweep cannot run")
    except subprocess.TimeoutExpired:
        raise TableError(f"ngspice sweep at {corner.name} took longer than {timeout} s")
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "sweep.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise TableError(f"ngspice sweep at {corner.name} failed (exit {result.returncode}), "
                         f"see {folder}/sweep.log")

    id_path = os.path.join(folder, "nfet_id.csv")
    caps_path = os.path.join(folder, "nfet_caps.csv")
    write_grid(id_path, *parse_dc(os.path.join(folder, "dc_table.txt")))
    write_grid(caps_path, *parse_caps(log, folder))
    return id_path, caps_path


def parse_dc(path):
    if not os.path.isfile(path):
        raise TableError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, skiprows=1)
    vg = axis(*ID_VG)
    vd = axis(*ID_VD)
    if data.shape != (len(vg) * len(vd), 4):
        raise TableError(f"{path}: expected {len(vg) * len(vd)} rows of 4 columns, got {data.shape}")
    grid_vg = data[:, 1].reshape(len(vg), len(vd))
    grid_vd = data[:, 2].reshape(len(vg), len(vd))
    if np.abs(grid_vg - vg[:, None]).max() > 1e-6 or np.abs(grid_vd - vd[None, :]).max() > 1e-6:
        raise TableError(f"{path}: sweep order is not vg outer, vd inner")
    per_wl = data[:, 3].reshape(len(vg), len(vd)) / (DEVICE_W / DEVICE_L)
    return vg, vd, {"id_per_wl": per_wl}


def parse_caps(log, folder):
    vg = axis(*CAP_VG)
    vd = axis(*CAP_VD)
    names = ("cgg_per_um", "cdd_per_um", "cgd_per_um", "cdg_per_um")
    values = {name: np.full((len(vg), len(vd)), np.nan) for name in names}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "capacitance":
            continue
        if len(fields) != 7:
            raise TableError(f"unparsed capacitance line in {folder}/sweep.log: {line!r}")
        numbers = [float(text) for text in fields[1:]]
        row = int(np.argmin(np.abs(vg - numbers[0])))
        column = int(np.argmin(np.abs(vd - numbers[1])))
        if abs(vg[row] - numbers[0]) > 1e-3 or abs(vd[column] - numbers[1]) > 1e-3:
            raise TableError(f"capacitance point off the grid in {folder}/sweep.log: {line!r}")
        for name, number in zip(names, numbers[2:]):
            values[name][row, column] = number / DEVICE_W
    for name, grid in values.items():
        if np.isnan(grid).any():
            raise TableError(f"{folder}/sweep.log lacks {int(np.isnan(grid).sum())} capacitance points")
    return vg, vd, values
