import functools

import pytest

import post_output
from spottrim.post import PSRR_CODES

FREQUENCIES = [10 * 10 ** (step / 20) for step in range(121)]
SUPPLY_V = 3.3

run_post = functools.partial(post_output.run_post, "psrr")


def response_for(psrr_db):
    return 10 / 10 ** (psrr_db / 20)


def write_ac(folder, supply, code, responses):
    lines = ["frequency response response"]
    for frequency, value in zip(FREQUENCIES, responses):
        value = complex(value)
        lines.append(f"{frequency:.10e} {value.real:.10e} {value.imag:.10e}")
    (folder / f"psrr_{supply}_{code}.txt").write_text("\n".join(lines) + "\n")


def write_dc(folder, code, slope, step=0.1, count=4):
    for direction, sign in (("up", 1), ("down", -1)):
        lines = ["v-sweep response"]
        for index in range(count):
            supply = SUPPLY_V + sign * step * index
            lines.append(f"{supply:.10e} {1.65 + slope * (supply - SUPPLY_V):.10e}")
        (folder / f"psrr_dc_{direction}_{code}.txt").write_text("\n".join(lines) + "\n")


def check_figures(tmp_path, monkeypatch, capsys, expected):
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert {name: printed[name] for name in expected} == pytest.approx(expected, abs=1e-6)


def write_run(folder, vdd_db=None, vddd_db=150.0, dc_db=None):
    """Flat rejection at every code unless a dict code -> dB says otherwise."""
    vdd_db = vdd_db or {}
    dc_db = dc_db or {}
    for code in PSRR_CODES.values():
        write_ac(folder, "vdd", code, [response_for(vdd_db.get(code, 100.0))] * len(FREQUENCIES))
        write_ac(folder, "vddd", code, [response_for(vddd_db)] * len(FREQUENCIES))
        write_dc(folder, code, response_for(dc_db.get(code, 100.0)))


def test_known_rejection(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    check_figures(tmp_path, monkeypatch, capsys, {
        "psrr_vdd_10hz_db": 100.0,
        "psrr_vdd_1mhz_m64_db": 100.0,
        "psrr_vddd_1khz_db": 150.0,
        "psrr_dc_db": 100.0,
    })


def test_phase_and_sign_do_not_matter(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_ac(tmp_path, "vdd", 0, [-1j * response_for(80.0)] * len(FREQUENCIES))
    write_dc(tmp_path, 0, -response_for(80.0))
    check_figures(tmp_path, monkeypatch, capsys, {
        "psrr_vdd_10hz_0_db": 80.0,
        "psrr_dc_0_db": 80.0,
    })


@pytest.mark.parametrize("low, high", [(63, -64), (-64, 63)])
def test_worst_code_in_either_order(tmp_path, monkeypatch, capsys, low, high):
    write_run(tmp_path, vdd_db={low: 72.0, high: 75.0}, dc_db={low: 71.0, high: 74.0})
    check_figures(tmp_path, monkeypatch, capsys, {
        "psrr_vdd_10hz_db": 72.0,
        "psrr_dc_db": 71.0,
    })


def test_points_read_at_their_own_frequency(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    # 6 dB less rejection a decade from 10 Hz
    falling = [response_for(100.0 - 6 * (step / 20)) for step in range(121)]
    write_ac(tmp_path, "vdd", 33, falling)
    check_figures(tmp_path, monkeypatch, capsys, {
        "psrr_vdd_10hz_p33_db": 100.0,
        "psrr_vdd_1khz_p33_db": 88.0,
        "psrr_vdd_1mhz_p33_db": 70.0,
        "psrr_vdd_1mhz_db": 70.0,
    })


def test_curves_written(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, vdd_db={-64: 72.0})
    status, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    lines = (tmp_path / "psrr_curve_vdd.txt").read_text().splitlines()
    assert lines[0].split() == ["frequency"] + [f"psrr_{label}_db" for label in PSRR_CODES]
    assert len(lines) == len(FREQUENCIES) + 1
    first = [float(field) for field in lines[1].split()]
    assert first[0] == pytest.approx(10.0)
    assert first[1 + list(PSRR_CODES.values()).index(-64)] == pytest.approx(72.0, abs=1e-4)


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "psrr_vddd_-33.txt").unlink()
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "psrr_dc_db" not in printed


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "psrr_vdd_63.txt").write_text("frequency response response\n10 x 0\n")
    status, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_sweep_without_a_point_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    lines = (tmp_path / "psrr_vdd_0.txt").read_text().splitlines()
    (tmp_path / "psrr_vdd_0.txt").write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    status, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_output_that_never_moves_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_ac(tmp_path, "vddd", 0, [0.0] * len(FREQUENCIES))
    status, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_short_dc_sweep_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_dc(tmp_path, 63, response_for(100.0), count=3)
    status, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
