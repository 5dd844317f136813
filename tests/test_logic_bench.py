import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from cocotb.types import LogicArray  # noqa: E402

import controller_bench  # noqa: E402
import harness  # noqa: E402
import reset_bench  # noqa: E402
from heacal import cases, deviations, model  # noqa: E402


def load_runner():
    spec = importlib.util.spec_from_file_location("logic_runner", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def known_outputs():
    widths = dict(p_up=10, p_dn=10, n_up=10, n_dn=10, cal_p=7, cal_n=7, dout=10, cal_word=10)
    return {name: LogicArray("0" * widths.get(name, 1)) for name in harness.OUTPUTS}


def test_one_lsb_input_is_two_volts_over_1024():
    vin_p, vin_n = harness.levels(1.0)
    assert vin_p - vin_n == pytest.approx(2.0 / 1024, rel=1e-12)
    assert (vin_p + vin_n) / 2 == pytest.approx(0.5)


def test_unknown_bits_count_once_an_edge_while_the_window_is_open():
    counter = reset_bench.UnknownCounter()
    raw = known_outputs()
    raw["dout"] = LogicArray("10XZ000000")
    raw["hold"] = LogicArray("X")

    # Closed window, then two edges of an open one
    counter(1, raw)
    assert counter.unknown == 0
    counter.open = True
    counter(1, raw)
    counter(0, raw)
    assert counter.unknown == 6
    assert counter.edges == 2
    assert counter.first == "hold"


def test_reset_points_are_the_generator_s_and_reach_calibration_and_conversion():
    points = cases.reset_points()
    assert points == cases.generate_reset_points()
    assert len(points) >= 20
    # The controller starts on the third rising edge after release
    calibrating = [p for p in points if p["cal_en"]
                   and p["cycles"] < 3 + controller_bench.calibration_cycles(p["cal_avg"])]
    assert len(calibrating) >= 8
    assert len(points) - len(calibrating) >= 8
    on_edges = [p for p in points if p["offset_ps"] % (harness.CLOCK_NS * 500) == 0]
    assert 0 < len(on_edges) < len(points) / 2
    # Every reset point lies past the checked window
    assert min(p["cycles"] for p in points) >= reset_bench.WINDOW_CYCLES + 2


@pytest.mark.parametrize("planted", [4.0, -4.0])
def test_residuals_follow_a_planted_msb_residual(planted):
    devs = deviations.read(ROOT / "netlist" / "deviations.spice")
    parameters = model.Parameters.nominal()
    base = controller_bench.true_residuals(model.Converter(parameters, devs))
    shifted = controller_bench.true_residuals(
        model.Converter(parameters, deviations.with_msb_residual(devs, planted)))
    # Entries 0 and 1 are the MSBs of P and N; the residual of capacitor 7 moves by a little gain only
    assert shifted[0] - base[0] == pytest.approx(planted, abs=0.2)
    assert shifted[1] - base[1] == pytest.approx(planted, abs=0.2)
    assert shifted[2] - base[2] == pytest.approx(0.0, abs=0.05)


def test_tally_counts_failed_checks_only():
    class Log:
        def error(self, *args):
            pass

    tally = controller_bench.Tally(Log())
    assert tally.check(True, "fine")
    assert not tally.check(False, "broken")
    assert (tally.checks, tally.failures, tally.misses) == (2, 1, ["broken"])


def test_a_record_gives_its_count(tmp_path):
    runner = load_runner()
    record = tmp_path / "figures.json"
    record.write_text(json.dumps({"failures": 3, "checks": 40}))
    assert runner.read_figure(record, "failures") == 3


@pytest.mark.parametrize("text", [None, "", "{", '{"checks": 4}', '{"failures": "3"}', '{"failures": true}',
                                  '{"failures": -1}', '{"failures": 2.5}', "[3]"])
def test_a_missing_or_garbled_record_fails(tmp_path, text):
    runner = load_runner()
    record = tmp_path / "figures.json"
    if text is not None:
        record.write_text(text)
    with pytest.raises(RuntimeError):
        runner.read_figure(record, "failures")
