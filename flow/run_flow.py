#!/usr/bin/env python3
"""Wake-up sequencer through the stock ORFS flow."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_CONFIG = ROOT / "flow" / "wake_sequencer" / "config.mk"
SDC = ROOT / "flow" / "wake_sequencer" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "corner_sta.tcl"
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
CORNERS = ("slow", "fast")
FLOW_VARIABLES = ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES",
                  "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR")


class FlowError(Exception):
    pass


# report reading

def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


DRC_LINES = {
    "T": r"violation type: \S.*",
    "S": r"\s+srcs:.*",
    "C": r"\s+comment: .*",
    "B": r"\s+bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\) - \(\s*-?[\d.]+,\s*-?[\d.]+\) on Layer \S+",
}


def count_drc_violations(text, name="routing DRC report"):
    """Markers in detailed routing's report, each a type, its sources, maybe a comment, and a box."""
    kinds = ""
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        kind = next((kind for kind, pattern in DRC_LINES.items() if re.fullmatch(pattern, line)), None)
        if kind is None:
            raise FlowError(f"{name}, line {number}: unexpected line: {line.strip()}")
        kinds += kind
    if not re.fullmatch(r"(TSC?B)*", kinds):
        raise FlowError(f"{name}: a violation lacks its sources or box")
    return kinds.count("T")


ANTENNA_LINES = (
    r"Net: \S+",
    r"\s+Pin:\s+\S+ \(\S+\)",
    r"\s+Layer: \S+",
    r"\s+(Partial|Cumulative) area ratio:\s+-?[\d.]+",
    r"\s+Required ratio:\s+-?[\d.]+ \((Gate area|Cumulative area|Side area|Cumulative side area)\)\s*(\(VIOLATED\))?\s*",
)


def count_antenna_violations(text, name="antenna report"):
    """Nets with at least one violated ratio in check_antennas' report."""
    violating = set()
    net = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if not any(re.fullmatch(pattern, line) for pattern in ANTENNA_LINES):
            raise FlowError(f"{name}, line {number}: unexpected line: {line.strip()}")
        if line.startswith("Net: "):
            net = line.split()[1]
        elif net is None:
            raise FlowError(f"{name}, line {number}: ratio outside a net")
        elif line.rstrip().endswith("(VIOLATED)"):
            violating.add(net)
    return len(violating)


def route_log_counts(text, name="detailed routing log"):
    """The last routing violation count and antenna net count that the routing step logged."""
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not drc:
        raise FlowError(f"{name}: no final count of routing violations")
    if not antenna:
        raise FlowError(f"{name}: no count of antenna violations")
    return int(drc[-1]), int(antenna[-1])


