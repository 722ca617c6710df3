import math
import pathlib

import pytest

from spottrim import post
from spottrim.measure import MeasurementError
from spottrim.waveforms import DataError

VDDD_V = 1.2


def power_up(final, tau, stop=80e-6, points=8001):
    """OUT - REF that jumps at 9 us and settles with one time constant after VDDD arrives at 16 us."""
    times = [stop * index / (points - 1) for index in range(points)]
    values = []
    for time in times:
        if time < 16e-6:
            values.append(0.5 if time > 9e-6 else 0.0)
        else:
            values.append(final + (0.5 - final) * math.exp(-(time - 16e-6) / tau))
    return times, values


def pin_levels(code):
    """TRIM0 to TRIM6 at VDDD for a signed code."""
    return [VDDD_V * (code >> bit & 1) for bit in range(7)]


def write_run(folder, taus, pins=None, flags=None, drop=None, column="v(trim3)"):
    """Three start-up tables as the deck writes them; pins and flags replace a code's final TRIM
    levels and fuse_error level, and drop removes one column from a code's table."""
    pins = pins or {}
    flags = flags or {}
    for (code, value), tau in zip(post.STARTUP_CODES.items(), taus):
        times, values = power_up(0.1, tau)
        names = (["time", "diff", "v(xdut.vbdac)", "v(vddd)"] + [f"v(trim{bit})" for bit in range(7)]
                 + ["v(fuse_error)"])
        final = pins.get(code, pin_levels(value))
        flag = flags.get(code, 0.0)
        rows = []
        for time, difference in zip(times, values):
            bias = 2.45 + 0.05 * math.exp(-max(time - 10e-6, 0.0) / 1e-6)
            vddd = VDDD_V if time > 16e-6 else 0.0
            loaded = time > 17.1e-6
            trim = final if loaded else [0.0] * 7
            rows.append([time, difference, bias, vddd, *trim, flag if loaded else 0.0])
        if code == drop:
            index = names.index(column)
            names.pop(index)
            rows = [row[:index] + row[index + 1:] for row in rows]
        write_table(folder / f"startup_{code}.txt", names, rows)
    write_late(folder, 1e-6)


def write_table(path, names, rows):
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{field:.9e}" for field in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_late(folder, tau, stop=80e-6, points=8001):
    """The late-bias amplifier: OUT - REF settles from 0.3 V with tau once IBIAS is at 90 % (29 us),
    and VBDAC falls from VDD to its level with tau / 2."""
    rows = []
    for index in range(points):
        time = stop * index / (points - 1)
        since = max(time - 29e-6, 0.0)
        rows.append([time, 0.1 + 0.2 * math.exp(-since / tau), 2.75 + 0.85 * math.exp(-since * 2 / tau)])
    write_table(folder / "startup_late.txt", ["time", "diff", "v(xdut.vbdac)"], rows)


@pytest.fixture
def no_stress(monkeypatch):
    monkeypatch.setattr(post, "hv_stress", lambda folder, raws, late_prefix=None: None)


def test_start_time_of_known_settling():
    tau = 1e-6
    times, values = power_up(0.1, tau)
    # from VDD at 90 % (9 us): 7 us to VDDD, then 0.4 V decaying into 1 mV
    expected = 7e-6 + tau * math.log(0.4 / 1e-3)
    assert post.start_time(times, values) == pytest.approx(expected, rel=0.01)


def test_start_time_refuses_a_waveform_that_still_moves():
    times, values = power_up(0.1, 20e-6)
    with pytest.raises(MeasurementError):
        post.start_time(times, values)


