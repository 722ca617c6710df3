"""The amplifier on the tester: one ngspice run per reading, on one mismatch sample."""

import math
import os
import pathlib
import subprocess

from spottrim.waveforms import DataError, read_ascii_raw

ROOT = pathlib.Path(__file__).resolve().parent.parent
# how far a reading may lie from an earlier one and still start from its solution
NEAR_CODES = 128
NEAR_COMMON_V = 0.25
NEAR_DIFFERENCE_V = 0.05
NEAR_TEMPERATURE_C = 70
# a longer way than this many near steps is taken afresh
MAX_WALK = 3
VERIFY_RUNS = 4
AGREE_V = 1e-8

# nodes that a source drives, which a nodeset must leave alone
DRIVEN = {"vdd", "vddd", "cm", "vd", "code", "ref_src", "inp_src", "inn_src"}


class InstrumentError(Exception):
    """ngspice failed or answered something that could not be read."""


def nodeset_lines(solution):
    lines = []
    for name, value in solution.items():
        node = name[2:-1] if name.startswith("v(") else None
        if node is None or "#" in node or node in DRIVEN or node.startswith("trim"):
            continue
        # the DAC's switch gates follow the code, so they are left to the solver
        if ".xdac.gate" in node:
            continue
        lines.append(f".nodeset v({node})={value:.12g}")
    return lines


