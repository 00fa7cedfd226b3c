#!/usr/bin/env python3
"""Logic figures of the wake-up sequencer, on its RTL and on a gate netlist synthesised here."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RTL = os.path.join("rtl", "wake_sequencer.sv")
SYNTH_SCRIPT = os.path.join("scripts", "synth_sequencer.tcl")
BENCH = os.path.join("benches", "logic", "wake_sequencer_tb.sv")
RESET_TEST = os.path.join("benches", "logic", "wake_sequencer_reset_tb.sv")
STDCELL = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
LIBERTY = os.path.join(STDCELL, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
CELL_MODELS = [os.path.join(STDCELL, "verilog", "sg13g2_stdcell.v"),
               os.path.join(STDCELL, "verilog", "sg13g2_udp.v")]
TOOLS = ["iverilog", "vvp", "yosys"]

# (figure, testbench, detail line prefix)
RUNS = {
    "bench": ("failures", BENCH, "FAIL"),
    "reset": ("unknown_outputs", RESET_TEST, "UNKNOWN"),
}
SUMMARY = re.compile(r"summary: checks=(\d+) (\w+)=(\d+)")


class LogError(Exception):
    pass


# log parsing
def count(lines, detail, figure):
    """(checks, figure) of a log that holds detail lines and ends with its summary."""
    details = 0
    summary = None
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\n")
        if summary is not None:
            raise LogError(f"line {number}: '{line}' follows the summary")
        if line.startswith(detail + " "):
            details += 1
            continue
        match = SUMMARY.fullmatch(line)
        if not match or match.group(2) != figure:
            raise LogError(f"line {number}: '{line}' is not understood")
        summary = int(match.group(1)), int(match.group(3))
    if summary is None:
        raise LogError("no summary line, so the simulation did not finish")
    checks, value = summary
    if checks == 0:
        raise LogError("the summary gives no checks")
    if value != details:
        raise LogError(f"the summary gives {figure}={value} but {details} '{detail}' lines are listed")
    return checks, value


def read_log(path, detail, figure):
    try:
        with open(path) as log:
            lines = log.readlines()
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}") from None
    try:
        return count(lines, detail, figure)
    except LogError as error:
        raise LogError(f"{path}: {error}") from None


def figures(folder, views=("rtl", "gates")):
    """Figures summed over both views, and the lines that describe each log."""
    totals = {figure: 0 for figure, _, _ in RUNS.values()}
    notes = []
    for run, (figure, _, detail) in RUNS.items():
        for view in views:
            checks, value = read_log(os.path.join(folder, f"{run}_{view}.log"), detail, figure)
            totals[figure] += value
            notes.append(f"{run} on {view}: {checks} checks, {figure} {value}")
    return totals, notes


# tools
def run(command, log, cwd, env=None):
    try:
        with open(log, "w") as out:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise LogError(f"{command[0]} not found") from None
    if result.returncode != 0:
        raise LogError(f"{command[0]} ended with exit code {result.returncode}, see {log}")


def need_files(paths):
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise LogError("missing: " + ", ".join(missing))


def synthesise(folder, liberty):
    # The synthesis script reads and writes paths relative to the project, so it runs in a
    # folder of its own that holds a copy of the RTL. build/ of the project stays untouched.
    os.makedirs(os.path.join(folder, "rtl"), exist_ok=True)
    os.makedirs(os.path.join(folder, "build"), exist_ok=True)
    shutil.copyfile(os.path.join(ROOT, RTL), os.path.join(folder, RTL))
    env = dict(os.environ, LIB=liberty)
    run(["yosys", "-q", "-c", os.path.join(ROOT, SYNTH_SCRIPT)], os.path.join(folder, "yosys.log"), folder, env)
    netlist = os.path.join(folder, "build", "wake_sequencer.v")
    need_files([netlist])
    return netlist


def simulate(folder, name, sources):
    binary = os.path.join(folder, f"{name}.vvp")
    run(["iverilog", "-g2012", "-o", binary] + sources, os.path.join(folder, f"{name}.compile.log"), folder)
    run(["vvp", "-n", binary], os.path.join(folder, f"{name}.log"), folder)


def measure(folder):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogError("tools not found: " + " ".join(missing))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    liberty = os.path.join(pdk, LIBERTY)
    models = [os.path.join(pdk, path) for path in CELL_MODELS]
    need_files([os.path.join(ROOT, path) for path in (RTL, SYNTH_SCRIPT, BENCH, RESET_TEST)] + [liberty] + models)

    os.makedirs(folder, exist_ok=True)
    netlist = synthesise(os.path.join(folder, "synth"), liberty)

    views = {"rtl": [os.path.join(ROOT, RTL)], "gates": [netlist] + models}
    for run_name, (_, testbench, _) in RUNS.items():
        for view, design in views.items():
            simulate(folder, f"{run_name}_{view}", [os.path.join(ROOT, testbench)] + design)
    return figures(folder, tuple(views))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sequencer.py: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        totals, notes = measure(os.path.abspath(folder))
    except LogError as error:
        print(f"sequencer.py: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note, file=sys.stderr)
    for figure, value in totals.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
