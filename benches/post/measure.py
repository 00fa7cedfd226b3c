#!/usr/bin/env python3
"""Figures of the whole-stage benches from the records that the decks print.

A deck prints one record a line, as `TAG: key=value key=value ...`. Each figure
reads the records of its own tag from run.log in $SIGNOFF_DIR (or a given file)
and prints `name = value`. A missing, short or garbled record set is an error.
"""

import math
import os
import sys

THRESHOLD_MARGIN = 0.010
LEVEL_SPREAD = 0.005
FULL_SCALE_JUMP = 0.9


class RecordError(Exception):
    pass


def read_records(lines, tag):
    records = []
    prefix = tag + ":"
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line.startswith(prefix):
            continue
        record = {}
        for field in line[len(prefix):].split():
            key, sep, value = field.partition("=")
            if not sep or not key:
                raise RecordError(f"line {number}: field '{field}' is not key=value")
            try:
                record[key] = float(value)
            except ValueError:
                raise RecordError(f"line {number}: '{value}' is not a number") from None
            if not math.isfinite(record[key]):
                raise RecordError(f"line {number}: {key} is {value}")
        records.append(record)
    if not records:
        raise RecordError(f"no '{tag}:' records")
    return records


def need(record, *keys):
    missing = [key for key in keys if key not in record]
    if missing:
        raise RecordError(f"record {record} lacks {', '.join(missing)}")
    return [record[key] for key in keys]


def decision(dh, dl, vdd):
    high = dh > vdd / 2
    low = dl > vdd / 2
    if high and not low:
        raise RecordError("DH set without DL: the thermometer code is broken")
    return int(high) + int(low) - 1


def conversion(record):
    """(vin, residue, D, vref) of one sample."""
    vin, res, dh, dl, vref, vdd = need(record, "vin", "res", "dh", "dl", "vref", "vdd")
    if vref <= 0 or vdd <= 0:
        raise RecordError(f"vref {vref} and vdd {vdd} must be positive")
    if abs(abs(vin) - vref / 4) < THRESHOLD_MARGIN:
        raise RecordError(f"held input {vin} V is within 10 mV of a threshold")
    return vin, res, decision(dh, dl, vdd), vref


def conversions(records, minimum):
    """Samples of all three segments."""
    samples = [conversion(record) for record in records]
    if len(samples) < minimum:
        raise RecordError(f"{len(samples)} samples, at least {minimum} needed")
    segments = {sample[2] for sample in samples}
    if segments != {-1, 0, 1}:
        raise RecordError(f"segments {sorted(segments)} seen, all of -1, 0, +1 needed")
    return samples


def stage_error_mv(records, minimum=8):
    """Worst |(D Vref + r)/2 - vin| with its mean removed."""
    samples = conversions(records, minimum)
    errors = [(d * vref + res) / 2 - vin for vin, res, d, vref in samples]
    mean = sum(errors) / len(errors)
    return max(abs(error - mean) for error in errors) * 1e3


def fit_line(xs, ys, what):
    """Least-squares line through (xs, ys): the means and the slope."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx <= 0:
        raise RecordError(f"all {what} are equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return mean_x, mean_y, slope


def residue_line(records, minimum=32):
    """Fit r = G (vin - D Vref/2) + O over all three segments: G, O and the points."""
    samples = conversions(records, minimum)
    xs = [vin - d * vref / 2 for vin, res, d, vref in samples]
    ys = [res for vin, res, d, vref in samples]
    mean_x, mean_y, gain = fit_line(xs, ys, "inputs")
    if gain <= 0:
        raise RecordError(f"fitted gain {gain} is not positive")
    return gain, mean_y - gain * mean_x, xs, ys


def inl_mv(records, minimum=32):
    """Worst deviation from the fitted line over G, input-referred."""
    gain, offset, xs, ys = residue_line(records, minimum)
    return max(abs(y - gain * x - offset) for x, y in zip(xs, ys)) / gain * 1e3


def offset_mv(records, minimum=32):
    """The fitted line's offset O/G, input-referred, with its sign."""
    gain, offset, _, _ = residue_line(records, minimum)
    return offset / gain * 1e3


def fitted_gain(records, minimum=32):
    return residue_line(records, minimum)[0]


def settling_error_mv(records):
    """Worst |residue at the end of amplification - residue after a 10x longer one|."""
    signs = set()
    worst = 0.0
    for record in records:
        sign, normal, long = need(record, "sign", "normal", "long")
        signs.add(int(math.copysign(1, sign)))
        worst = max(worst, abs(normal - long))
    if signs != {-1, 1}:
        raise RecordError("settling needs residues of both signs")
    return worst * 1e3


def ripple_mv(records, minimum=4):
    """Worst peak-to-peak of the differential output over all cases.

    A common drift of both outputs is no ripple of the differential output, so the
    single-ended figures in the records are not read.
    """
    if len(records) < minimum:
        raise RecordError(f"{len(records)} ripple cases, at least {minimum} needed")
    return max(need(record, "diff")[0] for record in records) * 1e3


def cm_error_mv(records, clocks=8):
    """Worst output common-mode error, `clocks` conversions after each input CM step."""
    steps = {}
    for record in records:
        step, clock, cm, vcm = need(record, "step", "clock", "cm", "vcm")
        if int(clock) == clocks:
            steps[int(math.copysign(1, step))] = abs(cm - vcm)
    if set(steps) != {-1, 1}:
        raise RecordError(f"no record {clocks} clocks after a step of each sign")
    return max(steps.values()) * 1e3


