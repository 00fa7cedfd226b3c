import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, fit, spectrum  # noqa: E402
from model.bench import main, worst_difference  # noqa: E402
from model.blocks import SimulationError  # noqa: E402
from model.stage import Side, Stage, reconstruct  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
VREFP, VREFN, VCM = 1.0, 0.2, 0.6
Polynomial = np.polynomial.Polynomial


def ideal_stage(ratio=1.0, gain_error=0.0):
    # a relative gain error as a residual proportional to the output about VCM
    error = Polynomial([gain_error * VCM, -gain_error])
    sides = [Side(ratio=ratio, error=error) for _ in range(2)]
    return Stage(sides[0], sides[1], 0.2, -0.2, VREFP, VREFN, VCM)


def pattern(stage):
    """Coefficient p of D in a least-squares fit vin_est = a vin + b + p D."""
    vin = np.linspace(-0.78, 0.78, 1561)
    residue, decision = stage.residue(VCM + vin / 2, VCM - vin / 2)
    estimate = (decision * stage.vref + residue) / 2
    columns = np.column_stack([vin, np.ones_like(vin), decision])
    return np.linalg.lstsq(columns, estimate, rcond=None)[0][2]


# ideal stage
def test_ideal_stage_gives_ideal_ten_bit_sndr():
    sndr, _ = spectrum.figures(spectrum.convert(ideal_stage()))
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


def test_ideal_residue_is_twice_input_less_decision():
    stage = ideal_stage()
    residue, decision = stage.residue([VCM + 0.15, VCM - 0.05, VCM - 0.3], [VCM - 0.15, VCM + 0.05, VCM + 0.3])
    assert list(decision) == [1, 0, -1]
    assert residue == pytest.approx([0.6 - 0.8, -0.2, -1.2 + 0.8], abs=1e-12)


# gain and capacitor errors
def test_equal_gain_and_capacitor_errors_cancel():
    size = 0.01
    assert abs(pattern(ideal_stage(ratio=1 + size, gain_error=size))) < 0.01 * 0.4 * 2 * size


def test_opposite_gain_and_capacitor_errors_double():
    size = 0.01
    alone = pattern(ideal_stage(gain_error=size))
    opposite = pattern(ideal_stage(ratio=1 - size, gain_error=size))
    assert alone == pytest.approx(0.4 * size, rel=0.02)
    assert opposite == pytest.approx(2 * alone, rel=0.02)


def test_capacitor_error_sign():
    assert pattern(ideal_stage(ratio=1.01)) == pytest.approx(-0.004, rel=0.02)


# fit from records
def synthetic_fit_records(ratio, error):
    records = []
    for d, vin in [(0, -0.3), (0, -0.1), (0, 0.1), (0, 0.3), (1, 0.05), (1, 0.25), (1, 0.45), (1, 0.65),
                   (-1, -0.65), (-1, -0.45), (-1, -0.25), (-1, -0.05)]:
        record = {"refp": VREFP, "refn": VREFN, "vcm": VCM, "vdd": 0.6,
                  "dh": 1.2 if d > 0 else 0.0, "dl": 1.2 if d >= 0 else 0.0}
        for name, sign in (("p", 1), ("n", -1)):
            sampled = VCM + sign * vin / 2
            vdac = fit.dac_level(d, sign, VREFP, VREFN, VCM)
            ideal = sampled + ratio[name] * (sampled - vdac)
            out = ideal
            for _ in range(30):
                out = ideal + error[name](out)
            record["in" + name] = sampled
            record["out" + name] = out
        records.append(record)
    return records


def test_fit_recovers_ratio_and_residual():
    ratio = {"p": 1.0031, "n": 0.9987}
    error = {"p": Polynomial([-0.19, 0.002, -0.004]), "n": Polynomial([-0.18, -0.003, 0.005])}
    sides = fit.fit_sides(synthetic_fit_records(ratio, error))
    for (found_ratio, found_error, left), name in zip(sides, ("p", "n")):
        assert found_ratio == pytest.approx(ratio[name], abs=1e-9)
        assert np.max(np.abs(left)) < 1e-9
        for out in (0.1, 0.4, 0.7):
            assert found_error(out) == pytest.approx(error[name](out), abs=1e-9)


def test_fit_needs_three_decisions():
    records = [r for r in synthetic_fit_records({"p": 1, "n": 1}, {"p": Polynomial([0]), "n": Polynomial([0])})
               if r["dh"] == 0]
    with pytest.raises(SimulationError):
        fit.fit_sides(records * 2)


def test_broken_thermometer_code_fails():
    with pytest.raises(SimulationError):
        fit.decision({"dh": 1.2, "dl": 0.0, "vdd": 0.6})


def test_ron_known_answer():
    records = [{"vin": VCM + x, "ohm": 14.0 + 5.0 * x + 10.0 * x * x} for x in np.linspace(-0.38, 0.38, 18)]
    resistance = fit.ron(records, VCM)
    assert resistance(0.2) == pytest.approx(15.4, abs=1e-6)
    assert resistance(-0.2) == pytest.approx(13.4, abs=1e-6)


