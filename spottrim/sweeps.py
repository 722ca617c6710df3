"""Sweeps on the model: trim yield at each corner, and drift after trim against the correction."""

import argparse
import json
import os
import pathlib
import random
import statistics
import sys

from spottrim.benches import figure
from spottrim.blocks import BITS, BlockRunner
from spottrim.model import ModelError, ModelInstrument, OffsetCurve, bit_weights, input_offset
from spottrim.procedure import GAIN, TrimError, trim

PARTS = 10_000
LIMIT_V = 250e-6
DRIFT_TEMPERATURES = (-40.0, 27.0, 105.0)
TRIM_TEMPERATURE = 27.0
# one named seed a corner, so a rerun draws the same parts
SEED_NAME = "spottrim trim yield, {corner}"


# BLOCK PARAMETERS (a command bench of the sweep configuration)

def run_blocks(temperatures):
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    (workdir / "blocks").mkdir(exist_ok=True)
    runner = BlockRunner(workdir / "blocks")
    resistors, _ = runner.network()
    offsets = runner.offsets(temperatures)
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": os.environ.get("SIGNOFF_SEED"),
              "resistors": resistors,
              "offsets": {str(temperature): values for temperature, values in offsets.items()}}
    (workdir / "blocks.json").write_text(json.dumps(record, indent=1))
    at_corner = offset_curve(record, TRIM_TEMPERATURE if TRIM_TEMPERATURE in temperatures
                             else temperatures[0])
    figure("offset0_uv", at_corner.offset0_v * 1e6)
    figure("weight_sum_uv", sum(at_corner.weights_v[:6]) * 1e6)


def a3_share(resistors):
    """(1 + R2/R1) / G, A3's offset referred to the input, from the network's strings."""
    ratio = resistors["R2"] / resistors["R1"]
    return (1 + ratio) / ((1 + (resistors["RF1"] + resistors["RF2"]) / resistors["RG"]) * ratio)


def offset_curve(record, temperature):
    """The amplifier's offset curve from one record's block offsets at one temperature."""
    values = record["offsets"][str(float(temperature))]
    a1 = {int(code): value for code, value in values["a1"].items()}
    weights = bit_weights(a1)
    try:
        offset0 = input_offset(a1[0], values["a2"], values["a3"], a3_share(record["resistors"]))
    except KeyError as error:
        raise ModelError(f"a block record lacks {error}") from None
    return OffsetCurve(offset0, weights)


def read_records(folder):
    """Block records under a sweep's bench folder, by corner (the nominal part and any samples)."""
    records = {}
    paths = sorted(pathlib.Path(folder).glob("*/blocks.json"))
    if not paths:
        raise ModelError(f"no blocks.json under {folder}")
    for path in paths:
        try:
            record = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"{path}: {error}") from None
        corner = path.parent.name.split("_sample_")[0]
        record["sample"] = "_sample_" in path.parent.name
        records.setdefault(corner, []).append(record)
    return records


# TRIM YIELD
# Each part draws A1's, A2's and A3's offsets and the bit weights from the samples' spread. The two
# input op-amps' blocks are separate decks with the same devices, so one seed gives them the same
# draws, and each op-amp is drawn on its own here as it is on the die. The weights share one scale
# (the DAC's reference and A1's gm move every bit together) and each bit adds its own deviation.

def spread(records, temperature):
    samples = [record for record in records if record["sample"]]
    if len(samples) < 3:
        raise ModelError(f"{len(samples)} samples are too few for a spread")
    values = [record["offsets"][str(float(temperature))] for record in samples]
    curves = [offset_curve(record, temperature) for record in samples]
    mean_weights = [statistics.fmean(curve.weights_v[bit] for curve in curves) for bit in BITS]
    scales = [sum(curve.weights_v[:6]) / sum(mean_weights[:6]) for curve in curves]
    deviations = [statistics.stdev(curve.weights_v[bit] - scale * mean_weights[bit]
                                   for curve, scale in zip(curves, scales)) for bit in BITS]

    def moments(name):
        offsets = [value[name]["0"] if name == "a1" else value[name] for value in values]
        return statistics.fmean(offsets), statistics.stdev(offsets)

    return {"a1": moments("a1"), "a2": moments("a2"), "a3": moments("a3"),
            "a3_share": a3_share(samples[0]["resistors"]), "weights": mean_weights,
            "scale_sigma": statistics.stdev(scales), "deviations": deviations}


def draw_parts(parameters, count, seed_name):
    generator = random.Random(seed_name)
    for _ in range(count):
        a1, a2, a3 = (generator.gauss(*parameters[name]) for name in ("a1", "a2", "a3"))
        scale = 1 + parameters["scale_sigma"] * generator.gauss(0, 1)
        weights = [scale * mean + deviation * generator.gauss(0, 1)
                   for mean, deviation in zip(parameters["weights"], parameters["deviations"])]
        yield OffsetCurve(input_offset(a1, a2, a3, parameters["a3_share"]), weights)


def trim_yield(parameters, count=PARTS, seed_name="yield"):
    untrimmed, residuals, refused = [], [], 0
    for part in draw_parts(parameters, count, seed_name):
        untrimmed.append(part.offset0_v)
        try:
            residuals.append(trim(ModelInstrument(part, GAIN)).residual_v)
        except TrimError:
            refused += 1
    inside = sum(1 for residual in residuals if abs(residual) <= LIMIT_V)
    return {"parameters": parameters, "untrimmed": untrimmed, "residuals": residuals,
            "refused": refused, "yield": inside / count}