def read_worst_slacks(text, name="slack report"):
    """Setup and hold slack in ns from two report_worst_slack lines."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise FlowError(f"{name}, line {number}: unexpected line: {line.strip()}")
        check = "setup" if match.group(1) == "max" else "hold"
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"{name}, line {number}: {match.group(2)} is no slack") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name}, line {number}: {check} is unconstrained ({match.group(2)})")
        if check in found:
            raise FlowError(f"{name}, line {number}: a second {check} slack")
        found[check] = value
    for check in ("setup", "hold"):
        if check not in found:
            raise FlowError(f"{name}: no {check} slack")
    return found


def worst_over_corners(slacks, corners=CORNERS):
    """The smallest setup and hold slack over the corners, each of which must be there."""
    for corner in corners:
        if corner not in slacks:
            raise FlowError(f"no timing for the {corner} corner")
    setup = min(slacks[corner]["setup"] for corner in corners)
    hold = min(slacks[corner]["hold"] for corner in corners)
    return setup, hold


def figure_lines(violations, setup, hold):
    return [f"violations = {violations}",
            f"setup_slack_ns = {setup:.4f}",
            f"hold_slack_ns = {hold:.4f}"]


# running the tools

def flow_home():
    home = Path(os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME)
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {home}: set FLOW_HOME")
    return home


def make_command(home, work):
    return ["make", "--no-print-directory", "-f", str(home / "Makefile"),
            f"DESIGN_CONFIG={DESIGN_CONFIG}", f"WORK_HOME={work}", f"FLOW_HOME={home}"]


def flow_variables(home, work):
    result = subprocess.run(make_command(home, work) + [f"print-{name}" for name in FLOW_VARIABLES],
                            cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's Makefile cannot be read:\n{result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in FLOW_VARIABLES:
            values[name] = value.split()
    for name in FLOW_VARIABLES:
        if not values.get(name):
            raise FlowError(f"the flow does not set {name}")
    if values["CORNERS"] != list(CORNERS):
        raise FlowError(f"the flow's corners are {' '.join(values['CORNERS'])}, not {' '.join(CORNERS)}")
    return values


def run_logged(command, log, env=None, cwd=None):
    with open(log, "w") as output:
        return subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode


def log_tail(log, lines=30):
    try:
        return "\n".join(Path(log).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return ""


def run_flow(home, work, variables, cores):
    for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR"):
        folder = Path(variables[name][0]).resolve()
        if work.resolve() not in folder.parents:
            raise FlowError(f"{name} ({folder}) lies outside {work}")
        shutil.rmtree(folder, ignore_errors=True)
    log = work / "flow.log"
    start = time.monotonic()
    status = run_logged(make_command(home, work) + [f"NUM_CORES={cores}"], log, cwd=work)
    seconds = time.monotonic() - start
    if status != 0:
        raise FlowError(f"the flow failed (exit {status}), see {log}:\n{log_tail(log)}")
    return seconds


def check_against_log(drc, antenna, log):
    # Both reports are empty on a clean layout, so we hold them to the counts in the log.
    logged_drc, logged_antenna = route_log_counts(read_report(log), log.name)
    if drc != logged_drc:
        raise FlowError(f"the routing DRC report lists {drc} violations, its log {logged_drc}")
    if antenna != logged_antenna:
        raise FlowError(f"the antenna report lists {antenna} violating nets, its log {logged_antenna}")


def corner_slacks(work, variables, corner):
    results = Path(variables["RESULTS_DIR"][0])
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"the flow left no {odb}")
    spef = results / "6_final.spef"
    if not spef.is_file():
        raise FlowError(f"the flow left no {spef}, so the routed wires cannot be timed")
    slack_report = work / f"sta_{corner}_slack.rpt"
    slack_report.unlink(missing_ok=True)
    env = dict(os.environ,
               STA_LIBERTY=" ".join(variables[f"{corner.upper()}_LIB_FILES"]),
               STA_ODB=str(odb), STA_SDC=str(SDC),
               STA_PARASITICS=str(spef),
               STA_SLACK_REPORT=str(slack_report),
               STA_PATH_REPORT=str(work / f"sta_{corner}_paths.rpt"))
    log = work / f"sta_{corner}.log"
    status = run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], log, env=env, cwd=work)
    if status != 0:
        raise FlowError(f"STA at the {corner} corner failed (exit {status}), see {log}:\n{log_tail(log)}")
    errors = [line for line in Path(log).read_text(errors="replace").splitlines() if "[ERROR" in line]
    if errors:
        raise FlowError(f"STA at the {corner} corner reported errors, see {log}:\n" + "\n".join(errors))
    return read_worst_slacks(read_report(slack_report), f"{corner} slack report")


def main():
    try:
        home = flow_home()
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        work = Path(signoff_dir).resolve() if signoff_dir else ROOT / "build" / "flow"
        work.mkdir(parents=True, exist_ok=True)
        cores = os.environ.get("NUM_CORES") or "2"
        if not cores.isdigit() or int(cores) < 1:
            raise FlowError(f"NUM_CORES is {cores}, not a count of cores")

        variables = flow_variables(home, work)
        seconds = run_flow(home, work, variables, cores)
        print(f"flow: {seconds:.0f} s on {cores} cores, in {work}", file=sys.stderr)

        reports = Path(variables["REPORTS_DIR"][0])
        drc = count_drc_violations(read_report(reports / "5_route_drc.rpt"))
        antenna = count_antenna_violations(read_report(reports / "drt_antennas.log"))
        check_against_log(drc, antenna, Path(variables["LOG_DIR"][0]) / "5_2_route.log")
        slacks = {corner: corner_slacks(work, variables, corner) for corner in CORNERS}
        setup, hold = worst_over_corners(slacks)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print("\n".join(figure_lines(drc + antenna, setup, hold)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
