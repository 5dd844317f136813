"""Running ngspice decks under signoff."""

import os
import re
import subprocess
from pathlib import Path

from heacal import noise

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_VCM",
         "SIGNOFF_TEMP")
FAILED = re.compile(r"^\s*error|timestep too small|simulation interrupted|failed", re.IGNORECASE | re.MULTILINE)

# The converter's own log carries the controller's messages, so only ngspice's own failures are read there
CONVERTER_FAILED = re.compile(r"^\s*error|timestep too small|simulation interrupted", re.IGNORECASE | re.MULTILINE)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def environment():
    """The bench folder, header, netlist, supply and corner that signoff sets for a command bench."""
    missing = [name for name in NAMES if name not in os.environ]
    if missing:
        raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in NAMES}


def includes(env, *more):
    """Include lines of the corner's header, the cells as signoff gives them, and further files."""
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    return "\n".join(lines + [f".include {path}" for path in more])


def netlist_text(env):
    """The simulated cells and the deviation capacitors, as the capacitance tables read them."""
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    return cells + "\n" + (ROOT / "netlist" / "deviation_capacitors.spice").read_text()


def simulate(env, name, text, stepping_fails=True, failed=FAILED):
    """Run one deck in the bench folder and return its log; an error or a stepped operating point fails."""
    folder = Path(env["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    print(f"simulating {name}", flush=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or failed.search(log):
        raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode}), see {folder / name}.log")
    if stepping_fails and noise.STEPPING.search(log):
        raise RuntimeError(f"{name}: the operating point needed stepping, see {folder / name}.log")
    return log


def converter_sources(reset_ns):
    """The controller's co-simulation model, and the supplies, clock and reset of a whole-converter deck."""
    image = ROOT / "build" / "heacal_ctrl.vvp"
    return f""".model heacal_ctrl_model d_cosim simulation="ivlng" sim_args=["{image}"] delay=1n

* supplies through their source impedance
vsupply supply 0 {{vdd}}
rsupply supply vdd 1
vreference reference 0 {{vref}}
rreference reference vref 10
vcommon common 0 {{vcm}}
rcommon common vcm 10

* clock and reset
vclock clock_source 0 pulse(0 {{vdd}} 0 1n 1n 61.5n 125n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {reset_ns:g}n 0 {reset_ns + 1:g}n {{vdd}})
rreset reset_source rst_n 50
"""
