import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "logic", "sequencer.py")
CASES = os.path.join(HERE, "cases", "sequencer")
sys.path.insert(0, os.path.dirname(SCRIPT))
import sequencer  # noqa: E402


def case_lines(name):
    with open(os.path.join(CASES, name)) as log:
        return log.readlines()


def copy_cases(folder):
    for name in os.listdir(CASES):
        shutil.copy(os.path.join(CASES, name), folder)


# known answer
def test_figures_of_the_recorded_logs():
    totals, notes = sequencer.figures(CASES)
    assert totals == {"failures": 3, "unknown_outputs": 6}
    assert len(notes) == 4


def test_each_log_keeps_its_own_count():
    assert sequencer.count(case_lines("bench_rtl.log"), "FAIL", "failures") == (13008, 3)
    assert sequencer.count(case_lines("reset_gates.log"), "UNKNOWN", "unknown_outputs") == (220, 5)


# logs that must not give a figure
def test_missing_log_fails(tmp_path):
    copy_cases(tmp_path)
    os.remove(tmp_path / "reset_gates.log")
    with pytest.raises(sequencer.LogError, match="reset_gates.log"):
        sequencer.figures(str(tmp_path))


def test_log_without_summary_fails():
    lines = case_lines("bench_rtl.log")[:-1]
    with pytest.raises(sequencer.LogError, match="no summary"):
        sequencer.count(lines, "FAIL", "failures")


def test_unknown_line_fails():
    lines = case_lines("bench_rtl.log")
    lines.insert(1, "VVP error: out of memory\n")
    with pytest.raises(sequencer.LogError, match="line 2"):
        sequencer.count(lines, "FAIL", "failures")


def test_line_after_summary_fails():
    lines = case_lines("bench_gates.log") + ["FAIL late: after rising CLK at 5.000 ns\n"]
    with pytest.raises(sequencer.LogError, match="follows the summary"):
        sequencer.count(lines, "FAIL", "failures")


def test_summary_that_disagrees_with_its_lines_fails():
    lines = case_lines("bench_rtl.log")[1:]
    with pytest.raises(sequencer.LogError, match="2 'FAIL' lines"):
        sequencer.count(lines, "FAIL", "failures")


def test_summary_of_the_other_test_fails():
    with pytest.raises(sequencer.LogError, match="not understood"):
        sequencer.count(case_lines("reset_rtl.log")[-1:], "FAIL", "failures")


def test_summary_without_checks_fails():
    with pytest.raises(sequencer.LogError, match="no checks"):
        sequencer.count(["summary: checks=0 failures=0\n"], "FAIL", "failures")


# the command
def command(tmp_path, env):
    return subprocess.run([sys.executable, SCRIPT, str(tmp_path / "work")], env=env,
                          capture_output=True, text=True, timeout=60)


def test_missing_tools_exit_without_figures(tmp_path):
    result = command(tmp_path, {"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "tools not found: iverilog vvp yosys" in result.stderr
    assert "=" not in result.stdout


def test_missing_kit_exits_without_figures(tmp_path):
    result = command(tmp_path, dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_failing_tool_fails(tmp_path):
    with pytest.raises(sequencer.LogError, match="exit code 3"):
        sequencer.run([sys.executable, "-c", "raise SystemExit(3)"], str(tmp_path / "tool.log"), str(tmp_path))
