"""Block simulations that give the model its parameters, each at the corner that signoff sets."""

import math
import os
import pathlib
from dataclasses import dataclass

from spottrim.ngspice import ROOT, InstrumentError, Session, printed
from spottrim.waveforms import DataError, read_ascii_raw, read_table

BENCHES = ROOT / "benches" / "model"
# the amplifier's corner nodesets on the input op-amp block, for its first op (gen_nodesets.py)
OPAMP_IN_START = ("nodesets_opamp_in.spice",)
# two's complement bits, bit 6 the sign
BITS = range(7)
COMMON_STEP_V = 0.25
NOISE_HZ = 1e3
SLEW_STEP_V = 1.0
# the slew is read while the open-loop output moves from 0.2 V to 0.8 V away from VDD/2
SLEW_FROM_V = 0.2
SLEW_TO_V = 0.8
# a string's conductance is read from a step of this size on one port
NETWORK_STEP_V = 0.1
# the network's capacitors are read at this frequency, where every string's own capacitance is small
NETWORK_AC_HZ = 1e5


def single_bit_code(bit):
    return -64 if bit == 6 else 1 << bit


def bits_of(code):
    return [(code >> bit) & 1 for bit in BITS]


# code 0 and the code of each bit alone, at which A1 with its DAC is simulated
BIT_CODES = [0, *(single_bit_code(bit) for bit in BITS)]


@dataclass
class OpampBlock:
    """One op-amp at the corner, in its loop's load."""
    offset_v: float                 # v(out) - v(inp) as a follower at VDD/2
    common_gain: float              # change of that offset per volt of input common mode
    open_loop: list                 # (frequency, complex gain) under load
    noise_v: float                  # input-referred density at NOISE_HZ
    slew_up_v_per_s: float = math.nan
    slew_down_v_per_s: float = math.nan


@dataclass
class Blocks:
    corner: str
    vdd: float
    temperature: float
    a1_offsets: dict                # follower offset of A1 with its DAC, by code
    a1: OpampBlock
    a2: OpampBlock
    a3: OpampBlock
    resistors: dict                 # ohms, by string name
    capacitors: dict                # farads, across RF1, RF2, R2 and R4


