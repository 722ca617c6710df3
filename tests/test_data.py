import math
import pathlib

import pytest

from spottrim import stress
from spottrim.waveforms import DataError, read_ascii_raw, read_table

CASES = pathlib.Path(__file__).parent / "cases"


def test_read_table_real_and_complex(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" frequency  t  t  v(out)\n 1e3 2.0 -1.0 0.5\n 1e4 1.0 -2.0 0.25\n")
    columns = read_table(path)
    assert columns["frequency"] == [1e3, 1e4]
    assert columns["t"] == [complex(2, -1), complex(1, -2)]
    assert columns["v(out)"] == [0.5, 0.25]


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    (" time v(out)\n", "no data"),
    (" time v(out)\n 0 1\n 1\n", "fields"),
    (" time v(out)\n 0 abc\n", "garbled"),
    (" time v(out)\n 0 nan\n", "non-finite"),
])
def test_read_table_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(DataError, match=message):
        read_table(path)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(DataError, match="missing"):
        read_table(tmp_path / "none.txt")


RAW = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	time	time
	1	v(a)	voltage
	2	v(b)	voltage
Values:
 0	0.0
	1.0
	2.0
 1	1e-6
	1.5
	-2.5
"""


def test_read_ascii_raw(tmp_path):
    path = tmp_path / "x.raw"
    path.write_text(RAW)
    vectors = read_ascii_raw(path)
    assert vectors["v(a)"] == [1.0, 1.5]
    assert vectors["v(b)"] == [2.0, -2.5]


def test_read_ascii_raw_short(tmp_path):
    path = tmp_path / "x.raw"
    path.write_text(RAW.rsplit("\n", 2)[0])
    with pytest.raises(DataError, match="values for"):
        read_ascii_raw(path)


def flat_devices():
    cells, top = stress.read_netlist((CASES / "stress_netlist.spice").read_text())
    return stress.hv_devices(cells, top)


def test_netlist_is_flattened_with_ngspice_names():
    devices = flat_devices()
    assert ("xtop.xi1.xmp", "in", "xtop.mid", "vdd") in devices
    assert ("xtop.xi2.xmn", "xtop.mid", "out", "0") in devices
    assert len(devices) == 4


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stress_picks_the_largest(order):
    voltages = {"v(in)": [0.0, 3.6], "v(xtop.mid)": [3.6, 0.0], "v(out)": [1.0, 1.2],
                "v(vdd)": [3.6, 3.6]}
    if order < 0:
        voltages = {name: values[::-1] for name, values in voltages.items()}
    (vgs, vgs_device), (vgd, vgd_device) = stress.worst_stress(flat_devices(), voltages)
    # xi1's gate is mid; its nmos source is ground: 3.6 V; xi2's gate is out
    assert vgs == pytest.approx(3.6)
    assert vgs_device in ("xtop.xi1.xmn", "xtop.xi1.xmp")
    assert vgd == pytest.approx(3.6)


def test_worst_stress_missing_node_fails():
    with pytest.raises(stress.NetlistError, match="no voltage"):
        stress.worst_stress(flat_devices(), {"v(in)": [0.0], "v(out)": [0.0], "v(vdd)": [3.3]})
