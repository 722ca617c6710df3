import math

import pytest

from post_output import run_post
from spottrim import post
from spottrim.measure import MeasurementError
from spottrim.waveforms import DataError

VDD_V = 3.3
HIGH_V = 2.65
LOW_V = 0.65
HIGH_CLOSE, HIGH_END = post.ACQUIRE_CASES["high"]
LOW_CLOSE, LOW_END = post.ACQUIRE_CASES["low"]


def kick(tau_high, tau_low, jump_high=-1.3, jump_low=1.2, stop=LOW_END, late=0.0):
    """OUT as the acquire deck writes it: each switch closing makes OUT jump by its own step,
    which then decays with one time constant, on a 1 ns grid that holds both closing times.
    late is how far OUT still sits from REF + 1 V when the first switch closes."""
    times = sorted({index * 1e-9 for index in range(round(stop / 1e-9) + 1)} | {HIGH_CLOSE, LOW_CLOSE})
    out = []
    for time in times:
        if time < 0.21e-6:
            out.append(VDD_V / 2)
        elif time < HIGH_CLOSE:
            out.append(HIGH_V - late)
        elif time <= HIGH_END + 0.01e-6:
            out.append(HIGH_V + jump_high * math.exp(-(time - HIGH_CLOSE) / tau_high))
        elif time < LOW_CLOSE:
            out.append(LOW_V)
        else:
            out.append(LOW_V + jump_low * math.exp(-(time - LOW_CLOSE) / tau_low))
    return times, out


def write_kick(folder, *args, names=("time", "v(out)", "v(vdd)"), **kwargs):
    times, out = kick(*args, **kwargs)
    rows = [[time, value, VDD_V] for time, value in zip(times, out)]
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{field:.12e}" for field in row[:len(names)])
                                       for row in rows]
    (folder / "acquire.txt").write_text("\n".join(lines) + "\n")


def test_acquisition_of_known_settling():
    times, out = kick(30e-9, 40e-9)
    time, past = post.acquisition(times, out, [VDD_V] * len(times), HIGH_CLOSE, HIGH_END)
    # 1.3 V decaying with 30 ns into its 1 mV band
    assert time == pytest.approx(30e-9 * math.log(1.3 / 1e-3), rel=0.01)
    # OUT stays 0.45 V inside the swing, at REF + 1 V against VDD - 0.2 V
    assert past == pytest.approx(HIGH_V - (VDD_V - 0.2), abs=1e-6)


@pytest.mark.parametrize("jump, past", [(0.6, HIGH_V + 0.6 - (VDD_V - 0.2)), (-2.55, 0.2 - (HIGH_V - 2.55))])
def test_excursion_past_the_swing_is_positive(jump, past):
    times, out = kick(30e-9, 40e-9, jump_high=jump)
    _, measured = post.acquisition(times, out, [VDD_V] * len(times), HIGH_CLOSE, HIGH_END)
    assert measured > 0
    assert measured == pytest.approx(past, abs=1e-6)


@pytest.mark.parametrize("taus", [(30e-9, 45e-9), (45e-9, 30e-9)])
def test_acquire_takes_the_worse_case(tmp_path, monkeypatch, capsys, taus):
    write_kick(tmp_path, *taus)
    status, printed = run_post("acquire", tmp_path, monkeypatch, capsys)
    assert status == 0
    high = taus[0] * math.log(1.3 / 1e-3) * 1e6
    low = taus[1] * math.log(1.2 / 1e-3) * 1e6
    assert printed["acquire_high_us"] == pytest.approx(high, rel=0.01)
    assert printed["acquire_low_us"] == pytest.approx(low, rel=0.01)
    assert printed["acquire_us"] == pytest.approx(max(high, low), rel=0.01)


def swing_excess(settled, jump):
    """How far a jump and its decay take OUT past 0.2 V from either rail."""
    return max(max(settled, settled + jump) - (VDD_V - 0.2), 0.2 - min(settled, settled + jump))


@pytest.mark.parametrize("jumps", [(0.6, 1.2), (-1.3, -0.55)])
def test_acquire_takes_the_larger_excursion(tmp_path, monkeypatch, capsys, jumps):
    write_kick(tmp_path, 30e-9, 40e-9, jump_high=jumps[0], jump_low=jumps[1])
    status, printed = run_post("acquire", tmp_path, monkeypatch, capsys)
    assert status == 0
    high = swing_excess(HIGH_V, jumps[0])
    low = swing_excess(LOW_V, jumps[1])
    assert printed["past_swing_high_mv"] == pytest.approx(high * 1e3, abs=1e-3)
    assert printed["past_swing_low_mv"] == pytest.approx(low * 1e3, abs=1e-3)
    assert printed["past_swing_mv"] == pytest.approx(max(high, low) * 1e3, abs=1e-3)


def test_acquire_refuses_a_waveform_that_still_moves(tmp_path, monkeypatch, capsys):
    write_kick(tmp_path, 1e-6, 40e-9)
    status, printed = run_post("acquire", tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "acquire_us" not in printed


def test_acquire_fails_without_its_table(tmp_path, monkeypatch, capsys):
    status, printed = run_post("acquire", tmp_path, monkeypatch, capsys)
    assert status != 0
    assert not printed


def test_acquire_fails_without_the_supply(tmp_path, monkeypatch, capsys):
    write_kick(tmp_path, 30e-9, 40e-9, names=("time", "v(out)"))
    status, printed = run_post("acquire", tmp_path, monkeypatch, capsys)
    assert status != 0
    assert not printed


def test_acquire_fails_on_a_garbled_table(tmp_path):
    write_kick(tmp_path, 30e-9, 40e-9)
    path = tmp_path / "acquire.txt"
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        post.acquire(tmp_path)


def test_acquire_refuses_a_switch_that_closes_before_out_has_settled(tmp_path):
    write_kick(tmp_path, 30e-9, 40e-9, late=16e-3)
    with pytest.raises(MeasurementError, match="when the switch closed"):
        post.acquire(tmp_path)


def test_acquire_takes_an_output_settled_within_the_band(tmp_path, monkeypatch, capsys):
    write_kick(tmp_path, 30e-9, 40e-9, late=0.5e-3)
    status, printed = run_post("acquire", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert printed["acquire_us"] == pytest.approx(40e-9 * math.log(1.2 / 1e-3) * 1e6, rel=0.01)


def test_acquire_fails_on_a_table_that_ends_early(tmp_path):
    write_kick(tmp_path, 30e-9, 40e-9, stop=LOW_END - 2e-6)
    with pytest.raises(MeasurementError):
        post.acquire(tmp_path)
