from dataclasses import dataclass
from math import erfc, expm1, log1p, sqrt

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
