"""Offset trim as run at production test."""

import math
from dataclasses import dataclass, field

GAIN = 10.0
CODE_MIN = -64
CODE_MAX = 63
# OUT swings REF +- 1 V, so anything further out is a saturated or broken part
OUTPUT_LIMIT_V = 1.2


class TrimError(Exception):
    """The procedure stopped without a code."""


@dataclass
class Step:
    code: int
    offset_v: float
    decision: str

    def __str__(self):
        return f"code {self.code:+4d}  offset {self.offset_v * 1e6:+10.1f} uV  {self.decision}"


@dataclass
class TrimResult:
    code: int
    untrimmed_offset_v: float
    residual_v: float
    slope_sign: int
    readings: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)


class OffsetReader:
    """Checks every reading and keeps one offset per code."""

    def __init__(self, instrument):
        self.instrument = instrument
        self.readings = {}

    def offset(self, code):
        if code in self.readings:
            return self.readings[code]
        if not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"code {code} lies outside {CODE_MIN} to {CODE_MAX}")
        self.instrument.set_code(code)
        reading = self.instrument.read_output()
        try:
            value = float(reading)
        except (TypeError, ValueError):
            raise TrimError(f"garbled reading {reading!r} at code {code}") from None
        if not math.isfinite(value):
            raise TrimError(f"non-finite reading {value} at code {code}")
        if abs(value) > OUTPUT_LIMIT_V:
            raise TrimError(f"OUT - REF = {value:.4g} V at code {code} is out of range")
        self.readings[code] = value / GAIN
        return self.readings[code]


def search(reader, slope_sign, steps):
    """Offset-binary search on the sign of the offset, then the better neighbour."""
    offset_binary = 0
    for bit in (64, 32, 16, 8, 4, 2, 1):
        trial = offset_binary | bit
        value = reader.offset(trial + CODE_MIN)
        if slope_sign * value <= 0:
            offset_binary = trial
            steps.append(Step(trial + CODE_MIN, value, f"short of zero, bit {bit} kept"))
        else:
            steps.append(Step(trial + CODE_MIN, value, f"past zero, bit {bit} cleared"))

    # offset_binary is now the highest code at or below zero (for a rising slope)
    low = offset_binary + CODE_MIN
    candidates = [low] if low == CODE_MAX else [low, low + 1]
    # On an exact tie the lower code is kept, so the pick does not hang on the search path
    best = min(candidates, key=lambda code: (abs(reader.offset(code)), code))
    for code in candidates:
        steps.append(Step(code, reader.offset(code),
                          "picked" if code == best else "neighbour, not picked"))
    return best


def trim(instrument):
    instrument.short_inputs()
    reader = OffsetReader(instrument)

    untrimmed = reader.offset(0)
    low_end = reader.offset(CODE_MIN)
    high_end = reader.offset(CODE_MAX)
    steps = [Step(0, untrimmed, "untrimmed"), Step(CODE_MIN, low_end, "lowest code"),
             Step(CODE_MAX, high_end, "highest code")]
    if high_end == low_end:
        raise TrimError("the offset does not move with the code")
    slope_sign = 1 if high_end > low_end else -1
    if low_end * high_end > 0:
        raise TrimError(
            f"zero lies outside the trim range: {low_end * 1e3:.3f} mV at {CODE_MIN}, "
            f"{high_end * 1e3:.3f} mV at {CODE_MAX}")

    code = search(reader, slope_sign, steps)
    return TrimResult(code, untrimmed, reader.offset(code), slope_sign, dict(reader.readings),
                      steps)
