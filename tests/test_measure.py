import cmath
import math

import pytest

from spottrim.measure import (MeasurementError, cmrr_db, dac_figures, function_error_mv,
                              gain_error_pct, loop_figures, middlebrook, settle_time)


# SETTLING

def exponential_step(start, final, tau, edge=1e-6, stop=10e-6, points=20001):
    times = [stop * index / (points - 1) for index in range(points)]
    values = [start if time < edge else final + (start - final) * math.exp(-(time - edge) / tau)
              for time in times]
    return times, values


@pytest.mark.parametrize("start, final", [(0.0, 1.0), (1.0, 0.0)])
def test_settle_time_of_exponential(start, final):
    tau = 200e-9
    times, values = exponential_step(start, final, tau)
    measured = settle_time(times, values, final, 1e-3, 1e-6)
    assert measured == pytest.approx(tau * math.log(1000), rel=0.01)


def test_settle_time_band_matters():
    times, values = exponential_step(0.0, 1.0, 200e-9)
    narrow = settle_time(times, values, 1.0, 1e-3, 1e-6)
    wide = settle_time(times, values, 1.0, 1e-2, 1e-6)
    assert narrow - wide == pytest.approx(200e-9 * math.log(10), rel=0.02)


def test_settle_time_sees_late_ringing():
    times, values = exponential_step(0.0, 1.0, 100e-9)
    values = [value + (0.005 if 4e-6 < time < 4.1e-6 else 0) for time, value in zip(times, values)]
    assert settle_time(times, values, 1.0, 1e-3, 1e-6) == pytest.approx(3.1e-6, abs=2e-9)


def test_settle_time_unsettled_fails():
    times, values = exponential_step(0.0, 1.0, 5e-6)
    with pytest.raises(MeasurementError, match="ends outside"):
        settle_time(times, values, 1.0, 1e-3, 1e-6)


@pytest.mark.parametrize("times, values", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
])
def test_settle_time_bad_input_fails(times, values):
    with pytest.raises(MeasurementError):
        settle_time(times, values, 1.0, 1e-3, 0.0)


# LOOP GAIN

def frequencies(start=1e3, stop=1e9, per_decade=100):
    decades = math.log10(stop / start)
    count = int(decades * per_decade) + 1
    return [start * 10 ** (index / per_decade) for index in range(count)]


def two_pole(dc_gain, first_pole, second_pole):
    return [dc_gain / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole)) for f in frequencies()]


def test_phase_margin_of_two_pole_loop():
    # unity crossing where |T| = 1, phase margin = 180 - atan(fc/p1) - atan(fc/p2)
    gain = two_pole(1e4, 1e3, 10e6)
    figures = loop_figures(frequencies(), gain)
    crossing = figures["crossover_hz"]
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 10e6))
    assert figures["crossings"] == 1
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.2)
    assert 50 < figures["pm_deg"] < 60
    assert math.isinf(figures["gain_margin_db"])


def resonant_loop(damping):
    """Integrator crossing at 5 MHz with a pole pair at 30 MHz that lifts it above unity again."""
    values = []
    for f in frequencies():
        s = 1j * f / 30e6
        values.append(5e3 / (1 + 1j * f / 1e3) / (1 + 2 * damping * s + s * s))
    return values


def test_three_crossings_take_the_worst():
    gain = resonant_loop(0.03)
    figures = loop_figures(frequencies(), gain)
    assert figures["crossings"] == 3
    first = next(index for index, value in enumerate(gain) if abs(value) < 1)
    assert 180 + math.degrees(cmath.phase(gain[first])) > 60
    assert figures["pm_deg"] < 20
    assert figures["crossover_hz"] > 25e6
    assert figures["peak_db"] > 3


def shaped_loop(crossing_phases):
    """|T| crosses unity at 1, 10 and 100 MHz with the given phases there."""
    values = []
    for f in frequencies():
        decades = math.log10(f / 1e6)
        if f < 1e6:
            magnitude = 10 ** (-decades)
            phase = crossing_phases[0] * (1 + decades / 3)
        else:
            magnitude = 10 ** (-0.2 * math.sin(math.pi * decades))
            if f > 1e8:
                magnitude = 10 ** (-(decades - 2))
            position = min(decades, 2.0)
            index = min(int(position), 1)
            share = position - index
            phase = crossing_phases[index] + share * (crossing_phases[index + 1] - crossing_phases[index])
        values.append(magnitude * cmath.exp(1j * math.radians(phase)))
    return values


@pytest.mark.parametrize("phases, worst", [
    ((-170, -100, -120), 10),
    ((-100, -120, -170), 10),
    ((-120, -165, -100), 15),
])
def test_worst_crossing_found_in_any_order(phases, worst):
    figures = loop_figures(frequencies(), shaped_loop(phases))
    assert figures["crossings"] == 3
    assert figures["pm_deg"] == pytest.approx(worst, abs=1.5)


