"""Residue stage model: flip-around charge balance per side, comparators and sampling."""

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
SETTLE_ITERATIONS = 8


@dataclass
class Side:
    """One half of the pseudo-differential MDAC.

    After the summing node is reset and the bottom plates sample v, the amplifier returns
    the summing node to its reset value except for a residual. Charge balance gives

        vout = v + ratio (v - vdac) + error(vout)

    with ratio = Cs / Cf. error(vout) holds everything the amplifier and switches leave at
    the end of amplification: finite and output-dependent gain, incomplete settling from
    VCM, and the charge of the opening reset switch, each scaled by C_sum / Cf.
    """

    ratio: float
    error: np.polynomial.Polynomial
    sampling_f: float = 0.0          # Cs + Cf
    noise_gain: float = 0.0          # C_sum / Cf, output volts per volt at the amplifier input
    autozero_rms: float = 0.0        # noise frozen on C_OS
    ron: np.polynomial.Polynomial = field(default_factory=lambda: np.polynomial.Polynomial([0.0]))

    def settle(self, sampled, vdac):
        ideal = sampled + self.ratio * (sampled - vdac)
        out = ideal
        for _ in range(SETTLE_ITERATIONS):
            out = ideal + self.error(out)
        return out


@dataclass
class Stage:
    positive: Side
    negative: Side
    threshold_high: float
    threshold_low: float
    vrefp: float
    vrefn: float
    vcm: float
    kelvin: float = 300.0
    skew: float = 0.0                # comparators sample this long after the summing nodes open
    scatter_rms: float = 0.0         # where the ringamps stop in their dead zones, differential

    @property
    def vref(self):
        return self.vrefp - self.vrefn

    def decisions(self, differential):
        differential = np.asarray(differential, dtype=float)
        return (differential > self.threshold_high).astype(int) - (differential < self.threshold_low).astype(int)

    def dac(self, decision, sign):
        # P side: VREFP for D = +1, VCM for 0, VREFN for -1; N side the mirror image
        level = sign * np.asarray(decision)
        return np.where(level > 0, self.vrefp, np.where(level < 0, self.vrefn, self.vcm))

    def residue(self, inp, inn, rng=None, compared=None):
        """Differential residue and decisions for sampled side voltages.

        compared is the differential input that the comparators saw, where it differs from
        the sampled one.
        """
        inp = np.asarray(inp, dtype=float)
        inn = np.asarray(inn, dtype=float)
        decision = self.decisions(inp - inn if compared is None else compared)
        if rng is not None:
            inp = inp + rng.normal(0.0, self.sampling_rms(self.positive), inp.shape)
            inn = inn + rng.normal(0.0, self.sampling_rms(self.negative), inn.shape)
        outputs = []
        for side, sampled, sign in ((self.positive, inp, 1), (self.negative, inn, -1)):
            out = side.settle(sampled, self.dac(decision, sign))
            if rng is not None:
                out = out + side.noise_gain * rng.normal(0.0, side.autozero_rms, out.shape)
            outputs.append(out)
        residue = outputs[0] - outputs[1]
        if rng is not None:
            residue = residue + rng.normal(0.0, self.scatter_rms, residue.shape)
        return residue, decision

    def sampling_rms(self, side):
        if side.sampling_f <= 0:
            return 0.0
        return float(np.sqrt(BOLTZMANN * self.kelvin / side.sampling_f))

    def sample(self, signal, times, rng=None):
        """Side voltages held when the bottom plates open.

        The plates lag the input by Ron (Cs + Cf), and Ron follows the input level.
        signal(t) gives (vinp, vinn).
        """
        inp, inn = signal(times)
        lag_p = self.positive.ron(inp - self.vcm) * self.positive.sampling_f
        lag_n = self.negative.ron(inn - self.vcm) * self.negative.sampling_f
        held_p = signal(times - lag_p)[0]
        held_n = signal(times - lag_n)[1]
        late_p, late_n = signal(times + self.skew)
        return self.residue(held_p, held_n, rng, late_p - late_n)


def reconstruct(vref, residue, decision, bits=9):
    """Input estimate from an ideal backend of fixed weight 2 that quantises the residue.

    bits=None keeps the residue as it is, for the stage's own error before the backend.
    """
    residue = np.asarray(residue, dtype=float)
    decision = np.asarray(decision)
    if bits is not None:
        step = 2 * vref / 2**bits
        residue = np.clip(np.floor(residue / step + 0.5), -(2 ** (bits - 1)), 2 ** (bits - 1)) * step
    return (decision * vref + residue) / 2
