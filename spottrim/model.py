"""Behavioural model of spottrim_ina at one corner, its parameters from block simulations."""

import cmath
import math
from dataclasses import dataclass

from spottrim import measure
from spottrim.blocks import BIT_CODES, bits_of
from spottrim.procedure import CODE_MAX, CODE_MIN, GAIN

BOLTZMANN = 1.380649e-23
# bench side of the amplifier, as every bench drives it
SOURCE_OHMS = 1e3
REF_OHMS = 50.0
# settling: a 100 mV step of Vd with 10 ns edges, OUT within 1 mV of its final value
STEP_FROM_V = -0.05
STEP_TO_V = 0.05
STEP_EDGE_S = 10e-9
SETTLE_BAND_V = 1e-3
SETTLE_SPAN_S = 5e-6
SETTLE_STEP_S = 0.1e-9


@dataclass
class OffsetCurve:
    """Vos(c) = Vos0 + sum over bits of b_k(c) w_k, input-referred."""
    offset0_v: float
    weights_v: list

    def offset_v(self, code):
        if not CODE_MIN <= code <= CODE_MAX:
            raise ModelError(f"code {code} outside {CODE_MIN} to {CODE_MAX}")
        return self.offset0_v + sum(bit * weight for bit, weight in zip(bits_of(code), self.weights_v))

    def curve(self):
        return {code: self.offset_v(code) for code in range(CODE_MIN, CODE_MAX + 1)}


class ModelError(Exception):
    """A block result that the model cannot use."""


def bit_weights(a1_offsets):
    """w_k: A1's follower offset at bit k's code less its offset at code 0."""
    missing = [code for code in BIT_CODES if code not in a1_offsets]
    if missing:
        raise ModelError(f"A1 with its DAC was not simulated at codes {missing}")
    return [a1_offsets[code] - a1_offsets[0] for code in BIT_CODES[1:]]


def input_offset(a1_v, a2_v, a3_v, a3_share):
    """Vos0 = Vos1 - Vos2 + (1 + R2/R1) Vos3 / G, with a3_share = (1 + R2/R1) / G."""
    return a1_v - a2_v + a3_share * a3_v


@dataclass
class Loop:
    """One op-amp's loop in the amplifier, as a crossover and a second pole."""
    crossover_hz: float
    phase_margin_deg: float

    @property
    def second_pole_hz(self):
        # the phase of an integrator with one more pole: PM = 90 deg - atan(fc / p2)
        return self.crossover_hz * math.tan(math.radians(self.phase_margin_deg))


def loop_crossover(open_loop, feedback):
    """Unity crossover and phase margin of A(jw) * beta(jw), from the op-amp's open-loop points and
    the feedback factor as a function of frequency."""
    points = [(frequency, gain * feedback(frequency)) for frequency, gain in open_loop]
    if len(points) < 2:
        raise ModelError("the open-loop response holds fewer than two points")
    phase = 0.0
    previous = None
    for frequency, loop in points:
        # unwrap from the lowest frequency, where the loop's phase is near 0
        angle = cmath.phase(loop)
        phase = angle if previous is None else phase + _wrap(angle - previous[2])
        if previous is not None and abs(previous[1]) >= 1 > abs(loop):
            low, high = math.log(previous[0]), math.log(frequency)
            share = math.log(abs(previous[1])) / (math.log(abs(previous[1])) - math.log(abs(loop)))
            crossing = math.exp(low + share * (high - low))
            crossing_phase = previous[3] + share * (phase - previous[3])
            return Loop(crossing, 180.0 + math.degrees(crossing_phase))
        previous = (frequency, loop, angle, phase)
    raise ModelError("the loop gain does not cross unity inside the swept band")


def _wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


