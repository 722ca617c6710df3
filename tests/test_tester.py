import math
import re

import pytest

from spottrim import benches, ngspice
from spottrim.ngspice import (AGREE_V, InstrumentError, Session, SimulatedTester, nodeset_lines,
                              nodeset_nodes, printed)
from spottrim.waveforms import read_table


# A linear stand-in for the amplifier, with the fixture's node and source names:
# OUT - REF = 10 (VD + VOS) + 1 mV per code + 2 mV/V of common mode away from 1.65 V + 1 mV/K from
# 27 C + 1 mV/uA of IBIAS away from 10 uA, and OUT behind 1 kohm for a known noise.
STAND_IN = """\
VCODE code 0 0
VREF ref 0 1.65
VCMREF cmref 0 1.65
E1 n1 ref vd 0 10
E2 n2 n1 code 0 1m
E3 n3 n2 cm cmref 2m
ITEMP 0 t 1m
RTEMP t 0 1k tc1=1m noisy=0
VTREF tref 0 1
E4 n4 n3 t tref 1
VOS vos 0 0
E5 n5 n4 vos 0 10
IBIAS 0 ib 10u
RIB ib 0 1k noisy=0
VIBREF ibref 0 10m
E6 n6 n5 ib ibref 1
ROUT n6 out 1k
.nodeset v(t)=1 v(n4)=1.65
"""


def stand_in(tmp_path):
    deck = tmp_path / "stand_in.spice"
    deck.write_text(STAND_IN)
    return SimulatedTester(tmp_path, vdd=3.3, temperature=27, includes=[deck])


def expected(code, common, difference, celsius, emulated=0.0, ibias=10e-6):
    return (10 * (difference + emulated) + 1e-3 * code + 2e-3 * (common - 1.65)
            + 1e-3 * (celsius - 27) + 1e3 * (ibias - 10e-6))


# NGSPICE IN PIPE MODE

def test_session_answers_a_divider(tmp_path):
    (tmp_path / "divider.sp").write_text("* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 3k\n.end\n")
    session = Session(tmp_path)
    try:
        assert "Circuit" in session.send("source divider.sp")
        assert printed(session.send("op", "print v(b)"), "v(b)") == pytest.approx(1.5, abs=1e-9)
        assert printed(session.send("alter v1 dc = 3", "op", "print v(b)"), "v(b)") == pytest.approx(2.25, abs=1e-9)
    finally:
        assert session.stop() == "exit status 0"
    assert "print v(b)" in (tmp_path / "ngspice.log").read_text()


def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return str(script)


def test_session_fails_when_ngspice_exits(tmp_path):
    session = Session(tmp_path, fake_ngspice(tmp_path, "exit 3\n"))
    with pytest.raises(InstrumentError, match="exit status 3"):
        session.send("op")


def test_session_fails_when_ngspice_crashes_mid_answer(tmp_path):
    body = "read line\necho 'reading = 1.2'\nkill -SEGV $$\n"
    session = Session(tmp_path, fake_ngspice(tmp_path, body))
    with pytest.raises(InstrumentError, match="stopped while running"):
        session.send("op", "print reading")


def test_session_fails_without_ngspice(tmp_path):
    with pytest.raises(InstrumentError, match="did not start"):
        Session(tmp_path, str(tmp_path / "nothing_here"))


@pytest.mark.parametrize("output", ["x\n", "reading = 1\nreading = 2\n", "reading = 1.2.3\n",
                                    "reading = nan\n", "reading = inf\n"])
def test_garbled_value_fails(output):
    with pytest.raises(InstrumentError):
        printed(output, "reading")


def test_printed_value_is_read():
    assert printed("ngspice 3 -> print reading\nreading = -1.5e-03\n", "reading") == -1.5e-3


@pytest.mark.parametrize("line", [
    "Error: no such vector reading",
    "doAnalyses: TRAN:  Timestep too small",
    "dc simulation(s) aborted",
    "Command 'source' failed:",
    "ngspice 12 -> Error: unknown subckt: x1 a b sub",
    "    Simulation interrupted due to error!",
])
def test_ngspice_failure_lines_are_caught(line):
    with pytest.raises(InstrumentError):
        SimulatedTester.check(f"Circuit: x\n{line}\n", "the test")


def test_rppd_vmax_warning_is_not_a_failure():
    SimulatedTester.check("OSDI(debug) n.xr1.nr1: WARNING: V(i1,c) voltage is greater than "
                          "specified by vmax\n", "the test")


