"""Figures from what a bench deck wrote into its run folder."""

import argparse
import math
import os
import pathlib
import sys

from spottrim import measure, stress
from spottrim.waveforms import DataError, read_ascii_raw, read_table

# staircase of benches/function.sp
STAIRCASE_LEVELS_V = [step * 0.025 for step in range(-4, 5)]
STAIRCASE_STEP_S = 3e-6
STAIRCASE_SAMPLE_BEFORE_S = 20e-9

# edges of benches/settle.sp
SETTLE_EDGES_S = (1e-6, 6e-6)
SETTLE_END_S = 11e-6
SETTLE_BAND_V = 1e-3

# sampling kicks of benches/acquire.sp: each case's switch closing (the control's midpoint) and
# the end of its window, where OUT must have stopped moving
ACQUIRE_CASES = {"high": (5.001e-6, 7.99e-6), "low": (14.001e-6, 17e-6)}
ACQUIRE_BAND_V = 1e-3
ACQUIRE_STILL_S = 1e-6
ACQUIRE_STILL_V = 0.1e-3
ACQUIRE_BEFORE_S = 10e-9
ACQUIRE_SWING_MARGIN_V = 0.2

# power-up of benches/startup.sp
STARTUP_VDD_RISE_S = 10e-6
STARTUP_BAND_V = 1e-3
# the final value is the last point, once the output has moved less than this over the last 10 us
STARTUP_STILL_S = 10e-6
STARTUP_STILL_V = 0.1e-3
# each table's name and the fuse code that the trim register loads into that amplifier
STARTUP_CODES = {"0": 0, "p63": 63, "m64": -64}
# VBDAC within 1 mV of its final value, about 1 % of the unit current, counted from IBIAS at full
STARTUP_IBIAS_FULL_S = 10e-6
STARTUP_VBDAC_BAND_V = 1e-3
# the amplifier whose IBIAS ramps from 20 to 30 us, counted from IBIAS at 90 %
STARTUP_LATE_IBIAS_S = 29e-6
STARTUP_LATE_PREFIX = "xdut_late."
# The TRIM pins are read against VDDD/2 at the last point. A pin within a tenth of VDDD of that
# threshold, or a VDDD below the core supply's range, gives no code.
STARTUP_PIN_MARGIN = 0.1
STARTUP_VDDD_MIN_V = 1.0
# fuse_error comes out of the register's bridge at 0 or 1 V and is read like a pin
STARTUP_FLAG_HIGH_V = 1.0

# supply rejection of benches/psrr.sp: codes by the name their figures carry, the AC points
# reported, the differential gain it is referred through, and the DC check's step either way
PSRR_CODES = {"0": 0, "p33": 33, "m33": -33, "p63": 63, "m64": -64}
PSRR_POINTS_HZ = {"10hz": 10.0, "1khz": 1e3, "100khz": 1e5, "1mhz": 1e6}
PSRR_SUPPLIES = ("vdd", "vddd")
PSRR_GAIN = 10.0
PSRR_DC_STEP_V = 0.3


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def function(folder):
    data = read_table(folder / "function.txt")
    times, difference = data["time"], data["diff"]
    points = []
    for index, level in enumerate(STAIRCASE_LEVELS_V):
        at = (index + 1) * STAIRCASE_STEP_S - STAIRCASE_SAMPLE_BEFORE_S
        points.append((level, measure.sample(times, difference, at)))
    figure("error_mv", measure.function_error_mv(points, 0.0))
    hv_stress(folder)


def settle(folder):
    data = read_table(folder / "settle.txt")
    times, out = data["time"], data["v(out)"]
    ends = SETTLE_EDGES_S[1:] + (SETTLE_END_S,)
    results = []
    for edge, end in zip(SETTLE_EDGES_S, ends):
        edge_times = [time for time in times if time <= end]
        final = measure.sample(times, out, end)
        results.append(measure.settle_time(edge_times, out[:len(edge_times)], final,
                                           SETTLE_BAND_V, edge))
    figure("settle_rise_us", results[0] * 1e6)
    figure("settle_fall_us", results[1] * 1e6)
    figure("settle_us", max(results) * 1e6)


def still_value(times, values, end, still_s, still_v, label):
    """The waveform's value at end, which must have moved by at most still_v over the still_s
    before it."""
    final = measure.sample(times, values, end)
    earlier = measure.sample(times, values, end - still_s)
    if abs(final - earlier) > still_v:
        raise measure.MeasurementError(
            f"{label} still moves {abs(final - earlier) * 1e3:.3f} mV over the last "
            f"{still_s * 1e6:g} us before {end * 1e6:g} us")
    return final


