import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import measure  # noqa: E402
import ringamp  # noqa: E402

VCM = 0.6


def record_line(tag, **fields):
    return f"{tag}: " + " ".join(f"{key}={value:.12g}" for key, value in fields.items())


# closed-loop transfer
def transfer_lines(gain_p=3000.0, gain_n=3000.0, bow_p=0.0, bow_n=0.0, levels=17, swing=0.4):
    lines = []
    for k in range(levels):
        out = -swing + 2 * swing * k / (levels - 1)
        error_p = -out / gain_p + bow_p * (out / swing) ** 2
        error_n = out / gain_n + bow_n * (out / swing) ** 2
        lines.append(record_line("level", k=k, vcm=VCM, outp=VCM + out, outn=VCM - out,
                                 sump=0.2 + 1e-3 + error_p, sumn=0.2 + 2e-3 + error_n,
                                 zerop=0.2, zeron=0.2))
    return lines


def transfer(lines):
    return dict(ringamp.transfer(measure.read_records(lines, "level")))


def test_transfer_gain_known_answer():
    figures = transfer(transfer_lines(gain_p=3000, gain_n=3000))
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(3000), abs=0.01)
    assert figures["sign_changes"] == 0
    assert figures["line_error_mv"] == pytest.approx(0, abs=1e-6)


def test_transfer_worst_side_in_either_order():
    low = 20 * math.log10(1000)
    assert transfer(transfer_lines(gain_p=1000, gain_n=5000))["gain_min_db"] == pytest.approx(low, abs=0.01)
    assert transfer(transfer_lines(gain_p=5000, gain_n=1000))["gain_min_db"] == pytest.approx(low, abs=0.01)


def test_transfer_bow_is_differential_line_error():
    # a 0.1 mV quadratic on one side: over 17 levels the fitted line sits 0.0375 mV up
    figures = transfer(transfer_lines(bow_p=1e-4))
    assert figures["line_error_mv"] == pytest.approx(0.0625, rel=0.01)
    assert transfer(transfer_lines(bow_p=1e-4, bow_n=1e-4))["line_error_mv"] == pytest.approx(0, abs=1e-6)


def test_transfer_fold_counts_sign_changes():
    lines = transfer_lines()
    fields = dict(part.split("=") for part in lines[10].split(": ")[1].split())
    fields["sump"] = str(float(fields["sump"]) + 1e-3)
    lines[10] = record_line("level", **{key: float(value) for key, value in fields.items()})
    assert transfer(lines)["sign_changes"] == 2


def test_transfer_needs_17_levels_and_moving_outputs():
    with pytest.raises(measure.RecordError):
        transfer(transfer_lines(levels=9))
    with pytest.raises(measure.RecordError):
        transfer(transfer_lines(swing=0.05))


def test_transfer_swing_is_the_smallest_excursion():
    assert transfer(transfer_lines())["swing_mv"] == pytest.approx(400)
    lines = transfer_lines()
    lines[0] = lines[0].replace("outp=0.2 ", "outp=0.23 ")
    assert transfer(lines)["swing_mv"] == pytest.approx(370)


def test_transfer_failed_measure_is_rejected():
    lines = transfer_lines()
    lines[3] = lines[3].replace("outp=", "outp=1e30 old=")
    with pytest.raises(measure.RecordError):
        transfer(lines)
    with pytest.raises(measure.RecordError):
        transfer([line.replace(" zeron=0.2", "") for line in transfer_lines()])


# loop gain
def test_middlebrook_recovers_the_loop_gain():
    gain, forward, ret = 500.0, 2e5 - 3e5j, 4e4 - 1e5j
    voltage_ratio = gain + ret / forward
    current_ratio = (1 + gain) * forward / ret
    assert ringamp.loop_gain(voltage_ratio, current_ratio) == pytest.approx(gain * forward / (forward + ret))


def loop_table(dc_gain=1000.0, first=1e3, second=100e6, sign=1):
    lines = ["frequency tv_re tv_im ti_re ti_im"]
    for index in range(181):
        frequency = 10 ** (1 + index / 20)
        s = 1j * frequency
        gain = sign * dc_gain / ((1 + s / first) * (1 + s / second))
        # an ideal gate: all of the injected current goes into the return side
        current_ratio = 1e15
        lines.append(f"{frequency:.10e} {gain.real:.12e} {gain.imag:.12e} {current_ratio:.6e} 0")
    return lines


