"""Worst slack, timing checks and routing violations of the routed sequencer."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = Path("build/flow")
STAGE = Path("ihp-sg13g2/sequencer/base")
TARGET = "build/flow/flow.done"
SOURCES = ("rtl/sequencer.sv", "flow")

# strobe budget of each corner, as flow/run.sh gives it to flow/sta.tcl
CORNERS = {"slow": 1.5, "fast": 1.1}

# CTS leaves its dummy loads' outputs open, so they carry no parasitics.
DUMMY_LOAD = re.compile(r"clkload\d+/[XY]$")

# check_setup's findings, each of which fails the flow
SETUP_FINDING = re.compile(r"Warning: There (?:is|are) (\d+) (.+)\.$")
LOOP_END = "-" * 32

# design-rule checks that report_check_types must print, each with its worst pin
CHECK_TYPES = ("max slew", "max capacitance", "max fanout")
CHECK_ROW = re.compile(r"(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$")


class FlowError(ValueError):
    pass


# timing

def _number(text, name, path):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{path}: {name} is not a number: {text}") from None
    if not math.isfinite(value):
        raise FlowError(f"{path}: {name} is not finite: {text}")
    return value


def read_timing(path, corner):
    """Worst setup and hold slack (ns) of one corner's post-route report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: timing report is missing")
    lines = path.read_text().splitlines()

    fields = {}
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] in ("corner", "strobe_budget_ns", "setup_slack_ns",
                                            "hold_slack_ns"):
            if words[0] in fields:
                raise FlowError(f"{path}: {words[0]} given twice")
            fields[words[0]] = words[1]
    missing = [name for name in ("corner", "strobe_budget_ns", "setup_slack_ns",
                                 "hold_slack_ns") if name not in fields]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")

    if fields["corner"] != corner:
        raise FlowError(f"{path}: report of corner {fields['corner']}, expected {corner}")
    budget = _number(fields["strobe_budget_ns"], "strobe_budget_ns", path)
    if abs(budget - CORNERS[corner]) > 1e-9:
        raise FlowError(f"{path}: strobe budget {budget} ns, the {corner} corner's is "
                        f"{CORNERS[corner]} ns")

    check_annotation(lines, path)
    read_checks(lines, path)
    setup = _number(fields["setup_slack_ns"], "setup_slack_ns", path)
    hold = _number(fields["hold_slack_ns"], "hold_slack_ns", path)

    # OpenSTA gives a huge slack where nothing is constrained
    for name, value in (("setup", setup), ("hold", hold)):
        if abs(value) > 1e3:
            raise FlowError(f"{path}: {name} slack {value} ns, no constrained path")
    return setup, hold


def check_annotation(lines, path):
    """Every driver has parasitics from the SPEF, except the tree's dummy loads."""
    counts = {}
    unannotated = []
    listing = False
    for line in lines:
        match = re.match(r"Found (\d+) (unannotated|partially unannotated) drivers\.$",
                         line.strip())
        if match:
            counts[match.group(2)] = int(match.group(1))
            listing = match.group(2) == "unannotated"
            continue
        if listing and line.startswith(" ") and line.strip():
            unannotated.append(line.strip())
        else:
            listing = False

    if set(counts) != {"unannotated", "partially unannotated"}:
        raise FlowError(f"{path}: no parasitic annotation summary")
    if counts["partially unannotated"]:
        raise FlowError(f"{path}: {counts['partially unannotated']} drivers are partly "
                        "without parasitics")
    if len(unannotated) != counts["unannotated"]:
        raise FlowError(f"{path}: {counts['unannotated']} unannotated drivers counted, "
                        f"{len(unannotated)} listed")
    others = [name for name in unannotated if not DUMMY_LOAD.match(name)]
    if others:
        raise FlowError(f"{path}: drivers without parasitics: {', '.join(others)}")


def section(lines, name, path):
    """The lines between 'begin NAME' and 'end NAME', which flow/sta.tcl prints."""
    begins = [index for index, line in enumerate(lines) if line.strip() == f"begin {name}"]
    ends = [index for index, line in enumerate(lines) if line.strip() == f"end {name}"]
    if not begins or not ends:
        raise FlowError(f"{path}: no {name} section")
    if len(begins) > 1 or len(ends) > 1:
        raise FlowError(f"{path}: {name} section given twice")
    if ends[0] < begins[0]:
        raise FlowError(f"{path}: {name} section ends before it begins")
    return lines[begins[0] + 1:ends[0]]


def read_check_setup(lines, path):
    """Fail on anything that check_setup finds: unconstrained endpoints, unclocked
    registers, combinational loops, ports without delays, clocks in conflict."""
    findings = []
    for line in section(lines, "check_setup", path):
        if not line.strip():
            continue
        match = SETUP_FINDING.match(line.strip())
        if match:
            findings.append({"count": int(match.group(1)), "what": match.group(2),
                             "listed": [], "loops": 0})
        elif line.startswith("  ") and findings:
            if line.strip() == LOOP_END:
                findings[-1]["loops"] += 1
            else:
                findings[-1]["listed"].append(line.strip())
        else:
            raise FlowError(f"{path}: unparsed line in check_setup: {line.strip()}")

    if not findings:
        return
    messages = []
    for finding in findings:
        loops = finding["what"].startswith("combinational loop")
        listed = finding["loops"] if loops else len(finding["listed"])
        if listed != finding["count"]:
            messages.append(f"{finding['count']} {finding['what']} counted, {listed} listed")
            continue
        names = "" if loops else " (" + ", ".join(finding["listed"][:5]) \
            + (", ..." if finding["count"] > 5 else "") + ")"
        messages.append(f"{finding['count']} {finding['what']}{names}")
    raise FlowError(f"{path}: check_setup: " + "; ".join(messages))


