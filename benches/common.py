"""Helpers shared by the post-processing scripts of the benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from meas import bitmean, waves  # noqa: E402

CLOCK_PERIOD = 1.0 / 1.024e6
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    return Path(folder)


def load(name, columns, folder=None):
    return waves.read_wrdata((folder or run_dir()) / name, ["time"] + columns)


def cpu_seconds(log):
    """CPU time of the transient, from the line that 'rusage trantime' prints."""
    text = Path(log).read_text(errors="replace")
    found = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise waves.WaveError(f"{log} has no transient analysis time")
    return float(found[-1])


def report(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def decisions_after_valid(data, count):
    """DOUT and v1 at each CLK fall once VALID is high: count decisions, count + 1 states.

    DOUT changes after the rising edge and is read on the falling edge, and v1
    is taken 2 ns ahead of that edge, at the end of phase 1.
    """
    time = data["time"]
    high = float(np.max(data["v(clk)"]))
    valid = waves.crossings(time, data["v(valid)"], high / 2, "rise")
    if valid.size != 1:
        raise waves.WaveError(f"VALID rose {valid.size} times")
    falls = waves.crossings(time, data["v(clk)"], high / 2, "fall")
    falls = falls[falls > valid[0]]
    if falls.size < count + 1:
        raise waves.WaveError(f"only {falls.size} clocks after VALID, {count + 1} needed")
    falls = falls[: count + 1]
    dout = waves.sample(time, data["v(dout)"], falls[:count])
    v1 = waves.sample(time, data["v(xdut.o1p)"] - data["v(xdut.o1n)"], falls - 2e-9)
    return bitmean.decisions(dout, high / 2), v1, valid[0]


def cpu_per_clock(stop_time, log=None):
    seconds = cpu_seconds(log or run_dir() / "run.log")
    return seconds / (stop_time / CLOCK_PERIOD)


def run_ngspice(deck_text, name):
    """Runs a deck in the run folder with the sign-off header and netlist; fails on any error."""
    folder = run_dir()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text.replace("@HEADER@", header).replace("@NETLIST@", netlist)
                    .replace("@ROOT@", str(ROOT)))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        sys.exit(f"ngspice failed on {deck}, see {log}")
    return log


def command_deck(bench):
    """A plain deck of benches/ made ready for a command bench: title, header, netlist, absolute includes."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include "):
            line = ".include @ROOT@/" + line.split(None, 1)[1]
        body.append(line)
    # The sequencer's kit cells are not in the sign-off netlist of a command bench, so the kit's
    # library follows it; its copies of cells already defined are ignored with a warning.
    return "\n".join([lines[0], ".include @HEADER@", ".include @NETLIST@", f".include {STDCELLS}"] + body) + "\n"


def supply_current(time, branch, clock, clocks):
    """Average current drawn from a voltage source over the last whole clocks, from its branch current.

    ngspice gives a source's branch current flowing into its + node, so a
    supply that delivers current reads negative.
    """
    high = float(np.max(clock))
    rises = waves.crossings(time, clock, high / 2, "rise")
    if rises.size < clocks + 1:
        raise waves.WaveError(f"only {rises.size} clocks in the record, {clocks + 1} needed")
    start, end = rises[-clocks - 1], rises[-1]
    grid = np.linspace(start, end, 20001)
    charge = np.trapezoid(np.interp(grid, time, branch), grid)
    return -charge / (end - start)