def acquisition(times, out, vdd, close, end):
    """Time from the switch closing until OUT stays within the band of its settled value, and
    how far OUT goes past the swing (0.2 V from either rail) in that window, in volts.

    The settled value is OUT at the end of the window, which must have stopped moving, and OUT
    must already sit within the band of it before the switch closes.
    """
    final = still_value(times, out, end, ACQUIRE_STILL_S, ACQUIRE_STILL_V, "OUT")
    before = measure.sample(times, out, close - ACQUIRE_BEFORE_S)
    if abs(before - final) > ACQUIRE_BAND_V:
        raise measure.MeasurementError(
            f"OUT was {abs(before - final) * 1e3:.3f} mV from its settled value when the switch "
            f"closed at {close * 1e6:g} us")
    window = [index for index, time in enumerate(times) if close <= time <= end]
    if not window:
        raise DataError(f"the table holds no point between {close:g} and {end:g} s")
    low = max(ACQUIRE_SWING_MARGIN_V - out[index] for index in window)
    high = max(out[index] - (vdd[index] - ACQUIRE_SWING_MARGIN_V) for index in window)
    inside = window[-1] + 1
    time = measure.settle_time(times[:inside], out[:inside], final, ACQUIRE_BAND_V, close)
    return time, max(low, high)


def acquire(folder):
    data = read_table(folder / "acquire.txt")
    require_columns(data, ("time", "v(out)", "v(vdd)"), "acquisition")
    times, out, vdd = data["time"], data["v(out)"], data["v(vdd)"]
    results = {}
    for name, (close, end) in ACQUIRE_CASES.items():
        results[name] = acquisition(times, out, vdd, close, end)
        figure(f"acquire_{name}_us", results[name][0] * 1e6)
        figure(f"past_swing_{name}_mv", results[name][1] * 1e3)
    figure("acquire_us", max(time for time, _ in results.values()) * 1e6)
    figure("past_swing_mv", max(past for _, past in results.values()) * 1e3)


def loop_margins(folder, prefix, names):
    """Each loop's figures from its two Middlebrook injections, and pm_deg, the worst margin."""
    worst = None
    for name in names:
        voltage = read_table(folder / f"{prefix}_{name}_tv.txt")
        current = read_table(folder / f"{prefix}_{name}_ti.txt")
        if voltage["frequency"] != current["frequency"]:
            raise DataError(f"the two injections of the {name} loop have different sweeps")
        gain = [measure.middlebrook(tv, ti) for tv, ti in zip(voltage["tv"], current["ti"])]
        figures = measure.loop_figures(voltage["frequency"], gain)
        figure(f"pm_{name}_deg", figures["pm_deg"])
        figure(f"crossover_{name}_mhz", figures["crossover_hz"] / 1e6)
        figure(f"crossings_{name}", figures["crossings"])
        if math.isfinite(figures["gain_margin_db"]):
            figure(f"gain_margin_{name}_db", figures["gain_margin_db"])
        else:
            print(f"gain margin of the {name} loop: the phase never reaches -180 deg")
        figure(f"peak_{name}_db", figures["peak_db"])
        worst = figures["pm_deg"] if worst is None else min(worst, figures["pm_deg"])
    figure("pm_deg", worst)


def loop(folder):
    loop_margins(folder, "loop", ("common", "differential", "output"))


def opamp_in_loop(folder):
    loop_margins(folder, "opamp_in_loop", ("differential", "common"))


def start_time(times, difference, start=0.9 * STARTUP_VDD_RISE_S):
    """Power-up time of one code: from VDD at 90 %, or another start, until OUT - REF stays
    within the band."""
    final = still_value(times, difference, times[-1], STARTUP_STILL_S, STARTUP_STILL_V, "OUT - REF")
    return measure.settle_time(times, difference, final, STARTUP_BAND_V, start)


def require_columns(data, names, table="start-up"):
    if missing := [name for name in names if name not in data]:
        raise DataError(f"the {table} table has no column {', '.join(missing)}")


def ends_high(data, name, high_v, label):
    """Whether a column ends above half its high level, refusing a level near that threshold."""
    level = data[name][-1] / high_v
    if abs(level - 0.5) < STARTUP_PIN_MARGIN:
        raise measure.MeasurementError(
            f"{label} ends between levels, at {level:.2f} of {high_v:.3g} V")
    return level > 0.5


