import math

import pytest

from spottrim.procedure import TrimError, trim

LSB = 180e-6


class LinearPart:
    """A part whose input offset is untrimmed + slope * LSB * (code + 1/2)."""

    def __init__(self, untrimmed, slope=1, lsb=LSB, faults=None):
        self.untrimmed = untrimmed
        self.slope = slope
        self.lsb = lsb
        self.faults = faults or {}
        self.code = None
        self.shorted = False
        self.reads = 0

    def short_inputs(self):
        self.shorted = True

    def set_code(self, code):
        self.code = code

    def offset(self, code):
        return self.untrimmed + self.slope * self.lsb * (code + 0.5)

    def read_output(self):
        assert self.shorted
        self.reads += 1
        if self.code in self.faults:
            return self.faults[self.code]
        return 10 * self.offset(self.code)


def best_code(part):
    return min(range(-64, 64), key=lambda code: (abs(part.offset(code)), code))


def test_known_offset():
    part = LinearPart(untrimmed=1.0e-3)
    result = trim(part)
    assert result.code == -6
    assert result.untrimmed_offset_v == pytest.approx(part.offset(0))
    assert result.residual_v == pytest.approx(part.offset(-6))
    assert abs(result.residual_v) <= LSB / 2
    assert result.slope_sign == 1
    assert part.reads <= 13


def test_reversed_slope():
    part = LinearPart(untrimmed=1.0e-3, slope=-1)
    result = trim(part)
    assert result.code == 5
    assert result.slope_sign == -1
    assert abs(result.residual_v) <= LSB / 2


@pytest.mark.parametrize("slope", [1, -1])
@pytest.mark.parametrize("target", [40, -40])
def test_best_codes_near_forty(slope, target):
    # offset placed a third of an LSB from code `target`'s zero
    part = LinearPart(untrimmed=-slope * LSB * (target + 0.5) + LSB / 3, slope=slope)
    result = trim(part)
    assert result.code == best_code(part) == target
    assert abs(result.residual_v) == pytest.approx(LSB / 3)


@pytest.mark.parametrize("side", [-1, 1])
def test_tie_approached_from_both_sides(side):
    # zero halfway between codes 10 and 11, nudged 1 % of an LSB one way
    part = LinearPart(untrimmed=-LSB * 11 + side * 0.01 * LSB)
    result = trim(part)
    assert result.code == (10 if side > 0 else 11)
    assert result.code == best_code(part)


def test_exact_tie_keeps_lower_code():
    # binary fractions, so both neighbours read exactly the same magnitude
    part = LinearPart(untrimmed=-0.25e-3 * 11, lsb=0.25e-3)
    assert abs(part.offset(10)) == pytest.approx(abs(part.offset(11)))
    assert trim(part).code == 10


@pytest.mark.parametrize("untrimmed", [12e-3, -12e-3])
def test_offset_outside_range(untrimmed):
    with pytest.raises(TrimError, match="outside the trim range"):
        trim(LinearPart(untrimmed=untrimmed))


def test_flat_dac_stops():
    with pytest.raises(TrimError, match="does not move"):
        trim(LinearPart(untrimmed=1e-3, lsb=0))


@pytest.mark.parametrize("reading, message", [
    (None, "garbled"),
    ("1.2e-3 V", "garbled"),
    ("", "garbled"),
    (math.nan, "non-finite"),
    (math.inf, "non-finite"),
    (1.6, "out of range"),
])
def test_bad_reading_stops_without_code(reading, message):
    part = LinearPart(untrimmed=1e-3, faults={-16: reading})
    with pytest.raises(TrimError, match=message):
        trim(part)


def test_bad_reading_at_code_zero():
    with pytest.raises(TrimError):
        trim(LinearPart(untrimmed=1e-3, faults={0: "garbage"}))


def test_steps_follow_the_search():
    part = LinearPart(untrimmed=1.0e-3)
    steps = trim(part).steps
    assert [step.code for step in steps[:3]] == [0, -64, 63]
    # first decision at code 0: 1.09 mV lies past zero on a rising slope
    assert steps[3].code == 0 and "cleared" in steps[3].decision
    assert steps[4].code == -32 and "kept" in steps[4].decision
    assert [step.decision for step in steps if step.decision.startswith(("picked", "neigh"))] \
        == ["neighbour, not picked", "picked"]
    assert steps[-1].code == -6
    assert all(step.offset_v == pytest.approx(part.offset(step.code)) for step in steps)


def test_steps_on_a_falling_slope():
    part = LinearPart(untrimmed=1.0e-3, slope=-1)
    steps = trim(part).steps
    # a falling slope reads 0.91 mV at code 0, short of zero, so the search climbs
    assert steps[3].code == 0 and "kept" in steps[3].decision
    assert [step.code for step in steps if step.decision == "picked"] == [5]