# READINGS ON A STAND-IN

def test_readings_at_home_and_away(tmp_path):
    part = stand_in(tmp_path)
    notes = []
    part.note = notes.append
    try:
        part.short_inputs()
        part.set_code(5)
        assert part.read_output() == pytest.approx(expected(5, 1.65, 0, 27), abs=1e-9)
        assert re.fullmatch(r"first reading \(op\): \d+ Newton iterations, no stepping", notes[0])

        # common mode by a DC sweep from the nodesets' own inputs
        part.set_inputs(1.9, 1.9)
        assert part.analysis() == ("dc vcm 1.65 1.9 0.05", 6)
        assert part.read_output() == pytest.approx(expected(5, 1.9, 0, 27), abs=1e-9)

        # temperature by a sweep of TEMP
        part.short_inputs()
        part.set_temperature(-40)
        assert part.analysis() == ("dc temp 27 -40 -33.5", 3)
        assert part.read_output() == pytest.approx(expected(5, 1.65, 0, -40), abs=1e-9)

        # two conditions: the nodesets move with the first
        part.set_inputs(1.655, 1.645)
        assert part.read_output() == pytest.approx(expected(5, 1.65, 0.01, -40), abs=1e-9)
        assert part.reloads == 1
        assert part.anchor["temperature"] == -40
        assert any(line.startswith(".nodeset v(t)=") for line in part.nodesets)
        assert not any("v(out)" in line for line in part.nodesets)
    finally:
        part.close()
    assert part.readings == 4
    assert part.session is None


def test_codes_and_noise(tmp_path):
    part = stand_in(tmp_path)
    try:
        part.short_inputs()
        readings = part.sweep_codes()
        assert sorted(readings) == list(range(-64, 64))
        assert readings[-64] == pytest.approx(-64e-3, abs=1e-9)
        assert readings[63] == pytest.approx(63e-3, abs=1e-9)

        # 1 kohm at OUT over a gain of 10 from VD
        density = part.input_noise(1e3)
        assert density == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3) / 10, rel=1e-3)
    finally:
        part.close()


def test_emulated_offset_adds_to_the_input(tmp_path):
    part = stand_in(tmp_path)
    try:
        part.short_inputs()
        part.set_code(-3)
        part.set_emulated_offset(4.1e-3)
        assert part.analysis() == ("dc vos 0 0.0041 0.00205", 3)
        assert part.read_output() == pytest.approx(expected(-3, 1.65, 0, 27, 4.1e-3), abs=1e-9)
        part.set_emulated_offset(-2e-3)
        assert part.read_output() == pytest.approx(expected(-3, 1.65, 0, 27, -2e-3), abs=1e-9)
    finally:
        part.close()


def test_bias_current_moves_by_a_sweep_and_back(tmp_path):
    part = stand_in(tmp_path)
    try:
        part.short_inputs()
        part.set_code(2)
        part.set_bias_current(9.5e-6)
        assert part.analysis() == ("dc ibias 1e-05 9.5e-06 -5e-07", 2)
        assert part.read_output() == pytest.approx(expected(2, 1.65, 0, 27, ibias=9.5e-6), abs=1e-9)
        part.set_bias_current(10.5e-6)
        assert part.read_output() == pytest.approx(expected(2, 1.65, 0, 27, ibias=10.5e-6), abs=1e-9)
        # three steps of at most 0.5 uA from the nodesets' own 10 uA
        part.set_bias_current(8.6e-6)
        assert part.analysis() == ("dc ibias 1e-05 8.6e-06 -4.66666666667e-07", 4)
        part.set_bias_current(10e-6)
        assert part.analysis() == ("op", 1)
        assert part.read_output() == pytest.approx(expected(2, 1.65, 0, 27), abs=1e-9)
    finally:
        part.close()


def test_trim_bench_reads_the_trimmed_part_at_both_bias_currents(tmp_path, capsys):
    part = stand_in(tmp_path)
    try:
        # zero at code 3.2, so code 3 and -20 uV at 10 uA, 50 uV lower at 9.5 uA and higher at 10.5 uA
        part.set_emulated_offset(-0.32e-3)
        benches.run_trim(part)
        assert part.state["ibias"] == 10e-6
    finally:
        part.close()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["code"]) == 3
    assert float(figures["offset_trimmed_uv"]) == pytest.approx(-20, abs=1e-3)
    assert float(figures["offset_ibias_low_uv"]) == pytest.approx(-70, abs=1e-3)
    assert float(figures["offset_ibias_high_uv"]) == pytest.approx(30, abs=1e-3)