def run_yield(folder, plot):
    results = {}
    for corner, records in sorted(read_records(folder).items()):
        parameters = spread(records, corner_temperature(records[0]))
        result = trim_yield(parameters, PARTS, SEED_NAME.format(corner=corner))
        results[corner] = result
        residuals = result["residuals"]
        print(f"{corner}: {sum(record['sample'] for record in records)} samples, {PARTS} parts; "
              f"offset before trim mean {statistics.fmean(result['untrimmed']) * 1e6:.0f} uV, "
              f"sigma {statistics.pstdev(result['untrimmed']) * 1e6:.0f} uV "
              f"(A1 {parameters['a1'][1] * 1e6:.0f}, A2 {parameters['a2'][1] * 1e6:.0f}, "
              f"A3 {parameters['a3'][1] * 1e6:.0f} uV); weight scale sigma "
              f"{parameters['scale_sigma'] * 100:.2f} %; after trim sigma "
              f"{statistics.pstdev(residuals) * 1e6:.1f} uV, largest "
              f"{max(map(abs, residuals)) * 1e6:.1f} uV; {result['refused']} parts outside the "
              f"range; yield {result['yield'] * 100:.2f} %")
    if plot:
        plot_yield(results, plot)
    return results


def corner_temperature(record):
    temperatures = list(record["offsets"])
    if len(temperatures) != 1:
        raise ModelError("a yield record holds more than one temperature")
    return float(temperatures[0])


# DRIFT AFTER TRIM
# The correction at code c is Vos(c) - Vos(0) at 27 C; the drift is the trimmed offset's largest
# move per kelvin to -40 or 105 C. A1's and A2's blocks share their draws within a record, so
# their own offsets and drifts cancel here and what is left is the correction's drift, with A3's.

def drift_by_code(record):
    curves = {temperature: offset_curve(record, temperature) for temperature in DRIFT_TEMPERATURES}
    trimmed = curves[TRIM_TEMPERATURE]
    rows = []
    for code in range(-64, 64):
        correction = trimmed.offset_v(code) - trimmed.offset_v(0)
        drift = max(abs(curves[temperature].offset_v(code) - trimmed.offset_v(code))
                    / abs(temperature - TRIM_TEMPERATURE)
                    for temperature in DRIFT_TEMPERATURES if temperature != TRIM_TEMPERATURE)
        rows.append((code, correction, drift))
    return rows


def run_drift(folders, plot):
    samples = []
    records_by_corner = {}
    for folder in folders:
        for corner, records in read_records(folder).items():
            records_by_corner.setdefault(corner, []).extend(records)
    for corner, records in sorted(records_by_corner.items()):
        for index, record in enumerate(records):
            rows = drift_by_code(record)
            trimmed = trim(ModelInstrument(offset_curve(record, TRIM_TEMPERATURE), GAIN))
            code_drift = dict((code, drift) for code, _, drift in rows)
            corrections = {code: correction for code, correction, _ in rows}
            name = f"{corner} sample {index}" if record["sample"] else f"{corner} nominal"
            print(f"{name}: trimmed code {trimmed.code}, drift "
                  f"{code_drift[trimmed.code] * 1e6:.2f} uV/C there, {code_drift[0] * 1e6:.2f} uV/C at "
                  f"code 0, {code_drift[-32] * 1e6:.2f} and {code_drift[32] * 1e6:.2f} uV/C at codes -32 "
                  f"and +32 ({corrections[-32] * 1e3:.2f} and {corrections[32] * 1e3:.2f} mV)")
            samples.append((name, rows, trimmed.code))
    if plot:
        plot_drift(samples, plot)
    return samples


# PLOTS

def plot_yield(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=(6, 3.4))
    for corner, result in results.items():
        axes.hist([value * 1e6 for value in result["residuals"]], bins=80, range=(-300, 300),
                  histtype="step", label=f"{corner}, {result['yield'] * 100:.1f} % inside")
    for edge in (-LIMIT_V * 1e6, LIMIT_V * 1e6):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("offset after trim (uV)")
    axes.set_ylabel(f"parts of {PARTS}")
    axes.legend(fontsize=7)
    figure_.tight_layout()
    figure_.savefig(path, dpi=100)


def plot_drift(samples, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=(6, 3.4))
    for name, rows, code in samples:
        axes.plot([correction * 1e3 for _, correction, _ in rows],
                  [drift * 1e6 for _, _, drift in rows], linewidth=0.8, label=name)
    axes.axhline(2, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("correction at 27 C (mV, input-referred)")
    axes.set_ylabel("drift after trim (uV/C)")
    axes.legend(fontsize=6, ncol=2)
    figure_.tight_layout()
    figure_.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    blocks = commands.add_parser("blocks")
    blocks.add_argument("--drift", action="store_true")
    sweep = commands.add_parser("yield")
    sweep.add_argument("folder")
    sweep.add_argument("--plot")
    sweep = commands.add_parser("drift")
    sweep.add_argument("folders", nargs="+")
    sweep.add_argument("--plot")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "blocks":
            run_blocks(DRIFT_TEMPERATURES if arguments.drift
                       else (float(os.environ["SIGNOFF_TEMP"]),))
        elif arguments.command == "yield":
            run_yield(arguments.folder, arguments.plot)
        else:
            run_drift(arguments.folders, arguments.plot)
    except (ModelError, TrimError, OSError, KeyError, ValueError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
