import math

import pytest

from spottrim import model_bench
from spottrim.blocks import Blocks, OpampBlock, block_nodesets, crossing_rate, single_bit_code
from spottrim.model import (Model, ModelError, ModelInstrument, OffsetCurve, loop_crossover,
                            tie_distance_lsb)
from spottrim.procedure import trim
from spottrim.waveforms import DataError

FOUR_KT_27C = 4 * 1.380649e-23 * 300.15


def two_pole(unity_hz, pole_hz, gain=1e6):
    """Open-loop points of an op-amp with a dominant pole set by its DC gain and unity crossover."""
    points = []
    for index in range(181):
        frequency = 10 ** (index / 20)
        s = 2j * math.pi * frequency
        dominant = 2 * math.pi * unity_hz / gain
        points.append((frequency, gain / (1 + s / dominant) / (1 + s / (2 * math.pi * pole_hz))))
    return points


def opamp(offset=0.0, common=0.0, unity_hz=100e6, pole_hz=300e6, noise=0.0, slew=1e12, gain=1e6):
    return OpampBlock(offset, common, two_pole(unity_hz, pole_hz, gain), noise, slew, slew)


def blocks(a1=None, a2=None, a3=None, step=200e-6, sign_extra=0.0, capacitors=0.05e-12, **resistors):
    values = {"RF1": 90e3, "RF2": 90e3, "RG": 20e3, "R1": 100e3, "R2": 100e3, "R3": 100e3,
              "R4": 100e3}
    values.update(resistors)
    offsets = {0: 0.0}
    for bit in range(7):
        code = single_bit_code(bit)
        offsets[code] = code * step + (sign_extra if bit == 6 else 0.0)
    return Blocks("tt", 3.3, 27.0, offsets, a1 or opamp(), a2 or opamp(), a3 or opamp(),
                  values, dict.fromkeys(("RF1", "RF2", "R2", "R4"), capacitors))


# OFFSET AGAINST CODE

def test_curve_adds_the_bits_of_the_code():
    curve = OffsetCurve(1e-4, [1e-6 * 2 ** bit for bit in range(6)] + [-70e-6])
    assert curve.offset_v(0) == pytest.approx(1e-4)
    assert curve.offset_v(5) == pytest.approx(1e-4 + 5e-6)
    # -1 holds every bit
    assert curve.offset_v(-1) == pytest.approx(1e-4 + 63e-6 - 70e-6)
    assert curve.offset_v(-64) == pytest.approx(1e-4 - 70e-6)
    with pytest.raises(ModelError):
        curve.offset_v(64)


def test_offset_refers_each_opamp_to_the_input():
    part = Model(blocks(a1=opamp(offset=0.0), a2=opamp(offset=30e-6), a3=opamp(offset=1e-3)))
    # A2's offset subtracts, A3's counts twice (1 + R2/R1) over the gain of 10
    assert part.offset0_v == pytest.approx(-30e-6 + 2e-3 / 10, rel=1e-4)
    assert part.weights_v[0] == pytest.approx(200e-6)
    assert part.weights_v[6] == pytest.approx(-64 * 200e-6)


def test_missing_single_bit_code_fails():
    data = blocks()
    del data.a1_offsets[8]
    with pytest.raises(ModelError):
        Model(data)


# GAIN, COMMON MODE AND NOISE

def test_gain_of_the_ideal_network_is_ten():
    assert Model(blocks(a1=opamp(gain=1e9), a2=opamp(gain=1e9), a3=opamp(gain=1e9))).gain == \
        pytest.approx(10.0, rel=1e-6)


def test_gain_falls_with_the_loop_gain():
    part = Model(blocks(a1=opamp(gain=1e3), a2=opamp(gain=1e3), a3=opamp(gain=1e9)))
    assert part.gain == pytest.approx(10 / (1 + 10 / 1e3), rel=1e-6)
    assert part.gain_error_pct == pytest.approx((1 / 1.01 - 1) * 100, rel=1e-4)


def test_gain_follows_the_ratios():
    part = Model(blocks(RG=10e3, R2=50e3, R4=50e3, a1=opamp(gain=1e12), a2=opamp(gain=1e12),
                        a3=opamp(gain=1e12)))
    # G1 = 1 + 180k/10k = 19, stage 2 R2/R1 = R4/R3 = 0.5
    assert part.gain == pytest.approx(19 * 0.5, rel=1e-3)


@pytest.mark.parametrize("first, second", [(1e-4, 0.0), (0.0, 1e-4)])
def test_cmrr_from_unequal_common_gains_either_way(first, second):
    part = Model(blocks(a1=opamp(common=first), a2=opamp(common=second)))
    assert part.cmrr_db == pytest.approx(80.0, abs=0.01)


def test_cmrr_from_network_mismatch():
    # R4 0.1 % high: stage 2 passes 2 x 100.1/200.1 - 1 = 5e-4 of the common mode, over a gain of 10
    part = Model(blocks(R4=100.1e3))
    assert part.cmrr_db == pytest.approx(-20 * math.log10(5e-4 / 10), abs=0.1)