def test_positive_feedback_and_bad_sweeps_fail():
    with pytest.raises(MeasurementError, match="negative feedback"):
        loop_figures(frequencies(), [-value for value in two_pole(1e4, 1e3, 10e6)])
    with pytest.raises(MeasurementError, match="starts below"):
        loop_figures(frequencies(), two_pole(0.5, 1e3, 10e6))
    with pytest.raises(MeasurementError, match="never crosses"):
        loop_figures(frequencies()[:100], [value * 100 for value in resonant_loop(0.5)][:100])
    with pytest.raises(MeasurementError, match="still above"):
        loop_figures(frequencies()[:449], resonant_loop(0.03)[:449])
    with pytest.raises(MeasurementError, match="non-finite"):
        gain = two_pole(1e4, 1e3, 10e6)
        gain[10] = complex(math.nan, 0)
        loop_figures(frequencies(), gain)
    with pytest.raises(MeasurementError, match="unequal"):
        loop_figures(frequencies()[:-1], two_pole(1e4, 1e3, 10e6))


def test_middlebrook_recovers_loop_gain():
    # a loop split at a node: forward source impedance zs, input impedance zi of the amplifier
    for loop_gain, zs, zi in [(100, 1e3, 1e5), (3 - 4j, 5e4, 2e3), (0.5 + 0.1j, 1e3, 1e3)]:
        voltage_ratio = loop_gain * (1 + zs / zi) + zs / zi
        current_ratio = loop_gain * (1 + zi / zs) + zi / zs
        assert middlebrook(voltage_ratio, current_ratio) == pytest.approx(loop_gain)


# TRIM DAC

def linear_dac(lsb, offset=0.0):
    return {code: offset + lsb * (code + 0.5) for code in range(-64, 64)}


def test_dac_figures_of_linear_dac():
    figures = dac_figures(linear_dac(180e-6, 0.3e-3))
    assert figures["lsb_uv"] == pytest.approx(180)
    assert figures["step_min_uv"] == pytest.approx(180)
    assert figures["range_up_mv"] == pytest.approx(63 * 0.18)
    assert figures["range_down_mv"] == pytest.approx(64 * 0.18)


def test_dac_reversed_reads_negative():
    figures = dac_figures(linear_dac(-180e-6))
    assert figures["lsb_uv"] == pytest.approx(-180)
    assert figures["step_min_uv"] == pytest.approx(-180)
    assert figures["range_up_mv"] < 0


@pytest.mark.parametrize("code", [-33, 31])
def test_dac_finds_smallest_step(code):
    offsets = linear_dac(180e-6)
    for later in range(code + 1, 64):
        offsets[later] -= 200e-6
    figures = dac_figures(offsets)
    assert figures["step_min_uv"] == pytest.approx(-20)
    assert figures["step_max_uv"] == pytest.approx(180)


def test_dac_missing_or_garbled_fails():
    offsets = linear_dac(180e-6)
    del offsets[5]
    with pytest.raises(MeasurementError, match="lacks"):
        dac_figures(offsets)
    offsets = linear_dac(180e-6)
    offsets[5] = math.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        dac_figures(offsets)


# DC TRANSFER

def test_gain_error_signed():
    assert gain_error_pct(-0.05, 1.65 - 0.501, 0.05, 1.65 + 0.501) == pytest.approx(0.2)
    assert gain_error_pct(-0.05, 1.65 + 0.5, 0.05, 1.65 - 0.5) == pytest.approx(-200)
    assert gain_error_pct(-0.05, 1.65 - 0.25, 0.05, 1.65 + 0.25) == pytest.approx(-50)


def test_gain_error_input_order_does_not_matter():
    assert gain_error_pct(0.05, 2.151, -0.05, 1.149) == pytest.approx(0.2)


def test_gain_bad_input_fails():
    with pytest.raises(MeasurementError):
        gain_error_pct(0.05, 1.0, 0.05, 2.0)
    with pytest.raises(MeasurementError):
        gain_error_pct(-0.05, math.nan, 0.05, 2.0)


def test_cmrr_known_shift():
    # 1 mV at OUT over 0.5 V of common mode is 100 uV at the input: 74 dB
    assert cmrr_db(1.4, 1.650, 1.9, 1.651) == pytest.approx(20 * math.log10(5000))
    assert cmrr_db(1.9, 1.651, 1.4, 1.650) == pytest.approx(73.98, abs=0.01)
    assert cmrr_db(1.4, 1.651, 1.9, 1.650) == pytest.approx(73.98, abs=0.01)
    assert cmrr_db(1.4, 1.650, 1.9, 1.652) == pytest.approx(73.98 - 6.02, abs=0.01)


def test_cmrr_bad_input_fails():
    with pytest.raises(MeasurementError):
        cmrr_db(1.4, 1.65, 1.4, 1.66)
    with pytest.raises(MeasurementError):
        cmrr_db(1.4, math.inf, 1.9, 1.66)


def test_function_error():
    points = [(vd, 1.65 + 10 * vd) for vd in (-0.1, 0.0, 0.1)]
    assert function_error_mv(points, 1.65) == pytest.approx(0, abs=1e-9)
    points[0] = (-0.1, 1.65 - 1.0 + 0.004)
    points[2] = (0.1, 1.65 + 1.0 - 0.007)
    assert function_error_mv(points, 1.65) == pytest.approx(7)
    inverted = [(vd, 1.65 - 10 * vd) for vd in (-0.1, 0.1)]
    assert function_error_mv(inverted, 1.65) == pytest.approx(2000)
    with pytest.raises(MeasurementError):
        function_error_mv([], 1.65)
