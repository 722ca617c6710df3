"""The amplifier on the tester: one live ngspice per mismatch sample."""

import functools
import math
import os
import pathlib
import re
import subprocess

from spottrim.waveforms import DataError, read_ascii_raw, read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent

# the signed trim codes, lowest first
CODES = range(-64, 64)
# sources behind each condition, as ngspice names them
SOURCES = {"common": "vcm", "difference": "vd", "temperature": "temp", "emulated": "vos",
           "ibias": "ibias"}
# widest step of a continuation sweep in each condition
SWEEP_STEPS = {"common": 0.05, "difference": 0.025, "temperature": 35.0, "emulated": 0.0025,
               "ibias": 0.5e-6}
# conditions this close to the nodesets' own count as there
SAME = {"common": 1e-9, "difference": 1e-9, "temperature": 1e-6, "emulated": 1e-12, "ibias": 1e-15}
# the fixture's current into IBIAS
IBIAS_NOMINAL = 10e-6
# a stepped reading and its Newton confirmation must agree to this (OUT - REF)
AGREE_V = 1e-7
# an op from the fixture's nodesets that takes longer than this replaces them with its answer
RELOAD_ITERATIONS = 30

# nodes that a source drives, which a nodeset must leave alone
DRIVEN = {"vdd", "vddd", "cm", "vd", "code", "ref_src", "inp_ideal", "inp_src", "inn_src"}

# ngspice's words for an answer it could not give, and for one that Newton alone did not find
FAILED = re.compile(r"(^|->)\s*(error|fatal)|aborted|doanalyses|due to error|command '\w+' failed|"
                    r"not in the circuit|could not find|no such file", re.IGNORECASE)
STEPPED = re.compile(r"stepping|transient op|singular|failed|too small", re.IGNORECASE)


class InstrumentError(Exception):
    """ngspice failed or answered something that could not be read."""


def nodeset_nodes(paths):
    """Nodes named in the .nodeset lines of the given files and of the files they include
    (a relative include is taken from the project's root, as the benches write them)."""
    nodes = []
    for path in paths:
        try:
            text = pathlib.Path(path).read_text()
        except OSError as error:
            raise InstrumentError(f"cannot read {path}: {error}") from None
        for line in text.splitlines():
            if line.lower().startswith(".nodeset"):
                nodes += [node.lower() for node in re.findall(r"v\(([^)]+)\)", line)]
            elif line.lower().startswith(".include"):
                nodes += nodeset_nodes([ROOT / line.split(None, 1)[1].strip().strip('"')])
    return list(dict.fromkeys(nodes))


def nodeset_lines(solution, nodes=None):
    """Nodesets at the solution, on the given nodes or else on every node that may take one.

    Every nodeset costs time in each Newton iteration while the nodesets hold, so the tester
    keeps to the fixture's short list when there is one.
    """
    lines = []
    for name, value in solution.items():
        node = name[2:-1] if name.startswith("v(") else None
        if node is None or "#" in node or node in DRIVEN or node.startswith("trim"):
            continue
        if nodes is not None and node not in nodes:
            continue
        # the DAC's switch gates follow the code, so they are left to the solver
        if ".xdac.gate" in node:
            continue
        lines.append(f".nodeset v({node})={value:.12g}")
    return lines


def printed(output, name):
    """The one value that ngspice printed as `name = value`."""
    values = [line.split("=", 1)[1].strip() for line in output.splitlines()
              if line.strip().startswith(f"{name} =")]
    if len(values) != 1:
        raise InstrumentError(f"ngspice printed {len(values)} values of {name}")
    try:
        value = float(values[0])
    except ValueError:
        raise InstrumentError(f"ngspice printed {name} = {values[0]!r}") from None
    if not math.isfinite(value):
        raise InstrumentError(f"ngspice printed {name} = {value}")
    return value