def wakeup_clocks(records, tolerance=1e-3, function_limit=1.6e-3, tail=3):
    """Clocks from the wake command to the first residue after which every residue
    stays within `tolerance` of its level's steady state.

    Records hold the clock count since the wake command, the held input, the residue,
    the decisions and READY. The steady state of each level is the mean of its last
    `tail` residues, and those must lie on the ideal transfer within the function
    row's error, so a stage that never wakes cannot pass. READY must rise, and no
    residue from READY on may be outside the tolerance.
    """
    rows = []
    for record in records:
        clock, ready = need(record, "clock", "ready")
        vin, res, d, vref = conversion(record)
        rows.append((int(clock), vin, res, d, vref, ready > record["vdd"] / 2))
    rows.sort()
    levels = {}
    owner = []
    for row in rows:
        level = next((key for key in levels if abs(row[1] - key) < LEVEL_SPREAD), row[1])
        levels.setdefault(level, []).append(row)
        owner.append(level)
    if len(levels) < 2:
        raise RecordError("the wake-up bench needs at least two held levels")

    steady = {}
    errors = []
    for level, members in levels.items():
        if len(members) < tail + 1:
            raise RecordError(f"level {level} V has {len(members)} residues, more than {tail} needed")
        last = members[-tail:]
        if len({member[3] for member in last}) != 1:
            raise RecordError(f"level {level} V: late decisions differ")
        steady[level] = sum(member[2] for member in last) / tail
        vin, d, vref = last[-1][1], last[-1][3], last[-1][4]
        errors.append((d * vref + steady[level]) / 2 - vin)
    mean = sum(errors) / len(errors)
    if max(abs(error - mean) for error in errors) > function_limit:
        raise RecordError("late residues are off the ideal transfer: the stage did not wake")

    first_good = None
    for index, row in enumerate(rows):
        later = zip(rows[index:], owner[index:])
        if all(abs(member[2] - steady[level]) <= tolerance for member, level in later):
            first_good = row[0]
            break
    if first_good is None:
        raise RecordError("no residue settles")
    ready_clocks = [row[0] for row in rows if row[5]]
    if not ready_clocks:
        raise RecordError("READY never rose")
    if min(ready_clocks) < first_good:
        raise RecordError(f"READY rose at clock {min(ready_clocks)}, before the residues settled at {first_good}")
    return first_good


def memory_differences(records, minimum=8):
    """(level, vin, difference) for each level: its reconstruction after +FS minus after -FS.

    Each record is one conversion of a level, with the held input of the conversion before it
    as `previous`, which must be at least 0.9 Vref from zero. Every level needs exactly one
    conversion after each sign, at the same input within 5 mV, and the levels must cover all
    three segments. The sampling times must rise from record to record.
    """
    levels = {}
    last_time = None
    for record in sorted(records, key=lambda record: need(record, "slot")[0]):
        level, previous, time = need(record, "level", "previous", "time")
        vin, res, d, vref = conversion(record)
        if abs(previous) < FULL_SCALE_JUMP * vref:
            raise RecordError(f"level {level:g} follows {previous} V, which is no full-scale jump")
        if last_time is not None and time <= last_time:
            raise RecordError(f"sampling times do not rise at level {level:g}: a measure failed")
        last_time = time
        after = levels.setdefault(int(level), {})
        sign = 1 if previous > 0 else -1
        if sign in after:
            raise RecordError(f"level {level:g} is converted twice after the same jump")
        after[sign] = (vin, d, (d * vref + res) / 2)
    if len(levels) < minimum:
        raise RecordError(f"{len(levels)} levels, at least {minimum} needed")

    differences = []
    segments = set()
    for level in sorted(levels):
        after = levels[level]
        if set(after) != {-1, 1}:
            raise RecordError(f"level {level} lacks a conversion after one of the jumps")
        (vin_low, d_low, low), (vin_high, d_high, high) = after[-1], after[1]
        if abs(vin_high - vin_low) > LEVEL_SPREAD:
            raise RecordError(f"level {level} was held at {vin_low} V and {vin_high} V")
        segments.update((d_low, d_high))
        differences.append((level, (vin_low + vin_high) / 2, high - low))
    if segments != {-1, 0, 1}:
        raise RecordError(f"segments {sorted(segments)} seen, all of -1, 0, +1 needed")
    return differences


def memory_mv(records):
    """Worst input-referred memory over the levels."""
    return max(abs(difference) for _, _, difference in memory_differences(records)) * 1e3


def memory_report(records):
    return [f"level: level={level} vin={vin:.5f} difference_mv={difference * 1e3:.4f}"
            for level, vin, difference in memory_differences(records)]


FIGURES = {
    "stage": [("sample", "error_mv", stage_error_mv)],
    "linearity": [("sample", "inl_mv", inl_mv), ("sample", "offset_mv", offset_mv),
                  ("sample", "gain", fitted_gain)],
    "settling": [("settle", "error_mv", settling_error_mv)],
    "settling_full": [("settle", "error_mv", settling_error_mv),
                      ("settle_full", "full_swing_mv", settling_error_mv)],
    "stability": [("ripple", "ripple_mv", ripple_mv)],
    "cmfb": [("cm", "cm_error_mv", cm_error_mv)],
    "wakeup": [("wake", "clocks", wakeup_clocks)],
    "memory": [("memory", "memory_mv", memory_mv)],
}

# lines printed ahead of the figures
REPORTS = {
    "memory": ("memory", memory_report),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in FIGURES:
        print(f"usage: measure.py {{{'|'.join(FIGURES)}}} [run.log]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            lines = handle.readlines()
        values = [(name, figure(read_records(lines, tag))) for tag, name, figure in FIGURES[argv[0]]]
        report = []
        if argv[0] in REPORTS:
            tag, lister = REPORTS[argv[0]]
            report = lister(read_records(lines, tag))
    except (OSError, RecordError) as error:
        print(f"measure.py {argv[0]}: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