@pytest.mark.parametrize("taus", [(1e-6, 2e-6, 0.5e-6), (0.5e-6, 1e-6, 2e-6)])
def test_startup_takes_the_worst_code(tmp_path, taus, capsys, no_stress):
    write_run(tmp_path, taus)
    post.startup(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    worst = 7e-6 + 2e-6 * math.log(0.4 / 1e-3)
    assert float(printed["start_us"]) == pytest.approx(worst * 1e6, rel=0.01)
    # VBDAC's 50 mV step decays with 1 us into its 1 mV band
    assert float(printed["vbdac_settle_us"]) == pytest.approx(math.log(50), rel=0.02)


@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
def test_startup_times_the_late_bias_from_ibias(tmp_path, tau, capsys, no_stress):
    write_run(tmp_path, (1e-6, 1e-6, 1e-6))
    write_late(tmp_path, tau)
    post.startup(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["start_late_us"]) == pytest.approx(tau * 1e6 * math.log(200), rel=0.01)
    assert float(printed["vbdac_settle_late_us"]) == pytest.approx(tau / 2 * 1e6 * math.log(850),
                                                                  rel=0.01)


def test_startup_fails_without_the_late_bias_table(tmp_path, no_stress):
    write_run(tmp_path, (1e-6, 1e-6, 1e-6))
    (tmp_path / "startup_late.txt").unlink()
    with pytest.raises(DataError):
        post.startup(tmp_path)


def test_hv_stress_splits_the_late_amplifier(tmp_path, monkeypatch, capsys):
    # two copies of the stress netlist's cell, the second on a 3.6 V supply
    cell = (pathlib.Path(__file__).parent / "cases" / "stress_netlist.spice").read_text()
    (tmp_path / "cells.spice").write_text(cell.rsplit("XTOP", 1)[0])
    (tmp_path / "run.sp").write_text("XDUT in out vdd outer\nXDUT_LATE in_late out_late vdd_late outer\n")
    voltages = {"v(in)": [0.0], "v(xdut.mid)": [3.0], "v(out)": [0.0], "v(vdd)": [3.0],
                "v(in_late)": [0.0], "v(xdut_late.mid)": [3.3], "v(out_late)": [0.0],
                "v(vdd_late)": [3.6]}
    monkeypatch.setattr(post, "read_ascii_raw", lambda path: voltages)
    post.hv_stress(tmp_path, ["stress.raw"], late_prefix="xdut_late.")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # the late copy's PMOS with its gate on out_late sees the whole 3.6 V, its gate-drain 3.3 V
    assert float(printed["hv_vgs_max_v"]) == pytest.approx(3.0)
    assert float(printed["hv_vgd_max_v"]) == pytest.approx(3.0)
    assert float(printed["hv_vgs_late_v"]) == pytest.approx(3.6)
    assert float(printed["hv_vgd_late_v"]) == pytest.approx(3.3)


def test_hv_stress_refuses_an_empty_late_group(tmp_path, monkeypatch):
    cell = (pathlib.Path(__file__).parent / "cases" / "stress_netlist.spice").read_text()
    (tmp_path / "cells.spice").write_text(cell.rsplit("XTOP", 1)[0])
    (tmp_path / "run.sp").write_text("XDUT in out vdd outer\n")
    monkeypatch.setattr(post, "read_ascii_raw", lambda path: {"v(in)": [0.0]})
    with pytest.raises(post.stress.NetlistError):
        post.hv_stress(tmp_path, ["stress.raw"], late_prefix="xdut_late.")


def test_startup_fails_without_a_code(tmp_path, no_stress):
    write_run(tmp_path, (1e-6, 1e-6, 1e-6))
    (tmp_path / "startup_m64.txt").unlink()
    with pytest.raises(DataError):
        post.startup(tmp_path)


# TRIM PINS

@pytest.mark.parametrize("code", [0, 1, 63, -1, -64, 37, -38])
def test_trim_code_reads_the_signed_code(code):
    data = {"v(vddd)": [VDDD_V]} | {f"v(trim{bit})": [level] for bit, level in enumerate(pin_levels(code))}
    assert post.trim_code(data) == code


def test_trim_code_reads_at_half_vddd():
    levels = [0.35 * VDDD_V] * 7
    levels[0] = levels[6] = 0.65 * VDDD_V
    data = {"v(vddd)": [VDDD_V]} | {f"v(trim{bit})": [level] for bit, level in enumerate(levels)}
    assert post.trim_code(data) == -63


@pytest.mark.parametrize("code, bit", [("p63", 0), ("p63", 6), ("m64", 6), ("0", 3)])
def test_startup_fails_on_a_wrong_bit(tmp_path, capsys, no_stress, code, bit):
    pins = pin_levels(post.STARTUP_CODES[code])
    pins[bit] = VDDD_V - pins[bit]
    write_run(tmp_path, (1e-6, 1e-6, 1e-6), pins={code: pins})
    with pytest.raises(MeasurementError, match="TRIM pins"):
        post.startup(tmp_path)
    assert " = " not in capsys.readouterr().out


def test_startup_fails_on_pins_in_reverse_order(tmp_path, no_stress):
    pins = pin_levels(-64)[::-1]
    write_run(tmp_path, (1e-6, 1e-6, 1e-6), pins={"m64": pins})
    with pytest.raises(MeasurementError, match=r"end at code \+1"):
        post.startup(tmp_path)


def test_startup_fails_on_a_pin_between_levels(tmp_path, capsys, no_stress):
    pins = pin_levels(63)
    pins[2] = 0.45 * VDDD_V
    write_run(tmp_path, (1e-6, 1e-6, 1e-6), pins={"p63": pins})
    with pytest.raises(MeasurementError, match="TRIM2"):
        post.startup(tmp_path)
    assert " = " not in capsys.readouterr().out


def test_startup_fails_without_a_pin_column(tmp_path, capsys, no_stress):
    write_run(tmp_path, (1e-6, 1e-6, 1e-6), drop="p63")
    with pytest.raises(DataError, match="v\\(trim3\\)"):
        post.startup(tmp_path)
    assert " = " not in capsys.readouterr().out


# FUSE ERROR FLAG

@pytest.mark.parametrize("level, high", [(0.0, False), (0.35, False), (0.65, True), (1.0, True)])
def test_fuse_error_reads_against_half_its_high_level(level, high):
    assert post.fuse_error({"v(fuse_error)": [1.0, level]}) is high


@pytest.mark.parametrize("code", ["0", "m64"])
def test_startup_fails_on_a_high_fuse_error(tmp_path, capsys, no_stress, code):
    write_run(tmp_path, (1e-6, 1e-6, 1e-6), flags={code: 1.0})
    with pytest.raises(MeasurementError, match="fuse_error ends high"):
        post.startup(tmp_path)
    assert " = " not in capsys.readouterr().out


def test_startup_fails_on_a_fuse_error_between_levels(tmp_path, capsys, no_stress):
    write_run(tmp_path, (1e-6, 1e-6, 1e-6), flags={"p63": 0.5})
    with pytest.raises(MeasurementError, match="fuse_error ends between levels"):
        post.startup(tmp_path)
    assert " = " not in capsys.readouterr().out


def test_startup_fails_without_the_fuse_error_column(tmp_path, capsys, no_stress):
    write_run(tmp_path, (1e-6, 1e-6, 1e-6), drop="m64", column="v(fuse_error)")
    with pytest.raises(DataError, match="v\\(fuse_error\\)"):
        post.startup(tmp_path)
    assert " = " not in capsys.readouterr().out


def test_trim_code_refuses_a_missing_vddd():
    data = {f"v(trim{bit})": [0.0] for bit in range(7)}
    with pytest.raises(DataError):
        post.trim_code(data)


def test_trim_code_refuses_a_low_vddd():
    data = {"v(vddd)": [0.0]} | {f"v(trim{bit})": [0.0] for bit in range(7)}
    with pytest.raises(MeasurementError, match="VDDD"):
        post.trim_code(data)
