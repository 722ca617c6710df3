"""Command benches that drive the amplifier through the tester interface."""

import argparse
import os
import pathlib
import sys

from spottrim import measure
from spottrim.ngspice import IBIAS_NOMINAL, InstrumentError, SimulatedTester
from spottrim.procedure import GAIN, TrimError, trim
from spottrim.waveforms import DataError

# correction of about 6 mV each way at the planned 180 uV step
CORRECTION_CODES = (-33, 33)
DRIFT_TEMPERATURES = (-40.0, 105.0)
# IBIAS 5 % each way from the 10 uA of the trim
IBIAS_LEVELS = (("low", 9.5e-6), ("high", 10.5e-6))


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(text, file=sys.stderr, flush=True)


def offset_at(tester, code):
    tester.set_code(code)
    return tester.read_output() / GAIN


def trimmed_code(tester):
    result = trim(tester)
    note(f"trimmed code {result.code}, residual {result.residual_v * 1e6:.1f} uV")
    return result


def run_trim(tester):
    result = trim(tester)
    for step in result.steps:
        note(f"trim: {step}")
    note(f"trim: code {result.code}, slope sign {result.slope_sign}, "
         f"{len(result.readings)} readings")
    figure("code", result.code)
    figure("offset_untrimmed_uv", result.untrimmed_offset_v * 1e6)
    figure("offset_trimmed_uv", result.residual_v * 1e6)

    # the trimmed part at IBIAS +-5 %
    for label, amps in IBIAS_LEVELS:
        tester.set_bias_current(amps)
        figure(f"offset_ibias_{label}_uv", offset_at(tester, result.code) * 1e6)
    tester.set_bias_current(IBIAS_NOMINAL)
    return result


def write_offsets(path, offsets):
    """An offset against code table, lowest code first, for the datasheet's plots."""
    path.write_text(" code offset\n"
                    + "".join(f" {code} {offsets[code]:.9e}\n" for code in sorted(offsets)))


def run_dac(tester):
    tester.short_inputs()
    offsets = {code: value / GAIN for code, value in tester.sweep_codes().items()}
    write_offsets(tester.workdir / "dac_offsets.txt", offsets)
    for name, value in measure.dac_figures(offsets).items():
        figure(name, value)


def run_cmrr(tester):
    """CMRR at the trimmed code and with about 6 mV of correction each way."""
    result = trimmed_code(tester)
    levels = (tester.vdd / 2 - 0.25, tester.vdd / 2 + 0.25)
    worst = None
    for label, code in [("trimmed", result.code), ("minus6", CORRECTION_CODES[0]),
                        ("plus6", CORRECTION_CODES[1])]:
        tester.set_code(code)
        outputs = []
        for level in levels:
            tester.set_inputs(level, level)
            outputs.append(tester.read_output())
        value = measure.cmrr_db(levels[0], outputs[0], levels[1], outputs[1])
        figure(f"cmrr_db_{label}", value)
        worst = value if worst is None else min(worst, value)
    figure("code", result.code)
    figure("cmrr_db", worst)


def run_gain(tester):
    tester.set_code(0)
    middle = tester.vdd / 2
    points = []
    for differential in (-0.05, 0.05):
        tester.set_inputs(middle + differential / 2, middle - differential / 2)
        points += [differential, tester.read_output()]
    figure("gain_error_pct", measure.gain_error_pct(*points))


def run_drift(tester):
    result = trimmed_code(tester)
    reference = result.residual_v
    worst = 0.0
    for celsius in DRIFT_TEMPERATURES:
        tester.set_temperature(celsius)
        shift = offset_at(tester, result.code) - reference
        note(f"drift: {celsius:+.0f} C, offset moved {shift * 1e6:.2f} uV")
        worst = max(worst, abs(shift) / abs(celsius - 27.0))
    figure("code", result.code)
    figure("drift_uv_per_c", worst * 1e6)


def run_noise(tester):
    tester.short_inputs()
    tester.noise_spectrum(10.0, 10e6, 10, tester.workdir / "noise_spectrum.txt")
    density = tester.input_noise(1e3)
    note("the 1 kohm source resistors are in, about 5.7 nV/rtHz of the figure")
    figure("input_noise_nv", density * 1e9)


BENCHES = {
    "trim": run_trim,
    "dac": run_dac,
    "cmrr": run_cmrr,
    "gain": run_gain,
    "drift": run_drift,
    "noise": run_noise,
}


def run_bench(name, body, errors=()):
    """Runs body(tester) on the amplifier in the run folder; a failure prints its reason and
    returns 1, with no figure after it."""
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    tester = None
    try:
        tester = SimulatedTester(workdir, note=note)
        body(tester)
    except (TrimError, InstrumentError, DataError, measure.MeasurementError, KeyError,
            *errors) as error:
        note(f"{name}: {error}")
        return 1
    finally:
        if tester is not None:
            tester.close()
            note(tester.summary())
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    return run_bench(arguments.bench, BENCHES[arguments.bench])


if __name__ == "__main__":
    sys.exit(main())
