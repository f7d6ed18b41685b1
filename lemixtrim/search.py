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


# higher codes lower the offset. the polarity is assumed and never probed, so a
# reversed dac walks to the wrong end of the range and keeps a large residual.
def trim(measure, bits=6):
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")

    top = (1 << bits) - 1
    midscale = 1 << (bits - 1)
    measured = {}

    def offset(code):
        if code not in measured:
            measured[code] = _checked(code, measure(code))
        return measured[code]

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