def test_thresholds_outside_search_fail():
    assert fit.thresholds([{"high": 0.201, "low": -0.198, "skew": 4e-10}]) == (0.201, -0.198, 4e-10)
    with pytest.raises(SimulationError):
        fit.thresholds([{"high": -0.2, "low": 0.2, "skew": 4e-10}])
    with pytest.raises(SimulationError):
        fit.thresholds([{"high": 0.201, "low": -0.198, "skew": 1e30}])


def test_comparator_skew_moves_decisions_not_residue_range():
    stage = ideal_stage()
    stage.skew = 1e-9
    residue, decision = stage.sample(lambda t: (VCM + 0.1 + 0.2 * t / 1e-9, VCM - 0.1 - 0.2 * t / 1e-9),
                                     np.array([0.0]))
    assert decision[0] == 1
    assert residue[0] == pytest.approx(0.4 - 0.8)


# worst picks
def test_worst_difference_in_both_orders():
    assert worst_difference([0.1, 0.2004], [0.1002, 0.2]) == pytest.approx(0.0002)
    assert worst_difference([0.2004, 0.1], [0.2, 0.1002]) == pytest.approx(0.0002)
    with pytest.raises(ValueError):
        worst_difference([0.1], [0.1, 0.2])


def test_sfdr_takes_the_largest_spur_in_both_orders():
    points, cycles = 1024, 101
    n = np.arange(points)
    base = np.sin(2 * np.pi * cycles * n / points)
    for first, second in ((1e-3, 3e-3), (3e-3, 1e-3)):
        record = base + first * np.sin(2 * np.pi * 202 * n / points) + second * np.sin(2 * np.pi * 303 * n / points)
        sndr, sfdr = spectrum.figures(record, cycles)
        assert sfdr == pytest.approx(20 * np.log10(1 / 3e-3), abs=0.01)
        assert sndr == pytest.approx(10 * np.log10(1 / (1e-6 + 9e-6)), abs=0.01)


# garbled or missing input
def test_garbled_records_fail():
    with pytest.raises(SimulationError):
        blocks.records(["fit: level=0 inp=0.4 outp=nan"], "fit")
    with pytest.raises(SimulationError):
        blocks.records(["fit: level=0 inp"], "fit")
    with pytest.raises(SimulationError):
        blocks.records(["threshold: high=0.2"], "fit")
    with pytest.raises(SimulationError):
        blocks.records(["fit: level=0"], "fit", minimum=2)


def test_spectrum_refuses_a_broken_record():
    with pytest.raises(ValueError):
        spectrum.figures([0.0, np.nan] * 64, 3)


def test_capacitor_sizes_read_from_the_netlist():
    sizes = blocks.capacitor_sizes({CASES / "capacitors.spice": ("cs_p", "cf_p")})
    assert sizes == {"cs_p_w": "16.33u", "cs_p_l": "16.33u", "cf_p_w": "17u", "cf_p_l": "16.33u"}
    with pytest.raises(SimulationError):
        blocks.capacitor_sizes({CASES / "capacitors.spice": ("cs_p", "os_p")})


def test_missing_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert main(["bench", "spectrum"]) == 1
    assert main(["bench", "nokit"]) == 2


def test_reconstruct_clips_to_the_backend_range():
    stage = ideal_stage()
    estimate = reconstruct(stage.vref, np.array([5.0, -5.0]), np.array([0, 0]))
    assert estimate == pytest.approx([0.4, -0.4])


def test_reconstruct_without_backend_keeps_the_residue():
    estimate = reconstruct(0.8, np.array([0.1, 0.1, -0.3]), np.array([1, -1, 0]), None)
    assert estimate == pytest.approx([0.45, -0.35, -0.15])


def test_scatter_follows_the_differential_residual():
    zero = {"p": Polynomial([-0.19]), "n": Polynomial([-0.18])}
    found = []
    for size in (1e-3, 2e-3):
        records = synthetic_fit_records({"p": 1.0, "n": 1.0}, zero)
        for index, record in enumerate(records):
            record["outp"] += size * (1 if index % 2 else -1)
        found.append(fit.scatter(fit.fit_sides(records)))
    assert 0.7e-3 < found[0] < 1.3e-3
    assert found[1] == pytest.approx(2 * found[0], rel=0.01)


def test_common_mode_residual_leaves_no_scatter():
    zero = {"p": Polynomial([-0.19]), "n": Polynomial([-0.18])}
    records = synthetic_fit_records({"p": 1.0, "n": 1.0}, zero)
    for index, record in enumerate(records):
        shift = 1e-3 * (1 if index % 2 else -1)
        record["outp"] += shift
        record["outn"] += shift
    assert fit.scatter(fit.fit_sides(records)) < 0.1e-3


def test_forced_core_takes_the_decisions_from_ports():
    text = blocks.forced_core()
    assert ".subckt stage_core_forced QH QBL VINP VINN" in text
    assert ".ends stage_core_forced" in text
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("Xcmp_")}
    assert lines["Xcmp_high"][10:12] == ["QH_FREE", "QBH"]
    assert lines["Xcmp_low"][10:12] == ["QL", "QBL_FREE"]
    assert any(line.startswith("Xdac_logic QH QBL PHI2D") for line in text.splitlines())


def test_forced_core_needs_both_comparators():
    with pytest.raises(SimulationError):
        blocks.forced_core(CASES / "stage_core_one_comparator.spice")
