"""Figures taken from simulated waveforms and sweeps."""

import cmath
import math


class MeasurementError(Exception):
    """The data cannot give the figure."""


def _check_finite(name, values):
    for value in values:
        if isinstance(value, complex):
            finite = cmath.isfinite(value)
        else:
            finite = math.isfinite(value)
        if not finite:
            raise MeasurementError(f"{name} holds a non-finite value {value}")


def _check_lengths(name, *columns):
    lengths = {len(column) for column in columns}
    if len(lengths) != 1 or 0 in lengths:
        raise MeasurementError(f"{name}: columns are empty or of unequal length")


# SETTLING

def settle_time(times, values, final, tolerance, start):
    """Time from `start` until `values` last enters final +- tolerance and stays."""
    _check_lengths("settling", times, values)
    _check_finite("settling", list(times) + list(values) + [final, tolerance, start])
    if tolerance <= 0:
        raise MeasurementError("the settling band must be wider than zero")
    if start < times[0] or start > times[-1]:
        raise MeasurementError("the start lies outside the waveform")
    if abs(values[-1] - final) > tolerance:
        raise MeasurementError("the waveform ends outside the settling band")

    settled_at = start
    for index in range(len(times) - 1, 0, -1):
        if times[index - 1] < start:
            break
        if abs(values[index - 1] - final) > tolerance:
            # interpolate where the waveform enters the band
            outside, inside = values[index - 1], values[index]
            edge = final + math.copysign(tolerance, outside - final)
            share = (outside - edge) / (outside - inside)
            settled_at = times[index - 1] + share * (times[index] - times[index - 1])
            break
    return settled_at - start


def sample(times, values, at):
    """Linear interpolation of a waveform at one time."""
    _check_lengths("sample", times, values)
    if not times[0] <= at <= times[-1]:
        raise MeasurementError(f"time {at} lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= at:
            span = times[index] - times[index - 1]
            if span == 0:
                return values[index]
            share = (at - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


# LOOP GAIN

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unwrap_degrees(phases):
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        step = phase - unwrapped[-1]
        step -= 360 * round(step / 360)
        unwrapped.append(unwrapped[-1] + step)
    return unwrapped


def loop_figures(frequencies, loop_gain):
    """Worst phase margin over every unity crossing, gain margin and closed-loop peak.

    The loop gain is positive at low frequency for negative feedback.
    """
    _check_lengths("loop gain", frequencies, loop_gain)
    _check_finite("loop gain", list(frequencies) + list(loop_gain))
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasurementError("frequencies must rise")
    magnitudes = [abs(value) for value in loop_gain]
    if magnitudes[0] <= 1:
        raise MeasurementError("the loop gain starts below unity")
    if loop_gain[0].real <= 0:
        raise MeasurementError("the loop gain is not negative feedback at low frequency")
    phases = unwrap_degrees([math.degrees(cmath.phase(value)) for value in loop_gain])

    crossings = []
    for index in range(1, len(frequencies)):
        below, above = magnitudes[index - 1], magnitudes[index]
        if (below - 1) * (above - 1) < 0 or above == 1:
            share = math.log(below) / (math.log(below) - math.log(above))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            frequency = math.exp(math.log(frequencies[index - 1]) + share * math.log(
                frequencies[index] / frequencies[index - 1]))
            crossings.append((frequency, 180 + phase))
    if not crossings:
        raise MeasurementError("the loop gain never crosses unity in the sweep")
    if magnitudes[-1] >= 1:
        raise MeasurementError("the loop gain is still above unity at the end of the sweep")

    gain_margin = math.inf
    for index in range(1, len(frequencies)):
        first, second = phases[index - 1] + 180, phases[index] + 180
        if first * second <= 0 and first != second:
            share = first / (first - second)
            magnitude = magnitudes[index - 1] ** (1 - share) * magnitudes[index] ** share
            gain_margin = min(gain_margin, -20 * math.log10(magnitude))

    closed = [abs(value / (1 + value)) for value in loop_gain]
    peak_db = 20 * math.log10(max(closed) / closed[0])
    worst = min(crossings, key=lambda crossing: crossing[1])
    return {
        "pm_deg": worst[1],
        "crossover_hz": worst[0],
        "crossings": len(crossings),
        "gain_margin_db": gain_margin,
        "peak_db": peak_db,
    }


# TRIM DAC

def dac_figures(offsets):
    """Input-referred figures of the offset against code, from a dict code -> volts."""
    expected = set(range(-64, 64))
    if set(offsets) != expected:
        missing = sorted(expected - set(offsets))
        raise MeasurementError(f"the sweep lacks codes {missing[:5]} or holds others")
    _check_finite("DAC sweep", list(offsets.values()))
    ordered = [offsets[code] for code in range(-64, 64)]
    steps = [later - earlier for earlier, later in zip(ordered, ordered[1:])]
    return {
        "lsb_uv": (offsets[63] - offsets[-64]) / 127 * 1e6,
        "step_min_uv": min(steps) * 1e6,
        "step_max_uv": max(steps) * 1e6,
        "range_up_mv": (offsets[63] - offsets[0]) * 1e3,
        "range_down_mv": (offsets[0] - offsets[-64]) * 1e3,
    }


# DC TRANSFER

def gain_error_pct(vd_low, out_low, vd_high, out_high, nominal=10.0):
    """Signed gain error from two DC points, so an inverted gain reads -200 %."""
    _check_finite("gain", [vd_low, out_low, vd_high, out_high])
    if vd_high == vd_low:
        raise MeasurementError("the two inputs are equal")
    gain = (out_high - out_low) / (vd_high - vd_low)
    return (gain - nominal) / nominal * 100


def cmrr_db(cm_low, out_low, cm_high, out_high, gain=10.0):
    """Input-referred DC common-mode rejection from two common-mode points."""
    _check_finite("CMRR", [cm_low, out_low, cm_high, out_high])
    if cm_high == cm_low:
        raise MeasurementError("the two common-mode levels are equal")
    shift = abs(out_high - out_low) / gain
    if shift == 0:
        raise MeasurementError("the output did not move at all, below the simulator's resolution")
    return 20 * math.log10(abs(cm_high - cm_low) / shift)


def function_error_mv(points, reference, gain=10.0):
    """Largest |OUT - (gain Vd + REF)| over (Vd, OUT) pairs, in mV."""
    if not points:
        raise MeasurementError("no staircase points")
    _check_finite("staircase", [value for pair in points for value in pair] + [reference])
    return max(abs(out - (gain * vd + reference)) for vd, out in points) * 1e3