class Model:
    """Offset against code, gain, CMRR, noise and settling of the amplifier at one corner."""

    def __init__(self, blocks):
        self.blocks = blocks
        resistors, capacitors = blocks.resistors, blocks.capacitors
        self.rf = (resistors["RF1"] + resistors["RF2"]) / 2
        self.cf = (capacitors["RF1"] + capacitors["RF2"]) / 2
        self.rg = resistors["RG"]
        self.r1, self.r2 = resistors["R1"], resistors["R2"]
        self.r3, self.r4 = resistors["R3"], resistors["R4"]
        self.c2 = capacitors["R2"]
        self.k = self.r2 / self.r1
        self.first_stage_ideal = 1 + (resistors["RF1"] + resistors["RF2"]) / self.rg
        bit_weights(blocks.a1_offsets)

    # OFFSET AGAINST CODE
    # Vos(c) = Vos0 + sum over bits of b_k(c) w_k

    @property
    def weights_v(self):
        return bit_weights(self.blocks.a1_offsets)

    @property
    def offset0_v(self):
        """Input-referred offset at code 0: A1 less A2, and A3 over the whole gain."""
        return input_offset(self.blocks.a1_offsets[0], self.blocks.a2.offset_v,
                            self.blocks.a3.offset_v, (1 + self.k) / self.gain)

    @property
    def offset_curve(self):
        return OffsetCurve(self.offset0_v, self.weights_v)

    def offset_v(self, code):
        return self.offset_curve.offset_v(code)

    def curve(self):
        return self.offset_curve.curve()

    def dac_figures(self):
        """Step, range and the smallest step, as the dac bench reads them."""
        return measure.dac_figures(self.curve())

    # GAIN
    # stage 1: G1 = 1 + (RF1 + RF2)/RG, over 1 + G1/A for its loop gain A/G1
    # stage 2: the difference amplifier, REF behind its source, read against the REF pin

    @property
    def first_stage_gain(self):
        loop_gain = (abs(self.blocks.a1.open_loop[0][1]) + abs(self.blocks.a2.open_loop[0][1])) / 2
        return self.first_stage_ideal / (1 + self.first_stage_ideal / loop_gain)

    @property
    def second_stage_gain(self):
        total = self.r3 + self.r4 + REF_OHMS
        ideal = ((1 + self.k) * (self.r4 + REF_OHMS) / total + self.k - REF_OHMS / total) / 2
        beta = self.r1 / (self.r1 + self.r2)
        return ideal / (1 + 1 / (abs(self.blocks.a3.open_loop[0][1]) * beta))

    @property
    def gain(self):
        return self.first_stage_gain * self.second_stage_gain

    @property
    def gain_error_pct(self):
        return (self.gain / GAIN - 1) * 100

    # COMMON MODE
    # input-referred error per volt: A1's and A2's common-mode gains differ, and A3's inputs and
    # the network's mismatch pass what stage 1 leaves, over the whole gain

    @property
    def common_error(self):
        total = self.r3 + self.r4 + REF_OHMS
        network = (1 + self.k) * (self.r4 + REF_OHMS) / total - self.k - REF_OHMS / total
        a3_inputs = (self.r4 + REF_OHMS) / total
        stage_two = network + (1 + self.k) * self.blocks.a3.common_gain * a3_inputs
        return self.blocks.a1.common_gain - self.blocks.a2.common_gain + stage_two / self.gain

    @property
    def cmrr_db(self):
        return -20 * math.log10(abs(self.common_error))

    # NOISE AT 1 KHZ
    # e^2 = e1^2 + e2^2 + ((1 + k) e3 / G)^2 + each resistor's 4kTR times its gain to the input

    def noise_v(self, with_sources=True):
        blocks = self.blocks
        four_kt = 4 * BOLTZMANN * (blocks.temperature + 273.15)
        first = self.first_stage_ideal
        total = self.r3 + self.r4
        resistors = [
            (self.rg, (first - 1) / first),
            (self.rf, 1 / first),
            (self.rf, 1 / first),
            (self.r1, self.k / self.gain),
            (self.r2, 1 / self.gain),
            (self.r3, (1 + self.k) * self.r4 / total / self.gain),
            (self.r4, (1 + self.k) * self.r3 / total / self.gain),
        ]
        if with_sources:
            resistors += [(SOURCE_OHMS, 1.0), (SOURCE_OHMS, 1.0)]
        power = (blocks.a1.noise_v ** 2 + blocks.a2.noise_v ** 2
                 + ((1 + self.k) * blocks.a3.noise_v / self.gain) ** 2
                 + sum(four_kt * ohms * gain ** 2 for ohms, gain in resistors))
        return math.sqrt(power)

    # LOOPS
    # stage 1 in its differential half circuit, beta = (RG/2) / (RG/2 + RF || CF)
    # A3, beta = R1 / (R1 + R2 || C2)

    def first_loop(self, opamp):
        def feedback(frequency):
            return (self.rg / 2) / (self.rg / 2 + _parallel(self.rf, self.cf, frequency))
        return loop_crossover(opamp.open_loop, feedback)

    def output_loop(self):
        def feedback(frequency):
            return self.r1 / (self.r1 + _parallel(self.r2, self.c2, frequency))
        return loop_crossover(self.blocks.a3.open_loop, feedback)

    @property
    def loops(self):
        """Every loop of the amplifier. A1 and A2 in antiphase see RG's middle as ground, and in
        phase RG carries no current, so each then follows through RF with beta = 1."""
        return {"a1": self.first_loop(self.blocks.a1), "a2": self.first_loop(self.blocks.a2),
                "a1_common": loop_crossover(self.blocks.a1.open_loop, lambda frequency: 1.0),
                "a2_common": loop_crossover(self.blocks.a2.open_loop, lambda frequency: 1.0),
                "a3": self.output_loop()}

    # SETTLING
    # Each op-amp is an integrator at its own unity crossover with its second pole, p2 = fu tan(PM),
    # inside its feedback network with the network's capacitors. A3's integrator, which stands for
    # its compensation node, moves no faster than the output's slew rate, as when its tail current
    # is all in the compensation capacitor. Stage 1 is taken as its differential half circuit.

    def step_response(self, start_v, stop_v):
        first = min((opamp_poles(self.blocks.a1), opamp_poles(self.blocks.a2)),
                    key=lambda loop: loop.crossover_hz)
        third = opamp_poles(self.blocks.a3)
        w1, p1 = 2 * math.pi * first.crossover_hz, 2 * math.pi * first.second_pole_hz
        w3, p3 = 2 * math.pi * third.crossover_hz, 2 * math.pi * third.second_pole_hz
        slew_up, slew_down = self.blocks.a3.slew_up_v_per_s, self.blocks.a3.slew_down_v_per_s
        half_rg = self.rg / 2
        c4 = self.blocks.capacitors["R4"]

        # at rest before the step
        vin = start_v / 2
        across_rf = vin * self.rf / half_rg
        half = vin + across_rf
        integrator_one = half
        a3_plus = half * self.r4 / (self.r3 + self.r4)
        out = self.k * 2 * half
        across_r2 = out - a3_plus
        integrator_three = out

        # the step stays well inside the fastest rate for the explicit integration
        fastest = max(p1, p3, w1, w3, 1 / (self.rf * self.cf), 1 / (self.r2 * self.c2),
                      (1 / self.r3 + 1 / self.r4) / c4)
        dt = min(SETTLE_STEP_S, 0.2 / fastest)
        times, outputs = [], []
        for index in range(round(SETTLE_SPAN_S / dt) + 1):
            time = index * dt
            times.append(time)
            outputs.append(out)
            share = min(max(time / STEP_EDGE_S, 0.0), 1.0)
            vin = (start_v + share * (stop_v - start_v)) / 2

            # stage 1 half circuit: RF || CF from the output to the inverting input, RG/2 to ground
            inverting = half - across_rf
            d_across_rf = (inverting / half_rg - across_rf / self.rf) / self.cf
            d_integrator_one = w1 * (vin - inverting)
            d_half = p1 * (integrator_one - half)

            # A3: R3 from A1OUT and R4 || C4 to REF, R1 from A2OUT and R2 || C2 to OUT
            a3_minus = out - across_r2
            d_a3_plus = ((half - a3_plus) / self.r3 - a3_plus / self.r4) / c4
            d_across_r2 = ((a3_minus + half) / self.r1 - across_r2 / self.r2) / self.c2
            d_integrator_three = min(max(w3 * (a3_plus - a3_minus), -slew_down), slew_up)
            d_out = p3 * (integrator_three - out)

            across_rf += dt * d_across_rf
            integrator_one += dt * d_integrator_one
            half += dt * d_half
            a3_plus += dt * d_a3_plus
            across_r2 += dt * d_across_r2
            integrator_three += dt * d_integrator_three
            out += dt * d_out
        return times, outputs, self.first_stage_ideal * self.k * stop_v

    @property
    def settle_s(self):
        worst = 0.0
        for start, stop in ((STEP_FROM_V, STEP_TO_V), (STEP_TO_V, STEP_FROM_V)):
            times, outputs, final = self.step_response(start, stop)
            worst = max(worst, measure.settle_time(times, outputs, final, SETTLE_BAND_V, 0.0))
        return worst