class Session:
    """ngspice in pipe mode, answering one batch of commands at a time."""

    def __init__(self, workdir, executable="ngspice"):
        self.workdir = pathlib.Path(workdir)
        self.log = open(self.workdir / "ngspice.log", "a")
        self.exchanges = 0
        try:
            self.process = subprocess.Popen(
                [executable, "-p"], cwd=self.workdir, stdin=subprocess.PIPE,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as error:
            self.log.close()
            raise InstrumentError(f"ngspice did not start: {error}") from None

    def send(self, *commands):
        """Runs the commands and returns what ngspice wrote while doing so."""
        self.exchanges += 1
        marker = f"@@answered {self.exchanges}"
        text = "".join(f"{command}\n" for command in commands)
        self.log.write(f"* exchange {self.exchanges}\n{text}")
        try:
            # echo joins its words with one space, so the echoed command line never ends
            # with the marker, while ngspice may print the marker after its prompt
            self.process.stdin.write(text + f"echo {marker.replace(' ', '  ')}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError, ValueError):
            raise InstrumentError(f"ngspice is gone ({self.stop()})") from None

        lines = []
        for line in self.process.stdout:
            if line.rstrip().endswith(marker):
                answer = "".join(lines)
                self.log.write(answer)
                self.log.flush()
                return answer
            lines.append(line)
        self.log.write("".join(lines))
        raise InstrumentError(f"ngspice stopped while running {commands[-1]!r} ({self.stop()})")

    def stop(self):
        """Ends ngspice and tells how it ended."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError, ValueError):
                pass
            try:
                self.process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()
        return f"exit status {self.process.returncode}"


class SimulatedTester:
    """The tester interface of the trim procedure, on the transistors.

    One ngspice process loads the amplifier once and answers every reading of the sample, so
    the mismatch draw never changes. Each op restarts from the nodesets, and PSP takes Newton
    steps without limiting, so an op converges only from nodesets close to its answer. A reading
    at the nodesets' own inputs and temperature is an op, at any code. Elsewhere it is the last
    point of a DC sweep from there, which starts each point from the one before. An op that
    needs stepping, or many iterations, puts its solution in place of the nodesets (the deck is
    loaded again, which keeps the sample), and a stepped reading stands only if Newton alone
    then finds it again.
    """

    def __init__(self, workdir, header=None, netlist=None, vdd=None, temperature=None,
                 includes=None, executable="ngspice", note=None):
        self.workdir = pathlib.Path(workdir)
        self.vdd = float(vdd or os.environ["SIGNOFF_VDD"])
        temperature = float(temperature if temperature is not None else os.environ["SIGNOFF_TEMP"])
        if includes is None:
            includes = [header or os.environ["SIGNOFF_HEADER"],
                        netlist or os.environ["SIGNOFF_NETLIST"],
                        ROOT / "cells" / "spottrim_ina.spice",
                        ROOT / "benches" / "fixture.spice"]
        self.includes = [str(path) for path in includes]
        self.executable = executable
        self.note = note or (lambda text: None)

        self.state = {"code": 0, "common": self.vdd / 2, "difference": 0.0, "temperature": temperature,
                      "emulated": 0.0, "ibias": IBIAS_NOMINAL}
        # conditions at which the present nodesets hold (the fixture's own at first)
        self.anchor = {"common": self.vdd / 2, "difference": 0.0, "temperature": temperature,
                       "emulated": 0.0, "ibias": IBIAS_NOMINAL}
        self.nodesets = []  # the fixture's own at first
        self.exact = False  # nodesets taken from a solution of this sample
        self.session = None
        self.readings = 0
        self.reloads = 0
        self.iterations = 0
        self.counted = 0  # ngspice's own count, which restarts with every load

    # TESTER INTERFACE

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

    def set_emulated_offset(self, volts):
        """A source in series with INP on the bench side, which the trim must cancel."""
        self.state["emulated"] = volts

    def set_bias_current(self, amps):
        """The current into IBIAS."""
        if not 0 < amps < 1e-3:
            raise ValueError(f"IBIAS of {amps} A")
        self.state["ibias"] = amps

    def read_output(self):
        """OUT - REF at the present state, in volts."""
        target = dict(self.state)
        away = self.away()
        # conditions are moved one at a time, and the nodesets follow each move
        for name in away[:-1]:
            self.state = dict(self.anchor, code=target["code"])
            self.state[name] = target[name]
            self.solve()
            self.reload()
            self.confirm(None)
        self.state = target
        value, stepped, iterations = self.solve()
        if stepped:
            self.reload()
            value = self.confirm(value)
        elif not away and not self.exact and iterations > RELOAD_ITERATIONS:
            self.reload()
        self.readings += 1
        return value

    def input_noise(self, frequency):
        """Input-referred noise density in V/rtHz at the present state."""
        output = self.noise(f"lin 1 {frequency:g} {frequency:g}", "print inoise_spectrum")
        return printed(output, "inoise_spectrum")

    def noise_spectrum(self, start, stop, per_decade, path):
        """Input-referred noise density from start to stop at the present state, written to path
        as frequency and density; returns the number of points."""
        path = pathlib.Path(path)
        path.unlink(missing_ok=True)
        # the analysis leaves its integrated plot current, and the spectrum is the one before
        self.noise(f"dec {per_decade} {start:g} {stop:g}", "setplot previous", "set wr_vecnames",
                   "set wr_singlescale", f"wrdata {path.resolve()} inoise_spectrum")
        try:
            data = read_table(path)
        except DataError as error:
            raise InstrumentError(f"the noise spectrum: {error}") from None
        expected = round(per_decade * math.log10(stop / start)) + 1
        if len(data.get("inoise_spectrum", [])) != expected:
            raise InstrumentError(f"the noise spectrum holds {len(data.get('inoise_spectrum', []))} "
                                  f"points, not {expected}")
        return expected

    def noise(self, sweep, *after):
        """Runs a noise analysis from VD to OUT over the sweep at the present state, then the
        commands after it; returns what ngspice printed."""
        self.read_output()
        if self.away():
            self.reload()
            self.confirm(None)
        output = self.session.send(
            "destroy all",
            *self.alterations(self.state),
            "alter vd acmag = 1",
            f"noise v(out) vd {sweep}",
            "alter vd acmag = 0",
            *after)
        self.check(output, "the noise analysis")
        if STEPPED.search(output):
            raise InstrumentError(f"the noise analysis needed stepping at {self.state}")
        return output

    def sweep_codes(self):
        """OUT - REF at every code, from the lowest to the highest, each code by its own op.

        A DC sweep of the code was tried first: in the whole amplifier its points take about 60
        Newton iterations each and it fell back to gmin stepping at 15 of the 127 steps (28,500
        iterations at tt, against about 2,700 for an op at each code from the nodesets).
        """
        code = self.state["code"]
        before, readings = self.iterations, {}
        for each in CODES:
            self.set_code(each)
            readings[each] = self.read_output()
        self.set_code(code)
        self.note(f"ops at {len(readings)} codes: {self.iterations - before} Newton iterations")
        return readings

    def close(self):
        if self.session is not None:
            self.session.stop()
            self.session = None

    def summary(self):
        return (f"ngspice: {self.readings} readings in one process, {self.iterations} Newton "
                f"iterations, {self.reloads} reloads with new nodesets")

    # NGSPICE

    def deck(self):
        lines = ["* spottrim_ina on the production tester",
                 *(f".include {path}" for path in self.includes),
                 f"VCM cm 0 {self.anchor['common']:.12g}",
                 f"VD vd 0 {self.anchor['difference']:.12g}",
                 ".option reltol=1e-6 vntol=1e-9",
                 *self.nodesets,
                 ".end", ""]
        return "\n".join(lines)

    def load(self):
        """Loads the deck into ngspice, starting ngspice first if needed."""
        deck = self.workdir / "tester.sp"
        deck.write_text(self.deck())
        if self.session is None:
            self.session = Session(self.workdir, self.executable)
            commands = ["set num_threads=1", "set numdgt=12"]
        else:
            commands = ["remcirc"]
        output = self.session.send(*commands, f"source {deck.name}")
        self.counted = 0
        self.check(output, "loading the deck")
        if "circuit:" not in output.lower():
            raise InstrumentError(f"ngspice loaded no circuit from {deck}")

    def away(self):
        """Conditions in which the present state differs from the nodesets' own."""
        return [name for name in ("temperature", "common", "difference", "emulated", "ibias")
                if abs(self.state[name] - self.anchor[name]) > SAME[name]]

    def alterations(self, conditions):
        return [f"alter vcode dc = {self.state['code']}",
                f"alter vcm dc = {conditions['common']:.12g}",
                f"alter vd dc = {conditions['difference']:.12g}",
                f"alter vos dc = {conditions['emulated']:.12g}",
                f"alter ibias dc = {conditions['ibias']:.12g}",
                f"option temp = {conditions['temperature']:.12g}"]

    def analysis(self):
        """The command that solves the present state, and the number of points it makes."""
        away = self.away()
        if not away:
            return "op", 1
        if len(away) > 1:
            raise InstrumentError(f"more than one condition to sweep at {self.state}")
        name = away[0]
        start, stop = self.anchor[name], self.state[name]
        steps = max(1, math.ceil(abs(stop - start) / SWEEP_STEPS[name] - 1e-9))
        step = (stop - start) / steps
        return f"dc {SOURCES[name]} {start:.12g} {stop:.12g} {step:.12g}", steps + 1

    def solve(self):
        """Solves the present state; returns OUT - REF, whether ngspice needed stepping, and
        its Newton iterations."""
        if self.session is None:
            self.load()
        command, points = self.analysis()
        output = self.session.send(
            "destroy all",
            *self.alterations(self.anchor),
            command,
            "let reading = v(out) - v(ref)",
            "print length(reading)",
            f"print reading[{points - 1}]" if points > 1 else "print reading",
            "rusage totiter")
        self.check(output, command)
        if printed(output, "length(reading)") != points:
            raise InstrumentError(f"{command} gave the wrong number of points at {self.state}")
        value = printed(output, f"reading[{points - 1}]" if points > 1 else "reading")

        iterations = self.count(output)
        stepped = bool(STEPPED.search(output))
        if self.readings == 0 and self.reloads == 0:
            self.note(f"first reading ({command}): {iterations} Newton iterations, "
                      + ("with gmin or source stepping" if stepped else "no stepping"))
        return value, stepped, iterations

    def count(self, output):
        """Newton iterations since the last count, from ngspice's running total."""
        total = int(printed(output, "Total iterations"))
        iterations, self.counted = total - self.counted, total
        self.iterations += iterations
        return iterations

    @functools.cached_property
    def nodeset_nodes(self):
        """The nodes that the deck's own nodesets name, read from its includes once."""
        return nodeset_nodes(self.includes)

    def reload(self):
        """Loads the deck again with nodesets from the last point solved."""
        raw = self.workdir / "solution.raw"
        raw.unlink(missing_ok=True)
        self.check(self.session.send("set filetype=ascii", f"write {raw.name}"), "writing the solution")
        try:
            solution = read_ascii_raw(raw)
        except DataError as error:
            raise InstrumentError(f"garbled solution at {self.state}: {error}") from None
        self.nodesets = nodeset_lines({name: points[-1] for name, points in solution.items()},
                                      self.nodeset_nodes or None)
        self.anchor = {name: self.state[name] for name in self.anchor}
        self.exact = True
        self.reloads += 1
        self.load()
        self.note(f"nodesets reloaded from the solution at {self.state}")

    def confirm(self, stepped_value):
        """Solves the present state from the new nodesets, by Newton alone."""
        value, stepped, _ = self.solve()
        if stepped:
            raise InstrumentError(f"no operating point by Newton alone at {self.state}")
        if stepped_value is not None and abs(value - stepped_value) > AGREE_V:
            raise InstrumentError(f"Newton moved the reading from {stepped_value:.9g} V to "
                                  f"{value:.9g} V at {self.state}")
        return value

    @staticmethod
    def check(output, what):
        for line in output.splitlines():
            # rppd warns about vmax during wild iterations, which the final point settles
            if "vmax" in line:
                continue
            if FAILED.search(line):
                raise InstrumentError(f"ngspice, {what}: {line.strip()}")

