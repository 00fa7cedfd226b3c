import math
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import measure  # noqa: E402

VREF = 0.8
VDD = 1.2


def ideal_code(vin):
    high = vin > VREF / 4
    low = vin > -VREF / 4
    return high + low - 1


def sample_line(vin, res, d=None, tag="sample", **extra):
    d = ideal_code(vin) if d is None else d
    dh = VDD if d == 1 else 0.0
    dl = VDD if d >= 0 else 0.0
    fields = {"vin": vin, "res": res, "dh": dh, "dl": dl, "vref": VREF, "vdd": VDD, **extra}
    return f"{tag}: " + " ".join(f"{key}={value:.9g}" for key, value in fields.items())


def inputs(per_segment):
    """The same spread of inputs in each segment, so D is uncorrelated with vin - D Vref/2."""
    spread = [-0.18 + 0.36 * k / (per_segment - 1) for k in range(per_segment)]
    return [d * VREF / 2 + x for d in (-1, 0, 1) for x in spread]


def residues(gain=2.0, delta=0.0, offset=0.0, per_segment=11):
    lines = []
    for vin in inputs(per_segment):
        d = ideal_code(vin)
        res = (gain + delta) * vin - (gain / 2 + delta) * d * VREF + offset
        lines.append(sample_line(vin, res))
    return lines


def records(lines, tag="sample"):
    return measure.read_records(lines, tag)


# nonlinearity fit
def test_pure_gain_error_gives_zero():
    assert measure.inl_mv(records(residues(gain=2 * 0.995, offset=3e-3))) == pytest.approx(0, abs=1e-9)


def test_capacitor_error_gives_a_fifth_volt_times_delta():
    delta = 0.01
    value = measure.inl_mv(records(residues(delta=delta)))
    assert value == pytest.approx(0.2 * delta * 1e3, rel=0.03)


def test_capacitor_error_sign_does_not_matter():
    assert measure.inl_mv(records(residues(delta=-0.01))) == pytest.approx(2.0, rel=0.03)


def test_bow_is_seen_input_referred():
    lines = []
    for vin in inputs(11):
        d = ideal_code(vin)
        x = vin - d * VREF / 2
        lines.append(sample_line(vin, 2 * x + 0.004 * (x / 0.2) ** 2))
    value = measure.inl_mv(records(lines))
    # quadratic of 4 mV at the output after a best-fit line: between 1 and 2 mV input-referred
    assert 0.9 < value < 2.0


def test_linearity_needs_32_inputs():
    with pytest.raises(measure.RecordError):
        measure.inl_mv(records(residues(per_segment=7)))


# offset and gain of the fitted line
@pytest.mark.parametrize("offset", [3e-3, -5e-3])
def test_offset_is_input_referred_with_its_sign(offset):
    lines = residues(gain=2 * 0.995, offset=offset)
    assert measure.offset_mv(records(lines)) == pytest.approx(offset / (2 * 0.995) * 1e3, rel=1e-6)


def test_gain_of_the_fit():
    assert measure.fitted_gain(records(residues(gain=1.98, offset=0.01))) == pytest.approx(1.98, rel=1e-9)


def test_offset_needs_32_inputs():
    with pytest.raises(measure.RecordError):
        measure.offset_mv(records(residues(per_segment=7, offset=0.01)))


def test_offset_refuses_an_inverted_residue():
    lines = [sample_line(vin, -(2 * vin - ideal_code(vin) * VREF)) for vin in inputs(11)]
    with pytest.raises(measure.RecordError):
        measure.offset_mv(records(lines))


# reconstruction error
def test_offset_alone_gives_zero_error():
    lines = residues(offset=0.01, per_segment=3)
    assert measure.stage_error_mv(records(lines)) == pytest.approx(0, abs=1e-9)


def test_one_sample_error_is_seen_after_mean_removal():
    vins = [-0.7, -0.5, -0.3, -0.1, 0.0, 0.1, 0.3, 0.5]
    lines = []
    for k, vin in enumerate(vins):
        d = ideal_code(vin)
        res = 2 * vin - d * VREF + (2e-3 if k == 3 else 0.0)
        lines.append(sample_line(vin, res))
    # 2 mV of residue is 1 mV at the input; the mean takes 1/8 of it
    assert measure.stage_error_mv(records(lines)) == pytest.approx(0.875, rel=1e-6)


def test_wrong_residue_sign_is_large():
    lines = [sample_line(vin, -(2 * vin - ideal_code(vin) * VREF)) for vin in [-0.7, -0.5, -0.3, -0.1, 0.0, 0.1, 0.3, 0.5]]
    assert measure.stage_error_mv(records(lines)) > 100


def test_all_segments_needed():
    lines = [sample_line(vin, 2 * vin) for vin in [-0.15, -0.1, -0.05, 0.0, 0.03, 0.05, 0.1, 0.15]]
    with pytest.raises(measure.RecordError):
        measure.stage_error_mv(records(lines))


