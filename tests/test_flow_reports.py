import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

# The two timing reports come from corner_timing.tcl on one routed sequencer. The fast one was run with
# tightened slew, fanout and load limits, and its slew list cut to five pins, so it holds 11 violators.
SLOW = (CASES / "flow_timing_slow.rpt").read_text()
FAST = (CASES / "flow_timing_fast.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
ROUTE_DRC = (CASES / "flow_route_drc.rpt").read_text()

REPORT_HEAD = """\
[INFO ORD-0030] Using 2 thread(s).
read_liberty -corner slow /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db /work/main/build/flow/results/sky130hd/sequencer/base/6_1_fill.odb
"""


# KNOWN ANSWERS

def test_slow_corner():
    timing = flow.corner_timing(SLOW)
    assert timing.setup_slack_ns == pytest.approx(6.042914, abs=1e-6)
    assert timing.hold_slack_ns == pytest.approx(0.607316, abs=1e-6)
    assert timing.late_derate_pct == pytest.approx(5.0, abs=0.01)
    assert timing.early_derate_pct == pytest.approx(5.0, abs=0.01)
    assert timing.rule_violations == 0


def test_fast_corner():
    timing = flow.corner_timing(FAST)
    assert timing.setup_slack_ns == pytest.approx(8.564219, abs=1e-6)
    assert timing.hold_slack_ns == pytest.approx(0.143922, abs=1e-6)
    assert timing.late_derate_pct == pytest.approx(5.0, abs=0.01)
    assert timing.early_derate_pct == pytest.approx(5.0, abs=0.01)
    assert timing.rule_violations == 11


def test_derate_sign_and_size():
    derated = flow.sections(SLOW)["max derated"]
    underated = flow.sections(SLOW)["max underated"]
    assert flow.derate_pct(derated, underated, 1) == pytest.approx(5.0, abs=0.01)
    assert flow.derate_pct(derated, underated, -1) == pytest.approx(-5.0, abs=0.01)
    assert flow.derate_pct(underated, underated, 1) == 0


def test_violated_slack_is_negative():
    violated = SLOW.replace("6.042914   slack (MET)", "-0.312500   slack (VIOLATED)")
    assert flow.corner_timing(violated).setup_slack_ns == pytest.approx(-0.3125)


def test_corners_from_flow_log():
    corners = flow.flow_corners(REPORT_HEAD)
    assert list(corners) == ["slow", "fast"]
    assert corners["slow"][0].endswith("sky130_fd_sc_hd__ss_n40C_1v60.lib")
    assert corners["fast"][0].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")


# ROUTING AND ANTENNAS

def test_route_drc_takes_the_last_total():
    # The router logged one violation after its first iteration and none at the end.
    assert flow.route_drc("", ROUTE_LOG) == 0


def test_route_drc_counts_report_entries():
    assert flow.route_drc(ROUTE_DRC, ROUTE_LOG) == 1
    assert flow.route_drc(ROUTE_DRC * 3, ROUTE_LOG) == 3


def test_antenna_takes_the_last_check():
    first = ROUTE_LOG.index("Found 0 pin violations.")
    text = ROUTE_LOG[:first] + "Found 5 pin violations." + ROUTE_LOG[first + len("Found 0 pin violations."):]
    last = text.rindex("Found 0 pin violations.")
    text = text[:last] + "Found 2 pin violations." + text[last + len("Found 0 pin violations."):]
    assert flow.antenna_violations(text) == 2


def test_stage_metrics_sum():
    text = json.dumps({"a__violations": 2, "b__max_slew": 3, "c__other": 7})
    assert flow.metric_violations(text, ["a__violations", "b__max_slew"], "case") == 5


# WORST OF TWO CORNERS

@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_of_two_corners(order):
    total = flow.worst([flow.corner_timing(report) for report in order])
    assert total.setup_slack_ns == pytest.approx(6.042914, abs=1e-6)
    assert total.hold_slack_ns == pytest.approx(0.143922, abs=1e-6)
    assert total.rule_violations == 11


@pytest.mark.parametrize("late", [(4.0, 5.0), (5.0, 4.0)])
def test_worst_derate_is_the_smallest(late):
    timings = [flow.CornerTiming(1.0, 1.0, value, 5.0, 0) for value in late]
    assert flow.worst(timings).late_derate_pct == 4.0


# DERATE READING
# The recorded reports were timed with a derate of exactly 5%, which the fast corner's hold path reads as
# 4.99994% from its rounded arrival times (0.381221 ns against 0.401285 ns).

def test_rounded_five_percent_reads_below_five():
    early = flow.corner_timing(FAST).early_derate_pct
    assert early == pytest.approx(4.99994, abs=1e-5)
    assert flow.rounded_down(early, flow.DERATE_PLACES) == "4.99993"
    assert float(flow.rounded_down(early, flow.DERATE_PLACES)) < 5
    assert flow.applied_derate(flow.worst([flow.corner_timing(SLOW), flow.corner_timing(FAST)])) < 5


@pytest.mark.parametrize("value, text", [(5.100012, "5.10001"), (4.999999, "4.99999"), (5.0, "5.00000"),
                                         (10.2, "10.20000"), (2.55, "2.55000")])
def test_rounded_down_never_rounds_up(value, text):
    assert flow.rounded_down(value, 5) == text


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_rounded_down_refuses_a_non_figure(value):
    with pytest.raises(flow.FlowError):
        flow.rounded_down(value, 5)


@pytest.mark.parametrize("late, early", [(5.2, 5.1), (5.1, 5.2)])
def test_applied_derate_is_the_smaller_of_early_and_late(late, early):
    assert flow.applied_derate(flow.CornerTiming(1.0, 1.0, late, early, 0)) == 5.1


@pytest.mark.parametrize("early", [(4.99994, 5.1), (5.1, 4.99994)])
def test_worst_early_derate_is_the_smallest(early):
    timings = [flow.CornerTiming(1.0, 1.0, 5.1, value, 0) for value in early]
    assert flow.applied_derate(flow.worst(timings)) == 4.99994


# MISSING OR GARBLED INPUT

def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_one_corner_in_flow_log_fails():
    with pytest.raises(flow.FlowError):
        flow.flow_corners(REPORT_HEAD.splitlines()[1])


@pytest.mark.parametrize("text", ["", SLOW[: len(SLOW) // 2], SLOW.replace("==== design rules\n", "")])
def test_truncated_timing_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_timing(text)


def test_missing_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_timing(SLOW.replace("6.042914   slack (MET)", "No paths found."))


def test_garbled_arrival_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_timing(SLOW.replace("-3.707088   data arrival time", "-3.7o7088   data arrival time"))


def test_other_path_without_derate_fails():
    part = flow.sections(SLOW)
    other = part["max underated"].replace("Endpoint: ready", "Endpoint: sw_en")
    with pytest.raises(flow.FlowError):
        flow.derate_pct(part["max derated"], other, 1)


def test_route_log_without_total_fails():
    with pytest.raises(flow.FlowError):
        flow.route_drc(ROUTE_DRC, ROUTE_LOG.replace("Number of violations", "violations"))


def test_route_log_without_antenna_check_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(ROUTE_LOG.replace("[INFO ANT-0001]", "[INFO ANT-0000]"))


@pytest.mark.parametrize("text", ["{", json.dumps({"a__violations": 1}), json.dumps({"a__violations": 1,
                                                                                         "b__max_slew": True}),
                                  json.dumps({"a__violations": 1, "b__max_slew": "0"})])
def test_bad_stage_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.metric_violations(text, ["a__violations", "b__max_slew"], "case")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


# LAYOUT DRC
# flow_drc.lyrdb is KLayout's report for the final GDS with two narrow met1 strips added, each breaking the
# width and the area rule, with the categories that did not fire taken out.

DRC = (CASES / "flow_drc.lyrdb").read_text()


def test_layout_drc_markers():
    assert flow.layout_drc(DRC) == 4


def test_layout_drc_multiplicity():
    assert flow.layout_drc(DRC.replace("<multiplicity>1</multiplicity>", "<multiplicity>3</multiplicity>", 1)) == 6


def test_clean_layout_drc():
    start, end = DRC.index(" <items>"), DRC.index(" </items>")
    assert flow.layout_drc(DRC[:start] + " <items>\n" + DRC[end:]) == 0


@pytest.mark.parametrize("text", ["", DRC[: len(DRC) // 2], DRC.replace("items>", "markers>"),
                                  DRC.replace("<multiplicity>1</multiplicity>", "<multiplicity>x</multiplicity>")])
def test_bad_layout_drc_fails(text):
    with pytest.raises(flow.FlowError):
        flow.layout_drc(text)
