import functools
import math

import pytest

import post_output

POLES = {"differential": (1e2, 40e6), "common": (1e3, 10e6)}  # first and second pole, Hz


def frequencies():
    return [10 * 10 ** (index / 40) for index in range(8 * 40 + 1)]


def loop_gain(first_pole, second_pole):
    return [1e4 / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole)) for f in frequencies()]


def expected_margin(first_pole, second_pole):
    # crossover of the two-pole loop, solved on a fine grid
    grid = [10 ** (index / 2000) for index in range(2000 * 9)]
    crossing = next(f for f in grid if abs(1e4 / ((1 + 1j * f / first_pole)
                                                   * (1 + 1j * f / second_pole))) < 1)
    return 180 - math.degrees(math.atan(crossing / first_pole) + math.atan(crossing / second_pole))


def write_column(path, name, values, sweep=None):
    lines = [f" frequency {name} {name}"]
    for f, value in zip(sweep or frequencies(), values):
        lines.append(f" {f:.10e} {value.real:.10e} {value.imag:.10e}")
    path.write_text("\n".join(lines) + "\n")


def write_loop(folder, name, gain):
    # any current ratio will do; the voltage ratio then follows from Middlebrook's formula
    current = [100 * value for value in gain]
    voltage = [(value * ti + 2 * value + 1) / (ti - value) for value, ti in zip(gain, current)]
    write_column(folder / f"opamp_in_loop_{name}_tv.txt", "tv", voltage)
    write_column(folder / f"opamp_in_loop_{name}_ti.txt", "ti", current)


run_post = functools.partial(post_output.run_post, "opamp_in_loop")


@pytest.fixture
def loops(tmp_path):
    for name, poles in POLES.items():
        write_loop(tmp_path, name, loop_gain(*poles))
    return tmp_path


def test_worst_mode_is_printed(loops, monkeypatch, capsys):
    status, printed = run_post(loops, monkeypatch, capsys)
    assert status == 0
    for name, poles in POLES.items():
        assert printed[f"pm_{name}_deg"] == pytest.approx(expected_margin(*poles), abs=0.3)
    assert printed["pm_deg"] == printed["pm_common_deg"]
    assert 45 < printed["pm_deg"] < 60
    assert printed["crossings_common"] == 1


def test_crossover_in_megahertz(loops, monkeypatch, capsys):
    _, printed = run_post(loops, monkeypatch, capsys)
    # 10 MHz of gain-bandwidth, pulled in by the pole at 10 MHz
    assert 5 < printed["crossover_common_mhz"] < 10


@pytest.mark.parametrize("missing", ["opamp_in_loop_common_ti.txt",
                                     "opamp_in_loop_differential_tv.txt"])
def test_missing_table_fails(loops, missing, monkeypatch, capsys):
    (loops / missing).unlink()
    status, printed = run_post(loops, monkeypatch, capsys)
    assert status == 1
    assert "pm_deg" not in printed


def test_garbled_table_fails(loops, monkeypatch, capsys):
    path = loops / "opamp_in_loop_common_tv.txt"
    path.write_text(path.read_text().replace("e+", "x+", 1))
    status, printed = run_post(loops, monkeypatch, capsys)
    assert status == 1
    assert "pm_deg" not in printed


def test_different_sweeps_fail(loops, monkeypatch, capsys):
    gain = loop_gain(*POLES["common"])
    write_column(loops / "opamp_in_loop_common_ti.txt", "ti", [100 * value for value in gain],
                 [1.01 * f for f in frequencies()])
    status, _ = run_post(loops, monkeypatch, capsys)
    assert status == 1


def test_positive_feedback_fails(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path, "differential", loop_gain(*POLES["differential"]))
    write_loop(tmp_path, "common", [-value for value in loop_gain(*POLES["common"])])
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "pm_deg" not in printed
