"""The amplifier on the tester, as one interactive ngspice process per mismatch sample."""

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRIM_BITS = 7


class InstrumentError(Exception):
    """ngspice failed or answered something that could not be read."""


def code_bits(code):
    """Two's complement TRIM6..TRIM0 of a signed code, as a list from TRIM0."""
    if not -64 <= code <= 63:
        raise ValueError(f"code {code} outside -64 to 63")
    word = code & 0x7F
    return [(word >> bit) & 1 for bit in range(TRIM_BITS)]


def deck_text(header, netlist, sources, options="reltol=1e-6 vntol=1e-9 abstol=1e-14 klu"):
    return "\n".join([
        "* spottrim_ina on the production tester",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'spottrim_ina.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        *sources,
        f".option {options}",
        ".end",
        "",
    ])


class Ngspice:
    """Drives `ngspice -p` line by line; every answer ends at a numbered marker."""

    def __init__(self, deck_path, workdir):
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck_path)],
            cwd=workdir, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.log = []

    def command(self, *lines):
        self.count += 1
        marker = f"END_OF_ANSWER_{self.count}"
        try:
            for line in lines:
                self.process.stdin.write(line + "\n")
            self.process.stdin.write(f'echo "{marker}"\n')
            self.process.stdin.flush()
        except BrokenPipeError:
            raise InstrumentError("ngspice has exited") from None
        answer = []
        for line in self.process.stdout:
            self.log.append(line)
            if line.strip() == marker:
                return answer
            answer.append(line)
        raise InstrumentError("ngspice closed its output before answering")

    def value(self, expression):
        """Runs an operating point and returns one expression of it."""
        answer = self.command("destroy all", "op", f"let reading = {expression}", "print reading")
        values = []
        for line in answer:
            if "error" in line.lower():
                raise InstrumentError(line.strip())
            if line.split("->")[-1].strip().startswith("reading ="):
                values.append(line.split("=", 1)[1].strip())
        if len(values) != 1:
            raise InstrumentError(f"no reading in the answer: {''.join(answer)[-400:]}")
        try:
            return float(values[0])
        except ValueError:
            raise InstrumentError(f"garbled reading {values[0]!r}") from None

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        self.process.wait()


class SimulatedTester:
    """The narrow tester interface of the trim procedure, on the transistors."""

    def __init__(self, workdir, header=None, netlist=None, vdd=None, vddd=None):
        self.workdir = pathlib.Path(workdir)
        header = header or os.environ["SIGNOFF_HEADER"]
        netlist = netlist or os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(vdd or os.environ["SIGNOFF_VDD"])
        self.vddd = float(vddd or os.environ["SIGNOFF_VDDD"])
        deck = self.workdir / "tester.sp"
        deck.write_text(deck_text(header, netlist, [
            "VINP inp_src 0 {vdd/2}",
            "VINN inn_src 0 {vdd/2}",
        ]))
        self.spice = Ngspice(deck, self.workdir)

    def set_inputs(self, positive, negative):
        self.spice.command(f"alter VINP dc = {positive:.9g}", f"alter VINN dc = {negative:.9g}")

    def short_inputs(self):
        # both inputs at VDD/2 through their 1 kohm source resistors
        self.set_inputs(self.vdd / 2, self.vdd / 2)

    def set_code(self, code):
        self.spice.command(*[f"alter VT{bit} dc = {self.vddd * level:.6g}"
                             for bit, level in enumerate(code_bits(code))])

    def read_output(self):
        return self.spice.value("v(out) - v(ref)")

    def set_temperature(self, celsius):
        self.spice.command(f"option temp = {celsius}")

    def close(self):
        self.spice.close()