def test_input_near_threshold_is_refused():
    lines = residues(per_segment=3) + [sample_line(0.205, 2 * 0.205 - VREF)]
    with pytest.raises(measure.RecordError):
        measure.stage_error_mv(records(lines))


def test_broken_thermometer_is_refused():
    broken = sample_line(0.5, 0.2).replace(f"dl={VDD:.9g}", "dl=0")
    assert "dl=0 " in broken
    lines = residues(per_segment=3) + [broken]
    with pytest.raises(measure.RecordError):
        measure.stage_error_mv(records(lines))


# worst of several cases, in both orders
@pytest.mark.parametrize("order", [1, -1])
def test_settling_takes_the_worst_sign(order):
    lines = ["settle: sign=1 normal=0.4003 long=0.4", "settle: sign=-1 normal=-0.4 long=-0.4007"][::order]
    assert measure.settling_error_mv(records(lines, "settle")) == pytest.approx(0.7, rel=1e-6)


SETTLE_LINES = ["settle: sign=1 normal=0.4001 long=0.4", "settle: sign=-1 normal=-0.4 long=-0.4002",
                "settle_full: sign=1 normal=0.7994 long=0.8", "settle_full: sign=-1 normal=-0.8 long=-0.8003"]


def test_settling_full_prints_both_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("\n".join(SETTLE_LINES) + "\n")
    assert measure.main(["settling_full", str(log)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_mv"]) == pytest.approx(0.2, rel=1e-6)
    assert float(printed["full_swing_mv"]) == pytest.approx(0.6, rel=1e-6)


def test_settling_full_needs_its_records(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("\n".join(SETTLE_LINES[:2]) + "\n")
    assert measure.main(["settling_full", str(log)]) == 1
    assert capsys.readouterr().out == ""


def test_settling_needs_both_signs():
    with pytest.raises(measure.RecordError):
        measure.settling_error_mv(records(["settle: sign=1 normal=0.4 long=0.4"], "settle"))


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_takes_the_worst_differential_case(order):
    lines = [
        "ripple: outp=2e-4 outn=1e-5 diff=1e-5",
        "ripple: outp=1e-5 outn=6e-4 diff=2e-5",
        "ripple: outp=1e-5 outn=1e-5 diff=3e-5",
        "ripple: outp=1e-5 outn=1e-5 diff=1e-5",
    ][::order]
    assert measure.ripple_mv(records(lines, "ripple")) == pytest.approx(0.03, rel=1e-6)


def test_ripple_needs_the_differential_figure():
    lines = ["ripple: outp=1e-5 outn=1e-5"] + ["ripple: outp=1e-5 outn=1e-5 diff=1e-5"] * 3
    with pytest.raises(measure.RecordError):
        measure.ripple_mv(records(lines, "ripple"))


def test_ripple_needs_four_cases():
    with pytest.raises(measure.RecordError):
        measure.ripple_mv(records(["ripple: diff=1e-5"] * 3, "ripple"))


@pytest.mark.parametrize("order", [1, -1])
def test_cm_error_takes_the_worst_step(order):
    lines = [
        "cm: step=1 clock=8 cm=0.604 vcm=0.6",
        "cm: step=-1 clock=8 cm=0.591 vcm=0.6",
        "cm: step=-1 clock=2 cm=0.55 vcm=0.6",
    ][::order]
    assert measure.cm_error_mv(records(lines, "cm")) == pytest.approx(9.0, rel=1e-6)


def test_cm_error_needs_both_steps():
    with pytest.raises(measure.RecordError):
        measure.cm_error_mv(records(["cm: step=1 clock=8 cm=0.6 vcm=0.6"], "cm"))


# wake-up
def wake_lines(settle_clock=9, ready_clock=15, dead=False, clocks=22):
    levels = [-0.5, 0.05, 0.5]
    lines = []
    for clock in range(7, clocks + 1):
        vin = levels[clock % 3]
        res = 2 * vin - ideal_code(vin) * VREF
        if clock < settle_clock:
            res += 0.02
        if dead:
            res = 0.0
        ready = VDD if clock >= ready_clock else 0.0
        vin += 1e-4 * ((clock * 7) % 5 - 2)
        lines.append(sample_line(vin, res, tag="wake", clock=clock, ready=ready))
    return lines


def test_wakeup_counts_the_first_settled_clock():
    assert measure.wakeup_clocks(records(wake_lines(settle_clock=11), "wake")) == 11


def test_dead_stage_fails_wakeup():
    with pytest.raises(measure.RecordError):
        measure.wakeup_clocks(records(wake_lines(dead=True), "wake"))


def test_ready_must_rise():
    with pytest.raises(measure.RecordError):
        measure.wakeup_clocks(records(wake_lines(ready_clock=99), "wake"))


def test_early_ready_fails():
    with pytest.raises(measure.RecordError):
        measure.wakeup_clocks(records(wake_lines(settle_clock=14, ready_clock=12), "wake"))


# missing and garbled input
def test_no_records_fail():
    with pytest.raises(measure.RecordError):
        records(["settle: ", "something else"][1:], "settle")


@pytest.mark.parametrize("line", ["sample: vin=0.1 res=abc", "sample: vin0.1", "sample: vin=nan res=0"])
def test_garbled_record_fails(line):
    with pytest.raises(measure.RecordError):
        records([line])


def test_missing_key_fails():
    with pytest.raises(measure.RecordError):
        measure.stage_error_mv(records(["sample: vin=0.1 res=0.2"] * 8))


def test_missing_file_fails(tmp_path, capsys):
    assert measure.main(["stage", str(tmp_path / "run.log")]) == 1


def test_cli_prints_the_figure(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("\n".join(residues(delta=0.01)) + "\n")
    assert measure.main(["linearity", str(log)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["inl_mv", "offset_mv", "gain"]
    assert float(figures["inl_mv"]) == pytest.approx(2.0, rel=0.03)
    assert float(figures["gain"]) == pytest.approx(2.01, rel=0.01)


# memory: each level after -FS and after +FS
MEMORY_LEVELS = [-0.72 + 0.16 * k for k in range(10)]


def memory_lines(carry=0.0, extra=None, levels=MEMORY_LEVELS, full=0.78):
    """Records of the slot order -FS, L, +FS, L; the residue keeps `carry` of the previous input."""
    lines = []
    slot = 0
    for level, vin in enumerate(levels):
        for previous in (-full, full):
            d = ideal_code(vin)
            res = 2 * vin - d * VREF + carry * previous
            if extra and extra[0] == level and previous > 0:
                res += extra[1]
            lines.append(sample_line(vin, res, tag="memory", slot=slot + 1, level=level,
                                     previous=previous, time=(slot + 1) * 50e-9))
            slot += 2
    return lines


def test_memory_is_half_the_residue_step_between_jumps():
    value = measure.memory_mv(records(memory_lines(carry=1e-3), "memory"))
    assert value == pytest.approx(0.78, rel=0.01)


def test_memory_keeps_the_sign_of_each_level():
    high = measure.memory_differences(records(memory_lines(carry=1e-3), "memory"))
    low = measure.memory_differences(records(memory_lines(carry=-1e-3), "memory"))
    assert all(difference > 0 for _, _, difference in high)
    assert all(difference < 0 for _, _, difference in low)


@pytest.mark.parametrize("level", [0, 9])
@pytest.mark.parametrize("order", [1, -1])
def test_memory_takes_the_worst_level(level, order):
    lines = memory_lines(carry=1e-4, extra=(level, -4e-3))[::order]
    assert measure.memory_mv(records(lines, "memory")) == pytest.approx(1.922, rel=0.01)


def test_memory_report_names_every_level():
    report = measure.memory_report(records(memory_lines(carry=1e-3), "memory"))
    assert len(report) == 10
    assert report[0].startswith("level: level=0 vin=-0.72000")


def test_memory_needs_both_jumps():
    lines = [line for line in memory_lines() if "level=4 " not in line or "previous=-" in line]
    with pytest.raises(measure.RecordError, match="lacks"):
        measure.memory_mv(records(lines, "memory"))


def test_memory_needs_full_scale_jumps():
    with pytest.raises(measure.RecordError, match="no full-scale jump"):
        measure.memory_mv(records(memory_lines(full=0.5), "memory"))


def test_memory_needs_eight_levels():
    with pytest.raises(measure.RecordError, match="levels"):
        measure.memory_mv(records(memory_lines(levels=MEMORY_LEVELS[::2]), "memory"))


def test_memory_needs_all_segments():
    with pytest.raises(measure.RecordError, match="segments"):
        measure.memory_mv(records(memory_lines(levels=[0.3 + 0.05 * k for k in range(8)]), "memory"))


def test_memory_refuses_a_level_held_at_two_inputs():
    lines = memory_lines()
    lines[3] = lines[3].replace("vin=-0.56", "vin=-0.55")
    with pytest.raises(measure.RecordError, match="held at"):
        measure.memory_mv(records(lines, "memory"))


def test_memory_refuses_a_repeated_time():
    lines = memory_lines()
    lines[5] = re.sub(r"time=\S+", "time=2.5e-07", lines[5])
    with pytest.raises(measure.RecordError, match="times"):
        measure.memory_mv(records(lines, "memory"))


def test_memory_cli_prints_levels_then_the_figure(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("\n".join(memory_lines(carry=1e-3)) + "\njump: slot=0 vin=-0.78\n")
    assert measure.main(["memory", str(log)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 11 and lines[-1].startswith("memory_mv = 0.78")


def test_memory_cli_fails_on_a_garbled_record(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("\n".join(memory_lines()[:-1] + ["memory: slot=40 level=9 vin=0.72 res="]) + "\n")
    assert measure.main(["memory", str(log)]) == 1
