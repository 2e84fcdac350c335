# ----------------------------------------------------------------------------
# test_flow_bench.py: report readers of the flow bench
# ----------------------------------------------------------------------------

import json

import pytest

from bench_module import load

flow = load("flow")

ROUTE_END = "[INFO DRT-0198] Complete detail routing.\nTotal wire length = 41234 um.\n"


# ----------------------------------------------------------------------------
# route_violations
# ----------------------------------------------------------------------------
def route_log(tmp_path, counts, end=ROUTE_END):
    lines = ["[INFO DRT-0195] Start %d optimization iteration.\n"
             "[INFO DRT-0199]   Number of violations = %d.\n" % (i, n)
             for i, n in enumerate(counts)]
    path = tmp_path / "5_2_route.log"
    path.write_text("OpenROAD\n" + "".join(lines) + end)
    return path


def test_route_violations_takes_the_last_count(tmp_path):
    assert flow.route_violations(route_log(tmp_path, [812, 37, 0]), 0) == 0
    assert flow.route_violations(route_log(tmp_path, [0, 37, 3]), 0) == 3
    assert flow.route_violations(route_log(tmp_path, [3, 0, 12]), 0) == 12


def test_route_violations_add_unrouted_nets(tmp_path):
    assert flow.route_violations(route_log(tmp_path, [40, 0]), 5) == 5
    assert flow.route_violations(route_log(tmp_path, [40, 2]), 5) == 7


def test_router_that_did_not_run_counts_every_unrouted_net(tmp_path):
    path = tmp_path / "5_2_route.log"
    path.write_text("OpenROAD\nread_liberty a.lib\n")
    assert flow.route_violations(path, 24266) == 24266
    with pytest.raises(flow.FlowError):
        flow.route_violations(path, 0)


def test_route_violations_need_a_finished_log(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_log(tmp_path, [40, 2], end=""), 0)
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_log(tmp_path, []), 0)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "missing.log", 0)


# ----------------------------------------------------------------------------
# unrouted_nets
# ----------------------------------------------------------------------------
def test_unrouted_nets():
    assert flow.unrouted_nets("banner\nroute signal_nets 24266\nroute unrouted_nets 0\n") == 0
    assert flow.unrouted_nets("route signal_nets 24266\nroute unrouted_nets 31\n") == 31


@pytest.mark.parametrize("text", [
    "route signal_nets 24266\n",
    "route unrouted_nets 3\n",
    "route signal_nets 0\nroute unrouted_nets 0\n",
    "route signal_nets 12\nroute unrouted_nets many\n",
])
def test_unrouted_nets_refuse_a_short_or_garbled_count(text):
    with pytest.raises(flow.FlowError):
        flow.unrouted_nets(text)


# ----------------------------------------------------------------------------
# slack_figures
# ----------------------------------------------------------------------------
SESSION = """OpenROAD banner
slack corner slow
slack setup_ps 41.250
slack hold_ps -3.500
slack setup_tns_ps 0.000
slack hold_tns_ps -7.125
Startpoint: a
"""


def test_slack_figures_keep_sign_and_key():
    figures = flow.slack_figures(SESSION)
    assert figures["setup_ps"] == 41.25
    assert figures["hold_ps"] == -3.5
    assert figures["hold_tns_ps"] == -7.125
    swapped = SESSION.replace("setup_ps 41.250", "setup_ps -3.500") \
                     .replace("hold_ps -3.500", "hold_ps 41.250")
    figures = flow.slack_figures(swapped)
    assert figures["setup_ps"] == -3.5
    assert figures["hold_ps"] == 41.25


@pytest.mark.parametrize("text", [
    SESSION.replace("slack hold_ps -3.500\n", ""),
    SESSION.replace("-3.500", "INF?"),
    "",
])
def test_slack_figures_refuse_a_short_or_garbled_session(text):
    with pytest.raises(flow.FlowError):
        flow.slack_figures(text)


# ----------------------------------------------------------------------------
# area_figures
# ----------------------------------------------------------------------------
def test_area_figures(tmp_path):
    metrics = {"finish__design__instance__count__stdcell": 21000,
               "finish__design__instance__area__stdcell": 3120.5,
               "finish__design__core__area": 6900.0,
               "finish__design__die__area": 7400.0}
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    figures = flow.area_figures(path)
    assert figures == {"cells": 21000, "cell_area_um2": 3120.5,
                       "core_area_um2": 6900.0, "die_area_um2": 7400.0}
    del metrics["finish__design__core__area"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError):
        flow.area_figures(path)
    with pytest.raises(flow.FlowError):
        flow.area_figures(tmp_path / "missing.json")
