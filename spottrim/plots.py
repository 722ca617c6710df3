"""Datasheet plots from the run folders of a signoff run (build/signoff/NAME/spec)."""

import argparse
import math
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from spottrim import measure  # noqa: E402
from spottrim.post import (ACQUIRE_BAND_V, ACQUIRE_CASES, SETTLE_EDGES_S,  # noqa: E402
                           STAIRCASE_LEVELS_V, STAIRCASE_STEP_S, SETTLE_END_S)
from spottrim.waveforms import read_table  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def function_plot(spec, target):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        data = read_table(spec / "function" / corner / "function.txt")
        times = [time * 1e6 for time in data["time"]]
        upper.plot(times, data["diff"], label=corner)
        levels = [STAIRCASE_LEVELS_V[min(int(time / STAIRCASE_STEP_S), len(STAIRCASE_LEVELS_V) - 1)]
                  for time in data["time"]]
        error = [(value - 10 * level) * 1e3 for value, level in zip(data["diff"], levels)]
        lower.plot(times, error, label=corner)
    upper.set_ylabel("OUT - REF (V)")
    lower.set_ylabel("error (mV)")
    lower.set_ylim(-10, 10)
    lower.set_xlabel("time (us)")
    upper.legend(fontsize=8)
    upper.set_title("Staircase of Vd from -100 to +100 mV, code 0, 5 pF")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def dac_plot(spec, target):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        # the dac rows run over mismatch only, so the first sample of each corner is shown
        data = read_table(spec / "dac" / f"{corner}_sample_1" / "dac_offsets.txt")
        axis.plot(data["code"], [value * 1e3 for value in data["offset"]], label=f"{corner}, sample 1")
    axis.set_xlabel("trim code")
    axis.set_ylabel("input offset (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Input-referred offset against code, inputs shorted at VDD/2")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def loop_plot(spec, target, corner="tt"):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for name in ("common", "differential", "output"):
        voltage = read_table(spec / "loop" / corner / f"loop_{name}_tv.txt")
        current = read_table(spec / "loop" / corner / f"loop_{name}_ti.txt")
        gain = [measure.middlebrook(tv, ti) for tv, ti in zip(voltage["tv"], current["ti"])]
        phases = measure.unwrap_degrees([math.degrees(math.atan2(value.imag, value.real)) for value in gain])
        upper.semilogx(voltage["frequency"], [20 * math.log10(abs(value)) for value in gain], label=name)
        lower.semilogx(voltage["frequency"], phases, label=name)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=8)
    upper.set_title(f"Loop gains broken in place, {corner}")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def startup_plot(spec, target, corner="slow_cold"):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for code, label in (("0", "code 0"), ("p63", "code +63"), ("m64", "code -64")):
        data = read_table(spec / "startup" / corner / f"startup_{code}.txt")
        times = [time * 1e6 for time in data["time"]]
        final = data["diff"][-1]
        upper.plot(times, [(value - final) * 1e3 for value in data["diff"]], label=label)
        lower.plot(times, data["v(xdut.vbdac)"], label=label)
    upper.axhline(1, color="grey", linewidth=0.5)
    upper.axhline(-1, color="grey", linewidth=0.5)
    upper.set_ylim(-5, 5)
    upper.set_xlim(0, 40)
    upper.set_ylabel("OUT - REF, from final (mV)")
    lower.set_ylabel("VBDAC (V)")
    lower.set_xlabel("time (us); VDD and IBIAS ramp from 0 to 10 us, VDDD at 15 us")
    upper.legend(fontsize=8)
    upper.set_title(f"Power-up at three trim codes, {corner}")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def model_curve_plot(spec, target):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        data = read_table(spec / "model" / corner / "model_curve.txt")
        axis.plot(data["code"], [value * 1e3 for value in data["offset"]], label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("input offset (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Model: offset against code from the blocks at each corner, nominal part")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def plot_from_final(axis, data, start, end, label):
    """OUT from its value at end, in mV, against the time after start, in us."""
    final = measure.sample(data["time"], data["v(out)"], end)
    points = [(time - start, value) for time, value in zip(data["time"], data["v(out)"])
              if start <= time <= end]
    axis.plot([time * 1e6 for time, _ in points],
              [(value - final) * 1e3 for _, value in points], label=label)


def finish_from_final(figure, axes, titles, band_mv, span_mv, stop_us, xlabel, ylabel, target):
    """Band lines, limits, labels and titles of a pair of plots from plot_from_final, then saves."""
    for axis, title in zip(axes, titles):
        axis.axhline(band_mv, color="grey", linewidth=0.5)
        axis.axhline(-band_mv, color="grey", linewidth=0.5)
        axis.set_ylim(-span_mv, span_mv)
        axis.set_xlim(0, stop_us)
        axis.set_xlabel(xlabel)
        axis.set_title(title, fontsize=9)
    axes[0].set_ylabel(ylabel)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def settle_plot(spec, target):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.3), sharey=True)
    ends = SETTLE_EDGES_S[1:] + (SETTLE_END_S,)
    for corner in CORNERS:
        data = read_table(spec / "settle" / corner / "settle.txt")
        for axis, edge, end in zip(axes, SETTLE_EDGES_S, ends):
            plot_from_final(axis, data, edge, end, corner)
    model = read_table(spec / "model" / "tt" / "model_step.txt")
    final = model["out"][-1]
    axes[0].plot([time * 1e6 for time in model["time"]], [(value - final) * 1e3 for value in model["out"]],
                 color="black", linestyle=":", label="model, tt")
    finish_from_final(figure, axes, ("rising edge", "falling edge"), 1, 5, 3,
                      "time after the edge (us)", "OUT from its final value (mV)", target)