def trim_code(data):
    """The signed code that the TRIM pins spell at the last point of a start-up table."""
    require_columns(data, ["v(vddd)"] + [f"v(trim{bit})" for bit in range(7)])
    vddd = data["v(vddd)"][-1]
    if vddd < STARTUP_VDDD_MIN_V:
        raise measure.MeasurementError(f"VDDD ends at {vddd:.3f} V, too low to read the TRIM pins")
    word = sum(1 << bit for bit in range(7) if ends_high(data, f"v(trim{bit})", vddd, f"TRIM{bit}"))
    return word - 128 if word & 64 else word


def fuse_error(data):
    """Whether the register's fuse_error ends high in a start-up table."""
    require_columns(data, ["v(fuse_error)"])
    return ends_high(data, "v(fuse_error)", STARTUP_FLAG_HIGH_V, "fuse_error")


def startup(folder):
    tables = {code: read_table(folder / f"startup_{code}.txt") for code in STARTUP_CODES}

    # FUSE CODES ON THE PINS
    # Every amplifier is checked before any figure is printed, so a register that loaded the wrong
    # code leaves no start-up figure behind. Each fuse word is programmed, so fuse_error must end
    # low, which also catches a bad word for code 0.
    for code, expected in STARTUP_CODES.items():
        loaded = trim_code(tables[code])
        if loaded != expected:
            raise measure.MeasurementError(
                f"the TRIM pins of the amplifier fused at {expected:+d} end at code {loaded:+d}")
        if fuse_error(tables[code]):
            raise measure.MeasurementError(
                f"fuse_error ends high on the amplifier fused at {expected:+d}")
    print("TRIM pins at the end of the run: " + ", ".join(f"{code:+d}" for code in STARTUP_CODES.values())
          + ", fuse_error low on each")

    # SETTLING
    results, references = {}, []
    for code, data in tables.items():
        results[code] = start_time(data["time"], data["diff"])
        figure(f"start_{code}_us", results[code] * 1e6)
        vbdac = data["v(xdut.vbdac)"]
        references.append(measure.settle_time(data["time"], vbdac, vbdac[-1], STARTUP_VBDAC_BAND_V,
                                              STARTUP_IBIAS_FULL_S))
    figure("start_us", max(results.values()) * 1e6)
    figure("vbdac_settle_us", max(references) * 1e6)

    # LATE BIAS
    late = read_table(folder / "startup_late.txt")
    figure("start_late_us", start_time(late["time"], late["diff"], STARTUP_LATE_IBIAS_S) * 1e6)
    vbdac = late["v(xdut.vbdac)"]
    figure("vbdac_settle_late_us", measure.settle_time(late["time"], vbdac, vbdac[-1],
                                                       STARTUP_VBDAC_BAND_V, STARTUP_LATE_IBIAS_S) * 1e6)
    hv_stress(folder, ["stress.raw"], late_prefix=STARTUP_LATE_PREFIX)


def hv_stress(folder, raws=("stress.raw",), late_prefix=None):
    """Largest |VGS| and |VGD| on any HV device over the deck's node voltages, in every raw file.

    With late_prefix, the devices below that instance get figures of their own (the late-bias
    amplifier on its own supply), and the rest the usual ones.
    """
    # run.sp is the deck as simulated, with its includes read in
    text = (folder / "cells.spice").read_text() + "\n" + (folder / "run.sp").read_text()
    cells, top = stress.read_netlist(text)
    devices = stress.hv_devices(cells, top)
    voltages = [read_ascii_raw(folder / raw) for raw in raws]
    groups = {"max": devices}
    if late_prefix is not None:
        groups = {"max": [device for device in devices if not device[0].startswith(late_prefix)],
                  "late": [device for device in devices if device[0].startswith(late_prefix)]}
    for label, members in groups.items():
        worst = [stress.worst_stress(members, raw) for raw in voltages]
        (vgs, vgs_device) = max(entry[0] for entry in worst)
        (vgd, vgd_device) = max(entry[1] for entry in worst)
        print(f"largest |VGS| on {vgs_device}, largest |VGD| on {vgd_device}")
        figure(f"hv_vgs_{label}_v", vgs)
        figure(f"hv_vgd_{label}_v", vgd)