@pytest.mark.parametrize("amps", [0.0, -10e-6, 1e-3, float("nan")])
def test_bias_current_out_of_range_is_refused(tmp_path, amps):
    with pytest.raises(ValueError):
        stand_in(tmp_path).set_bias_current(amps)


def test_missing_include_fails(tmp_path):
    part = SimulatedTester(tmp_path, vdd=3.3, temperature=27, includes=[tmp_path / "missing.spice"])
    try:
        with pytest.raises(InstrumentError):
            part.read_output()
    finally:
        part.close()


def test_code_out_of_range_is_refused(tmp_path):
    with pytest.raises(ValueError):
        stand_in(tmp_path).set_code(64)


def test_gain_sweep_keeps_small_steps(tmp_path):
    part = stand_in(tmp_path)
    part.set_inputs(1.675, 1.625)
    assert part.analysis() == ("dc vd 0 0.05 0.025", 3)
    part.set_inputs(1.75, 1.55)
    part.set_temperature(105)
    with pytest.raises(InstrumentError, match="more than one"):
        part.analysis()


# STEPPING AND ITS CONFIRMATION

class FakeSession:
    """Answers the tester's commands for the linear part, with scripted convergence."""

    def __init__(self, workdir, answers):
        self.workdir = workdir
        self.answers = answers  # (offset added to the reading, stepped, iterations) per analysis
        self.conditions = {}
        self.loads = 0

    def send(self, *commands):
        output = []
        for command in commands:
            words = command.split()
            if command.startswith("source"):
                self.loads += 1
                self.total = 0
                output.append("Circuit: * stand-in")
            elif command.startswith("alter"):
                self.conditions[words[1]] = float(words[-1])
            elif command.startswith("option temp"):
                self.conditions["temp"] = float(words[-1])
            elif words[0] in ("op", "dc"):
                points = 1
                if words[0] == "dc":
                    start, stop, step = (float(word) for word in words[2:5])
                    self.conditions[words[1]] = stop
                    points = round((stop - start) / step) + 1
                offset, stepped, iterations = self.answers.pop(0)
                self.value = offset + expected(self.conditions["vcode"], self.conditions["vcm"],
                                               self.conditions["vd"], self.conditions["temp"])
                name = "reading" if points == 1 else f"reading[{points - 1}]"
                output.append(f"length(reading) = {points}")
                output.append(f"{name} = {self.value!r}")
                self.total += iterations
                output.append(f"Total iterations = {self.total}")
                if stepped:
                    output.append("Note: Starting dynamic gmin stepping")
            elif command.startswith("write"):
                (self.workdir / words[1]).write_text(
                    "Title: x\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\n"
                    "No. Points: 1\nVariables:\n\t0\tv(t)\tvoltage\n\t1\tv(out)\tvoltage\n"
                    f"Values:\n 0\t1.0\n\t{self.value!r}\n")
        return "\n".join(output) + "\n"

    def stop(self):
        return "exit status 0"


def scripted(tmp_path, monkeypatch, answers):
    session = FakeSession(tmp_path, answers)
    monkeypatch.setattr(ngspice, "Session", lambda workdir, executable: session)
    return stand_in(tmp_path), session


def test_stepped_reading_stands_when_newton_finds_it_again(tmp_path, monkeypatch):
    part, session = scripted(tmp_path, monkeypatch, [(0.0, True, 1300), (AGREE_V / 2, False, 12)])
    part.set_code(-7)
    assert part.read_output() == pytest.approx(expected(-7, 1.65, 0, 27) + AGREE_V / 2)
    assert session.loads == 2
    assert part.nodesets == [".nodeset v(t)=1"]


def test_stepped_reading_that_newton_moves_fails(tmp_path, monkeypatch):
    part, _ = scripted(tmp_path, monkeypatch, [(0.0, True, 1300), (3e-3, False, 12)])
    with pytest.raises(InstrumentError, match="Newton moved the reading"):
        part.read_output()


def test_confirmation_that_steps_again_fails(tmp_path, monkeypatch):
    part, _ = scripted(tmp_path, monkeypatch, [(0.0, True, 1300), (0.0, True, 900)])
    with pytest.raises(InstrumentError, match="Newton alone"):
        part.read_output()


