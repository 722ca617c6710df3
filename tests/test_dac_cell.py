import functools

import pytest

import post_output

UNIT_A = 10e-9
VDDD = 1.2


def pin_levels(code):
    return [VDDD * ((code & 0x7F) >> bit & 1) for bit in range(7)]


def write_sweep(folder, difference, codes=range(-64, 64), levels=pin_levels):
    names = ["v-sweep", "dac"] + [f"v(trim{bit})" for bit in range(7)]
    lines = [" ".join(names)]
    for code, value in zip(codes, difference):
        lines.append(" ".join(f"{number:.10e}" for number in [code, value, *levels(code)]))
    (folder / "dac_cell.txt").write_text("\n".join(lines) + "\n")


def staircase(unit=UNIT_A):
    return [(2 * code + 1) * unit for code in range(-64, 64)]


run_post = functools.partial(post_output.run_post, "dac_cell")


def test_ideal_staircase_gives_two_units(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, staircase())
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert printed["step_min_na"] == pytest.approx(20.0, rel=1e-6)
    assert printed["step_mean_na"] == pytest.approx(20.0, rel=1e-6)


def test_small_step_at_major_carry(tmp_path, monkeypatch, capsys):
    # the 64 units of the sign bit carry 0.2 % less than the other 63
    sign_unit = UNIT_A * 0.998
    difference = [(2 * (code & 63) - 63) * UNIT_A + (64 if code >= 0 else -64) * sign_unit
                  for code in range(-64, 64)]
    write_sweep(tmp_path, difference)
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert printed["step_min_na"] == pytest.approx(20.0 - 128 * 0.02, rel=1e-6)


def test_non_monotonic_step_is_negative(tmp_path, monkeypatch, capsys):
    difference = staircase()
    difference[64] -= 30e-9  # code 0 falls below code -1
    write_sweep(tmp_path, difference)
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert printed["step_min_na"] == pytest.approx(-10.0, rel=1e-6)


def test_reversed_dac_is_negative(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, [-value for value in staircase()])
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert printed["step_min_na"] == pytest.approx(-20.0, rel=1e-6)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "step_min_na" not in printed


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, staircase())
    path = tmp_path / "dac_cell.txt"
    path.write_text(path.read_text().replace("e-08", "e-0x", 1))
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "step_min_na" not in printed


def test_short_sweep_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, staircase()[:100], codes=range(-64, 36))
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "step_min_na" not in printed


def test_pins_that_spell_another_code_fail(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, staircase(), levels=lambda code: pin_levels(code ^ 0x40))
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "step_min_na" not in printed


def test_pin_between_levels_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, staircase(),
                levels=lambda code: [VDDD / 2 if code == 5 and bit == 0 else level
                                     for bit, level in enumerate(pin_levels(code))])
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "step_min_na" not in printed