def dac_cell(folder):
    """Smallest step of IOUTP - IOUTN between adjacent codes, signed along rising code, in nA."""
    data = read_table(folder / "dac_cell.txt")
    codes, difference = data["v-sweep"], data["dac"]
    pins = [data[f"v(trim{bit})"] for bit in range(7)]
    if [round(code) for code in codes] != list(range(-64, 64)):
        raise DataError(f"{folder / 'dac_cell.txt'} does not hold the codes -64 to 63 in order")
    high = max(max(pin) for pin in pins)
    if high <= 0:
        raise measure.MeasurementError("every trim pin stays at 0 V")
    # the decoder must hold every pin at a clean level, and the pins must spell the swept code
    for index, code in enumerate(codes):
        levels = [pin[index] / high for pin in pins]
        if any(0.01 < level < 0.99 for level in levels):
            raise measure.MeasurementError(f"a trim pin is between levels at code {code:g}")
        word = sum(1 << bit for bit, level in enumerate(levels) if level > 0.5)
        if word != round(code) & 0x7F:
            raise measure.MeasurementError(f"the trim pins spell {word:#04x} at code {code:g}")
    steps = [(after - before) * 1e9 for before, after in zip(difference, difference[1:])]
    smallest = min(range(len(steps)), key=steps.__getitem__)
    figure("step_mean_na", (difference[-1] - difference[0]) * 1e9 / len(steps))
    print(f"smallest step from code {round(codes[smallest])} to {round(codes[smallest]) + 1}")
    figure("step_min_na", steps[smallest])


def rejection_db(response):
    """Input-referred rejection in dB of an output change per volt of supply."""
    if response == 0:
        raise measure.MeasurementError("the output does not move with the supply at all")
    return 20 * math.log10(PSRR_GAIN / abs(response))


def at_frequency(frequencies, values, frequency):
    for at, value in zip(frequencies, values):
        if math.isclose(at, frequency, rel_tol=1e-6):
            return value
    raise DataError(f"the AC sweep has no point at {frequency:g} Hz")


def dc_slope(folder, code):
    """OUT - REF per volt of VDD from the sweeps up and down from the corner's supply."""
    up = read_table(folder / f"psrr_dc_up_{code}.txt")
    down = read_table(folder / f"psrr_dc_down_{code}.txt")
    supplies_up, supplies_down = up["v-sweep"], down["v-sweep"]
    if supplies_up[0] != supplies_down[0]:
        raise DataError(f"the DC sweeps of code {code:+d} start at different supplies")
    for supplies, sign in ((supplies_up, 1), (supplies_down, -1)):
        if not math.isclose(supplies[-1] - supplies[0], sign * PSRR_DC_STEP_V, abs_tol=1e-6):
            raise DataError(f"a DC sweep of code {code:+d} does not end {PSRR_DC_STEP_V} V from its start")
    return (up["response"][-1] - down["response"][-1]) / (supplies_up[-1] - supplies_down[-1])


def psrr(folder):
    """Input-referred PSRR from VDD and VDDD at each code and point, and the worst over codes."""
    curves = {}
    for supply in PSRR_SUPPLIES:
        worst = {}
        for label, code in PSRR_CODES.items():
            data = read_table(folder / f"psrr_{supply}_{code}.txt")
            frequencies, responses = data["frequency"], data["response"]
            rejections = [rejection_db(value) for value in responses]
            curves[supply, label] = (frequencies, rejections)
            for point, frequency in PSRR_POINTS_HZ.items():
                value = at_frequency(frequencies, rejections, frequency)
                figure(f"psrr_{supply}_{point}_{label}_db", value)
                worst[point] = min(worst.get(point, value), value)
        for point, value in worst.items():
            figure(f"psrr_{supply}_{point}_db", value)

    # DC CHECK
    worst = None
    for label, code in PSRR_CODES.items():
        value = rejection_db(dc_slope(folder, code))
        figure(f"psrr_dc_{label}_db", value)
        worst = value if worst is None else min(worst, value)
    figure("psrr_dc_db", worst)

    # CURVES
    for supply in PSRR_SUPPLIES:
        frequencies = curves[supply, "0"][0]
        if any(curves[supply, label][0] != frequencies for label in PSRR_CODES):
            raise DataError(f"the {supply} sweeps differ between codes")
        lines = [" ".join(["frequency"] + [f"psrr_{label}_db" for label in PSRR_CODES])]
        for index, frequency in enumerate(frequencies):
            row = [frequency] + [curves[supply, label][1][index] for label in PSRR_CODES]
            lines.append(" ".join(f"{number:.6e}" for number in row))
        (folder / f"psrr_curve_{supply}.txt").write_text("\n".join(lines) + "\n")


POSTS = {"function": function, "settle": settle, "acquire": acquire, "loop": loop, "opamp_in_loop": opamp_in_loop,
         "startup": startup, "dac_cell": dac_cell, "psrr": psrr}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(POSTS))
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        POSTS[arguments.bench](folder)
    except (DataError, measure.MeasurementError, stress.NetlistError, KeyError) as error:
        print(f"{arguments.bench}: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
