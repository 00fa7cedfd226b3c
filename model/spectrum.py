"""Coherent sine through the stage model and an ideal backend."""

import numpy as np

from .stage import reconstruct

SAMPLE_RATE = 20e6
POINTS = 4096
CYCLES = 1987            # prime, so every code is visited; 9.702 MHz
LEVEL_DBFS = -0.5


def tone(stage, level_dbfs=LEVEL_DBFS, cycles=CYCLES, points=POINTS):
    """signal(t) -> (vinp, vinn) of a full-scale-referred sine about VCM."""
    amplitude = stage.vref * 10 ** (level_dbfs / 20)
    frequency = cycles * SAMPLE_RATE / points

    def signal(times):
        half = amplitude / 2 * np.sin(2 * np.pi * frequency * times)
        return stage.vcm + half, stage.vcm - half

    return signal, frequency


def convert(stage, rng=None, level_dbfs=LEVEL_DBFS, cycles=CYCLES, points=POINTS):
    signal, _ = tone(stage, level_dbfs, cycles, points)
    times = np.arange(points) / SAMPLE_RATE
    residue, decision = stage.sample(signal, times, rng)
    return reconstruct(stage.vref, residue, decision)


def figures(samples, cycles=CYCLES):
    """SNDR and SFDR in dB of a coherently sampled record; no window."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16 or not np.all(np.isfinite(samples)):
        raise ValueError("a record of finite samples is needed")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if not 0 < cycles < len(power) - 1:
        raise ValueError(f"signal bin {cycles} is outside the spectrum")
    signal = power[cycles]
    rest = power.copy()
    rest[0] = 0.0
    rest[cycles] = 0.0
    if signal <= 0 or rest.sum() <= 0:
        raise ValueError("the record has no signal or no error")
    sndr = 10 * np.log10(signal / rest.sum())
    sfdr = 10 * np.log10(signal / rest.max())
    return float(sndr), float(sfdr)
