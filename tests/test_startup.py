import math

import pytest

from spottrim import post
from spottrim.measure import MeasurementError
from spottrim.waveforms import DataError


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


def write_run(folder, taus):
    for code, tau in zip(post.STARTUP_CODES, taus):
        times, values = power_up(0.1, tau)
        lines = [" time diff v(xdut.vbdac)"]
        for time, value in zip(times, values):
            bias = 2.45 + 0.05 * math.exp(-max(time - 10e-6, 0.0) / 1e-6)
            lines.append(f" {time:.9e} {value:.9e} {bias:.9e}")
        (folder / f"startup_{code}.txt").write_text("\n".join(lines) + "\n")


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
def test_startup_takes_the_worst_code(tmp_path, taus, capsys, monkeypatch):
    write_run(tmp_path, taus)
    monkeypatch.setattr(post, "hv_stress", lambda folder, raws: None)
    post.startup(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    worst = 7e-6 + 2e-6 * math.log(0.4 / 1e-3)
    assert float(printed["start_us"]) == pytest.approx(worst * 1e6, rel=0.01)
    # VBDAC's 50 mV step decays with 1 us into its 1 mV band
    assert float(printed["vbdac_settle_us"]) == pytest.approx(math.log(50), rel=0.02)


def test_startup_fails_without_a_code(tmp_path, monkeypatch):
    write_run(tmp_path, (1e-6, 1e-6, 1e-6))
    (tmp_path / "startup_m64.txt").unlink()
    monkeypatch.setattr(post, "hv_stress", lambda folder, raws: None)
    with pytest.raises(DataError):
        post.startup(tmp_path)
