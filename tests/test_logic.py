"""Tests of the log and report readers of the trim search logic's benches and flow."""

import pytest

from logic.flow import route_violations, unrouted_nets, worst_slack, worst_slacks
from logic.simulate import last_figure

SLACK_REPORT = """\
Startpoint: rst_n (input port clocked by clk)
   0.53    0.53 ^ hold58/X (sg13g2_dlygate4sd3_1)
           0.84   slack (MET)
worst slack max 7999.0078
worst slack min 0.4152
"""


# last figure of a testbench log

def test_last_figure_reads_the_count():
    log = "target sweep at 4.4 mV a code: 229 searches so far, 0 failures\nsearches = 801\nfailures = 3\n"
    assert last_figure(log + "sar_bench.sv:416: $finish called at 3466 (1ps)\n", "failures") == 3


def test_last_figure_takes_the_last_of_two():
    assert last_figure("failures = 2\nfailures = 0\n", "failures") == 0
    assert last_figure("failures = 0\nfailures = 2\n", "failures") == 2


def test_last_figure_other_name_last_fails():
    with pytest.raises(ValueError):
        last_figure("failures = 0\nsearches = 801\n", "failures")


def test_last_figure_missing_fails():
    with pytest.raises(ValueError):
        last_figure("compiling\nFAIL at 35.0 us: power-up reset\n", "unknown_outputs")
    with pytest.raises(ValueError):
        last_figure("", "failures")


@pytest.mark.parametrize("value", ["x", "-1", "2.5", "nan"])
def test_last_figure_garbled_fails(value):
    with pytest.raises(ValueError):
        last_figure(f"unknown_outputs = {value}\n", "unknown_outputs")


# worst slack of one corner

def test_slacks_read_setup_and_hold():
    assert worst_slacks(SLACK_REPORT) == (7999.0078, 0.4152)


def test_worst_slack_is_the_lower_in_either_order():
    assert worst_slack("worst slack max 3.25\nworst slack min 0.125\n") == 0.125
    assert worst_slack("worst slack max 0.125\nworst slack min 3.25\n") == 0.125
    assert worst_slack("worst slack min 1.5\nworst slack max -0.75\n") == -0.75


def test_negative_hold_slack_keeps_its_sign():
    assert worst_slack("worst slack max 12.0\nworst slack min -0.0312\n") == -0.0312


@pytest.mark.parametrize("report", [
    "worst slack max 7999.0078\n",
    "worst slack min 0.4152\n",
    "",
    "worst slack max 1.0\nworst slack min INF\n",
    "worst slack max 1.0\nworst slack min 0.1.2\n",
    "worst slack max 1.0\nworst slack min 0.2\nworst slack min 0.3\n",
])
def test_missing_or_garbled_slack_fails(report):
    with pytest.raises(ValueError):
        worst_slack(report)


# route violations

def test_route_violations_sum_every_kind():
    metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 5}
    assert route_violations(metrics, 1) == 8
    assert route_violations({"detailedroute__route__drc_errors": 0,
                             "detailedroute__antenna__violating__nets": 0}, 0) == 0


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": "3", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0.5, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": False, "detailedroute__antenna__violating__nets": 0},
])
def test_missing_or_garbled_route_metrics_fail(metrics):
    with pytest.raises(ValueError):
        route_violations(metrics, 0)


def test_unrouted_nets_read():
    assert unrouted_nets("[INFO ODB-0227] LEF file\nunrouted nets 134\nworst slack max 1.0\n") == 134


@pytest.mark.parametrize("report", ["", "unrouted nets many\n", "unrouted nets 0\nunrouted nets 2\n"])
def test_missing_or_garbled_unrouted_nets_fail(report):
    with pytest.raises(ValueError):
        unrouted_nets(report)
