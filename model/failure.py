import argparse
import sys
from dataclasses import dataclass
from math import erfc, expm1, log1p, sqrt
from pathlib import Path

from model.parameters import CORNERS, ParameterError, printed, row_value

# a 64 kb buffer built from this slice: 16 rows by 4 columns a sense amplifier
BUFFER_BITS = 64 * 1024
BITS_PER_AMPLIFIER = 16 * 4


def gaussian_tail(x):
    """Probability that a standard normal draw exceeds x."""
    return 0.5 * erfc(x / sqrt(2.0))


@dataclass(frozen=True)
class Amplifier:
    """Input-referred figures of the sense amplifier, in volts.

    mean is the offset with its sign: the differential input dl - dlb at which the decision flips, which
    a read of 1 must exceed and a read of 0 must stay below. sigma is the offset's sigma over amplifiers,
    and noise the read-to-read noise, taken in quadrature with it.
    """

    mean: float
    sigma: float
    noise: float

    @property
    def spread(self):
        return sqrt(self.sigma ** 2 + self.noise ** 2)


def bit_failure(amplifier, split, value):
    """Probability that one read of `value` fails with a bitline split of `split` volts at sense enable.

    A 1 puts +split on the inputs and fails where the amplifier's offset lies above it. A 0 puts -split on
    them and fails where the offset lies below it.
    """
    if split < 0:
        raise ValueError("the split is a magnitude")
    if amplifier.spread <= 0:
        raise ValueError("an amplifier without spread gives no probability")
    if value == 1:
        return gaussian_tail((split - amplifier.mean) / amplifier.spread)
    if value == 0:
        return gaussian_tail((split + amplifier.mean) / amplifier.spread)
    raise ValueError(f"a bit holds 0 or 1, not {value!r}")


def amplifier_count(bits=BUFFER_BITS, bits_per_amplifier=BITS_PER_AMPLIFIER):
    if bits % bits_per_amplifier:
        raise ValueError(f"{bits} bits do not fill whole slices of {bits_per_amplifier}")
    return bits // bits_per_amplifier


def buffer_failure(amplifier, split, amplifiers=None):
    """Probability that a buffer's read of every bit holds at least one error.

    Each sense amplifier has its own offset draw and reads both values among its bits, so it fails when its
    offset lies beyond the split on either side. The two events exclude each other, and the amplifiers fail
    independently.
    """
    amplifiers = amplifier_count() if amplifiers is None else amplifiers
    one = bit_failure(amplifier, split, 1) + bit_failure(amplifier, split, 0)
    if one >= 1:
        return 1.0
    return -expm1(amplifiers * log1p(-one))


def split_for(amplifier, probability, amplifiers=None, most=1.0, resolution=1e-7):
    """The smallest split at which the buffer fails with at most the given probability."""
    if not 0 < probability < 1:
        raise ValueError("a failure probability lies between 0 and 1")
    low, high = 0.0, most
    if buffer_failure(amplifier, high, amplifiers) > probability:
        raise ValueError(f"even {most} V of split fails more often than {probability:g}")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if buffer_failure(amplifier, middle, amplifiers) > probability:
            low = middle
        else:
            high = middle
    return high


def corner_amplifiers(folder):
    """Each corner's amplifier from one signoff run: the extracted core's mean and sigma, and the noise estimate."""
    values = Path(folder) / "spec" / "values.csv"
    amplifiers = {}
    for corner in CORNERS:
        noise = printed(Path(folder) / "spec" / "model" / f"{corner}_sample_1" / "command.log", "noise_uv")
        amplifiers[corner] = Amplifier(row_value(values, "offset_mean", corner) * 1e-3,
                                       row_value(values, "offset_sigma", corner) * 1e-3, noise * 1e-6)
    return amplifiers


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read-failure probability of a 64 kb buffer at each corner.")
    parser.add_argument("folder", help="the folder of a signoff run of signoff/howlatch.toml")
    arguments = parser.parse_args(argv)
    try:
        amplifiers = corner_amplifiers(arguments.folder)
    except ParameterError as error:
        print(f"failure: {error}", file=sys.stderr)
        return 1
    print(f"{BUFFER_BITS} bits, {amplifier_count()} sense amplifiers of {BITS_PER_AMPLIFIER} bits, each bit read once")
    print("| Corner | Mean offset (mV) | Offset sigma (mV) | Noise (uV) | Read of 1 at 30 mV | Read of 0 at 30 mV "
          "| Split for 1e-6 (mV) | Split for 1e-9 (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, amplifier in amplifiers.items():
        print(f"| {corner} | {amplifier.mean * 1e3:.3f} | {amplifier.sigma * 1e3:.3f} | {amplifier.noise * 1e6:.0f} | "
              f"{bit_failure(amplifier, 30e-3, 1):.2e} | {bit_failure(amplifier, 30e-3, 0):.2e} | "
              f"{split_for(amplifier, 1e-6) * 1e3:.2f} | {split_for(amplifier, 1e-9) * 1e3:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
