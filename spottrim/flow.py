import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "trim_reg.sdc"
STAGE = Path("ihp-sg13g2") / "trim_reg" / "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
EARLY = 0.95
LATE = 1.05
FLOW_TIMEOUT_S = 1200
TIMING_TIMEOUT_S = 300

TIMING_TCL = """\
read_db {{{odb}}}
read_liberty {{{liberty}}}
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
read_spef {{{spef}}}
set_timing_derate -early {early}
set_timing_derate -late {late}

report_parasitic_annotation -report_unannotated
report_clock_properties
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
write_sdc -digits 4 {{{written}}}
"""


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


# ROUTING REPORTS

def last_count(pattern, log, what):
    counts = re.findall(pattern, log, re.MULTILINE)
    if not counts:
        raise FlowError(f"no {what} in the route log")
    return int(counts[-1])


def listed(report, opening, what):
    count = 0
    for line in report.splitlines():
        if not line.strip() or line[0].isspace():
            continue
        if not line.startswith(opening):
            raise FlowError(f"unexpected line in the {what} report: {line!r}")
        count += 1
    return count


def drc_markers(report):
    return listed(report, "violation type:", "DRC")


def antenna_nets(report):
    return listed(report, "Net: ", "antenna")


def violation_count(drc_report, antenna_report, route_log):
    # A clean run leaves both reports empty, so each count is held against the route log's last
    # count, to avoid reading a report that was never written as clean.
    drc = drc_markers(drc_report)
    logged = last_count(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log,
                        "DRC count")
    if drc != logged:
        raise FlowError(f"the DRC report lists {drc} violations, the route log {logged}")
    antenna = antenna_nets(antenna_report)
    logged = last_count(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", route_log,
                        "antenna count")
    if antenna != logged:
        raise FlowError(f"the antenna report lists {antenna} nets, the route log {logged}")
    return drc + antenna


def read_violations(orfs):
    paths = (orfs / "reports" / STAGE / "5_route_drc.rpt",
             orfs / "reports" / STAGE / "drt_antennas.log",
             orfs / "logs" / STAGE / "5_2_route.log")
    for path in paths:
        if not path.is_file():
            raise FlowError(f"missing {path}")
    return violation_count(*(path.read_text() for path in paths))


# TIMING LOG

def worst_slack(log, kind):
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines 'worst slack {kind}' in the timing log")
    return number(found[0], f"worst slack {kind}")


def clock_period(log, clock="clk"):
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if line.split() == ["Clock", "Period", "Waveform"]:
            break
    else:
        raise FlowError("no clock table in the timing log")
    periods = []
    for line in lines[index + 2:]:
        fields = line.split()
        if len(fields) != 4:
            break
        if fields[0] == clock:
            periods.append(number(fields[1], f"period of {clock}"))
    if len(periods) != 1:
        raise FlowError(f"{len(periods)} rows for clock {clock} in the clock table")
    return periods[0]


def check_annotation(log):
    # The tree's dummy loads (clkload*) drive no net, so only they may lack parasitics.
    counts = re.findall(r"^Found (\d+) unannotated drivers\.", log, re.MULTILINE)
    if len(counts) != 1:
        raise FlowError("no parasitic annotation summary in the timing log")
    lines = log.splitlines()
    start = lines.index(f"Found {counts[0]} unannotated drivers.") + 1
    drivers = [line.strip() for line in lines[start:start + int(counts[0])]]
    stray = [driver for driver in drivers if not driver.startswith("clkload")]
    if len(drivers) != int(counts[0]) or stray:
        raise FlowError(f"drivers without parasitics: {', '.join(stray or drivers)}")
    partial = re.findall(r"^Found (\d+) partially unannotated drivers\.", log, re.MULTILINE)
    if partial != ["0"]:
        raise FlowError("partially annotated drivers in the timing log")


def derate_pct(sdc):
    # A derate line may name the delay type and the path kind, so each of the eight combinations
    # must be covered, and the smallest margin among them counts.
    margins = {}
    types = ("-cell_delay", "-net_delay")
    paths = ("-clock", "-data")
    for line in sdc.splitlines():
        fields = line.split()
        if not fields or fields[0] != "set_timing_derate":
            continue
        if "[" in line:
            continue  # on named cells or instances only
        flags = set(fields[1:-1])
        if flags - {"-early", "-late", "-rise", "-fall", "-cell_check", *types, *paths} or \
                len(flags & {"-early", "-late"}) != 1:
            raise FlowError(f"unexpected derate line: {line!r}")
        if "-cell_check" in flags:
            continue
        factor = number(fields[-1], "derate")
        early = "-early" in flags
        margin = 1 - factor if early else factor - 1
        for kind in flags.intersection(types) or types:
            for path in flags.intersection(paths) or paths:
                key = (early, kind, path)
                margins[key] = min(margin, margins.get(key, margin))
    for early in (True, False):
        for kind in types:
            for path in paths:
                if (early, kind, path) not in margins:
                    side = "early" if early else "late"
                    raise FlowError(f"no {side} {kind[1:]} derate on {path[1:]} paths")
    return 100 * min(margins.values())


def worst(values):
    corner = min(values, key=values.get)
    return values[corner], corner


# RUNS

def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, log, timeout_s, env=None):
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, env=env,
                                   cwd=log.parent, start_new_session=True)
        try:
            code = process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{Path(command[0]).name} timed out after {timeout_s} s, see {log}") \
                from None
    if code != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {code}, see {log}")
    return log.read_text()


def time_corner(corner, results, folder):
    liberty = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib" / LIBERTY[corner]
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef, liberty, SDC):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    written = folder / f"timing_{corner}.sdc"
    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING_TCL.format(odb=odb, liberty=liberty, sdc=SDC, spef=spef,
                                        early=f"{EARLY:.4f}", late=f"{LATE:.4f}",
                                        written=written))
    log = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
              folder / f"timing_{corner}.log", TIMING_TIMEOUT_S)
    if re.search(r"^(\[ERROR|Error)", log, re.MULTILINE):
        raise FlowError(f"errors in {folder / f'timing_{corner}.log'}")
    if not written.is_file():
        raise FlowError(f"missing {written}")
    check_annotation(log)
    return {
        "setup": worst_slack(log, "max"),
        "hold": worst_slack(log, "min"),
        "period": clock_period(log),
        "derate": derate_pct(written.read_text()),
    }


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    folder = work_folder()
    orfs = folder / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    run([str(SCRIPT)], folder / "flow.log", FLOW_TIMEOUT_S, dict(os.environ, SIGNOFF_DIR=str(folder)))

    violations = read_violations(orfs)
    timing = {corner: time_corner(corner, orfs / "results" / STAGE, folder) for corner in LIBERTY}
    for corner, figures in timing.items():
        print(f"{corner}: setup slack {figures['setup']:.4f} ns, hold slack {figures['hold']:.4f} ns, "
              f"derate {figures['derate']:.4g} %, period {figures['period']:.4g} ns",
              file=sys.stderr, flush=True)

    setup, setup_corner = worst({corner: figures["setup"] for corner, figures in timing.items()})
    hold, hold_corner = worst({corner: figures["hold"] for corner, figures in timing.items()})
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr, flush=True)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.6g}")
    print(f"hold_slack_ns = {hold:.6g}")
    print(f"derate_pct = {min(figures['derate'] for figures in timing.values()):.6g}")
    print(f"period_ns = {max(figures['period'] for figures in timing.values()):.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
