#!/usr/bin/env python3
"""Heacal logic bench."""

import json
import os
import resource
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]
TESTS = ROOT / "benches" / "logic"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(TESTS))

from heacal import cases  # noqa: E402

SOURCES = (ROOT / "rtl" / "heacal_ctrl.sv", ROOT / "rtl" / "heacal_clock_gate.sv")
TOP = "heacal_ctrl"

# Test module and the figure that it leaves in figures.json
RUNS = (("controller_bench", "failures"), ("reset_bench", "unknown_outputs"))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_figure(record, figure):
    """The count that a test module left in its record; a missing or garbled record fails."""
    if not record.is_file():
        raise RuntimeError(f"{record} is missing")
    try:
        value = json.loads(record.read_text())[figure]
    except (ValueError, KeyError, TypeError):
        raise RuntimeError(f"{record} holds no {figure}") from None
    if type(value) is not int or value < 0:
        raise RuntimeError(f"{record}: {figure} is not a count")
    return value


class QuietStdout:
    """Send the simulator's log to stderr, so that stdout carries nothing but the figures."""

    def __enter__(self):
        sys.stdout.flush()
        self.saved = os.dup(1)
        os.dup2(2, 1)

    def __exit__(self, *exc):
        sys.stdout.flush()
        os.dup2(self.saved, 1)
        os.close(self.saved)


def run(build):
    # Read the case files first, so that a missing or garbled one stops the bench with its own message
    print(f"{len(cases.controller_sets())} deviation sets, {len(cases.controller_inputs())} carry inputs and "
          f"{len(cases.reset_points())} reset points from tests/cases", flush=True)

    # Build the controller once for both test modules
    runner = get_runner("icarus")
    print(f"building {TOP} in Icarus", flush=True)
    with QuietStdout():
        runner.build(sources=list(SOURCES), hdl_toplevel=TOP, build_dir=build / "sim", always=True,
                     build_args=["-Wall"], timescale=("1ns", "1ps"))

    # Run each test module, then take its count from its record
    figures = {}
    for module, figure in RUNS:
        folder = build / module
        folder.mkdir(parents=True, exist_ok=True)
        record = folder / "figures.json"
        record.unlink(missing_ok=True)
        started, cpu = time.monotonic(), cpu_seconds()
        print(f"running {module}", flush=True)
        results = folder / "results.xml"
        try:
            with QuietStdout():
                runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build / "sim", test_dir=folder,
                            results_xml=str(results), seed=1)
        except SystemExit as stop:
            raise RuntimeError(f"{module}: the simulator stopped with {stop.code}") from None
        try:
            tests, failed = get_results(results)
        except ElementTree.ParseError as error:
            raise RuntimeError(f"{module}: unreadable {results.name}: {error}") from None
        if tests == 0 or failed:
            raise RuntimeError(f"{module}: {failed} of {tests} cocotb tests crashed, see {folder}")
        figures[figure] = value = read_figure(record, figure)
        print(f"{module}: {value} {figure.replace('_', ' ')}, {time.monotonic() - started:.0f} s wall, "
              f"{cpu_seconds() - cpu:.0f} s CPU", flush=True)
    return figures


def main():
    build = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "logic"
    build.mkdir(parents=True, exist_ok=True)
    figures = run(build)
    for figure in ("failures", "unknown_outputs"):
        print(f"{figure} = {figures[figure]}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, ImportError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
