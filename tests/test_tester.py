import pytest

from spottrim.ngspice import InstrumentError, SimulatedTester, nodeset_lines


def make_tester(tmp_path, answers):
    """A tester whose ngspice runs are replaced by a list of (reading, stepped) answers."""
    part = SimulatedTester(tmp_path, header="header.spice", netlist="cells.spice", vdd=3.3,
                           temperature=27)
    calls = []

    def solve(start):
        calls.append((dict(part.state), start is not None))
        value, stepped = answers.pop(0)
        return value, {"v(xdut.a1out)": value}, stepped

    part.solve = solve
    return part, calls


def test_nodeset_leaves_sources_and_switch_gates_alone():
    lines = nodeset_lines({"v(vdd)": 3.3, "v(code)": 5.0, "v(trim3)": 1.2, "v(out)": 1.65,
                           "v(xdut.xdac.gatep3)": 0.0, "v(xdut.vbdac)": 2.45,
                           "i(vdd)": -1e-3, "v(n.xdut.xnet.xrg_4.nr1#i1)": 1.6})
    assert lines == [".nodeset v(out)=1.65", ".nodeset v(xdut.vbdac)=2.45"]


def test_fresh_reading_is_kept_only_when_newton_confirms_it(tmp_path):
    # gmin stepping lands off the solution, Newton moves, then agrees with itself
    part, calls = make_tester(tmp_path, [(-16e-6, True), (-0.0568, False), (-0.0568, False)])
    part.set_code(-33)
    assert part.read_output() == pytest.approx(-0.0568)
    assert [started for _, started in calls] == [False, True, True]


def test_unconfirmed_reading_fails(tmp_path):
    answers = [(0.01 * index, index % 2 == 0) for index in range(1, 10)]
    part, _ = make_tester(tmp_path, answers)
    with pytest.raises(InstrumentError, match="no confirmed operating point"):
        part.read_output()


def test_near_state_is_reached_in_steps(tmp_path):
    part, calls = make_tester(tmp_path, [(0.0, True), (0.0, False)] + [(0.001, False)] * 5)
    part.read_output()
    part.set_code(10)
    part.set_inputs(1.4, 1.4)
    part.read_output()
    # 0.25 V of common mode and ten codes, in two steps from the last solution
    assert [(state["code"], state["common"]) for state, _ in calls[2:]] == [(5, 1.525), (10, 1.4)]
    assert all(started for _, started in calls[2:])
    part.set_inputs(1.9, 1.9)
    part.set_temperature(-40.0)
    part.read_output()
    # 0.5 V and 67 C: three steps, each at most one near distance
    assert [state["temperature"] for state, _ in calls[4:]] == pytest.approx([4.667, -17.667, -40.0], abs=1e-3)
    # it starts from the nearer first solution at 1.65 V
    assert [state["common"] for state, _ in calls[4:]] == pytest.approx([1.7333, 1.8167, 1.9], abs=1e-4)


def test_far_state_starts_afresh(tmp_path):
    part, calls = make_tester(tmp_path, [(0.0, True), (0.0, False), (0.011, True), (0.011, False)])
    part.read_output()
    part.set_inputs(2.5, 2.5)
    part.set_temperature(105.0)
    assert part.read_output() == pytest.approx(0.011)
    assert calls[2] == ({"code": 0, "common": 2.5, "difference": 0.0, "temperature": 105.0}, False)


def test_code_out_of_range_is_refused(tmp_path):
    part, _ = make_tester(tmp_path, [])
    with pytest.raises(ValueError):
        part.set_code(64)


def test_printed_value_must_be_there_once():
    assert SimulatedTester.printed("x\nreading = 1.5e-3\n", "reading") == "1.5e-3"
    with pytest.raises(InstrumentError):
        SimulatedTester.printed("reading = 1\nreading = 2\n", "reading")
    with pytest.raises(InstrumentError):
        SimulatedTester.printed("nothing here\n", "reading")
