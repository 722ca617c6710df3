import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("script, output", [
    ("cells/gen_ina_resistors.py", "cells/ina_resistors.spice"),
    ("cells/gen_ina_trim_dac.py", "cells/ina_trim_dac.spice"),
    ("benches/gen_code_decoder.py", "benches/code_decoder.spice"),
])
def test_committed_netlist_is_the_generated_one(script, output):
    assert load(ROOT / script).netlist() == (ROOT / output).read_text()


def test_dac_has_127_units():
    text = (ROOT / "cells/ina_trim_dac.spice").read_text()
    assert sum(line.startswith("XMU") for line in text.splitlines()) == 127
    assert " m=" not in text


def test_code_decoder_levels_at_whole_codes():
    decoder = load(ROOT / "benches/gen_code_decoder.py")
    for bit in range(7):
        points = decoder.table(bit)
        for code in range(-64, 64):
            below = [level for x, level in points if x <= code][-1]
            assert below == (code & 0x7F) >> bit & 1