def test_noise_of_the_network_alone():
    part = Model(blocks())
    # RG x 0.81, RF twice over 100, R1 to R4 each over 100, the two 1 kohm sources
    assert part.noise_v() == pytest.approx(math.sqrt(FOUR_KT_27C * 24000), rel=1e-3)
    assert part.noise_v(with_sources=False) == pytest.approx(math.sqrt(FOUR_KT_27C * 22000), rel=1e-3)


def test_noise_of_the_opamps():
    part = Model(blocks(a1=opamp(noise=100e-9), a2=opamp(noise=100e-9), a3=opamp(noise=200e-9)))
    network = FOUR_KT_27C * 22000
    assert part.noise_v(False) == pytest.approx(math.sqrt(2e-14 + (2 * 200e-9 / 10) ** 2 + network),
                                                rel=1e-3)


# LOOPS AND SETTLING

def test_crossover_and_second_pole_of_a_two_pole_opamp():
    loop = loop_crossover(two_pole(10e6, 20e6), lambda frequency: 1.0)
    # |A| = 1 where f sqrt(1 + (f/20M)^2) = 10M
    expected = 20e6 * math.sqrt((math.sqrt(1 + 4 * (10e6 / 20e6) ** 2) - 1) / 2)
    assert loop.crossover_hz == pytest.approx(expected, rel=0.01)
    assert loop.second_pole_hz == pytest.approx(20e6, rel=0.02)


def test_feedback_moves_the_crossover():
    loop = loop_crossover(two_pole(10e6, 1e9), lambda frequency: 0.1)
    assert loop.crossover_hz == pytest.approx(1e6, rel=0.01)
    assert loop.phase_margin_deg == pytest.approx(90 - math.degrees(math.atan(1e-3)), abs=0.2)


def test_loop_that_never_crosses_fails():
    with pytest.raises(ModelError):
        loop_crossover(two_pole(1e12, 1e13), lambda frequency: 1.0)


def test_settling_of_one_slow_loop():
    # stage 1 at beta = 0.1 from a 10 MHz op-amp: one pole at 1 MHz, 6.9 time constants to 0.1 %
    part = Model(blocks(a1=opamp(unity_hz=10e6), a2=opamp(unity_hz=10e6)))
    tau = 1 / (2 * math.pi * 1e6)
    assert part.settle_s == pytest.approx(tau * math.log(1000) + 5e-9, rel=0.05)


def test_settling_held_by_the_slew_rate():
    # a 1 V step at 1 V/us
    part = Model(blocks(a3=opamp(slew=1e6)))
    assert part.settle_s == pytest.approx(1.0e-6, rel=0.03)


# EMULATED OFFSETS

def test_emulated_offsets_keep_away_from_ties():
    part = Model(blocks(sign_extra=30e-6))
    chosen = model_bench.emulated_offsets(part)
    assert len(chosen) == len(model_bench.TARGETS_V)
    for emulated, code in chosen:
        assert abs(emulated) <= 6e-3
        assert tie_distance_lsb(part, code, emulated) >= 0.25
        assert trim(ModelInstrument(part.offset_curve, part.gain, emulated)).code == code
    # the middle two straddle the sign bit
    assert {chosen[2][1], chosen[3][1]} == {0, -1}


def test_tie_distance_in_steps():
    part = Model(blocks())
    step = part.dac_figures()["lsb_uv"] * 1e-6
    # exactly between codes 3 and 4 is a tie, half a step from code 3's own correction
    assert tie_distance_lsb(part, 3, -part.offset_v(3) - step / 2) == pytest.approx(0.0, abs=1e-9)
    assert tie_distance_lsb(part, 3, -part.offset_v(3)) == pytest.approx(0.5, rel=1e-6)
    assert tie_distance_lsb(part, 3, -part.offset_v(3) + 0.2 * step) == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("values, worst", [([10e-6, -30e-6, 20e-6], -30e-6),
                                           ([-30e-6, 40e-6], 40e-6), ([40e-6, -30e-6], 40e-6)])
def test_worst_keeps_its_sign(values, worst):
    assert model_bench.worst_signed(values) == worst


def test_no_residual_fails():
    with pytest.raises(ModelError):
        model_bench.worst_signed([])


# BLOCK READINGS

def test_slew_of_a_ramp_both_ways():
    times = [index * 1e-9 for index in range(1001)]
    rising = [1.65 + min(max(time - 100e-9, 0.0), 500e-9) * 4e6 for time in times]
    falling = [3.3 - value for value in rising]
    assert crossing_rate(times, rising, 1.85, 2.45) == pytest.approx(4e6, rel=1e-6)
    assert crossing_rate(times, falling, 1.45, 0.85) == pytest.approx(4e6, rel=1e-6)
    with pytest.raises(DataError):
        crossing_rate(times, falling, 1.85, 2.45)


def test_nodesets_leave_sources_and_the_dac_alone():
    solution = {"v(out)": 1.6, "v(inp)": 1.65, "v(xa.tail)": 2.2, "v(xdac.gatep0)": 1.2,
                "i(vin)": 1e-6, "v(xa.n#1)": 0.3}
    assert block_nodesets(solution, {"inp"}) == [".nodeset v(out)=1.6", ".nodeset v(xa.tail)=2.2"]
    with pytest.raises(DataError):
        block_nodesets({"v(inp)": 1.65}, {"inp"})
