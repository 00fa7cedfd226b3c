#!/usr/bin/env python3
"""Figures of the ringamp characterisation benches (transfer, loop, quiescent)."""

import cmath
import math
import os
import sys

from measure import RecordError, fit_line, need, read_records

VOLTAGE_RANGE = (-0.5, 3.0)
DEAD_SPAN = 0.2


def plausible(value, name):
    if not VOLTAGE_RANGE[0] < value < VOLTAGE_RANGE[1]:
        raise RecordError(f"{name} = {value} V is no node voltage: a measure failed")
    return value


def ordered_levels(records, minimum):
    levels = {}
    for record in records:
        level = int(need(record, "k")[0])
        if level in levels:
            raise RecordError(f"level {level} is recorded twice")
        levels[level] = record
    if len(levels) < minimum:
        raise RecordError(f"{len(levels)} levels, at least {minimum} needed")
    return [levels[level] for level in sorted(levels)]


def swing_mv(outputs):
    """Smallest excursion from VCM that the levels reached, either side and sign, in mV.

    A loop that does not follow the levels at all has no figures, so that is an error.
    """
    low = max(min(values) for values in outputs)
    high = min(max(values) for values in outputs)
    if high - low < DEAD_SPAN:
        raise RecordError(f"outputs span only {low:+.3f} to {high:+.3f} V about VCM: the loop does not follow the levels")
    return min(-low, high) * 1e3


# closed-loop static transfer
def transfer_sides(records, minimum=17):
    """(outputs, summing-node errors) of each side, outputs about VCM, in level order."""
    sides = {"p": ([], []), "n": ([], [])}
    for record in ordered_levels(records, minimum):
        vcm = plausible(need(record, "vcm")[0], "vcm")
        for side, (outputs, errors) in sides.items():
            out, end, zero = need(record, "out" + side, "sum" + side, "zero" + side)
            outputs.append(plausible(out, "out" + side) - vcm)
            errors.append(plausible(end, "sum" + side) - plausible(zero, "zero" + side))
    return sides


def steps(outputs, errors):
    """Output and error steps between neighbouring levels, ordered by output."""
    pairs = sorted(zip(outputs, errors))
    return [(b[0] - a[0], b[1] - a[1]) for a, b in zip(pairs, pairs[1:])]


def gain_min_db(sides):
    """Worst |dvout / dverror| between neighbouring levels, both sides, in dB."""
    worst = math.inf
    for outputs, errors in sides.values():
        for d_out, d_error in steps(outputs, errors):
            if d_out == 0:
                raise RecordError("two levels gave the same output")
            if d_error != 0:
                worst = min(worst, abs(d_out / d_error))
    if not math.isfinite(worst):
        raise RecordError("the summing node never moved: no gain can be derived")
    return 20 * math.log10(worst)


def sign_changes(sides):
    """Sign changes of the error's slope against the output, summed over both sides."""
    count = 0
    for outputs, errors in sides.values():
        signs = [math.copysign(1, d_error) for _, d_error in steps(outputs, errors) if d_error != 0]
        count += sum(1 for a, b in zip(signs, signs[1:]) if a != b)
    return count


def line_error_mv(xs, ys):
    """Worst deviation of ys from their least-squares line over xs, in mV."""
    mean_x, mean_y, slope = fit_line(xs, ys, "outputs")
    return max(abs(y - mean_y - slope * (x - mean_x)) for x, y in zip(xs, ys)) * 1e3


def transfer(records):
    sides = transfer_sides(records)
    out_p, error_p = sides["p"]
    out_n, error_n = sides["n"]
    differential_out = [p - n for p, n in zip(out_p, out_n)]
    differential_error = [p - n for p, n in zip(error_p, error_n)]
    return [
        ("gain_min_db", gain_min_db(sides)),
        ("sign_changes", sign_changes(sides)),
        ("line_error_mv", line_error_mv(differential_out, differential_error)),
        ("swing_mv", swing_mv([out_p, out_n])),
    ]


# loop gain
def read_loop(lines):
    """Frequency and the two return ratios from the deck's wrdata table."""
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] == "frequency":
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"line {number}: '{line.strip()}' is not numbers") from None
        if len(values) != 5 or not all(math.isfinite(value) for value in values):
            raise RecordError(f"line {number}: five finite columns expected")
        frequency, tv_re, tv_im, ti_re, ti_im = values
        rows.append((frequency, complex(tv_re, tv_im), complex(ti_re, ti_im)))
    if len(rows) < 20:
        raise RecordError(f"{len(rows)} frequencies, at least 20 needed")
    rows.sort()
    return rows


def loop_gain(voltage_ratio, current_ratio):
    """Return ratio from the voltage and current injections (Middlebrook)."""
    denominator = voltage_ratio + current_ratio + 2
    if denominator == 0:
        raise RecordError("the two injections cancel")
    return (voltage_ratio * current_ratio - 1) / denominator


def unwrapped_degrees(values):
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def log_interpolate(f1, y1, f2, y2, target):
    if y1 == y2:
        return f1
    share = (target - y1) / (y2 - y1)
    return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))


