"""Timing and routing figures of the sequencer's flow, read from its reports."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from signshare import flow_report

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def run_script(*arguments):
    return subprocess.run([sys.executable, "-m", "signshare.flow_report", *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# timing

def test_slack_of_each_corner():
    assert flow_report.read_timing(CASES / "flow_sta_slow.rpt", "slow") == (-0.116, 0.1752)
    assert flow_report.read_timing(CASES / "flow_sta_fast.rpt", "fast") == (0.3883, 0.0659)


def test_worst_of_two_corners_in_either_order():
    slow = (-0.116, 0.1752)
    fast = (0.3883, 0.0659)
    assert flow_report.worst_slack({"slow": slow, "fast": fast}) == (-0.116, 0.0659)
    assert flow_report.worst_slack({"fast": fast, "slow": slow}) == (-0.116, 0.0659)
    assert flow_report.worst_slack({"slow": fast, "fast": slow}) == (-0.116, 0.0659)
    with pytest.raises(flow_report.FlowError, match="no corner"):
        flow_report.worst_slack({})


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow_report.FlowError, match="corner slow, expected fast"):
        flow_report.read_timing(CASES / "flow_sta_slow.rpt", "fast")


def test_wrong_strobe_budget_fails(tmp_path):
    path = edited(tmp_path, "flow_sta_slow.rpt", "strobe_budget_ns 1.5", "strobe_budget_ns 1.1")
    with pytest.raises(flow_report.FlowError, match="strobe budget 1.1 ns"):
        flow_report.read_timing(path, "slow")


@pytest.mark.parametrize("old, new, message", [
    ("setup_slack_ns -0.1160", "setup_slack_ns -0.1l60", "not a number"),
    ("hold_slack_ns 0.1752", "hold_slack_ns nan", "not finite"),
    ("setup_slack_ns -0.1160", "setup_slack_ns 1e30", "no constrained path"),
    ("hold_slack_ns 0.1752\n", "", "no hold_slack_ns"),
    ("corner slow\n", "corner slow\ncorner slow\n", "given twice"),
])
def test_garbled_timing_fails(tmp_path, old, new, message):
    path = edited(tmp_path, "flow_sta_slow.rpt", old, new)
    with pytest.raises(flow_report.FlowError, match=message):
        flow_report.read_timing(path, "slow")


def test_missing_timing_fails(tmp_path):
    with pytest.raises(flow_report.FlowError, match="timing report is missing"):
        flow_report.read_timing(tmp_path / "sta_slow.rpt", "slow")


@pytest.mark.parametrize("old, new, message", [
    (" clkload1/Y\n", " _536_/Y\n", "drivers without parasitics: _536_/Y"),
    (" clkload1/Y\n", "", "2 unannotated drivers counted, 1 listed"),
    ("Found 0 partially", "Found 3 partially", "3 drivers are partly"),
    ("Found 2 unannotated drivers.\n", "", "no parasitic annotation summary"),
])
def test_parasitics_must_cover_every_driver(tmp_path, old, new, message):
    path = edited(tmp_path, "flow_sta_slow.rpt", old, new)
    with pytest.raises(flow_report.FlowError, match=message):
        flow_report.read_timing(path, "slow")


# constraint and design-rule checks

def lines_of(case):
    return (CASES / case).read_text().splitlines()


def test_checks_of_a_clean_report():
    worst = flow_report.read_checks(lines_of("flow_sta_slow.rpt"), "slow")
    assert worst == {"max slew": ("output490/X", 2.507, 1.016, 1.492),
                     "max fanout": ("_223_/X", 8.0, 8.0, 0.0),
                     "max capacitance": ("output490/X", 0.3, 0.162, 0.138)}
    worst = flow_report.read_checks(lines_of("flow_sta_fast.rpt"), "fast")
    assert worst["max slew"] == ("output490/X", 2.507, 0.426, 2.081)


@pytest.mark.parametrize("case, messages", [
    ("flow_checks_unconstrained.rpt", ["2 unconstrained endpoints (zero_a, zero_b)",
                                       "2 output ports missing set_output_delay (zero_a, zero_b)",
                                       "1 input port missing set_input_delay (cmp_q)"]),
    ("flow_checks_loop.rpt", ["1 unclocked register/latch pin (unclocked/CLK)",
                              "1 combinational loop in the design",
                              "2 unconstrained endpoints (q, unclocked/D)"]),
    ("flow_checks_violators.rpt", ["max slew at zero_b, 1.017 against a limit of 0.5",
                                   "max fanout at _223_/X, 8 against a limit of 6",
                                   "max capacitance at place602/X, 0.163 against a limit of 0.1"]),
])
def test_each_check_finding_fails(case, messages):
    with pytest.raises(flow_report.FlowError) as error:
        flow_report.read_checks(lines_of(case), "case")
    for message in messages:
        assert message in str(error.value)


@pytest.mark.parametrize("old, new, message", [
    ("2.507    1.016    1.492 (MET)", "0.900    1.016   -0.116 (VIOLATED)",
     "max slew at output490/X, 1.016 against a limit of 0.9"),
    ("8      8      0 (MET)", "8      9     -1 (VIOLATED)",
     "max fanout at _223_/X, 9 against a limit of 8"),
    ("0.300    0.162    0.138 (MET)", "0.150    0.162   -0.012 (VIOLATED)",
     "max capacitance at output490/X, 0.162 against a limit of 0.15"),
])
def test_each_violated_check_fails(tmp_path, old, new, message):
    path = edited(tmp_path, "flow_sta_slow.rpt", old, new)
    with pytest.raises(flow_report.FlowError, match="violated: " + re.escape(message) + "$"):
        flow_report.read_checks(path.read_text().splitlines(), path)


SLEW_ROW = "output490/X                             2.507    1.016    1.492 (MET)\n"
OTHER_ROWS = {
    "met": "output12/X                              2.507    2.007    0.500 (MET)\n",
    "violated": "output12/X                              2.000    2.007   -0.007 (VIOLATED)\n",
}


@pytest.mark.parametrize("other, worst", [("met", 0.5), ("violated", None)])
@pytest.mark.parametrize("other_first", [False, True])
def test_worst_pin_of_a_check_in_either_order(tmp_path, other, worst, other_first):
    rows = OTHER_ROWS[other] + SLEW_ROW if other_first else SLEW_ROW + OTHER_ROWS[other]
    path = edited(tmp_path, "flow_sta_slow.rpt", SLEW_ROW, rows)
    lines = path.read_text().splitlines()
    if worst is None:
        with pytest.raises(flow_report.FlowError, match="max slew at output12/X, 2.007"):
            flow_report.read_checks(lines, path)
    else:
        assert flow_report.read_checks(lines, path)["max slew"] == \
            ("output12/X", 2.507, 2.007, worst)


@pytest.mark.parametrize("old, new, message", [
    ("begin check_setup\n", "", "no check_setup section"),
    ("end check_types\n", "", "no check_types section"),
    ("end check_setup\n", "end check_setup\nbegin check_setup\nend check_setup\n",
     "check_setup section given twice"),
    ("begin check_setup\nend check_setup\n", "end check_setup\nbegin check_setup\n",
     "check_setup section ends before it begins"),
    ("max fanout\n", "max fan-out\n", "unparsed line in check_types: max fan-out"),
    ("1.016    1.492 (MET)", "1.016    -1.492 (MET)", "slack -1.492 is not limit 2.507 less 1.016"),
    ("2.507    1.016    1.492 (MET)", "0.900    1.016   -0.116 (MET)", "slack -0.116 marked MET"),
    ("2.507    1.016    1.492 (MET)", "2.507    1,016    1.492 (MET)", "max slew is not a number"),
    ("begin check_setup\n", "begin check_setup\nError: stoi\n",
     "unparsed line in check_setup: Error: stoi"),
])
def test_garbled_checks_fail(tmp_path, old, new, message):
    path = edited(tmp_path, "flow_sta_slow.rpt", old, new)
    with pytest.raises(flow_report.FlowError, match=re.escape(message)):
        flow_report.read_timing(path, "slow")


def test_missing_check_type_fails(tmp_path):
    text = (CASES / "flow_sta_slow.rpt").read_text()
    start = text.index("max fanout\n")
    end = text.index("max capacitance\n")
    path = tmp_path / "sta_slow.rpt"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(flow_report.FlowError, match="no max fanout check in check_types"):
        flow_report.read_timing(path, "slow")


def test_finding_counted_and_listed_apart_fails(tmp_path):
    path = edited(tmp_path, "flow_checks_unconstrained.rpt", "There are 2 unconstrained",
                  "There are 3 unconstrained")
    with pytest.raises(flow_report.FlowError, match="3 unconstrained endpoints counted, 2 listed"):
        flow_report.read_checks(path.read_text().splitlines(), path)
    path = edited(tmp_path, "flow_checks_loop.rpt", "  --------------------------------\n", "")
    with pytest.raises(flow_report.FlowError,
                       match="1 combinational loop in the design counted, 0 listed"):
        flow_report.read_checks(path.read_text().splitlines(), path)


# routing

def test_violations_left_by_the_router():
    assert flow_report.read_violations(CASES / "flow_route_drc.rpt",
                                       CASES / "flow_route.log") == 2


def test_clean_route_has_an_empty_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    log = edited(tmp_path, "flow_route.log", "Number of violations = 2.",
                 "Number of violations = 0.")
    assert flow_report.read_violations(report, log) == 0


def test_report_and_log_must_agree(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(flow_report.FlowError, match="0 violations listed, .* ends with 2"):
        flow_report.read_violations(report, CASES / "flow_route.log")


@pytest.mark.parametrize("old, new, message", [
    ("[INFO DRT-0198] Complete detail routing.\n", "", "did not complete"),
    ("Number of violations", "Number of errors", "no violation count"),
])
def test_garbled_router_log_fails(tmp_path, old, new, message):
    log = edited(tmp_path, "flow_route.log", old, new)
    with pytest.raises(flow_report.FlowError, match=message):
        flow_report.read_violations(CASES / "flow_route_drc.rpt", log)


def test_missing_router_report_fails(tmp_path):
    with pytest.raises(flow_report.FlowError, match="report is missing"):
        flow_report.read_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route.log")


# freshness

def test_result_older_than_a_source_fails(tmp_path):
    source = tmp_path / "flow"
    source.mkdir()
    (source / "constraint.sdc").write_text("create_clock\n")
    result = tmp_path / "6_final.v"
    result.write_text("module sequencer; endmodule\n")
    now = (source / "constraint.sdc").stat().st_mtime
    os.utime(result, (now + 10, now + 10))
    flow_report.check_fresh([result], [source])

    os.utime(result, (now - 10, now - 10))
    with pytest.raises(flow_report.FlowError, match="older than .*constraint.sdc"):
        flow_report.check_fresh([result], [source])


def test_missing_result_or_source_fails(tmp_path):
    source = tmp_path / "sequencer.sv"
    source.write_text("module sequencer; endmodule\n")
    with pytest.raises(flow_report.FlowError, match="flow result is missing"):
        flow_report.check_fresh([tmp_path / "6_final.v"], [source])
    with pytest.raises(flow_report.FlowError, match="flow source is missing"):
        flow_report.check_fresh([source], [tmp_path / "flow"])


# whole script

def copy_flow(tmp_path):
    work = tmp_path / "flow"
    found = flow_report.paths(ROOT / flow_report.WORK)
    for path in [*found["timing"].values(), found["drc"], found["route_log"],
                 *found["results"]]:
        target = work / path.relative_to(ROOT / flow_report.WORK)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(path, target)
    return work


def test_figures_of_the_built_flow():
    result = run_script()
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"setup_slack_ns", "hold_slack_ns", "route_violations"}
    assert -7.8 < float(figures["setup_slack_ns"]) < 7.8
    assert -7.8 < float(figures["hold_slack_ns"]) < 7.8
    assert int(figures["route_violations"]) >= 0


def test_stale_flow_fails(tmp_path):
    work = copy_flow(tmp_path)
    stale = work / "sta_fast.rpt"
    then = (ROOT / "rtl/sequencer.sv").stat().st_mtime - 60
    os.utime(stale, (then, then))
    with pytest.raises(flow_report.FlowError, match="sta_fast.rpt is older than"):
        flow_report.figures(work, [ROOT / source for source in flow_report.SOURCES])


def test_missing_reports_fail(tmp_path):
    work = copy_flow(tmp_path)
    (work / "sta_slow.rpt").unlink()
    with pytest.raises(flow_report.FlowError, match="sta_slow.rpt: flow result is missing"):
        flow_report.figures(work, [ROOT / source for source in flow_report.SOURCES])

    result = run_script("--work", str(tmp_path / "empty"))
    assert result.returncode != 0
    assert "flow_report:" in result.stderr
    assert "setup_slack_ns" not in result.stdout
