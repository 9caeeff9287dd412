#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "tabis_seq"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = {"early": 0.95, "late": 1.05}

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK_LINE = re.compile(r"slack check=(\S+) corner=(\S+) derated=(\S+) plain=(\S+)")
DERATE_LINE = re.compile(r"set_timing_derate\s+-(early|late)\s+(\S+)\s*$")


class ReportError(Exception):
    pass


def route_violations(log_text, metrics):
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise ReportError("the route log has no violation count")
    drc = metrics.get("detailedroute__route__drc_errors")
    antenna = metrics.get("detailedroute__antenna__violating__nets")
    for name, value in (("drc_errors", drc), ("antenna nets", antenna)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"the route metrics have no count of {name}")
    if drc != int(counts[-1]):
        raise ReportError(f"the route log ends with {counts[-1]} violations and the metrics say {drc}")
    return drc + antenna


def derates(sdc_text):
    found = {}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"unparsed derate: {line}")
        found[match[1]] = float(match[2])
    if found != DERATES:
        raise ReportError(f"the routed block's SDC has derates {found}, not {DERATES}")
    return found


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"not a number: {text}") from None
    if not math.isfinite(value):
        raise ReportError(f"not a finite number: {text}")
    return value


def slacks(sta_text):
    found = {}
    for line in sta_text.splitlines():
        if not line.startswith("slack"):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"unparsed slack line: {line}")
        check, corner = match[1], match[2]
        if check not in CHECKS or corner not in CORNERS:
            raise ReportError(f"unknown check or corner: {line}")
        if (check, corner) in found:
            raise ReportError(f"{check} slack at {corner} given twice")
        derated, plain = number(match[3]), number(match[4])
        # Each derate lengthens a late path or shortens an early one, so any slack must drop with it.
        if not derated < plain:
            raise ReportError(f"{check} slack at {corner} does not drop with the derate: {line}")
        found[(check, corner)] = derated
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in found]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    return found


def figures(folder):
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    results = folder / "results" / PLATFORM / DESIGN / "base"
    try:
        route_log = (logs / "5_2_route.log").read_text(errors="replace")
        metrics = json.loads((logs / "5_2_route.json").read_text())
        sdc = (results / "6_final.sdc").read_text()
        sta = (folder / "sta.log").read_text(errors="replace")
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(str(error)) from None
    derates(sdc)
    lines = [f"violations = {route_violations(route_log, metrics)}"]
    found = slacks(sta)
    for corner in CORNERS:
        for check in CHECKS:
            lines.append(f"{check}_slack_{corner}_ns = {found[(check, corner)]:.4f}")
    return lines


def run(command, log, environment):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        sys.stderr.write("".join(Path(log).read_text(errors="replace").splitlines(True)[-30:]))
        sys.exit(f"{command[0]} failed with status {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "flow"))
    folder = Path(parser.parse_args().out).resolve()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        sys.exit("FLOW_HOME does not name the stock flow")
    environment = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))

    # A stale result must never be read, so every run starts from an empty folder.
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    start = time.monotonic()
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"WORK_HOME={folder}", "NUM_CORES=2"], folder / "flow.log", environment)
    results = folder / "results" / PLATFORM / DESIGN / "base"
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow" / "sta.tcl")],
        folder / "sta.log", dict(environment, FLOW_RESULTS=str(results)))
    elapsed = time.monotonic() - start

    try:
        lines = figures(folder)
    except ReportError as error:
        sys.exit(f"flow report: {error}")
    print(f"flow and timing took {elapsed:.0f} s, results in {folder}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
