import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import sine  # noqa: E402
from measure import RecordError, read_records  # noqa: E402

VREF = 0.8
VDD = 1.2
AMPLITUDE = 0.8 * 10 ** (-0.5 / 20)


def sine_lines(harmonics=(), cycles=31, count=64, flip=False, period=50e-9):
    """An ideal stage converting a coherent sine; harmonics are (order, volts at the input)."""
    lines = []
    for index in range(count):
        phase = 2 * math.pi * cycles * index / 64 + 0.3
        vin = AMPLITUDE * math.sin(phase)
        d = int(vin > VREF / 4) - int(vin < -VREF / 4)
        error = sum(size * math.sin(order * phase) for order, size in harmonics)
        res = 2 * (vin + error) - d * VREF
        res = -res if flip else res
        dh = VDD if d == 1 else 0.0
        dl = VDD if d >= 0 else 0.0
        lines.append(f"conversion: index={index} time={30e-9 + index * period:.9g} vin={vin:.9g} "
                     f"dh={dh} dl={dl} res={res:.9g} vref={VREF} vdd={VDD}")
    return lines


def figures(lines):
    return sine.sine_figures(read_records(lines, "conversion"))


def test_third_harmonic_sets_both_figures():
    values = figures(sine_lines(harmonics=[(3, AMPLITUDE * 1e-3)]))
    assert values["sndr_db"] == pytest.approx(60.0, abs=0.05)
    assert values["sfdr_db"] == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("big", [2, 3])
def test_sfdr_follows_the_larger_spur(big):
    small = 5 - big
    values = figures(sine_lines(harmonics=[(big, AMPLITUDE * 1e-3), (small, AMPLITUDE * 2.5e-4)]))
    assert values["sfdr_db"] == pytest.approx(60.0, abs=0.05)
    assert values["sndr_db"] == pytest.approx(-10 * math.log10(1e-6 + 6.25e-8), abs=0.05)


def test_backend_quantisation_costs_what_nine_bits_cost():
    values = figures(sine_lines(harmonics=[(3, AMPLITUDE * 1e-4)]))
    assert values["sndr_db"] == pytest.approx(80.0, abs=0.05)
    step = 2 * VREF / 2**9 / 2
    ideal = 10 * math.log10(AMPLITUDE**2 / 2 / (step**2 / 12))
    assert values["sndr_q_db"] == pytest.approx(ideal, abs=2.0)
    assert values["sfdr_q_db"] < values["sfdr_db"]


def test_swapped_residue_sign_is_caught_by_the_figures():
    assert figures(sine_lines(flip=True))["sndr_db"] < 20


@pytest.mark.parametrize("lines", [
    sine_lines(count=63),
    sine_lines()[:10] + sine_lines()[9:63],
    sine_lines(cycles=29),
    sine_lines(period=49e-9),
])
def test_broken_records_fail(lines):
    with pytest.raises(RecordError):
        figures(lines)


def test_cli_prints_four_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("\n".join(sine_lines(harmonics=[(3, AMPLITUDE * 1e-3)])) + "\n")
    assert sine.main([str(log)]) == 0
    names = [line.split("=")[0].strip() for line in capsys.readouterr().out.splitlines()]
    assert names == ["sndr_db", "sfdr_db", "sndr_q_db", "sfdr_q_db"]


def test_cli_fails_on_garbled_or_missing_input(tmp_path, capsys):
    log = tmp_path / "run.log"
    lines = sine_lines()
    lines[7] = lines[7].replace("res=", "res=x")
    log.write_text("\n".join(lines) + "\n")
    assert sine.main([str(log)]) == 1
    assert sine.main([str(tmp_path / "absent.log")]) == 1
