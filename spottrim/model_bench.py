"""Model bench: the model's parameters from block simulations, its trim against the transistors'."""

import math
import sys

from spottrim.benches import figure, run_bench, write_offsets
from spottrim.blocks import BITS, BlockRunner
from spottrim.model import (STEP_FROM_V, STEP_TO_V, Model, ModelError, ModelInstrument,
                            tie_distance_lsb)
from spottrim.procedure import trim

# EMULATED OFFSETS
# Each target picks the code whose correction lies nearest it on the model's curve. The emulated
# offset is that correction moved by 0.2 LSB, or less where the step to the neighbour on that side
# is short, so that it keeps 0.3 LSB from the tie there (the row asks for 0.25 LSB). The two middle
# targets fall on either side of the sign bit's carry.
TARGETS_V = (-5.5e-3, -3.0e-3, -0.1e-3, 0.1e-3, 3.0e-3, 5.5e-3)
SHIFTS_LSB = (-0.2, 0.0, 0.2)
EMULATED_LIMIT_V = 6e-3
TIE_MIN_LSB = 0.25
TIE_ROOM_LSB = 0.3


def emulated_offsets(model):
    """(emulated offset, the model's code for it) for each target, by the rule above."""
    curve = model.curve()
    lsb = model.dac_figures()["lsb_uv"] * 1e-6
    chosen = []
    for index, target in enumerate(TARGETS_V):
        code = min(curve, key=lambda each: (abs(target + curve[each]), each))
        shift = SHIFTS_LSB[index % len(SHIFTS_LSB)] * lsb
        # a larger emulated offset needs a lower code on a rising curve
        neighbour = code - 1 if shift > 0 else code + 1
        if shift and neighbour in curve:
            room = abs(curve[neighbour] - curve[code]) / 2 - TIE_ROOM_LSB * lsb
            shift = math.copysign(min(abs(shift), max(room, 0.0)), shift)
        emulated = -curve[code] + shift
        if abs(emulated) > EMULATED_LIMIT_V:
            raise ModelError(f"emulated offset {emulated * 1e3:.3f} mV lies outside +-6 mV")
        if tie_distance_lsb(model, code, emulated) < TIE_MIN_LSB:
            raise ModelError(f"emulated offset {emulated * 1e6:.1f} uV lies within "
                             f"{TIE_MIN_LSB} LSB of a tie")
        chosen.append((emulated, code))
    return chosen


def worst_signed(values):
    """The value of largest magnitude, its sign kept; the first one of equal magnitude wins."""
    if not values:
        raise ModelError("no residual to compare")
    return max(values, key=abs)


def print_model(model):
    for bit, weight in zip(BITS, model.weights_v):
        figure(f"weight_{bit}_uv", weight * 1e6)
    figure("offset0_uv", model.offset0_v * 1e6)
    for name, value in model.dac_figures().items():
        figure(f"model_{name}", value)
    figure("model_gain_error_pct", model.gain_error_pct)
    figure("model_cmrr_db", model.cmrr_db)
    figure("model_noise_nv", model.noise_v() * 1e9)
    loops = model.loops
    for name, loop in loops.items():
        figure(f"model_{name}_crossover_mhz", loop.crossover_hz / 1e6)
        figure(f"model_{name}_pm_deg", loop.phase_margin_deg)
    figure("model_pm_deg", min(loop.phase_margin_deg for loop in loops.values()))
    figure("model_settle_us", model.settle_s * 1e6)


def write_curves(model, workdir):
    """The model's offset against code and its step response, for the datasheet's plots."""
    write_offsets(workdir / "model_curve.txt", model.curve())
    times, outputs, _ = model.step_response(STEP_FROM_V, STEP_TO_V)
    (workdir / "model_step.txt").write_text(
        " time out\n" + "".join(f" {time:.6e} {value:.9e}\n"
                               for time, value in list(zip(times, outputs))[::10]))


def compare(model, tester):
    differences = []
    for index, (emulated, expected_code) in enumerate(emulated_offsets(model), start=1):
        predicted = trim(ModelInstrument(model.offset_curve, model.gain, emulated))
        if predicted.code != expected_code:
            raise ModelError(f"the model's own search picks code {predicted.code} for the "
                             f"offset chosen at code {expected_code}")
        tester.set_emulated_offset(emulated)
        measured = trim(tester)
        difference = predicted.residual_v - measured.residual_v
        differences.append(difference)
        figure(f"emulated_{index}_uv", emulated * 1e6)
        figure(f"tie_distance_{index}_lsb", tie_distance_lsb(model, predicted.code, emulated))
        figure(f"code_model_{index}", predicted.code)
        figure(f"code_transistor_{index}", measured.code)
        figure(f"residual_model_{index}_uv", predicted.residual_v * 1e6)
        figure(f"residual_transistor_{index}_uv", measured.residual_v * 1e6)
    figure("residual_error_uv", worst_signed(differences) * 1e6)


def run_model(tester):
    blocks_dir = tester.workdir / "blocks"
    blocks_dir.mkdir(exist_ok=True)
    model = Model(BlockRunner(blocks_dir).run())
    print_model(model)
    write_curves(model, tester.workdir)
    compare(model, tester)


def main():
    return run_bench("model", run_model, (ModelError,))


if __name__ == "__main__":
    sys.exit(main())