def read_check_types(lines, path):
    """Worst slack of each design-rule check, as {check: (pin, limit, value, slack)}.

    Every check of CHECK_TYPES must be there with at least one pin, because OpenSTA
    prints nothing for a check that has no limit. A violated check fails.
    """
    rows = {}
    check = None
    for line in section(lines, "check_types", path):
        text = line.strip()
        if not text or set(text) == {"-"} or (check and text.split()[0] == "Pin"):
            continue
        if text in CHECK_TYPES:
            if text in rows:
                raise FlowError(f"{path}: {text} given twice in check_types")
            check = text
            rows[check] = []
            continue
        match = CHECK_ROW.match(text)
        if not match or check is None:
            raise FlowError(f"{path}: unparsed line in check_types: {text}")
        pin, *numbers, state = match.groups()
        limit, value, slack = (_number(number, check, path) for number in numbers)
        decimals = max(len(number.partition(".")[2]) for number in numbers)
        if abs(limit - value - slack) > 1.5 * 10 ** -decimals + 1e-12:
            raise FlowError(f"{path}: {check} at {pin}: slack {slack} is not limit {limit} "
                            f"less {value}")
        if (slack < 0) != (state == "VIOLATED"):
            raise FlowError(f"{path}: {check} at {pin}: slack {slack} marked {state}")
        rows[check].append((pin, limit, value, slack))

    missing = [check for check in CHECK_TYPES if not rows.get(check)]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)} check in check_types")
    worst = {check: min(found, key=lambda row: row[3]) for check, found in rows.items()}
    violated = [f"{check} at {pin}, {value:g} against a limit of {limit:g}"
                for check, (pin, limit, value, slack) in worst.items() if slack < 0]
    if violated:
        raise FlowError(f"{path}: violated: " + "; ".join(violated))
    return worst


def read_checks(lines, path):
    """Both sections of checks, which the slack figures rest on."""
    read_check_setup(lines, path)
    return read_check_types(lines, path)


def worst_slack(timings):
    """Worst setup and hold slack over the corners, from {corner: (setup, hold)}."""
    if not timings:
        raise FlowError("no corner timed")
    setup = min(value[0] for value in timings.values())
    hold = min(value[1] for value in timings.values())
    return setup, hold


# routing

def read_violations(report, log):
    """Violations left by the detailed router.

    The router's report lists each violation once, with a 'violation type' line. The
    count must agree with the last iteration's count in its log, so that a cut or
    garbled report can't pass.
    """
    report, log = Path(report), Path(log)
    for path, what in ((report, "detailed router's report"), (log, "detailed router's log")):
        if not path.is_file():
            raise FlowError(f"{path}: {what} is missing")

    listed = sum(1 for line in report.read_text().splitlines()
                 if line.strip().startswith("violation type:"))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        log.read_text())
    if not counts:
        raise FlowError(f"{log}: no violation count from the detailed router")
    if "Complete detail routing." not in log.read_text():
        raise FlowError(f"{log}: detailed routing did not complete")
    final = int(counts[-1])
    if final != listed:
        raise FlowError(f"{report}: {listed} violations listed, the router's log ends "
                        f"with {final}")
    return final


# freshness

def newest_source(sources):
    newest = None
    for source in sources:
        source = Path(source)
        if not source.exists():
            raise FlowError(f"{source}: flow source is missing")
        files = [path for path in source.rglob("*") if path.is_file()] if source.is_dir() \
            else [source]
        for path in files:
            if newest is None or path.stat().st_mtime > newest.stat().st_mtime:
                newest = path
    if newest is None:
        raise FlowError("no flow source found")
    return newest


def check_fresh(outputs, sources):
    """Refuse any output older than the newest source."""
    newest = newest_source(sources)
    for output in outputs:
        output = Path(output)
        if not output.is_file():
            raise FlowError(f"{output}: flow result is missing (make flow)")
        if output.stat().st_mtime < newest.stat().st_mtime:
            raise FlowError(f"{output} is older than {newest}: the flow is stale, "
                            "run make flow")


def check_make(root, target):
    """Ask make whether the flow's target is up to date, without building it."""
    result = subprocess.run(["make", "--no-print-directory", "-q", target], cwd=root,
                            capture_output=True, text=True)
    if result.returncode == 1:
        raise FlowError(f"make says {target} is out of date: run make flow before sign-off")
    if result.returncode != 0:
        raise FlowError(f"make -q {target} failed:\n{result.stdout}{result.stderr}")


# outputs of one flow run

def paths(work):
    work = Path(work)
    return {
        "timing": {corner: work / f"sta_{corner}.rpt" for corner in CORNERS},
        "drc": work / "reports" / STAGE / "5_route_drc.rpt",
        "route_log": work / "logs" / STAGE / "5_2_route.log",
        "results": [work / "results" / STAGE / name
                    for name in ("6_final.odb", "6_final.v", "6_final.spef")],
    }


def figures(work, sources):
    found = paths(work)
    check_fresh([*found["timing"].values(), found["drc"], found["route_log"],
                 *found["results"]], sources)
    timings = {corner: read_timing(path, corner) for corner, path in found["timing"].items()}
    setup, hold = worst_slack(timings)
    violations = read_violations(found["drc"], found["route_log"])
    return timings, setup, hold, violations


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m signshare.flow_report",
                                        description=__doc__.splitlines()[0])
    arguments.add_argument("--work", default=str(ROOT / WORK), help="the flow's folder")
    options = arguments.parse_args(argv)
    try:
        check_make(ROOT, TARGET)
        timings, setup, hold, violations = figures(options.work,
                                                   [ROOT / source for source in SOURCES])
    except FlowError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for corner, (corner_setup, corner_hold) in timings.items():
        print(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns",
              file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