def first_crossing(frequencies, values, start, target):
    """Log-interpolated frequency where values first fall through target after start."""
    for index in range(start, len(values) - 1):
        if values[index] >= target > values[index + 1]:
            return log_interpolate(frequencies[index], values[index],
                                   frequencies[index + 1], values[index + 1], target)
    return None


def loop(rows):
    """Loop figures, with the phase taken relative to the gain plateau.

    The plateau is the largest |T| below crossover. The input's leakage rolls the gain off
    below it, so its value stands for the DC loop gain. A phase near 180 degrees there is a
    non-inverting loop, which is a failure and has no margin.
    """
    frequencies = [row[0] for row in rows]
    gains = [loop_gain(row[1], row[2]) for row in rows]
    magnitudes_db = [20 * math.log10(abs(gain)) if gain != 0 else -math.inf for gain in gains]
    phases = unwrapped_degrees(gains)

    peak = max(range(len(gains)), key=lambda index: magnitudes_db[index])
    if magnitudes_db[peak] <= 0:
        raise RecordError("the loop gain never exceeds 0 dB")
    shift = 360 * round(phases[peak] / 360)
    phases = [phase - shift for phase in phases]
    sign = 1 if abs(phases[peak]) < 90 else -1
    figures = [("dc_gain_db", magnitudes_db[peak]), ("loop_sign", sign)]
    if sign < 0:
        return figures

    crossover = first_crossing(frequencies, magnitudes_db, peak, 0.0)
    if crossover is None:
        raise RecordError("no crossover within the sweep")
    above = next(index for index in range(peak, len(frequencies)) if frequencies[index] >= crossover)
    below = above - 1
    phase = phases[below] + (phases[above] - phases[below]) * (
        math.log(crossover / frequencies[below]) / math.log(frequencies[above] / frequencies[below]))
    figures += [("crossover_mhz", crossover / 1e6), ("phase_margin_deg", 180 + phase)]

    # a second pole well above the first adds 45 degrees at its own frequency
    second_pole = first_crossing(frequencies, phases, peak, -135.0)
    if second_pole is not None:
        figures += [("second_pole_mhz", second_pole / 1e6), ("pole_ratio", second_pole / crossover)]
    return figures


# quiescent current of the output stage
def quiescent(records, minimum=9):
    """Output-device currents of both sides against the bias generator's target.

    Each record holds the drain currents of the output PMOS and NMOS of each side and the
    target that the bias generator sets for each device. The worst ratio is the larger of
    current/target and target/current over every device and level. In a settled output the
    two devices carry the same current, and the imbalance shows how far they are from it.
    """
    currents = []
    targets = []
    worst = imbalance = spread = 1.0
    outputs = {"p": [], "n": []}
    by_device = {}
    for record in ordered_levels(records, minimum):
        vcm = plausible(need(record, "vcm")[0], "vcm")
        for side in "pn":
            outputs[side].append(plausible(need(record, "out" + side)[0], "out" + side) - vcm)
            pair = []
            for device in "pn":
                current, target = (abs(value) for value in need(record, f"i{device}{side}", f"target{device}"))
                if current <= 0:
                    raise RecordError(f"output {device.upper()}MOS of side {side} carries no current")
                if target > 0:
                    ratio = current / target
                    worst = max(worst, ratio, 1 / ratio)
                currents.append(current)
                targets.append(target)
                pair.append(current)
                by_device.setdefault(device + side, []).append(current)
            imbalance = max(imbalance, max(pair) / min(pair))
    for values in by_device.values():
        spread = max(spread, max(values) / min(values))
    results = [
        ("current_min_ua", min(currents) * 1e6),
        ("current_max_ua", max(currents) * 1e6),
        ("spread", spread),
        ("imbalance", imbalance),
        ("swing_mv", swing_mv(list(outputs.values()))),
    ]
    # without a target the currents are still printed, and main() fails the bench
    if min(targets) > 0:
        results += [("target_ua", sum(targets) / len(targets) * 1e6), ("ratio_worst", worst)]
    return results


def figures(kind, path):
    with open(path) as handle:
        lines = handle.readlines()
    if kind == "transfer":
        return transfer(read_records(lines, "level"))
    if kind == "quiescent":
        return quiescent(read_records(lines, "quiescent"))
    return loop(read_loop(lines))


SOURCES = {"transfer": "run.log", "quiescent": "run.log", "loop": "loop.data"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in SOURCES:
        print(f"usage: ringamp.py {{{'|'.join(SOURCES)}}} [file]", file=sys.stderr)
        return 2
    kind = argv[0]
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), SOURCES[kind])
    try:
        results = figures(kind, path)
    except (OSError, RecordError) as error:
        print(f"ringamp.py {kind}: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    if dict(results).get("loop_sign", 1) < 0:
        print("ringamp.py loop: the loop is non-inverting at low frequency (latched)", file=sys.stderr)
        return 1
    if kind == "quiescent" and "ratio_worst" not in dict(results):
        print("ringamp.py quiescent: no target current from the bias generator's replicas", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