class SimulatedTester:
    """The tester interface of the trim procedure, on the transistors.

    Every reading is a fresh ngspice run of the same deck and seed, so the mismatch sample
    never changes. The first run finds the operating point by gmin stepping under KLU. Later
    runs start from the nearest earlier solution as a full nodeset, which converges in a few
    tens of iterations under the default solver. Under KLU the same nodesets still end in gmin
    stepping.
    """

    def __init__(self, workdir, header=None, netlist=None, vdd=None, temperature=None):
        self.workdir = pathlib.Path(workdir)
        self.header = header or os.environ["SIGNOFF_HEADER"]
        self.netlist = netlist or os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(vdd or os.environ["SIGNOFF_VDD"])
        temperature = float(temperature if temperature is not None else os.environ["SIGNOFF_TEMP"])
        self.state = {"code": 0, "common": self.vdd / 2, "difference": 0.0, "temperature": temperature}
        self.solutions = []
        self.runs = 0

    def set_inputs(self, positive, negative):
        self.state["common"] = (positive + negative) / 2
        self.state["difference"] = positive - negative

    def short_inputs(self):
        # both inputs at VDD/2 through their 1 kohm source resistors
        self.set_inputs(self.vdd / 2, self.vdd / 2)

    def set_code(self, code):
        if not -64 <= code <= 63:
            raise ValueError(f"code {code} outside -64 to 63")
        self.state["code"] = code

    def set_temperature(self, celsius):
        self.state["temperature"] = celsius

    def distance(self, state):
        return (abs(state["code"] - self.state["code"]) / NEAR_CODES
                + abs(state["common"] - self.state["common"]) / NEAR_COMMON_V
                + abs(state["difference"] - self.state["difference"]) / NEAR_DIFFERENCE_V
                + abs(state["temperature"] - self.state["temperature"]) / NEAR_TEMPERATURE_C)

    def nearest(self):
        """The earlier (state, solution) closest to the present state, or None."""
        if not self.solutions:
            return None
        return min(self.solutions, key=lambda entry: self.distance(entry[0]))

    def deck(self, start, analysis=("op", "let reading = v(out) - v(ref)", "print reading",
                                      "set filetype=ascii", "write solution.raw")):
        state = self.state
        lines = [
            "* spottrim_ina on the production tester",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'cells' / 'spottrim_ina.spice'}",
            f".include {ROOT / 'benches' / 'fixture.spice'}",
            f"VCM cm 0 {state['common']:.9g}",
            f"VD vd 0 {state['difference']:.9g}",
            ".option reltol=1e-6 vntol=1e-9" + ("" if start else " klu"),
            *(nodeset_lines(start) if start else []),
            ".control",
            f"alter VCODE dc = {state['code']}",
            f"option temp = {state['temperature']:.6g}",
            *analysis,
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(lines)

    def run(self, deck_text):
        self.runs += 1
        deck = self.workdir / "tester.sp"
        deck.write_text(deck_text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.workdir,
                                capture_output=True, text=True)
        with open(self.workdir / "ngspice.log", "a") as log:
            log.write(f"* run {self.runs}: {self.state}\n{result.stdout}{result.stderr}")
        if result.returncode != 0:
            raise InstrumentError(f"ngspice exited with {result.returncode} at {self.state}")
        return result.stdout + result.stderr

    @staticmethod
    def printed(output, name):
        values = [line.split("=", 1)[1].strip() for line in output.splitlines()
                  if line.strip().startswith(f"{name} =")]
        if len(values) != 1:
            raise InstrumentError(f"ngspice printed {len(values)} values of {name}")
        return values[0]

    def solve(self, start):
        """One ngspice run; returns the reading, the solution and whether Newton needed help."""
        raw = self.workdir / "solution.raw"
        raw.unlink(missing_ok=True)
        output = self.run(self.deck(start))
        try:
            value = float(self.printed(output, "reading"))
            solution = read_ascii_raw(raw)
        except (DataError, ValueError) as error:
            raise InstrumentError(f"garbled answer at {self.state}: {error}") from None
        stepped = "stepping" in output
        return value, {name: points[0] for name, points in solution.items()}, stepped

    def settle(self, value, solution, stepped):
        """Runs again from the last solution until Newton alone lands on the same reading.

        Gmin stepping has been seen to stop at a point that breaks KCL (the DAC reference
        at 3 V with no current), so only a reading that Newton confirms from its own
        solution is kept.
        """
        for _ in range(VERIFY_RUNS):
            again, solution_again, stepped_again = self.solve(solution)
            if not stepped_again and abs(again - value) <= AGREE_V:
                return again, solution_again
            value, solution, stepped = again, solution_again, stepped_again
        raise InstrumentError(f"no confirmed operating point at {self.state}")

    def walk(self, origin):
        """Moves from an earlier state to the present one in steps that Newton can take."""
        target = dict(self.state)
        state, solution = origin
        steps = max(1, math.ceil(self.distance(state)))
        value = None
        for step in range(1, steps + 1):
            share = step / steps
            self.state = {
                "code": round(state["code"] + share * (target["code"] - state["code"])),
                "common": state["common"] + share * (target["common"] - state["common"]),
                "difference": state["difference"] + share * (target["difference"] - state["difference"]),
                "temperature": state["temperature"] + share * (target["temperature"] - state["temperature"]),
            }
            value, solution, stepped = self.solve(solution)
            if stepped:
                value, solution = self.settle(value, solution, stepped)
            self.solutions.append((dict(self.state), solution))
        return value

    def read_output(self):
        origin = self.nearest()
        if origin is not None and self.distance(origin[0]) <= MAX_WALK:
            return self.walk(origin)
        # far from anything solved: gmin stepping under KLU, then confirmed by Newton
        try:
            value, solution, stepped = self.solve(None)
            value, solution = self.settle(value, solution, True)
        except InstrumentError:
            if origin is None:
                raise
            return self.walk(origin)
        self.solutions.append((dict(self.state), solution))
        return value

    def input_noise(self, frequency):
        """Input-referred noise density in V/rtHz, run from the solution at the present state.

        The noise analysis runs under the default solver, since KLU breaks .noise.
        """
        self.read_output()
        start = self.nearest()[1]
        output = self.run(self.deck(start, analysis=(
            "alter VD acmag = 1",
            f"noise v(out) VD lin 1 {frequency:g} {frequency:g}",
            "setplot noise1",
            "let density = inoise_spectrum",
            "print density",
        )))
        try:
            return float(self.printed(output, "density"))
        except ValueError:
            raise InstrumentError("garbled noise density") from None

    def sweep_codes(self):
        """OUT - REF at every code, from the lowest to the highest."""
        readings = {}
        for code in range(-64, 64):
            self.set_code(code)
            readings[code] = self.read_output()
        return readings
