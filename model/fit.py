"""Model parameters from the block simulations' records."""

import numpy as np

from .blocks import SimulationError
from .stage import Side, Stage

ERROR_DEGREE = 2
RON_DEGREE = 2
LOGIC_HIGH = 0.5          # share of VDD
MIN_FIT_LEVELS = 8


def decision(record):
    """D from the held DH and DL levels; DH without DL is no thermometer code."""
    half = record["vdd"]
    high = record["dh"] > half
    low = record["dl"] > half
    if high and not low:
        raise SimulationError(f"DH set without DL in {record}")
    return int(high) + int(low) - 1


def need(record, *keys):
    missing = [key for key in keys if key not in record]
    if missing:
        raise SimulationError(f"record {record} lacks {', '.join(missing)}")
    return [record[key] for key in keys]


def side_levels(records):
    """Per level: (decision, refs, and per side (sampled input, output))."""
    levels = []
    for record in records:
        inp, inn, outp, outn, refp, refn, vcm = need(record, "inp", "inn", "outp", "outn", "refp", "refn", "vcm")
        need(record, "dh", "dl", "vdd")
        for value, name in ((inp, "inp"), (inn, "inn"), (refp, "refp"), (refn, "refn"), (vcm, "vcm")):
            if not -0.1 < value < 2.0:
                raise SimulationError(f"{name} = {value} V is no node voltage: a measure failed")
        levels.append((decision(record), refp, refn, vcm, (inp, outp), (inn, outn)))
    return levels


def dac_level(d, sign, refp, refn, vcm):
    level = sign * d
    return refp if level > 0 else refn if level < 0 else vcm


def fit_sides(records):
    """Capacitor ratio, residual polynomial and what the polynomial leaves, for each side.

    vout - v = ratio (v - vdac) + error(vout) is linear in the ratio and the polynomial's
    coefficients. The same outputs are reached with different decisions, which separates
    the ratio from the residual. What the polynomial leaves is where each conversion's
    ringamp stopped inside its dead zone.
    """
    levels = side_levels(records)
    if len(levels) < MIN_FIT_LEVELS:
        raise SimulationError(f"{len(levels)} fit levels, at least {MIN_FIT_LEVELS} needed")
    if len({level[0] for level in levels}) < 3:
        raise SimulationError("the fit levels do not cover all three decisions")
    sides = []
    for index, sign in ((4, 1), (5, -1)):
        sampled = np.array([level[index][0] for level in levels])
        out = np.array([level[index][1] for level in levels])
        vdac = np.array([dac_level(level[0], sign, *level[1:4]) for level in levels])
        centre = float(np.mean(out))
        columns = [sampled - vdac] + [(out - centre) ** power for power in range(ERROR_DEGREE + 1)]
        matrix = np.column_stack(columns)
        solution, _, rank, _ = np.linalg.lstsq(matrix, out - sampled, rcond=None)
        if rank < len(columns):
            raise SimulationError("the fit levels leave the ratio and the residual undetermined")
        shifted = np.polynomial.Polynomial(solution[1:])
        error = shifted(np.polynomial.Polynomial([-centre, 1.0]))
        sides.append((float(solution[0]), error, out - sampled - matrix @ solution))
    return sides


def scatter(sides):
    """rms of what the two sides' fits leave in the differential residue.

    The common part of each side's residual is the output common mode, which the residue
    does not see.
    """
    (_, _, left_p), (_, _, left_n) = sides
    difference = left_p - left_n
    freedom = len(difference) - (ERROR_DEGREE + 2)
    return float(np.sqrt(np.sum(difference**2) / freedom))


def capacitors(records):
    """Per side (+1, -1): Cs, Cf, C_OS and the CMFB's injection capacitor in farads."""
    found = {}
    for record in records:
        side = int(need(record, "side")[0])
        values = need(record, "cs", "cf", "os", "inj")
        if min(values) <= 0:
            raise SimulationError(f"capacitor record {record} has a value at or below zero")
        found[side] = [value * 1e-15 for value in values]
    if set(found) != {1, -1}:
        raise SimulationError("capacitor records of both sides are needed")
    return found


def thresholds(records):
    """Comparator thresholds (V) and their sampling delay after the summing nodes open (s)."""
    high, low, skew = need(records[-1], "high", "low", "skew")
    if not 0 < high < 0.5 or not -0.5 < low < 0:
        raise SimulationError(f"thresholds {high:+.4f} and {low:+.4f} V are outside the search")
    if not 0 < skew < 5e-9:
        raise SimulationError(f"PHI1E to PHI1 of {skew} s is no clock gap: a measure failed")
    return high, low, skew


def ron(records, vcm):
    """Polynomial of the sampling switch's Ron against the input about VCM."""
    points = [need(record, "vin", "ohm") for record in records]
    if len(points) < RON_DEGREE + 3:
        raise SimulationError(f"{len(points)} Ron points are too few")
    vin = np.array([point[0] for point in points]) - vcm
    ohm = np.array([point[1] for point in points])
    if np.any(ohm <= 0) or np.any(ohm > 1e4):
        raise SimulationError("an Ron point is outside 0 to 10 kohm: the switch did not track")
    return np.polynomial.Polynomial.fit(vin, ohm, RON_DEGREE).convert()


def noise(records):
    found = {int(need(record, "side")[0]): need(record, "vrms")[0] for record in records}
    if set(found) != {1, -1}:
        raise SimulationError("noise records of both sides are needed")
    if min(found.values()) <= 0:
        raise SimulationError("a noise figure is at or below zero")
    return found


def build(fit_records, threshold_records, vrefp, vrefn, vcm, kelvin,
          capacitor_records=None, ron_records=None, noise_records=None):
    """Stage model from the block records; sampling and noise terms only where given."""
    sides = []
    caps = capacitors(capacitor_records) if capacitor_records else None
    resistance = ron(ron_records, vcm) if ron_records else None
    frozen = noise(noise_records) if noise_records else None
    fitted = fit_sides(fit_records)
    for (ratio, error, _), sign in zip(fitted, (1, -1)):
        side = Side(ratio=ratio, error=error)
        if caps:
            cs, cf, _, inj = caps[sign]
            side.sampling_f = cs + cf
            side.noise_gain = (cs + cf + inj) / cf
        if resistance is not None:
            side.ron = resistance
        if frozen:
            side.autozero_rms = frozen[sign]
        sides.append(side)
    high, low, skew = thresholds(threshold_records)
    return Stage(sides[0], sides[1], high, low, vrefp, vrefn, vcm, kelvin, skew, scatter(fitted))
