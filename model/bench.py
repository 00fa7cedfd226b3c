#!/usr/bin/env python3
"""Command benches of the stage model: agreement with the transistors, and the spectrum."""

import os
import sys

import numpy as np

from . import blocks, fit, spectrum
from .blocks import SimulationError

MODES = ("agreement", "spectrum")
NOMINAL_SEED = 1


def corner_temperature():
    value = blocks.environment("SIGNOFF_TEMP")
    try:
        return float(value) + 273.15
    except ValueError:
        raise SimulationError(f"SIGNOFF_TEMP = {value} is not a temperature") from None


def seed():
    value = os.environ.get("SIGNOFF_SEED", "")
    return int(value) if value.strip() else NOMINAL_SEED


def references(records):
    refp = float(np.mean([record["refp"] for record in records]))
    refn = float(np.mean([record["refn"] for record in records]))
    vcm = float(np.mean([record["vcm"] for record in records]))
    return refp, refn, vcm


def fit_stage(with_sampling):
    sizes = blocks.capacitor_sizes()
    fit_records = blocks.records(blocks.run("mdac.sp", "mdac"), "fit", fit.MIN_FIT_LEVELS)
    threshold_records = blocks.records(blocks.run("thresholds.sp", "thresholds"), "threshold")
    extra = {}
    if with_sampling:
        extra["capacitor_records"] = blocks.records(blocks.run("capacitors.sp", "capacitors", sizes), "capacitor", 2)
        extra["ron_records"] = blocks.records(blocks.run("sampling.sp", "sampling", sizes), "ron", 10)
        extra["noise_records"] = blocks.records(blocks.run("noise.sp", "noise", sizes), "noise", 2)
    refp, refn, vcm = references(fit_records)
    stage = fit.build(fit_records, threshold_records, refp, refn, vcm, corner_temperature(), **extra)
    for name, side in (("p", stage.positive), ("n", stage.negative)):
        coefficients = " ".join(f"e{power}={value:.6g}" for power, value in enumerate(side.error.coef))
        print(f"model: side={name} ratio={side.ratio:.6f} {coefficients}")
    print(f"model: threshold_high={stage.threshold_high:.5f} threshold_low={stage.threshold_low:.5f} "
          f"skew_ns={stage.skew * 1e9:.3f} scatter_mv={stage.scatter_rms * 1e3:.4f}")
    return stage


def worst_difference(model_residues, stage_residues):
    """Largest input-referred |model - transistor| residue difference, in volts."""
    model_residues = np.asarray(model_residues, dtype=float)
    stage_residues = np.asarray(stage_residues, dtype=float)
    if model_residues.shape != stage_residues.shape or model_residues.size == 0:
        raise ValueError("the model and the transistors need the same, non-empty set of levels")
    return float(np.max(np.abs(model_residues - stage_residues)) / 2)


def agreement():
    stage = fit_stage(with_sampling=False)
    levels = blocks.records(blocks.run("stage_levels.sp", "stage_levels"), "stage", 16)
    model_residues, stage_residues = [], []
    for record in levels:
        inp, inn, outp, outn = fit.need(record, "inp", "inn", "outp", "outn")
        transistor_decision = fit.decision(record)
        stage.vrefp, stage.vrefn, stage.vcm = record["refp"], record["refn"], record["vcm"]
        residue, decision = stage.residue(inp, inn)
        difference = (float(residue) - (outp - outn)) / 2
        model_residues.append(float(residue))
        stage_residues.append(outp - outn)
        print(f"level: vin={inp - inn:.5f} d_model={int(decision)} d_stage={transistor_decision} "
              f"residue_model={float(residue):.6f} residue_stage={outp - outn:.6f} difference_mv={difference * 1e3:.4f}")
    print(f"agreement_mv = {worst_difference(model_residues, stage_residues) * 1e3:.4f}")


def spectrum_figures():
    stage = fit_stage(with_sampling=True)
    for name, side in (("p", stage.positive), ("n", stage.negative)):
        print(f"model: side={name} sampling_ff={side.sampling_f * 1e15:.2f} noise_gain={side.noise_gain:.4f} "
              f"autozero_uv={side.autozero_rms * 1e6:.2f} ron_ohm={side.ron(0.0):.2f}")
    rng = np.random.default_rng(seed())
    record = spectrum.convert(stage, rng)
    sndr, sfdr = spectrum.figures(record)
    np.savetxt(os.path.join(blocks.environment("SIGNOFF_DIR"), "spectrum_record.txt"), record,
               header="reconstructed input, V, one sample a conversion at 20 MS/s")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: python3 -m model.bench {'|'.join(MODES)}", file=sys.stderr)
        return 2
    try:
        agreement() if argv[1] == "agreement" else spectrum_figures()
    except (SimulationError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
