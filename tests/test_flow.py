import os
import subprocess
import sys
from pathlib import Path

import pytest

from spottrim.flow import (STAGE, FlowError, antenna_nets, check_annotation, clock_period,
                           derate_pct, drc_markers, read_violations, violation_count, worst,
                           worst_slack)

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def case(name):
    return (CASES / name).read_text()


# ROUTING REPORTS

def test_drc_report_counts_markers():
    assert drc_markers(case("flow_drc_three.rpt")) == 3


def test_antenna_report_counts_nets_not_pins_or_layers():
    assert antenna_nets(case("flow_antenna_two.rpt")) == 2


def test_clean_run_has_no_violations():
    assert violation_count("", "", case("flow_route_clean.log")) == 0


def test_drc_and_antenna_violations_add():
    total = violation_count(case("flow_drc_three.rpt"), case("flow_antenna_two.rpt"),
                            case("flow_route_three_two.log"))
    assert total == 5


@pytest.mark.parametrize("drc, antenna, log", [
    ("", "", "flow_route_three_two.log"),
    ("flow_drc_three.rpt", "", "flow_route_three_two.log"),
    ("flow_drc_three.rpt", "flow_antenna_two.rpt", "flow_route_clean.log"),
])
def test_report_disagreeing_with_route_log_fails(drc, antenna, log):
    with pytest.raises(FlowError):
        violation_count(case(drc) if drc else "", case(antenna) if antenna else "", case(log))


def test_route_log_without_counts_fails():
    with pytest.raises(FlowError, match="DRC count"):
        violation_count("", "", "")
    drc_only = "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(FlowError, match="antenna count"):
        violation_count("", "", drc_only)


def test_garbled_reports_fail():
    drc = case("flow_drc_three.rpt").replace("violation type: Short", "violation: Short", 1)
    drc = "Metal Spacing\n" + drc
    with pytest.raises(FlowError):
        drc_markers(drc)
    antenna = case("flow_antenna_two.rpt").replace("Net: ", "Nett: ", 1)
    with pytest.raises(FlowError):
        antenna_nets(antenna)


def place_reports(orfs, drc, antenna, log):
    reports = orfs / "reports" / STAGE
    logs = orfs / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    if antenna is not None:
        (reports / "drt_antennas.log").write_text(antenna)
    if log is not None:
        (logs / "5_2_route.log").write_text(log)


def test_reports_read_from_flow_folders(tmp_path):
    place_reports(tmp_path, case("flow_drc_three.rpt"), case("flow_antenna_two.rpt"),
                  case("flow_route_three_two.log"))
    assert read_violations(tmp_path) == 5


@pytest.mark.parametrize("missing", ["drc", "antenna", "log"])
def test_missing_report_fails(tmp_path, missing):
    texts = {"drc": "", "antenna": "", "log": case("flow_route_clean.log")}
    texts[missing] = None
    place_reports(tmp_path, **texts)
    with pytest.raises(FlowError, match="missing"):
        read_violations(tmp_path)


# TIMING LOG

def test_slack_lines():
    slow, fast = case("flow_timing_slow.log"), case("flow_timing_fast.log")
    assert worst_slack(slow, "max") == 6.7482
    assert worst_slack(slow, "min") == 0.3911
    assert worst_slack(fast, "max") == 7.3649
    assert worst_slack(fast, "min") == 0.1342


def test_negative_slack_is_read_with_its_sign():
    log = case("flow_timing_slow.log").replace("worst slack min 0.3911", "worst slack min -0.3911")
    assert worst_slack(log, "min") == -0.3911


@pytest.mark.parametrize("line", ["worst slack max INF", "worst slack max 6.74x", ""])
def test_unusable_slack_fails(line):
    log = case("flow_timing_slow.log").replace("worst slack max 6.7482", line)
    with pytest.raises(FlowError):
        worst_slack(log, "max")


def test_repeated_slack_line_fails():
    log = case("flow_timing_slow.log") + "worst slack max 1.0000\n"
    with pytest.raises(FlowError):
        worst_slack(log, "max")


def test_period_from_clock_table():
    assert clock_period(case("flow_timing_slow.log")) == 10.0
    halved = case("flow_timing_slow.log").replace("clk                      10.00        0.00      5.00",
                                                  "clk                       5.00        0.00      2.50")
    assert clock_period(halved) == 5.0


def test_missing_or_garbled_clock_table_fails():
    log = case("flow_timing_slow.log")
    with pytest.raises(FlowError):
        clock_period(log.replace("Period          Waveform", "Waveform"))
    with pytest.raises(FlowError):
        clock_period(log.replace("clk                      10.00", "clk_core                 10.00"))
    with pytest.raises(FlowError):
        clock_period(log.replace("10.00        0.00", "ten        0.00"))


def test_annotation_allows_only_dummy_loads():
    check_annotation(case("flow_timing_slow.log"))
    stray = case("flow_timing_slow.log").replace(
        "Found 1 unannotated drivers.\n clkload0/Y\n",
        "Found 2 unannotated drivers.\n clkload0/Y\n _37_/X\n")
    with pytest.raises(FlowError, match="_37_/X"):
        check_annotation(stray)
    with pytest.raises(FlowError):
        check_annotation(case("flow_timing_slow.log").replace("Found 0 partially", "Found 3 partially"))
    with pytest.raises(FlowError):
        check_annotation("worst slack max 6.7482\n")


# DERATE

def test_derate_as_written_back():
    assert derate_pct(case("flow_timing_slow.sdc")) == pytest.approx(5.0)


def test_derate_smallest_of_split_lines():
    assert derate_pct(case("flow_derate_split.sdc")) == pytest.approx(3.0)


@pytest.mark.parametrize("early, late, percent", [
    ("0.9000", "1.1000", 10.0),
    ("0.9700", "1.0500", 3.0),
    ("0.9500", "1.0200", 2.0),
])
def test_derate_takes_smaller_side(early, late, percent):
    sdc = case("flow_timing_slow.sdc").replace("-early 0.9500", f"-early {early}")
    sdc = sdc.replace("-late 1.0500", f"-late {late}")
    assert derate_pct(sdc) == pytest.approx(percent)


@pytest.mark.parametrize("removed", ["set_timing_derate -early 0.9500\n",
                                     "set_timing_derate -late 1.0500\n"])
def test_one_sided_derate_fails(removed):
    with pytest.raises(FlowError):
        derate_pct(case("flow_timing_slow.sdc").replace(removed, ""))


def test_partial_derate_fails():
    sdc = case("flow_derate_split.sdc").replace("set_timing_derate -net_delay -late -data 1.0300\n", "")
    with pytest.raises(FlowError, match="late net_delay derate on data"):
        derate_pct(sdc)


def test_garbled_derate_fails():
    with pytest.raises(FlowError):
        derate_pct(case("flow_timing_slow.sdc").replace("-late 1.0500", "-late 1,05"))
    with pytest.raises(FlowError):
        derate_pct(case("flow_timing_slow.sdc").replace("-late 1.0500", "-lat 1.0500"))


# WORST CORNER

@pytest.mark.parametrize("values, expected", [
    ({"slow": 0.3911, "fast": 0.1342}, (0.1342, "fast")),
    ({"slow": 0.1342, "fast": 0.3911}, (0.1342, "slow")),
    ({"slow": -0.2, "fast": 0.1}, (-0.2, "slow")),
    ({"slow": 0.1, "fast": -0.2}, (-0.2, "fast")),
])
def test_worst_corner(values, expected):
    assert worst(values) == expected


# FAILED RUN

def test_failed_flow_prints_no_figure(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "spottrim.flow"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "exited with" in done.stderr