def test_loop_known_two_pole_answer():
    figures = dict(ringamp.loop(ringamp.read_loop(loop_table())))
    assert figures["loop_sign"] == 1
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.05)
    assert figures["crossover_mhz"] == pytest.approx(1.0, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(90 - math.degrees(math.atan(0.01)), abs=0.3)
    assert figures["second_pole_mhz"] == pytest.approx(100, rel=0.05)
    assert figures["pole_ratio"] == pytest.approx(100, rel=0.05)


def test_loop_close_second_pole_lowers_the_margin():
    figures = dict(ringamp.loop(ringamp.read_loop(loop_table(second=1e6))))
    assert 45 < figures["phase_margin_deg"] < 60


def test_non_inverting_loop_fails(tmp_path, capsys):
    figures = dict(ringamp.loop(ringamp.read_loop(loop_table(sign=-1))))
    assert figures["loop_sign"] == -1
    assert "phase_margin_deg" not in figures
    path = tmp_path / "loop.data"
    path.write_text("\n".join(loop_table(sign=-1)))
    assert ringamp.main(["loop", str(path)]) == 1
    assert "loop_sign = -1" in capsys.readouterr().out


def test_loop_garbled_or_short_table_fails(tmp_path):
    lines = loop_table()
    lines[50] = "1e5 nan 0 1 0"
    with pytest.raises(measure.RecordError):
        ringamp.read_loop(lines)
    with pytest.raises(measure.RecordError):
        ringamp.read_loop(loop_table()[:10])
    assert ringamp.main(["loop", str(tmp_path / "missing.data")]) == 1


# quiescent current
def quiescent_lines(currents, target=0.5e-6, levels=9, nmos_share=1.0):
    lines = []
    for k in range(levels):
        out = -0.4 + 0.8 * k / (levels - 1)
        current = currents(k)
        lines.append(record_line("quiescent", k=k, vcm=VCM, outp=VCM + out, outn=VCM - out,
                                 ipp=-current, inp=current * nmos_share, ipn=-target, inn=target,
                                 targetp=target, targetn=target))
    return lines


def quiescent(lines):
    return dict(ringamp.quiescent(measure.read_records(lines, "quiescent")))


def test_quiescent_known_answer():
    figures = quiescent(quiescent_lines(lambda k: 0.5e-6 * (1 + 0.1 * k)))
    assert figures["target_ua"] == pytest.approx(0.5)
    assert figures["current_max_ua"] == pytest.approx(0.9)
    assert figures["ratio_worst"] == pytest.approx(1.8)
    assert figures["spread"] == pytest.approx(1.8)
    assert figures["imbalance"] == pytest.approx(1.0)
    assert figures["swing_mv"] == pytest.approx(400)


def test_quiescent_imbalance_either_device_high():
    assert quiescent(quiescent_lines(lambda k: 0.5e-6, nmos_share=3.0))["imbalance"] == pytest.approx(3.0)
    assert quiescent(quiescent_lines(lambda k: 0.5e-6, nmos_share=1 / 3))["imbalance"] == pytest.approx(3.0)


def test_quiescent_ratio_counts_currents_below_the_target():
    assert quiescent(quiescent_lines(lambda k: 0.25e-6))["ratio_worst"] == pytest.approx(2.0)
    assert quiescent(quiescent_lines(lambda k: 1.0e-6))["ratio_worst"] == pytest.approx(2.0)


def test_quiescent_without_target_prints_currents_and_fails(tmp_path, capsys):
    lines = [line.replace("targetp=5e-07 targetn=5e-07", "targetp=0 targetn=0")
             for line in quiescent_lines(lambda k: 0.5e-6)]
    figures = quiescent(lines)
    assert "ratio_worst" not in figures
    assert figures["current_max_ua"] == pytest.approx(0.5)
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines))
    assert ringamp.main(["quiescent", str(path)]) == 1
    assert "current_max_ua = 0.5" in capsys.readouterr().out


def test_quiescent_rejects_dead_devices_and_missing_levels():
    with pytest.raises(measure.RecordError):
        quiescent(quiescent_lines(lambda k: 0.0))
    with pytest.raises(measure.RecordError):
        quiescent(quiescent_lines(lambda k: 0.5e-6, levels=5))
    with pytest.raises(measure.RecordError):
        quiescent([line.replace("targetn=", "target=") for line in quiescent_lines(lambda k: 0.5e-6)])
