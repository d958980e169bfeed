import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def path(corner, delay, slack):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return f"""Startpoint: a$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk_core)
Endpoint: b$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk_core)
Path Group: clk_core
Path Type: {delay}
Corner: {corner}

                                  7.80   data required time
                                 -7.00   data arrival time
-----------------------------------------------------------------------------
{slack:38.2f}   slack ({verdict})

"""


def report(slacks):
    text = ""
    for (corner, delay), values in slacks.items():
        text += f"== corner {corner} {delay}\n"
        text += "".join(path(corner, delay, value) for value in values)
    return text


SLACKS = {
    ("slow", "max"): [0.42, -0.13, 1.20],
    ("slow", "min"): [0.31, 0.08],
    ("fast", "max"): [2.10, 3.05],
    ("fast", "min"): [-0.02, 0.15, 0.40],
}


def test_worst_path_of_each_corner_in_both_orders():
    expected = {
        "setup_slack_slow_ns": -0.13,
        "hold_slack_slow_ns": 0.08,
        "setup_slack_fast_ns": 2.10,
        "hold_slack_fast_ns": -0.02,
    }
    assert flow_run.worst_slacks(report(SLACKS)) == expected
    reversed_order = {key: values[::-1] for key, values in SLACKS.items()}
    assert flow_run.worst_slacks(report(reversed_order)) == expected


def test_missing_corner_fails():
    partial = {key: values for key, values in SLACKS.items() if key[0] != "fast"}
    with pytest.raises(flow_run.FlowError, match="fast"):
        flow_run.worst_slacks(report(partial))


def test_empty_section_fails():
    empty = {**SLACKS, ("slow", "min"): []}
    with pytest.raises(flow_run.FlowError, match="hold path at corner slow"):
        flow_run.worst_slacks(report(empty))


def test_garbled_slack_line_fails():
    text = report(SLACKS).replace("-0.13   slack", "-0.1x3   slack")
    with pytest.raises(flow_run.FlowError, match="unparsed"):
        flow_run.worst_slacks(text)


def test_slack_under_the_wrong_corner_fails():
    text = report(SLACKS).replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(flow_run.FlowError, match="outside its section"):
        flow_run.worst_slacks(text)


def test_path_without_corner_line_counts_in_its_section():
    # a session with one corner loaded prints no corner line
    text = report(SLACKS).replace("Corner: slow\n", "")
    assert flow_run.worst_slacks(text)["setup_slack_slow_ns"] == -0.13


def test_hold_path_in_a_setup_section_fails():
    text = report(SLACKS).replace("Path Type: max", "Path Type: min", 1)
    with pytest.raises(flow_run.FlowError, match="outside its section"):
        flow_run.worst_slacks(text)


def test_sign_against_verdict_fails():
    text = report(SLACKS).replace("0.42   slack (MET)", "0.42   slack (VIOLATED)")
    with pytest.raises(flow_run.FlowError, match="sign"):
        flow_run.worst_slacks(text)


def test_derate_as_written_by_the_flow():
    sdc = "create_clock -name clk_word -period 4.0000 [get_ports {clk_word}]\n" \
          "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow_run.derate_pct(sdc) == 5


def test_smallest_derate_counts():
    sdc = "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n" \
          "set_timing_derate -early -net_delay 0.9700\nset_timing_derate -late -net_delay 1.0500\n"
    assert flow_run.derate_pct(sdc) == 3


def test_derate_missing_on_nets_fails():
    sdc = "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
    with pytest.raises(flow_run.FlowError, match="net_delay"):
        flow_run.derate_pct(sdc)


def test_no_derate_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.derate_pct("create_clock -period 4 [get_ports clk_word]\n")


def test_garbled_derate_fails():
    with pytest.raises(flow_run.FlowError, match="unparsed"):
        flow_run.derate_pct("set_timing_derate -early 0.95x\nset_timing_derate -late 1.05\n")


def test_drc_count():
    assert flow_run.drc_count("0\n") == 0
    assert flow_run.drc_count("17\n") == 17
    with pytest.raises(flow_run.FlowError):
        flow_run.drc_count("")
    with pytest.raises(flow_run.FlowError):
        flow_run.drc_count("error: no such file\n")


def test_metric_missing_or_not_a_number_fails():
    assert flow_run.metric({"finish__design__die__area": 151000.5}, "finish__design__die__area") == 151000.5
    with pytest.raises(flow_run.FlowError, match="missing"):
        flow_run.metric({}, "finish__design__die__area")
    with pytest.raises(flow_run.FlowError, match="not a number"):
        flow_run.metric({"finish__design__die__area": "ERR"}, "finish__design__die__area")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="missing report"):
        flow_run.read(tmp_path / "6_corner_slack.rpt")
