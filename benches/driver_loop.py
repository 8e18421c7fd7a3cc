#!/usr/bin/env python3
"""Loop gain of the driver's self-biased first stage, with en high and no carrier."""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    values = {name: os.environ.get(name) for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return values


def opened_driver(netlist):
    """pa_driver as pa_driver_loop, its feedback resistor's drv end brought out as drv_loop."""
    lines = netlist.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(r"\.subckt\s+pa_driver\s", line, re.I)), None)
    if start is None:
        raise BenchError("the netlist has no pa_driver")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    body = lines[start + 1:end]

    # The feedback resistor is the only resistor with a terminal on drv.
    hits = [i for i, line in enumerate(body)
            if "res_" in line.lower() and "drv" in line.split()[1:3]]
    if len(hits) != 1:
        raise BenchError(f"expected one resistor on drv in pa_driver, found {len(hits)}")
    fields = body[hits[0]].split()
    fields[1:3] = ["drv_loop" if node == "drv" else node for node in fields[1:3]]
    body[hits[0]] = " ".join(fields)

    ports = lines[start].split()[2:]
    head = f".subckt pa_driver_loop {' '.join(ports)} drv_loop"
    return "\n".join([head] + body + [".ends pa_driver_loop"]) + "\n"


def deck(env, driver):
    benches = HERE
    return f"""* driver loop gain
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{driver}
.param code=16
.include {benches}/fixed_code.inc

* NO CARRIER
Vrf rf_s 0 0
Rrf rf_s rf_in 100

* AMPLIFIER
Vdrv vdd_drv 0 {{vdd}}
Xdrv rf_in en drv vdd_drv 0 drv_loop pa_driver_loop
Xdac c4 c3 c2 c1 c0 en vref ibias vdd18 0 bias_dac
Xcore drv ibias drain rf_out vdd_drv 0 pa_core
Xind vdd_pa drain inductor_q10
Cdrv drv 0 15f
Cib ibias 0 10f
Cout rf_out 0 25f
Rload rf_out 0 50
Cdet rf_out 0 0.1p

* LOOP PROBE
* Middlebrook's double injection at the stage output: a series voltage in one run, a current
* into drv in the other. Both sources are zero at DC, so the operating point is the closed loop's.
.param current_run=0
Vloop drv_loop drv dc 0 ac {{1 - current_run}}
Iloop 0 drv dc 0 ac {{current_run}}

.control
set num_threads=1
op
let x_dc = v(xdrv.x)
let drv_dc = v(drv)
echo "x_dc_v = $&x_dc"
echo "drv_dc_v = $&drv_dc"

ac dec 50 1e3 1e11
let tv = -v(drv)/v(drv_loop)
alterparam current_run=1
reset
ac dec 50 1e3 1e11
let i_network = -i(vloop)
let ti = (1 - i_network)/i_network
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac gain_low find t_db at=1e4
meas ac f_unity when t_db=0 cross=last
meas ac phase_unity find t_deg when t_db=0 cross=last
let phase_margin = 180 + phase_unity
let f_unity_mhz = f_unity/1e6
echo "loop_gain_db = $&gain_low"
echo "unity_gain_mhz = $&f_unity_mhz"
echo "phase_margin_deg = $&phase_margin"
wrdata loop_gain t_db t_deg
.endc
.end
"""


def main():
    env = environment()
    with open(env["SIGNOFF_NETLIST"]) as handle:
        driver = opened_driver(handle.read())
    folder = env["SIGNOFF_DIR"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "loop.sp"), "w") as handle:
        handle.write(deck(env, driver))
    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, TMPDIR="/tmp"))
    with open(os.path.join(folder, "loop.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited {run.returncode}, see {folder}/loop.log")
    failed = [line for line in run.stdout.splitlines() if re.search(r"\berror\b|failed|singular", line, re.I)]
    if failed:
        raise BenchError(f"{folder}/loop.log: {failed[0].strip()}")

    names = ("x_dc_v", "drv_dc_v", "loop_gain_db", "unity_gain_mhz", "phase_margin_deg")
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in names:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in {folder}/loop.log")
    for name in names:
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"driver_loop: {error}", file=sys.stderr)
        sys.exit(1)
