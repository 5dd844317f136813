#!/usr/bin/env python3
"""Heacal controller flow."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
DESIGN = "heacal_ctrl"
PLATFORM = "sky130hd"
NUM_CORES = 2

STEPS = (("synth", "synthesis"), ("floorplan", "floorplan"), ("place", "placement"),
         ("cts", "clock tree"), ("route", "routing"), ("finish", "finish"))

# Libraries, each timed in a session of its own
SLOW_LIBRARIES = ("ss_n40C_1v40", "ss_100C_1v40")
FAST_LIBRARIES = ("ff_n40C_1v65",)
CLOCK_GATES = 2

TIMING_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {constraints}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Time the clock-gate enables
set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *]
puts "clock_gates = [llength $gates]"
foreach gate $gates {{
  foreach pin [get_pins -of_objects $gate] {{
    if {{[get_property $pin lib_pin_name] ne "GATE"}} continue
    report_checks -to $pin -path_delay max -format full_clock_expanded -digits 4
    report_checks -to $pin -path_delay min -format full_clock_expanded -digits 4
    foreach {{delay name}} {{max setup min hold}} {{
      set end [lindex [find_timing_paths -to $pin -path_delay $delay] 0]
      if {{$end eq ""}} {{
        puts "gate_${{name}}_slack = none"
      }} else {{
        puts "gate_${{name}}_slack = [sta::format_time [$end slack] 4]"
      }}
    }}
  }}
}}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def run_logged(command, log, cwd, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, text=True,
                                env=environment)
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-25:])
        raise RuntimeError(f"{command[0]} failed (exit {result.returncode}), see {log}\n{tail}")


def read(path):
    if not path.is_file():
        raise RuntimeError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_number(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ValueError(f"no {what} in the report")
    return float(found[-1])


def route_violations(text):
    """Violations left after the router's last iteration."""
    return int(last_number(r"Number of violations = (\d+)\.?$", text, "violation count of the router"))


def design_figures(log_text, report_text):
    """Standard-cell area in um^2, cells other than fill and taps, and total power of each corner in W."""
    area = last_number(r"^Design area ([\d.]+) um?\^2", log_text, "design area")

    # Count the cells that are not fill or taps
    usage = log_text.split("Cell type report:", 1)
    if len(usage) < 2:
        raise ValueError("no cell type report")
    rows = re.findall(r"^\s+([A-Z][\w -]*?)\s+(\d+)\s+[\d.]+$", usage[1].split("\n\n", 1)[0], re.M)
    counts = {name: int(count) for name, count in rows}
    if "Total" not in counts:
        raise ValueError("no cell total in the cell type report")
    cells = counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)

    section = report_text.split("finish report_power", 1)
    if len(section) < 2:
        raise ValueError("no power report")
    power = {}
    for corner, body in re.findall(r"Corner: (\w+)\n(.*?)(?=Corner: |\n=====|\Z)", section[1], re.S):
        power[corner] = last_number(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", body, f"total power at {corner}")
    for corner in ("slow", "fast"):
        if corner not in power:
            raise ValueError(f"no total power for the {corner} corner")
    return area, cells, power


def timing_figures(text):
    """Worst setup and hold slack, and those of the clock-gate enables, in ns."""
    gates = int(last_number(r"^clock_gates = (\d+)$", text, "clock gate count"))
    if gates != CLOCK_GATES:
        raise ValueError(f"{gates} kit clock-gate cells, {CLOCK_GATES} expected")
    if re.search(r"^gate_\w+_slack = none$", text, re.M):
        raise ValueError("a clock gate's enable is untimed")
    enables = {}
    for check in ("setup", "hold"):
        values = [float(value) for value in re.findall(rf"^gate_{check}_slack = (\S+)$", text, re.M)]
        if len(values) != gates or not all(math.isfinite(value) for value in values):
            raise ValueError(f"clock-gate {check} slacks {values} for {gates} gates")
        enables[check] = min(values)
    slacks = dict(re.findall(r"^worst slack (max|min) (\S+)$", text, re.M))
    if set(slacks) != {"max", "min"}:
        raise ValueError("no worst setup or hold slack")
    setup, hold = float(slacks["max"]), float(slacks["min"])
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise ValueError("a worst slack is not finite, so no path was timed")
    return setup, hold, enables["setup"], enables["hold"]


def worst(timing, names, index):
    """Library with the least slack of kind index, and that slack."""
    name = min(names, key=lambda library: timing[library][index])
    return name, timing[name][index]


def run_flow(work):
    environment = dict(os.environ, NUM_CORES=str(NUM_CORES))
    make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]
    for target, label in STEPS:
        start = time.time()
        print(f"{label} ...", flush=True)
        run_logged(make + [target], work / f"make_{target}.log", work, environment)
        print(f"{label} done in {time.time() - start:.0f} s", flush=True)