def acquire_plot(spec, target):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.3), sharey=True)
    for corner in CORNERS:
        data = read_table(spec / "acquire" / corner / "acquire.txt")
        for axis, (close, end) in zip(axes, ACQUIRE_CASES.values()):
            plot_from_final(axis, data, close, end, corner)
    for axis in axes:
        axis.axvline(0.25, color="grey", linewidth=0.5, linestyle="--")
    finish_from_final(figure, axes, ("5 pF from 0 V, OUT at REF + 1 V", "5 pF from VDD, OUT at REF - 1 V"),
                      ACQUIRE_BAND_V * 1e3, 10, 0.5, "time after the switch closes (us)",
                      "OUT from its settled value (mV)", target)


def noise_plot(spec, target):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        data = read_table(spec / "noise" / corner / "noise_spectrum.txt")
        axis.loglog(data["frequency"], [value * 1e9 for value in data["inoise_spectrum"]], label=corner)
    axis.axvline(1e3, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Input-referred noise, 1 kohm sources included")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def psrr_plot(spec, target, labels=(("0", "code 0"), ("p63", "code +63"), ("m64", "code -64"))):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        data = read_table(spec / "psrr" / corner / "psrr_curve_vdd.txt")
        for (label, text), color in zip(labels, ("C0", "C1", "C2")):
            axis.semilogx(data["frequency"], data[f"psrr_{label}_db"], style, color=color,
                          label=f"{text}, {corner}")
    axis.axhline(90, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR from VDD, input-referred (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    axis.set_title("Supply rejection at code 0 and at the end codes")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path)
    parser.add_argument("folder", type=pathlib.Path)
    arguments = parser.parse_args()
    arguments.folder.mkdir(parents=True, exist_ok=True)
    function_plot(arguments.spec, arguments.folder / "function.png")
    dac_plot(arguments.spec, arguments.folder / "dac.png")
    loop_plot(arguments.spec, arguments.folder / "loop_tt.png")
    startup_plot(arguments.spec, arguments.folder / "startup_slow_cold.png")
    model_curve_plot(arguments.spec, arguments.folder / "model_curve.png")
    settle_plot(arguments.spec, arguments.folder / "settle.png")
    acquire_plot(arguments.spec, arguments.folder / "acquire.png")
    noise_plot(arguments.spec, arguments.folder / "noise.png")
    psrr_plot(arguments.spec, arguments.folder / "psrr.png")


if __name__ == "__main__":
    main()
