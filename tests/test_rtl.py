import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = "rtl/heacal_ctrl.sv"
CLOCK_GATE = "rtl/heacal_clock_gate.sv"
WRAPPER = "rtl/heacal_cosim.sv"
TESTBENCH = "tests/rtl/tb_heacal_ctrl.sv"


def report(capsys, text):
    with capsys.disabled():
        print(text, flush=True)


def run_streamed(command, capsys):
    # Show the testbench's progress lines while it runs, even under output capture
    lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        with capsys.disabled():
            for line in process.stdout:
                print(line, end="", flush=True)
                lines.append(line.rstrip("\n"))
    return process.returncode, lines


def test_testbench_passes(tmp_path, capsys):
    report(capsys, "\nbuilding the controller testbench")
    image = tmp_path / "tb_heacal_ctrl.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), TESTBENCH, CONTROLLER, CLOCK_GATE],
                           cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    returncode, lines = run_streamed(["vvp", "-n", str(image)], capsys)
    assert returncode == 0
    failures = [line for line in lines if "FAIL" in line]
    assert not failures, "\n".join(failures)
    assert "PASS: 0 failures" in lines


def test_cosim_image_builds(tmp_path, capsys):
    report(capsys, "\nbuilding the co-simulation image")
    image = tmp_path / "heacal_ctrl.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), WRAPPER, CONTROLLER, CLOCK_GATE],
                           cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    assert not build.stderr.strip(), build.stderr
    # Check that the wrapper is the only root and that no port is wider than the 32 bits that
    # ngspice's Icarus shim can carry
    text = image.read_text()
    roots = re.findall(r'^S_\w+ \.scope module, "(\w+)" "\w+" [\d ]+;$', text, re.M)
    assert roots == ["heacal_cosim"]
    root = text.split(".scope module", 2)[1]
    ports = re.findall(r'\.port_info \d+ /(\w+) (\d+) "(\w+)"', root)
    assert ports == [("INPUT", "12", "i"), ("OUTPUT", "21", "o2"), ("OUTPUT", "32", "o1"),
                     ("OUTPUT", "32", "o0")]


def test_synthesis_leaves_no_latch(tmp_path, capsys):
    report(capsys, "\nsynthesizing heacal_ctrl with yosys")
    # Keep the clock gates as black boxes, because their latch is the one the flow maps to the kit's cell
    script = f"read_slang --keep-hierarchy {CONTROLLER} {CLOCK_GATE}; blackbox heacal_clock_gate*; synth -top heacal_ctrl"
    result = subprocess.run(["yosys", "-p", script],
                            cwd=ROOT, capture_output=True, text=True)
    (tmp_path / "yosys.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr

    # read_slang turns an incomplete always_comb into a multiplexer that feeds itself, not a
    # latch cell, so the final check pass must find no logic loop either
    problems = re.findall(r"Found and reported (\d+) problems", result.stdout)
    assert problems and problems[-1] == "0", "yosys check found problems (a logic loop is a latch)"

    statistics = result.stdout.rsplit("Printing statistics", 1)[-1]
    cells = dict((name, int(count)) for count, name in re.findall(r"^\s+(\d+)\s+(\$\S+)$", statistics, re.M))
    assert cells, "no cell statistics in the yosys log"
    latches = {name: count for name, count in cells.items() if re.search(r"(?i)latch|_SR_", name)}
    flops = sum(count for name, count in cells.items() if "DFF" in name)
    report(capsys, f"{sum(cells.values())} cells, {flops} flip-flops, {len(latches)} latch types")
    assert not latches, latches
    assert flops > 0