class BlockRunner:
    """Runs the model's block decks in one folder, each deck in its own ngspice process."""

    def __init__(self, workdir, header=None, netlist=None, vdd=None, vddd=None, temperature=None,
                 executable="ngspice"):
        self.workdir = pathlib.Path(workdir)
        self.header = header or os.environ["SIGNOFF_HEADER"]
        self.netlist = netlist or os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(vdd or os.environ["SIGNOFF_VDD"])
        self.vddd = float(vddd or os.environ.get("SIGNOFF_VDDD", 1.2))
        self.temperature = float(temperature if temperature is not None
                                 else os.environ["SIGNOFF_TEMP"])
        self.executable = executable

    # DECKS

    def session(self, name, fixtures, start=()):
        """A live ngspice on the block's deck, reloaded with nodesets from its first solution.

        An op of these blocks from the simulator's default start takes about 1,700 iterations of
        gmin stepping, and one from nodesets of the same block a few tens. start names fixtures
        of starting nodesets for the first op alone.
        """
        deck = self.workdir / f"block_{name}.sp"
        folder = self.workdir / f"block_{name}"
        folder.mkdir(exist_ok=True)
        deck.write_text(self.deck(name, [*fixtures, *start], []))
        session = Session(folder, self.executable)
        try:
            self.send(session, "set num_threads=1", "set numdgt=12", "set wr_vecnames",
                      "set wr_singlescale", "set filetype=ascii", f"source {deck}",
                      what=f"loading {deck.name}")
            raw = folder / "solution.raw"
            raw.unlink(missing_ok=True)
            self.send(session, "op", f"write {raw.name}", what=f"the first op of {name}")
            solution = {key: values[-1] for key, values in read_ascii_raw(raw).items()}
            deck.write_text(self.deck(name, fixtures,
                                       block_nodesets(solution, driven_nodes(fixtures))))
            self.send(session, "remcirc", f"source {deck}", what=f"reloading {deck.name}")
        except BaseException:
            session.stop()
            raise
        return session

    def deck(self, name, fixtures, nodesets):
        return "\n".join([f"* model block: {name}",
                          f".include {self.header}",
                          f".include {self.netlist}",
                          *(f".include {BENCHES / fixture}" for fixture in fixtures),
                          f".param vdd={self.vdd:.12g} vddd={self.vddd:.12g}",
                          ".option reltol=1e-6 vntol=1e-9",
                          *nodesets,
                          ".end", ""])

    @staticmethod
    def send(session, *commands, what=None):
        output = session.send(*commands)
        for line in output.splitlines():
            lowered = line.lower()
            # rppd warns about vmax during wild iterations, and the sparse solver about a missing
            # pivot during gmin stepping, and the final point settles both
            if "vmax" in lowered or "pivot for step" in lowered:
                continue
            if any(word in lowered for word in ("error", "fatal", "aborted", "no such", "failed",
                                                "not found", "could not")):
                raise InstrumentError(f"ngspice, {what or commands[-1]}: {line.strip()}")
        return output

    def table(self, session, name, vectors, command):
        """Runs the analysis and returns the vectors, read back from a wrdata file."""
        path = pathlib.Path(session.workdir) / f"{name}.txt"
        path.unlink(missing_ok=True)
        self.send(session, command, f"wrdata {path.name} {' '.join(vectors)}", what=command)
        return read_table(path)

    def value(self, session, expression, command):
        output = self.send(session, command, f"print {expression}", what=command)
        return printed(output, expression)

    # OP-AMPS

    def opamp(self, session, label):
        """Offset, common-mode gain, open-loop gain and noise of the op-amp in the session's deck."""
        middle = self.vdd / 2
        offsets = {middle: self.value(session, "v(out)-v(inp)", "op")}
        # Each end of the common mode is the last point of a DC sweep out from the middle, since
        # an op there from the middle's nodesets can fail at slow_cold (A1 at 1.75 V).
        step = COMMON_STEP_V * self.common_scale(label)
        for sign, name in ((-1, "low"), (1, "high")):
            level = middle + sign * step
            data = self.table(session, f"{label}_common_{name}", ["v(out)", "v(inp)"],
                              f"dc vin {middle:.12g} {level:.12g} {sign * step / 5:.12g}")
            offsets[level] = data["v(out)"][-1] - data["v(inp)"][-1]
        low, high = min(offsets), max(offsets)
        common_gain = (offsets[high] - offsets[low]) / (high - low)

        self.send(session, "alter vin acmag = 1")
        data = self.table(session, f"{label}_open_loop", ["v(out)"], "ac dec 20 1 1g")
        open_loop = list(zip(data["frequency"], data["v(out)"]))
        noise_output = self.send(session, f"noise v(out) vin lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                                 "print inoise_spectrum", what="noise")
        noise = printed(noise_output, "inoise_spectrum")
        self.send(session, "alter vin acmag = 0")
        return OpampBlock(offsets[middle], common_gain, open_loop, noise)

    @staticmethod
    def common_scale(label):
        # A3's inputs move by half the amplifier's common mode
        return 0.5 if label == "a3" else 1.0

    def slew(self, session):
        """Open-loop output slew, rising and falling, for a large input step."""
        middle = self.vdd / 2
        rates = []
        for sign in (1, -1):
            step = middle + sign * SLEW_STEP_V
            self.send(session, f"alter vin pwl = [ 0 {middle:.6g} 10n {middle:.6g} 10.2n {step:.6g} ]")
            data = self.table(session, f"slew_{'up' if sign > 0 else 'down'}", ["v(out)"],
                              "tran 1n 2u")
            rates.append(crossing_rate(data["time"], data["v(out)"], middle + sign * SLEW_FROM_V,
                                       middle + sign * SLEW_TO_V))
        self.send(session, f"alter vin pwl = [ 0 {middle:.6g} ]")
        return rates

    def a1_with_dac(self):
        """A1's follower offset at code 0 and at each single-bit code, then A1 as an op-amp."""
        session = self.session("a1", ["opamp_in.spice", "dac.spice"], OPAMP_IN_START)
        try:
            offsets = self.code_offsets(session)
            block = self.opamp(session, "a1")
            block.offset_v = offsets[0]
            return offsets, block
        finally:
            session.stop()

    def code_offsets(self, session):
        """A1's follower offset at each of BIT_CODES, leaving the code at 0."""
        offsets = {}
        for code in BIT_CODES:
            self.set_code(session, code)
            offsets[code] = self.value(session, "v(out)-v(inp)", "op")
        self.set_code(session, 0)
        return offsets

    def set_code(self, session, code):
        for bit, level in enumerate(bits_of(code)):
            self.send(session, f"alter vtrim{bit} dc = {level * self.vddd:.12g}")

    def a2(self):
        session = self.session("a2", ["opamp_in.spice"], OPAMP_IN_START)
        try:
            return self.opamp(session, "a2")
        finally:
            session.stop()

    def a3(self):
        session = self.session("a3", ["opamp_out.spice"])
        try:
            block = self.opamp(session, "a3")
            block.slew_up_v_per_s, block.slew_down_v_per_s = self.slew(session)
            return block
        finally:
            session.stop()

    # NETWORK

    def network(self):
        """Each string's resistance from DC steps, and the capacitors across RF, R2 and R4 from AC."""
        session = self.session("network", ["network.spice"])
        middle = self.vdd / 2
        # (string, stepped port, port whose source takes the string's current)
        strings = [("RF1", "va1out", "va1inn"), ("R3", "va1out", "va3inp"),
                   ("RF2", "va2out", "va2inn"), ("R1", "va2out", "va3inn"),
                   ("RG", "va1inn", "va2inn"), ("R2", "vout", "va3inn"),
                   ("R4", "va3inp", "vref")]
        resistors, capacitors = {}, {}
        try:
            for name, stepped, far in strings:
                self.send(session, f"alter {stepped} dc = {middle + NETWORK_STEP_V:.12g}")
                current = self.value(session, f"i({far})", "op")
                self.send(session, f"alter {stepped} dc = {middle:.12g}")
                # the far source takes the string's current into its positive node
                resistors[name] = NETWORK_STEP_V / current
                if name in ("RF1", "RF2", "R2", "R4"):
                    self.send(session, f"alter {stepped} acmag = 1")
                    data = self.table(session, f"network_{name}", [f"i({far})"],
                                      f"ac lin 1 {NETWORK_AC_HZ:g} {NETWORK_AC_HZ:g}")
                    self.send(session, f"alter {stepped} acmag = 0")
                    admittance = data[f"i({far})"][0]
                    capacitors[name] = admittance.imag / (2 * math.pi * NETWORK_AC_HZ)
        finally:
            session.stop()
        for name, value in resistors.items():
            if not 1e3 < value < 1e7:
                raise InstrumentError(f"string {name} reads {value:.4g} ohm")
        return resistors, capacitors

    def offsets(self, temperatures):
        """Follower offsets of A1 at code 0 and its single-bit codes, of A2 and of A3, by
        temperature; the sweeps' parameters."""
        result = {temperature: {} for temperature in temperatures}
        for name, fixtures in (("a1", ["opamp_in.spice", "dac.spice"]), ("a2", ["opamp_in.spice"]),
                               ("a3", ["opamp_out.spice"])):
            session = self.session(name, fixtures)
            try:
                for temperature in temperatures:
                    self.send(session, f"option temp = {temperature:.6g}")
                    result[temperature][name] = (
                        self.code_offsets(session) if name == "a1"
                        else self.value(session, "v(out)-v(inp)", "op"))
            finally:
                session.stop()
        return result

    def run(self, corner=None):
        offsets, a1 = self.a1_with_dac()
        resistors, capacitors = self.network()
        return Blocks(corner or os.environ.get("SIGNOFF_CORNER", ""), self.vdd, self.temperature,
                      offsets, a1, self.a2(), self.a3(), resistors, capacitors)


def crossing_rate(times, values, start, stop):
    """Mean slope of the waveform from its first crossing of start to its first crossing of stop
    after that, in V/s; start below stop reads a rising edge."""
    rising = stop > start

    def first(level, after):
        for index in range(1, len(values)):
            if times[index] <= after:
                continue
            before, value = values[index - 1], values[index]
            if (before < level <= value) if rising else (before > level >= value):
                fraction = (level - before) / (value - before)
                return times[index - 1] + fraction * (times[index] - times[index - 1])
        return None

    t_start = first(start, -math.inf)
    t_stop = None if t_start is None else first(stop, t_start)
    if t_stop is None or t_stop <= t_start:
        raise DataError(f"the output does not move from {start:.3g} to {stop:.3g} V in the slew run")
    return abs(stop - start) / (t_stop - t_start)


def driven_nodes(fixtures):
    """Nodes that a voltage source of the fixtures holds."""
    nodes = set()
    for fixture in fixtures:
        for line in (BENCHES / fixture).read_text().lower().splitlines():
            fields = line.split()
            if len(fields) > 2 and fields[0].startswith("v"):
                nodes.update(fields[1:3])
    return nodes - {"0"}


def block_nodesets(solution, driven):
    """Nodesets on the solved block's nodes, except those that a source holds and the DAC's own,
    which follow the code."""
    lines = []
    for name, value in solution.items():
        if not name.startswith("v(") or "#" in name:
            continue
        node = name[2:-1]
        if node in driven or node.startswith("xdac."):
            continue
        lines.append(f".nodeset v({node})={value:.12g}")
    if not lines:
        raise DataError("the block's solution holds no node to set")
    return lines
