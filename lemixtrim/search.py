import math
from dataclasses import dataclass, field


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    offset_before_mv: float
    offset_after_mv: float
    measured: dict = field(default_factory=dict, compare=False)

    @property
    def offset_after_abs_mv(self):
        return abs(self.offset_after_mv)


def _checked(code, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"offset at code {code} is not a number: {value!r}")
    if not math.isfinite(value):
        raise MeasurementError(f"offset at code {code} is not finite: {value!r}")
    return float(value)


def _memo(measure, measured):
    """measure(code), checked, and run once for each code."""
    def offset(code):
        if code not in measured:
            measured[code] = _checked(code, measure(code))
        return measured[code]
    return offset


# higher codes lower the offset. the polarity is assumed and never probed, so a
# reversed dac walks to the wrong end of the range and keeps a large residual.
def trim(measure, bits=6):
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")

    top = (1 << bits) - 1
    midscale = 1 << (bits - 1)
    measured = {}
    offset = _memo(measure, measured)

    offset_before = offset(midscale)

    # bits from the msb down
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if offset(trial) > 0:
            code = trial

    # upper neighbour, where there is one
    if code < top and abs(offset(code + 1)) < abs(offset(code)):
        code += 1

    return TrimResult(code, offset_before, offset(code), dict(measured))


@dataclass(frozen=True)
class TwoPassResult:
    code: int
    code_a: int
    code_b: int
    offset_after_mv: float


class Comparator:
    """A clocked comparator with its own offset and Gaussian decision noise, read at a strobe
    that lags the code change by lag of the last step."""

    def __init__(self, offset_mv=0.0, noise_mv=0.0, lag=0.0, rng=None):
        if noise_mv < 0 or not 0 <= lag < 1:
            raise ValueError(f"noise {noise_mv} mV and lag {lag} must be >= 0, lag below 1")
        if noise_mv > 0 and rng is None:
            raise ValueError("decision noise needs a seeded generator")
        self.offset_mv = offset_mv
        self.noise_mv = noise_mv
        self.lag = lag
        self.rng = rng

    def decide(self, seen_mv, swap):
        noise = self.rng.normal(0.0, self.noise_mv) if self.noise_mv > 0 else 0.0
        sign = -1 if swap else 1
        return sign * seen_mv + self.offset_mv + noise > 0


# the on-chip search: pass a keeps a bit while the comparator reads the output positive, pass b
# reads it through the exchanged inputs and keeps a bit while it reads negative. each pass
# starts from midscale after an idle period, so the first strobe sees a settled output
def two_pass(measure, comparator, bits=6):
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    midscale = 1 << (bits - 1)
    offset = _memo(measure, {})

    codes = []
    for swap in (False, True):
        code = 0
        previous = midscale
        for bit in reversed(range(bits)):
            trial = code | (1 << bit)
            seen = offset(trial) + comparator.lag * (offset(previous) - offset(trial))
            if comparator.decide(seen, swap) != swap:
                code = trial
            previous = trial
        codes.append(code)

    final = (codes[0] + codes[1] + 1) >> 1
    return TwoPassResult(final, codes[0], codes[1], offset(final))
