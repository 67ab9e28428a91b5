"""The figures that the logic bench and the flow script read from their tools."""
import json
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tb"))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import logic  # noqa: E402
import flow  # noqa: E402


def test_a_printed_count_is_read_once():
    assert logic.printed("checks = 12\nfailures = 3\n", "failures") == 3


@pytest.mark.parametrize("output", ["checks = 12\n", "failures = 0\nfailures = 2\n", "failures = none\n"])
def test_a_missing_doubled_or_garbled_count_fails(output):
    with pytest.raises(logic.BenchError):
        logic.printed(output, "failures")


def test_a_missing_simulator_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run(["no-such-simulator-here"], str(tmp_path), "x.log")


def power_section(first, second):
    rows = []
    for corner, total in (first, second):
        rows += [f"Corner: {corner}",
                 "Group                  Internal  Switching    Leakage      Total",
                 "                          Power      Power      Power      Power (Watts)",
                 "----------------------------------------------------------------",
                 "Sequential             1.00e-07   1.00e-08   1.00e-08   1.20e-07  50.0%",
                 "----------------------------------------------------------------",
                 f"Total                  1.00e-07   1.00e-08   1.00e-08   {total}  100.0%",
                 "                          80.0%      10.0%      10.0%"]
    return "\n".join(rows) + "\n"


# a timing path of another corner comes first in the report, as in the flow's own
REPORT_HEAD = ("Path Type: max\nCorner: slow\n\nTotal  9.99e+00  9.99e+00  9.99e+00  9.99e+00\n"
               "==========================================================================\n"
               "finish report_power\n--------------------------------------------------------------------------\n")


@pytest.mark.parametrize("first, second", [(("slow", "2.50e-06"), ("fast", "1.50e-06")),
                                           (("slow", "1.50e-06"), ("fast", "2.50e-06"))])
def test_power_is_the_worst_corner_of_the_power_report(first, second):
    powers = flow.corner_power_w(REPORT_HEAD + power_section(first, second) + "=" * 74 + "\n")
    assert max(powers.values()) == pytest.approx(2.5e-6)
    assert set(powers) == {"slow", "fast"}


def test_a_report_without_power_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_power_w(REPORT_HEAD.split("finish report_power")[0])


def write_results(work, final, route, report):
    logs = os.path.join(work, flow.RESULT)
    os.makedirs(logs)
    os.makedirs(os.path.dirname(os.path.join(work, flow.REPORT)))
    with open(os.path.join(logs, "6_report.json"), "w") as handle:
        json.dump(final, handle)
    with open(os.path.join(logs, "5_2_route.json"), "w") as handle:
        json.dump(route, handle)
    with open(os.path.join(work, flow.REPORT), "w") as handle:
        handle.write(report)


FINAL = {"finish__timing__setup__ws": 798.5, "finish__timing__hold__ws": -0.02,
         "finish__design__instance__count__stdcell": 124}


def test_flow_figures_keep_their_signs_and_units(tmp_path):
    write_results(str(tmp_path), FINAL, {"detailedroute__route__drc_errors": 2},
                  REPORT_HEAD + power_section(("slow", "1.64e-06"), ("fast", "1.50e-06")))
    values = flow.figures(str(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(798.5)
    assert values["hold_slack_ns"] == pytest.approx(-0.02)
    assert values["route_violations"] == 2
    assert values["logic_power_uw"] == pytest.approx(1.64)


def test_flow_figures_without_the_hold_slack_fail(tmp_path):
    final = {name: value for name, value in FINAL.items() if "hold" not in name}
    write_results(str(tmp_path), final, {"detailedroute__route__drc_errors": 0},
                  REPORT_HEAD + power_section(("slow", "1.64e-06"), ("fast", "1.50e-06")))
    with pytest.raises(flow.FlowError):
        flow.figures(str(tmp_path))


def test_flow_figures_without_results_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(str(tmp_path))
