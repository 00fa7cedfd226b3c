#!/usr/bin/env python3
"""Datasheet curves from the run folders of `signoff run signoff/stage.toml`.

Usage: datasheet_plots.py [RUN_FOLDER] [OUTPUT_FOLDER]
(defaults: build/signoff/stage/spec and doc/)
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
from measure import conversions, fit_line, read_records  # noqa: E402

CORNERS = ("typ", "slow", "fast")
SIZE = (5.0, 3.2)
DPI = 90


def log_lines(folder, name="run.log"):
    path = folder / name
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run `signoff run signoff/stage.toml` first")
    return path.read_text().splitlines()


def wave(path):
    """Columns of an ngspice wrdata file: time, then one value per vector."""
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1::2]


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def linearity_samples(runs, corner):
    return conversions(read_records(log_lines(runs / "linearity" / corner), "sample"), 32)


def residue_transfer(runs, out):
    samples = linearity_samples(runs, "typ")
    figure, axis = plt.subplots(figsize=SIZE)
    for segment, colour in ((-1, "tab:blue"), (0, "tab:green"), (1, "tab:red")):
        points = [(vin, res) for vin, res, d, vref in samples if d == segment]
        axis.plot(*zip(*points), "o", ms=3, color=colour, label=f"D = {segment:+d}")
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("residue (V)")
    axis.set_title("Residue transfer, typ (extracted pair, linearity bench)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    finish(figure, out / "residue_transfer.png")


def nonlinearity(runs, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        samples = sorted(linearity_samples(runs, corner))
        xs = [vin - d * vref / 2 for vin, res, d, vref in samples]
        ys = [res for vin, res, d, vref in samples]
        mean_x, mean_y, gain = fit_line(xs, ys, "inputs")
        offset = mean_y - gain * mean_x
        deviation = [(y - gain * x - offset) / gain * 1e3 for x, y in zip(xs, ys)]
        axis.plot([s[0] for s in samples], deviation, ".-", lw=0.8, label=corner)
    axis.axhline(0.8, color="k", lw=0.6, ls="--")
    axis.axhline(-0.8, color="k", lw=0.6, ls="--")
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("deviation, input-referred (mV)")
    axis.set_title("Residue nonlinearity, shuffled levels (extracted pair)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    finish(figure, out / "nonlinearity.png")


def settling(runs, out):
    time, values = wave(runs / "settling" / "typ" / "settling_wave.txt")
    window = (time > 420e-9) & (time < 452e-9)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot((time[window] - 425e-9) * 1e9, values[window, 0], lw=1)
    axis.set_xlabel("time from the start of phi2 (ns)")
    axis.set_ylabel("VOUTP - VOUTN (V)")
    axis.set_title("+0.4 V residue after a residue of 0, typ (extracted pair)", fontsize=9)
    axis.grid(alpha=0.3)
    finish(figure, out / "settling.png")


def spectrum(runs, out):
    worst = None
    for folder in sorted((runs / "spectrum").iterdir()):
        found = re.search(r"sndr_db = (\S+)", "\n".join(log_lines(folder, "command.log")))
        record = folder / "spectrum_record.txt"
        if found and record.is_file() and (worst is None or float(found.group(1)) < worst[0]):
            worst = (float(found.group(1)), folder.name, record)
    if worst is None:
        raise SystemExit("no spectrum run with a record")
    samples = np.loadtxt(worst[2])
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    decibels = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(len(power)) * 20.0 / len(samples)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency, decibels, lw=0.6)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB below the signal")
    axis.set_title(f"Model spectrum, worst run {worst[1]}: SNDR {worst[0]:.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    finish(figure, out / "spectrum.png")


def wakeup(runs, out):
    time, values = wave(runs / "wakeup" / "typ" / "wakeup_wave.txt")
    names = ("SLEEP", "BIAS_EN", "AMP_EN", "CM_PRESET", "READY")
    window = (time > 1000e-9) & (time < 1900e-9)
    edges = (time[window] - 1050e-9) / 50e-9
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 2]})
    for index, name in enumerate(names):
        level = values[window, index] / values[window, index].max()
        logic.plot(edges, level * 0.8 + 1.2 * (len(names) - 1 - index), lw=1)
        logic.text(-1.0, 1.2 * (len(names) - 1 - index) + 0.2, name, fontsize=7, ha="right")
    logic.set_yticks([])
    logic.set_title("Wake-up, typ (extracted pair, synthesised sequencer)", fontsize=9)
    analog.plot(edges, values[window, 5], lw=0.8)
    analog.set_ylabel("VOUTP - VOUTN (V)", fontsize=8)
    analog.set_xlabel("clock edges after SLEEP falls")
    analog.grid(alpha=0.3)
    finish(figure, out / "wakeup.png")


def main(argv):
    runs = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "stage" / "spec"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "doc"
    for plot in (residue_transfer, nonlinearity, settling, spectrum, wakeup):
        plot(runs, out)


if __name__ == "__main__":
    main(sys.argv)
