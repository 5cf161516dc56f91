import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# flow/run.py is a script, not a package, so load it under a name of its own
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


def case(name):
    return (CASES / name).read_text()


# slack and annotation

@pytest.mark.parametrize("name, setup, hold", [("flow_sta_slow.rpt", 4.7183, 0.4052),
                                               ("flow_sta_fast.rpt", 4.8863, 0.1405)])
def test_worst_slack_known_answers(name, setup, hold):
    assert flow_run.parse_worst_slack(case(name)) == (setup, hold)


def test_negative_slack_is_kept():
    text = case("flow_sta_fast.rpt").replace("worst slack min 0.1405", "worst slack min -0.0312")
    assert flow_run.parse_worst_slack(text)[1] == -0.0312


@pytest.mark.parametrize("old, new", [("worst slack min 0.1405", "worst slack min INF"),
                                      ("worst slack max 4.8863", "worst slack max 4.88ns"),
                                      ("worst slack min 0.1405\n", ""),
                                      ("worst slack min 0.1405", "worst slack min 0.1405\nworst slack min 0.2")])
def test_garbled_slack_raises(old, new):
    text = case("flow_sta_fast.rpt")
    assert old in text
    with pytest.raises(FlowError):
        flow_run.parse_worst_slack(text.replace(old, new))


def test_finish_report_has_no_hold_line():
    with pytest.raises(FlowError):
        flow_run.parse_worst_slack(case("flow_finish.rpt"))


def test_floating_clock_loads_pass_annotation():
    assert len(flow_run.parse_annotation(case("flow_sta_slow.rpt"))) == 7


@pytest.mark.parametrize("old, new", [(" clkload6/Y\n", " clkload6/Y\n _319_/Y\n"),
                                      ("Found 0 partially", "Found 2 partially"),
                                      ("Found 7 unannotated", "Found 6 unannotated"),
                                      ("Found 0 partially unannotated drivers.\n", "")])
def test_missing_parasitics_raise(old, new):
    text = case("flow_sta_slow.rpt")
    assert old in text
    with pytest.raises(FlowError):
        flow_run.parse_annotation(text.replace(old, new))


# routing

def test_clean_route_counts_last_iteration():
    text = case("flow_route.rpt")
    assert flow_run.parse_route_violations(text) == 0
    assert flow_run.parse_antenna_violations(text) == 0


def test_route_after_antenna_repair():
    text = case("flow_route_dirty.rpt")
    assert flow_run.parse_route_violations(text) == 3
    assert flow_run.parse_antenna_violations(text) == 2


def test_unfinished_route_raises():
    text = case("flow_route.rpt").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError):
        flow_run.parse_route_violations(text)


def test_garbled_violation_count_raises():
    text = case("flow_route.rpt").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(FlowError):
        flow_run.parse_route_violations(text)


@pytest.mark.parametrize("old, new", [("[INFO ANT-0002] Found 0 net violations.", ""),
                                      ("Found 0 net violations.", "Found many net violations.")])
def test_missing_antenna_check_raises(old, new):
    with pytest.raises(FlowError):
        flow_run.parse_antenna_violations(case("flow_route.rpt").replace(old, new))


# power

@pytest.mark.parametrize("corner, microwatts", [("slow", 16.5), ("fast", 24.8)])
def test_power_known_answers(corner, microwatts):
    assert flow_run.parse_power(case("flow_finish.rpt"), corner) == pytest.approx(microwatts)


@pytest.mark.parametrize("old, new", [("Corner: slow", "Corner: typ"),
                                      ("Total                  1.37e-05   2.51e-06   2.48e-07   1.65e-05 100.0%",
                                       "Total                  1.37e-05   2.51e-06   2.48e-07   nan 100.0%"),
                                      ("Total                  1.37e-05   2.51e-06   2.48e-07   1.65e-05 100.0%",
                                       "Total                  1.37e-05   2.51e-06"),
                                      ("finish report_power", "finish report_area")])
def test_garbled_power_raises(old, new):
    text = case("flow_finish.rpt")
    assert old in text
    with pytest.raises(FlowError):
        flow_run.parse_power(text.replace(old, new), "slow")


def test_power_table_ends_at_next_corner():
    text = case("flow_finish.rpt")
    slow_total = "Total                  1.37e-05   2.51e-06   2.48e-07   1.65e-05 100.0%\n"
    with pytest.raises(FlowError):
        flow_run.parse_power(text.replace(slow_total, ""), "slow")


def test_empty_report_raises():
    for parse in (flow_run.parse_worst_slack, flow_run.parse_annotation, flow_run.parse_route_violations,
                  flow_run.parse_antenna_violations):
        with pytest.raises(FlowError):
            parse("")
    with pytest.raises(FlowError):
        flow_run.parse_power("", "slow")


# area

def test_design_area_known_answer():
    assert flow_run.parse_design_area(case("flow_report.log")) == 4841


def test_die_area_known_answer():
    assert flow_run.parse_die_area(case("flow_metrics.json")) == 24874


@pytest.mark.parametrize("old, new", [("Design area 4841", "Design area ?"), ("Design area", "Cell area")])
def test_garbled_design_area_raises(old, new):
    with pytest.raises(FlowError):
        flow_run.parse_design_area(case("flow_report.log").replace(old, new))


def test_missing_die_area_raises():
    with pytest.raises(FlowError):
        flow_run.parse_die_area(case("flow_metrics.json").replace("die__area", "core__area"))