def time_library(work, results, name):
    folder = work / "timing"
    folder.mkdir(exist_ok=True)
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{name}.lib"
    if not liberty.is_file():
        raise RuntimeError(f"{liberty} is missing")
    script = folder / f"{name}.tcl"
    script.write_text(TIMING_SCRIPT.format(liberty=liberty, results=results, constraints=CONSTRAINTS))
    log = folder / f"{name}.log"
    run_logged(["openroad", "-no_init", "-exit", str(script)], log, folder)
    try:
        return timing_figures(read(log))
    except ValueError as error:
        raise RuntimeError(f"{log}: {error}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="work folder (default: SIGNOFF_DIR/orfs or build/flow)")
    args = parser.parse_args()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if name not in os.environ:
            raise RuntimeError(f"{name} is unset")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on the path")

    if args.work:
        work = args.work.resolve()
    elif "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow"

    # Start from empty flow folders, because make keeps results that are newer than their sources
    # even when the config has changed.
    for folder in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    print(f"flow of {DESIGN} on {PLATFORM} in {work}, {NUM_CORES} cores", flush=True)

    start = time.time()
    run_flow(work)
    wall = time.time() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    # Read the router's log and the final report
    subfolder = Path(PLATFORM) / DESIGN / "base"
    logs, reports, results = (work / kind / subfolder for kind in ("logs", "reports", "results"))
    try:
        violations = route_violations(read(logs / "5_2_route.log"))
        area, cells, power = design_figures(read(logs / "6_report.log"), read(reports / "6_finish.rpt"))
    except ValueError as error:
        raise RuntimeError(f"flow report: {error}") from None

    timing = {}
    for name in SLOW_LIBRARIES + FAST_LIBRARIES:
        print(f"timing with {name} ...", flush=True)
        timing[name] = time_library(work, results, name)
        setup, hold, gate_setup, gate_hold = timing[name]
        print(f"{name}: setup {setup:.4f} ns, hold {hold:.4f} ns, clock-gate enable setup {gate_setup:.4f} ns, "
              f"hold {gate_hold:.4f} ns", flush=True)

    setup_slow = worst(timing, SLOW_LIBRARIES, 0)
    hold_slow = worst(timing, SLOW_LIBRARIES, 1)
    print(f"worse slow library: {setup_slow[0]} for setup, {hold_slow[0]} for hold")
    print(f"flow done in {wall:.0f} s wall, {cpu:.0f} s CPU")

    print(f"setup_slack_slow_ns = {setup_slow[1]:.4f}")
    print(f"hold_slack_slow_ns = {hold_slow[1]:.4f}")
    print(f"setup_slack_fast_ns = {worst(timing, FAST_LIBRARIES, 0)[1]:.4f}")
    print(f"hold_slack_fast_ns = {worst(timing, FAST_LIBRARIES, 1)[1]:.4f}")
    print(f"gate_setup_slack_ns = {min(values[2] for values in timing.values()):.4f}")
    print(f"gate_hold_slack_ns = {min(values[3] for values in timing.values()):.4f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {area:.1f}")
    print(f"cells = {cells}")
    print(f"power_slow_uw = {power['slow'] * 1e6:.2f}")
    print(f"power_fast_uw = {power['fast'] * 1e6:.2f}")
    print(f"power_uw = {max(power.values()) * 1e6:.2f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
