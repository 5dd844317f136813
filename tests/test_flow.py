import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 1006.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 33.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 7.
"""

FINISH_LOG = """\
Cell type report:                       Count       Area
  Fill cell                              4116   23941.71
  Tap cell                                600     750.72
  Clock gate cell                           2      35.03
  Sequential cell                         306    7676.11
  Multi-Input combinational cell         1353   10077.16
  Total                                  6377   42481.63
Report metrics stage 6, finish...

finish report_design_area
--------------------------------------------------------------------------
Design area 18539 um^2 48% utilization.
"""

POWER_ROWS = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             4.70e-05   8.37e-06   1.73e-10   5.54e-05  23.9%
----------------------------------------------------------------
Total                  1.32e-04   9.94e-05   4.87e-10   {total} 100.0%
                          57.1%      42.9%       0.0%
"""

FINISH_REPORT = ("Corner: slow\nworst slack max 15.08\n"
                 "==========================================================================\n"
                 "finish report_power\n"
                 "--------------------------------------------------------------------------\n"
                 "Corner: slow\n" + POWER_ROWS.format(total="2.32e-04")
                 + "Corner: fast\n" + POWER_ROWS.format(total="3.53e-04")
                 + "\n==========================================================================\n")

TIMING_LOG = """\
clock_gates = 2
gate_setup_slack = 59.0776
gate_hold_slack = 64.7692
gate_setup_slack = 58.1201
gate_hold_slack = 64.6998
worst slack max 15.0830
worst slack min -0.2102
"""


def test_router_count_is_the_last_iteration():
    assert flow.route_violations(ROUTE_LOG) == 7
    assert flow.route_violations(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_unfinished_route_fails():
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_area_cells_and_power():
    area, cells, power = flow.design_figures(FINISH_LOG, FINISH_REPORT)
    assert area == 18539
    assert cells == 6377 - 4116 - 600
    assert power == {"slow": pytest.approx(232e-6), "fast": pytest.approx(353e-6)}


def test_missing_corner_power_fails():
    report = FINISH_REPORT.split("Corner: fast")[0]
    with pytest.raises(ValueError):
        flow.design_figures(FINISH_LOG, report)


@pytest.mark.parametrize("cut", ["Design area", "Cell type report:", "  Total"])
def test_garbled_finish_log_fails(cut):
    log = FINISH_LOG.replace(cut, "Something else")
    with pytest.raises(ValueError):
        flow.design_figures(log, FINISH_REPORT)


def test_slacks_keep_their_sign():
    setup, hold, gate_setup, gate_hold = flow.timing_figures(TIMING_LOG)
    assert setup == 15.083
    assert hold == -0.2102
    assert gate_setup == 58.1201
    assert gate_hold == 64.6998


@pytest.mark.parametrize("old, new", [
    ("clock_gates = 2", "clock_gates = 1"),
    ("gate_hold_slack = 64.7692", "gate_hold_slack = none"),
    ("gate_setup_slack = 59.0776\n", ""),
    ("worst slack min -0.2102\n", ""),
    ("worst slack max 15.0830", "worst slack max"),
    ("worst slack max 15.0830", "worst slack max INF"),
    ("gate_hold_slack = 64.6998", "gate_hold_slack = INF"),
])
def test_garbled_timing_log_fails(old, new):
    with pytest.raises(ValueError):
        flow.timing_figures(TIMING_LOG.replace(old, new))


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_worst_library_in_both_orders(order):
    timing = {"cold": (15.0, 0.7, 59.0, 64.0), "hot": (17.0, 0.6, 60.0, 63.0)}
    assert flow.worst(timing, order, 0) == ("cold", 15.0)
    assert flow.worst(timing, order, 1) == ("hot", 0.6)
