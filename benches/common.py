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
A1, VREF = 0.25, 1.0
V1_LEAD = 2e-9
V2_LEAD = 0.5e-9
# six sigma of the comparator's own offset, about 10 mV for its 4/0.15 lvt pair
V2_CHECKED = 0.06
LEAST_CLOCKS = 8
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    return Path(folder)


def load(name, columns, folder=None, optional=()):
    return waves.read_wrdata((folder or run_dir()) / name, ["time"] + columns, optional)


def cpu_seconds(log):
    """CPU time of the transient, from the line that 'rusage trantime' prints."""
    text = Path(log).read_text(errors="replace")
    found = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise waves.WaveError(f"{log} has no transient analysis time")
    return float(found[-1])


def report(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def report_all(figures):
    """Each figure as name = number; a list (clock indices) goes on a line of its own that is no figure."""
    for name, value in figures.items():
        if isinstance(value, list):
            print(f"{name}: {' '.join(str(item) for item in value) or 'none'}")
        else:
            report(name, value)


def logic_threshold(data):
    return float(np.max(data["v(clk)"])) / 2


def clocks_after_valid(data, count=None, least=LEAST_CLOCKS):
    """CLK falls once VALID has risen, and the time of that rise.

    count clocks take count + 1 falls, the last one closing the last clock.
    Without a count every whole clock of the record is taken, at least least.
    """
    time = data["time"]
    level = logic_threshold(data)
    valid = waves.crossings(time, data["v(valid)"], level, "rise")
    if valid.size != 1:
        raise waves.WaveError(f"VALID rose {valid.size} times")
    falls = waves.crossings(time, data["v(clk)"], level, "fall")
    falls = falls[falls > valid[0]]
    needed = (least if count is None else count) + 1
    if falls.size < needed:
        raise waves.WaveError(f"only {falls.size} CLK falls after VALID, {needed} needed")
    if count is not None:
        falls = falls[:needed]
    return falls, valid[0]


def read_clocks(data, falls):
    """DOUT at each CLK fall but the last, and v1 ahead of every fall.

    DOUT changes after the rising edge and is read on the falling edge, and v1
    is taken 2 ns ahead of that edge, at the end of phase 1.
    """
    time = data["time"]
    bits = bitmean.decisions(waves.sample(time, data["v(dout)"], falls[:-1]), logic_threshold(data))
    v1 = waves.sample(time, data["v(xdut.o1p)"] - data["v(xdut.o1n)"], falls - V1_LEAD)
    return bits, v1


def decisions_after_valid(data, count):
    """DOUT and v1 at each CLK fall once VALID is high: count decisions, count + 1 states."""
    falls, valid = clocks_after_valid(data, count)
    bits, v1 = read_clocks(data, falls)
    return bits, v1, valid


def decision_signs(data, falls, bits):
    """Decisions against the sign of v2 as int2 held it at the strobe.

    The decision read at falls[k] was strobed at the last P2D fall before it,
    and v2 is taken just ahead of that fall. Clocks with |v2| at or under
    V2_CHECKED are left out, since the comparator's offset may decide them.
    """
    time = data["time"]
    strobes = waves.crossings(time, data["v(xdut.p2d)"], logic_threshold(data), "fall")
    reads = np.asarray(falls[:-1])
    index = np.searchsorted(strobes, reads) - 1
    if np.any(index < 0) or np.any(reads - strobes[np.clip(index, 0, None)] > CLOCK_PERIOD):
        raise waves.WaveError("a decision read has no P2D fall in the clock before it")
    v2 = waves.sample(time, data["v(xdut.o2p)"] - data["v(xdut.o2n)"], strobes[index] - V2_LEAD)
    checked = np.abs(v2) > V2_CHECKED
    wrong = np.nonzero(checked & (np.where(v2 > 0, 1, -1) != 2 * np.asarray(bits) - 1))[0]
    return {"decision_sign_errors": int(wrong.size), "decision_sign_clocks": [int(k) for k in wrong],
            "decision_sign_checked": int(np.count_nonzero(checked))}


def lost_state(data, falls, bits, v1, inputs):
    """DOUT against the decision the DAC used and against v2's sign, GCLK pulses against CLK, and VALID edges.

    The DAC's decision at clock k comes from the int1 step that follows it,
    with inputs[k] the differential input at that clock's CLK fall. Clock 0 is
    the first CLK fall after VALID rises.
    """
    time = data["time"]
    level = logic_threshold(data)
    used, margin = bitmean.dac_decisions(v1, inputs, A1, VREF)
    disagree = np.nonzero(2 * np.asarray(bits) - 1 != used)[0]
    lost, extra = waves.gated_pulses(time, data["v(clk)"], data["v(xdut.gclk)"], level)
    figures = {"dac_disagreements": int(disagree.size), "disagreement_clocks": [int(k) for k in disagree],
               "dac_margin_v": margin, "clocks_checked": int(used.size)}
    figures.update(decision_signs(data, falls, bits))
    figures.update({"gclk_lost": lost, "gclk_extra": extra, "valid_edges": waves.edges(time, data["v(valid)"], level)})
    return figures


def cpu_per_clock(stop_time, log=None):
    seconds = cpu_seconds(log or run_dir() / "run.log")
    return seconds / (stop_time / CLOCK_PERIOD)


def run_ngspice(deck_text, name, folder=None):
    """Runs a deck in the run folder with the sign-off header and netlist; fails on any error."""
    folder = folder or run_dir()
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


def command_deck(bench, where="benches"):
    """A plain deck of the project made ready for a command bench: title, header, netlist, absolute includes."""
    lines = (ROOT / where / bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include "):
            line = ".include @ROOT@/" + line.split(None, 1)[1]
        body.append(line.replace("$ROOT", "@ROOT@"))
    # The sequencer's kit cells are not in the sign-off netlist of a command bench, so the kit's
    # library follows it; its copies of cells already defined are ignored with a warning.
    return "\n".join([lines[0], ".include @HEADER@", ".include @NETLIST@", f".include {STDCELLS}"] + body) + "\n"


def average(time, value, start, end):
    """Mean of value from start to end, by the trapezoid rule on the record's own time points."""
    if not time[0] <= start < end <= time[-1]:
        raise waves.WaveError("averaging window outside the record")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate((np.interp([start], time, value), value[inside], np.interp([end], time, value)))
    return float(np.trapezoid(values, points)) / (end - start)


def supply_current(time, branch, clock, clocks):
    """Average current drawn from a voltage source over the last whole clocks, from its branch current.

    ngspice gives a source's branch current flowing into its + node, so a
    supply that delivers current reads negative; the result is turned to read
    positive. The integral runs on the simulator's own time points, since a
    grid of its own would land at one phase of every clock and miss or
    overweight the spikes at the clock edges.
    """
    high = float(np.max(clock))
    rises = waves.crossings(time, clock, high / 2, "rise")
    if rises.size < clocks + 1:
        raise waves.WaveError(f"only {rises.size} clocks in the record, {clocks + 1} needed")
    return -average(time, branch, rises[-clocks - 1], rises[-1])
