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

# power-up of benches/startup.sp
STARTUP_VDD_RISE_S = 10e-6
STARTUP_END_S = 60e-6  # the last point of the transient
STARTUP_BAND_V = 1e-3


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


def loop(folder):
    worst = None
    for name in ("common", "differential", "output"):
        voltage = read_table(folder / f"loop_{name}_tv.txt")
        current = read_table(folder / f"loop_{name}_ti.txt")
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


def startup(folder):
    data = read_table(folder / "startup.txt")
    times, difference = data["time"], data["diff"]
    start = 0.9 * STARTUP_VDD_RISE_S
    final = measure.sample(times, difference, STARTUP_END_S)
    figure("start_us", measure.settle_time(times, difference, final, STARTUP_BAND_V, start) * 1e6)
    hv_stress(folder)


def hv_stress(folder):
    """Largest |VGS| and |VGD| on any HV device over the deck's node voltages."""
    raw = folder / "stress.raw"
    # run.sp is the deck as simulated, with its includes read in
    text = (folder / "cells.spice").read_text() + "\n" + (folder / "run.sp").read_text()
    cells, top = stress.read_netlist(text)
    devices = stress.hv_devices(cells, top)
    (vgs, vgs_device), (vgd, vgd_device) = stress.worst_stress(devices, read_ascii_raw(raw))
    print(f"largest |VGS| on {vgs_device}, largest |VGD| on {vgd_device}")
    figure("hv_vgs_max_v", vgs)
    figure("hv_vgd_max_v", vgd)


POSTS = {"function": function, "settle": settle, "loop": loop, "startup": startup}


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