def opamp_poles(opamp):
    """The op-amp's own unity crossover and phase margin under its load, so its second pole."""
    own = loop_crossover(opamp.open_loop, lambda frequency: 1.0)
    if not 0 < own.phase_margin_deg < 90:
        raise ModelError(f"an op-amp's own phase margin of {own.phase_margin_deg:.1f} deg "
                         "leaves no second pole below its crossover")
    return own


class ModelInstrument:
    """The tester interface of the trim procedure, answered from an offset curve: OUT - REF with
    the inputs shorted at VDD/2 and a source in series with INP."""

    def __init__(self, curve, gain, emulated_v=0.0):
        self.offset_curve = curve
        self.gain = gain
        self.emulated_v = emulated_v
        self.code = 0

    def short_inputs(self):
        pass

    def set_code(self, code):
        self.code = code

    def read_output(self):
        return self.gain * (self.emulated_v + self.offset_curve.offset_v(self.code))


def tie_distance_lsb(model, code, emulated_v):
    """How far the emulated offset lies from the nearest tie between the code and a neighbour,
    in steps of the model's own curve."""
    lsb = model.dac_figures()["lsb_uv"] * 1e-6
    distances = []
    for neighbour in (code - 1, code + 1):
        if CODE_MIN <= neighbour <= CODE_MAX:
            tie = -(model.offset_v(code) + model.offset_v(neighbour)) / 2
            distances.append(abs(emulated_v - tie))
    return min(distances) / lsb


def _parallel(ohms, farads, frequency):
    return ohms / (1 + 2j * math.pi * frequency * ohms * farads)
