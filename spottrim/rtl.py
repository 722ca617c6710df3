import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "trim_reg.sv"
TESTBENCHES = ROOT / "rtl" / "tb"
TIMEOUT_S = 120

BENCH_SUMMARY = re.compile(r"trim_reg_tb: (\d+) checks, (\d+) failures")
RESET_SUMMARY = re.compile(
    r"trim_reg_reset_tb: (\d+) starts, (\d+) samples, (\d+) unknown outputs, (\d+) failures")


class BenchError(Exception):
    pass


# LOG READERS

def summary(log, top, pattern):
    lines = [line.strip() for line in log.splitlines() if line.startswith(f"{top}:")]
    if not lines:
        raise BenchError(f"{top}: no summary line")
    if len(lines) > 1:
        raise BenchError(f"{top}: {len(lines)} summary lines")
    match = pattern.fullmatch(lines[0])
    if not match:
        raise BenchError(f"{top}: garbled summary line {lines[0]!r}")
    return [int(value) for value in match.groups()]


def check_fail_lines(log, top, failures):
    # A count that disagrees with the printed failures means the log is not the bench's own.
    printed = sum(1 for line in log.splitlines() if line.startswith("FAIL"))
    if (printed == 0) != (failures == 0):
        raise BenchError(f"{top}: {failures} failures counted and {printed} FAIL lines printed")


def bench_failures(log):
    """Failures of the self-checking testbench."""
    checks, failures = summary(log, "trim_reg_tb", BENCH_SUMMARY)
    if checks == 0:
        raise BenchError("trim_reg_tb: no checks made")
    check_fail_lines(log, "trim_reg_tb", failures)
    return failures


def reset_figures(log):
    """Unknown output bits and wrong readings of the reset test."""
    starts, samples, unknown, failures = summary(log, "trim_reg_reset_tb", RESET_SUMMARY)
    if starts == 0 or samples == 0:
        raise BenchError("trim_reg_reset_tb: no starts sampled")
    check_fail_lines(log, "trim_reg_reset_tb", failures)
    return unknown, failures


# SIMULATION

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def run(command, log_path):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} timed out after {TIMEOUT_S} s") from None
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, "
                         f"see {log_path}")
    return result.stdout


def simulate(top, source, folder):
    design = source / DESIGN
    bench = TESTBENCHES / f"{top}.sv"
    for path in (design, bench):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    image = folder / f"{top}.vvp"
    compile_log = run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image), str(design),
                       str(bench)], folder / f"{top}.compile.log")
    # Icarus compiles some constructs it does not support with only a 'sorry' message.
    if "sorry" in compile_log:
        raise BenchError(f"iverilog cannot fully compile {top}, see {top}.compile.log")
    return run([tool("vvp"), "-n", str(image)], folder / f"{top}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spottrim.rtl")
    parser.add_argument("--source", type=Path, default=ROOT / "rtl",
                        help=f"folder that holds {DESIGN}")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failures = bench_failures(simulate("trim_reg_tb", arguments.source, folder))
        unknown, reset_failures = reset_figures(
            simulate("trim_reg_reset_tb", arguments.source, folder))
    except (BenchError, OSError) as error:
        print(f"rtl: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"rtl: {failures} failures in the testbench, {reset_failures} wrong outputs after reset",
          file=sys.stderr)
    print(f"failures = {failures + reset_failures}")
    print(f"unknown_outputs = {unknown}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
