#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.extracted import ExtractionError, subckt_lines  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

# Magic checks antennas on a flattened copy only, and prints each violation in its debug mode
SCRIPT = """gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract do local
extract no all
extract all
antennacheck debug
antennacheck
quit -noprompt
"""

START = "Running antenna checks."
END = "antennacheck finished."
VIOLATION = re.compile(r"^Antenna violation detected at plane (\S+)$")
RATIO = re.compile(r"^Effective antenna ratio ([0-9.]+(?:e[-+]?[0-9]+)?) > limit ([0-9.]+(?:e[-+]?[0-9]+)?)$")
RECT = re.compile(r"^(Gate|Antenna) rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"


class AntennaError(ValueError):
    pass


def parse(log):
    """Violations in Magic's antennacheck output, each {plane, ratio, limit, gate, antenna}."""
    lines = [line.strip() for line in log.splitlines()]
    if START not in lines or END not in lines:
        raise AntennaError("the antenna check did not run to its end")
    body = lines[lines.index(START) + 1:lines.index(END)]
    violations = []
    for line in body:
        if not line or line.startswith("Cell: "):
            continue
        found = VIOLATION.match(line)
        if found:
            violations.append({"plane": found[1]})
            continue
        if not violations:
            raise AntennaError(f"unread line before any violation: {line!r}")
        current = violations[-1]
        ratio, rect = RATIO.match(line), RECT.match(line)
        if ratio and "ratio" not in current:
            current["ratio"], current["limit"] = float(ratio[1]), float(ratio[2])
        elif rect and rect[1].lower() not in current:
            current[rect[1].lower()] = tuple(int(value) for value in rect.groups()[1:])
        else:
            raise AntennaError(f"unread line: {line!r}")
    for violation in violations:
        missing = {"ratio", "gate", "antenna"} - violation.keys()
        if missing:
            raise AntennaError(f"violation at plane {violation['plane']} without its {', '.join(sorted(missing))}")
    return violations


def count_devices(ext_file):
    """Transistors in Magic's extraction of the flattened cell."""
    try:
        text = Path(ext_file).read_text()
    except OSError as error:
        raise AntennaError(f"no extraction of the flattened cell: {error}") from error
    return sum(1 for line in text.splitlines() if line.startswith("device ") and "fet" in line)


def diode_pins(netlist, cell):
    """Nets of the cell's extracted netlist that carry a kit antenna diode with its anode on VSS."""
    try:
        lines = subckt_lines(netlist, cell)
    except ExtractionError as error:
        raise AntennaError(str(error)) from error
    if lines is None:
        raise AntennaError(f"{netlist} holds no subcircuit {cell}")
    pins = set()
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[3] == DIODE and words[1].upper() == "VSS":
            pins.add(words[2])
    return sorted(pins)


def run(gds, cell, folder):
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(gds).is_file():
        raise AntennaError(f"{gds} does not exist")
    script = folder / "antenna.tcl"
    script.write_text(SCRIPT.format(gds=Path(gds).resolve(), cell=cell))
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                                cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise AntennaError(f"magic did not run: {error}") from error
    # the violations come on stderr, in order with the rest
    (folder / "antenna.log").write_text(result.stdout)
    if result.returncode != 0:
        raise AntennaError(f"magic exited with {result.returncode}")
    devices = count_devices(folder / f"{cell}_flat.ext")
    if devices == 0:
        raise AntennaError(f"the flattened {cell} holds no transistor")
    return parse(result.stdout), devices


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: antenna.py LAYOUT.gds CELL")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "antenna")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not netlist:
            raise AntennaError("SIGNOFF_NETLIST is not set")
        pins = diode_pins(netlist, argv[2])
        violations, devices = run(argv[1], argv[2], folder)
    except AntennaError as error:
        sys.exit(f"antenna bench: {error}")
    print(f"Magic antennacheck on the flattened {argv[2]}: {devices} transistors extracted")
    print(f"Antenna diodes in the netlist on: {' '.join(pins) or 'no net'}")
    for violation in violations:
        print(f"  plane {violation['plane']}: ratio {violation['ratio']:g} over {violation['limit']:g}, "
              f"gate at {violation['gate']}")
    print(f"antenna_violations = {len(violations)}")


if __name__ == "__main__":
    main(sys.argv)
