import os
import subprocess
import sys
from pathlib import Path

import pytest

from spottrim import rtl

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# LOG READERS

def test_bench_pass():
    assert rtl.bench_failures(case("rtl_bench_pass.log")) == 0


def test_bench_three_failures():
    assert rtl.bench_failures(case("rtl_bench_three.log")) == 3


@pytest.mark.parametrize("name, message", [
    ("rtl_bench_garbled.log", "garbled"),
    ("rtl_bench_missing.log", "no summary"),
    ("rtl_bench_duplicated.log", "2 summary lines"),
    ("rtl_bench_unprinted.log", "FAIL lines"),
    ("rtl_bench_no_checks.log", "no checks"),
])
def test_bench_bad_log_fails(name, message):
    with pytest.raises(rtl.BenchError, match=message):
        rtl.bench_failures(case(name))


def test_reset_pass():
    assert rtl.reset_figures(case("rtl_reset_pass.log")) == (0, 0)


def test_reset_unknown_start():
    assert rtl.reset_figures(case("rtl_reset_unknown.log")) == (14, 30)


@pytest.mark.parametrize("name, message", [
    ("rtl_reset_garbled.log", "garbled"),
    ("rtl_bench_pass.log", "no summary"),
])
def test_reset_bad_log_fails(name, message):
    with pytest.raises(rtl.BenchError, match=message):
        rtl.reset_figures(case(name))


def test_summaries_are_not_confused():
    with pytest.raises(rtl.BenchError, match="no summary"):
        rtl.bench_failures(case("rtl_reset_pass.log"))


def test_tool_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl, "TIMEOUT_S", 0.2)
    with pytest.raises(rtl.BenchError, match="timed out"):
        rtl.run(["sleep", "5"], tmp_path / "sleep.log")


# WHOLE BENCH

def run_bench(tmp_path, source=None, path=None):
    command = [sys.executable, "-m", "spottrim.rtl"]
    if source is not None:
        command += ["--source", str(source)]
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "out"))
    if path is not None:
        env["PATH"] = path
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.split()
        assert equals == "="
        values[name] = int(value)
    assert sorted(values) == ["failures", "unknown_outputs"]
    return values


def mutant(tmp_path, old, new):
    text = (ROOT / "rtl" / "trim_reg.sv").read_text()
    assert text.count(old) == 1
    source = tmp_path / "rtl"
    source.mkdir()
    (source / "trim_reg.sv").write_text(text.replace(old, new))
    return source


def test_product_rtl_passes(tmp_path):
    assert figures(run_bench(tmp_path)) == {"failures": 0, "unknown_outputs": 0}


def test_unsynchronised_fuse_valid_fails(tmp_path):
    source = mutant(tmp_path, "if (fuse_valid_sync) begin", "if (fuse_valid) begin")
    assert figures(run_bench(tmp_path, source))["failures"] > 0


def test_stale_code_after_test_mode_fails(tmp_path):
    source = mutant(tmp_path, "            fuse_loaded <= 1'b0;\n            if (tst_we_sync",
                    "            if (tst_we_sync")
    assert figures(run_bench(tmp_path, source))["failures"] > 0


@pytest.mark.parametrize("check", ["fuse_word[7] && (^fuse_word)", "!(^fuse_word)",
                                   "fuse_word[7] && !(^fuse_word[7:0])"])
def test_weakened_fuse_check_fails(tmp_path, check):
    source = mutant(tmp_path, "fuse_word[7] && !(^fuse_word)", check)
    assert figures(run_bench(tmp_path, source))["failures"] > 0


def test_readback_without_the_fuse_code_fails(tmp_path):
    source = mutant(tmp_path, "rb_sel ? fuse_word :", "rb_sel ? {fuse_word[8:7], trim} :")
    assert figures(run_bench(tmp_path, source))["failures"] > 0


def test_fuse_error_without_reset_is_unknown(tmp_path):
    source = mutant(tmp_path, "            fuse_error  <= 1'b0;\n", "")
    assert figures(run_bench(tmp_path, source))["unknown_outputs"] > 0


def test_compile_error_fails(tmp_path):
    source = mutant(tmp_path, "endmodule", "")
    result = run_bench(tmp_path, source)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_design_fails(tmp_path):
    result = run_bench(tmp_path, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_simulator_fails(tmp_path):
    result = run_bench(tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert result.stdout == ""