def test_slow_op_replaces_the_fixture_nodesets_once(tmp_path, monkeypatch):
    part, session = scripted(tmp_path, monkeypatch, [(0.0, False, 45), (0.0, False, 45), (0.0, False, 15)])
    for code in (0, 1, 2):
        part.set_code(code)
        part.read_output()
    assert session.loads == 2
    assert part.reloads == 1
    assert part.iterations == 105


def test_stepped_sweep_moves_the_nodesets_to_its_end(tmp_path, monkeypatch):
    part, _ = scripted(tmp_path, monkeypatch, [(0.0, False, 20), (0.0, True, 2000), (0.0, False, 14)])
    part.read_output()
    part.set_temperature(105)
    assert part.read_output() == pytest.approx(expected(0, 1.65, 0, 105))
    assert part.anchor == {"common": 1.65, "difference": 0.0, "temperature": 105, "emulated": 0.0,
                           "ibias": 10e-6}
    assert part.analysis() == ("op", 1)


# NODESETS

def test_nodesets_keep_to_the_fixture_list(tmp_path):
    fixture = tmp_path / "fixture.spice"
    fixture.write_text("* x\n.nodeset v(XDUT.VBP)={vdd-0.8} v(out)={vdd/2}\n.NODESET v(ibias)=0.9\n")
    nodes = nodeset_nodes([fixture])
    assert nodes == ["xdut.vbp", "out", "ibias"]
    solution = {"v(xdut.vbp)": 2.47, "v(out)": 1.65, "v(xdut.xa1.tail)": 2.38, "i(vdd)": -1e-3}
    assert nodeset_lines(solution, nodes) == [".nodeset v(xdut.vbp)=2.47", ".nodeset v(out)=1.65"]


def test_nodesets_leave_sources_gates_and_model_nodes_alone():
    lines = nodeset_lines({"v(vdd)": 3.3, "v(code)": 5.0, "v(trim3)": 1.2, "v(out)": 1.65,
                           "v(xdut.xdac.gatep3)": 0.0, "v(xdut.vbdac)": 2.45,
                           "i(vdd)": -1e-3, "v(n.xdut.xnet.xrg_4.nr1#i1)": 1.6})
    assert lines == [".nodeset v(out)=1.65", ".nodeset v(xdut.vbdac)=2.45"]


def test_fixture_nodesets_name_nodes_of_the_amplifier():
    nodes = nodeset_nodes([ngspice.ROOT / "benches" / "fixture.spice"])
    assert {"ibias", "xdut.vbp", "xdut.vbdac", "xdut.xa3.tail", "out"} <= set(nodes)
    cells = (ngspice.ROOT / "cells" / "spottrim_ina.spice").read_text().lower()
    for node in nodes:
        if node.startswith("xdut.") and node.count(".") == 1:
            assert re.search(rf"\b{re.escape(node[5:])}\b", cells), node


def test_missing_nodeset_file_fails(tmp_path):
    with pytest.raises(InstrumentError, match="cannot read"):
        nodeset_nodes([tmp_path / "missing.spice"])


def test_nodesets_of_included_files_count(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "starts.spice").write_text(".nodeset v(XDUT.TAIL)={vdd < 3.15 ? 2.0 : 2.3}\n")
    fixture = tmp_path / "fixture.spice"
    fixture.write_text(".nodeset v(out)=1.65\n.include benches/starts.spice\n.include benches/gone.spice\n")
    with pytest.raises(InstrumentError, match="gone.spice"):
        nodeset_nodes([fixture])
    fixture.write_text(".nodeset v(out)=1.65\n.include benches/starts.spice\n")
    assert nodeset_nodes([fixture]) == ["out", "xdut.tail"]


def test_noise_spectrum_of_the_stand_in(tmp_path):
    part = stand_in(tmp_path)
    try:
        part.short_inputs()
        assert part.noise_spectrum(10.0, 1e4, 5, tmp_path / "spectrum.txt") == 16
        data = read_table(tmp_path / "spectrum.txt")
        assert data["frequency"][0] == pytest.approx(10.0)
        assert data["frequency"][-1] == pytest.approx(1e4)
        # 1 kohm at OUT over a gain of 10 from VD, flat
        flat = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3) / 10
        assert all(value == pytest.approx(flat, rel=1e-3) for value in data["inoise_spectrum"])
    finally:
        part.close()
