#!/usr/bin/env python3
"""SNDR and SFDR of the transistor sine bench (benches/sine.sp)."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from measure import RecordError, decision, need, read_records  # noqa: E402
from model.spectrum import SAMPLE_RATE, figures  # noqa: E402
from model.stage import reconstruct  # noqa: E402

CONVERSIONS = 64
CYCLES = 31
BACKEND_BITS = 9
TIMING_TOLERANCE = 1e-9


def conversions(records):
    """Time, input, decision and residue arrays in conversion order, and Vref.

    The deck prints one record a conversion, which the model is compared with one by one:

        conversion: index=K time=T vin=V dh=H dl=L res=R vref=VREF vdd=VDD

    | field | meaning |
    |---|---|
    | index | conversion count from 0, after the warm-up |
    | time | sampling instant, where PHI1E falls (s) |
    | vin | differential input at the stage's pins at that instant (V) |
    | dh, dl | comparator outputs as the next stage samples (V), D = DH + DL - 1 |
    | res | differential residue that the next stage holds just after PHI2E (V) |
    | vref, vdd | reference and supply of the run (V) |
    """
    rows = {}
    for record in records:
        index, time, vin, dh, dl, res, vref, vdd = need(
            record, "index", "time", "vin", "dh", "dl", "res", "vref", "vdd")
        if int(index) in rows:
            raise RecordError(f"conversion {int(index)} is recorded twice")
        if vref <= 0 or vdd <= 0:
            raise RecordError(f"vref {vref} and vdd {vdd} must be positive")
        rows[int(index)] = (time, vin, decision(dh, dl, vdd), res, vref)
    if sorted(rows) != list(range(CONVERSIONS)):
        raise RecordError(f"conversions 0 to {CONVERSIONS - 1} needed, {len(rows)} found")
    time, vin, code, residue, vref = (np.array(column) for column in zip(*(rows[k] for k in sorted(rows))))

    if np.ptp(vref) > 1e-6:
        raise RecordError("the reference changes between records")
    if np.max(np.abs(np.diff(time) - 1 / SAMPLE_RATE)) > TIMING_TOLERANCE:
        raise RecordError("sampling instants are not one clock apart: a measure failed")
    spectrum = np.abs(np.fft.rfft(vin - vin.mean()))
    if int(np.argmax(spectrum)) != CYCLES:
        raise RecordError(f"the sampled input peaks in bin {int(np.argmax(spectrum))}, not {CYCLES}")
    return time, vin, code, residue, float(vref[0])


def sine_figures(records):
    """SNDR and SFDR of (D Vref + residue)/2 as it is, then through an ideal 9-bit backend."""
    _, _, code, residue, vref = conversions(records)
    values = {}
    for suffix, bits in (("", None), ("_q", BACKEND_BITS)):
        try:
            sndr, sfdr = figures(reconstruct(vref, residue, code, bits), CYCLES)
        except ValueError as error:
            raise RecordError(str(error)) from None
        values[f"sndr{suffix}_db"] = sndr
        values[f"sfdr{suffix}_db"] = sfdr
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: sine.py [run.log]", file=sys.stderr)
        return 2
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            values = sine_figures(read_records(handle.readlines(), "conversion"))
    except (OSError, RecordError) as error:
        print(f"sine.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
