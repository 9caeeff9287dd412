"""Settling and sampling errors of int1, and the stress on the bootstrap devices, from the settle bench."""

import numpy as np

from common import A1, CLOCK_PERIOD, load, report_all
from meas import settling, stress, waves

HALF = CLOCK_PERIOD / 2
GUARD = 2e-9

# BOOTSTRAP DEVICES
# Drain, gate and source of each device of one bootstrap half, by the switch cells' net names
BOOTSTRAP_HALF = {
    "MC": ("VDD", "BOOST", "CTOP"), "MP": ("CTOP", "PGATE", "BOOST"), "MU": ("PGATE", "P1D", "VDD"),
    "MD": ("BOOST", "PGATE", "CBOT"), "MK": ("PGATE", "P1D", "CBOT"), "MT": ("IN", "BOOST", "CBOT"),
    "MG": ("BOOST", "CTOP", "GFOOT"), "ME": ("GFOOT", "VDD", "PULL"), "MH": ("PULL", "P1DB", "VDD"),
    "MF": ("PULL", "P1DB", "VSS"), "MS": ("IN", "BOOST", "OUT"),
}
BOOTSTRAP_NETS = ("BOOST", "CTOP", "CBOT", "PGATE", "GFOOT", "PULL")
# prefix of the switch cell's nets in the deck, and the deck's nets on the input and bottom plate of
# each half; int1 is simulated from its flat extracted netlist, where xsw/boostp is the net xsw_boostp
SWITCHES = {
    "tabis_sw1": ("xint1.xsw_", {"P": ("inp", "xint1.b1p"), "N": ("inn", "xint1.b1n")}),
    "tabis_sw2": ("xint2.xsw.", {"P": ("o1p", "xint2.b2p"), "N": ("o1n", "xint2.b2n")}),
}
SHARED_NETS = {"VDD": "vdd", "P1D": "p1d", "P1DB": "p1db"}


def bootstrap_nets():
    """The deck's node behind each net of each half, keyed by cell, half and net; VSS is ground."""
    nets = {}
    for cell, (prefix, halves) in SWITCHES.items():
        for half, (source, plate) in halves.items():
            local = {net: f"{prefix}{net.lower()}{half.lower()}" for net in BOOTSTRAP_NETS}
            local.update(SHARED_NETS, IN=source, OUT=plate, VSS=None)
            nets[(cell, half)] = local
    return nets


BOOTSTRAP_COLUMNS = sorted({f"v({node})" for local in bootstrap_nets().values()
                            for node in local.values() if node is not None})
COLUMNS = ["v(clk)", "v(p1d)", "v(o1p)", "v(o1n)", "v(inp)", "v(inn)", "v(vrefp)", "v(vrefn)",
           "v(xint1.b1p)", "v(xint1.b1n)"]
COLUMNS += [column for column in ["v(vdd_s)"] + BOOTSTRAP_COLUMNS if column not in COLUMNS]


def measure(data):
    time = data["time"]
    high = float(np.max(data["v(clk)"]))
    rise = waves.crossings(time, data["v(clk)"], high / 2, "rise")
    fall = waves.crossings(time, data["v(clk)"], high / 2, "fall")
    if rise.size != 10 or fall.size != 10:
        raise waves.WaveError(f"expected 10 clocks, found {rise.size} rises and {fall.size} falls")
    v1 = data["v(o1p)"] - data["v(o1n)"]

    def at(t):
        return float(waves.sample(time, v1, t)[0])

    # STEPS IN PHASE 2, HOLD IN PHASE 1
    # Each error is taken against the ideal full-scale step from the pin voltages, so a static error or a
    # step that is not the full-scale one shows in the figure. The stretched phases give the settled
    # value too, whose distance from the end-of-phase value is the dynamic part alone.
    figures, errors, dynamic = {}, {}, {}
    for k, label, decision in ((7, "rise", -1), (8, "fall", 1)):
        start = at(fall[k])
        applied = waves.sample(time, data["v(inp)"] - data["v(inn)"], fall[k] - GUARD)[0]
        reference = waves.sample(time, data["v(vrefp)"] - data["v(vrefn)"], rise[k + 1] - GUARD)[0]
        ideal = start + A1 * (applied - decision * reference)
        errors[f"p2_{label}"] = settling.step_error_pct(at(fall[k] + HALF), ideal, start)
        errors[f"p1_{label}"] = settling.step_error_pct(at(rise[k + 1] + HALF), ideal, start)
        dynamic[f"p2_{label}"] = settling.step_error_pct(at(fall[k] + HALF), at(rise[k + 1] - GUARD), start)
        dynamic[f"p1_{label}"] = settling.step_error_pct(at(rise[k + 1] + HALF), at(fall[k + 1] - GUARD), start)
        figures[f"step_{label}_v"] = at(rise[k + 1] - GUARD) - start
    for name, value in errors.items():
        figures[f"error_{name}_pct"] = value
    for name, value in dynamic.items():
        figures[f"dynamic_{name}_pct"] = value
    figures["error_pct"] = abs(settling.worst(list(errors.values())))

    # SAMPLING ERROR
    p1d_fall = waves.crossings(time, data["v(p1d)"], high / 2, "fall")
    for k, label in ((3, "mid_y1"), (4, "mid_y0"), (5, "quarter_y1"), (6, "quarter_y0")):
        edges = p1d_fall[(p1d_fall > rise[k]) & (p1d_fall < rise[k + 1])]
        if edges.size != 1:
            raise waves.WaveError(f"no single P1D fall in clock {k}")
        t = edges[0] - 1e-9
        sampled = waves.sample(time, data["v(xint1.b1p)"] - data["v(xint1.b1n)"], t)[0]
        applied = waves.sample(time, data["v(inp)"] - data["v(inn)"], t)[0]
        figures[f"sampling_{label}_pct"] = 100.0 * (sampled - applied) / 1.0

    figures.update(bootstrap_stress(data, rise, fall))
    return figures


def bootstrap_stress(data, rise, fall):
    """Worst |Vgs|, |Vgd| and |Vds| over every bootstrap device and the whole record, and where each falls."""
    time = data["time"]
    nodes, devices = {}, {}
    for (cell, half), local in bootstrap_nets().items():
        for net, node in local.items():
            column = f"v({node})"
            if node is not None and column not in data:
                raise waves.WaveError(f"the record has no {column} for {cell}")
            nodes[(cell, half, net)] = 0.0 if node is None else data[column]
        for device, terminals in BOOTSTRAP_HALF.items():
            devices[f"{cell} {device}{half}"] = tuple((cell, half, net) for net in terminals)
    found = stress.device_stress(time, nodes, devices)

    supply = data["v(vdd_s)"]
    if np.ptp(supply) > 1e-6 or supply[0] <= 0:
        raise waves.WaveError("the supply source v(vdd_s) is not one positive voltage")
    edges = {direction: waves.crossings(time, data["v(p1d)"], supply[0] / 2, direction)
             for direction in ("rise", "fall")}

    figures, worst = {}, 0.0
    for kind in stress.KINDS:
        device, value, when = stress.worst(found, kind)
        figures[f"boot_{kind}_max_v"] = value
        figures[f"boot_{kind}_worst"] = where(device, when, rise, fall, edges)
        worst = max(worst, value)
    figures["boot_stress_ratio"] = worst / supply[0]
    return figures


def where(device, when, rise, fall, edges):
    """Device, clock, phase and nearest P1D edge of a worst value, as the words of a line of its own."""
    clock = int(np.searchsorted(rise, when, side="right")) - 1
    if clock < 0:
        words = device.split() + ["before", "clock", "0"]
    else:
        words = device.split() + ["clock", str(clock), "phase", "1" if when < fall[clock] else "2"]
    words += ["at", f"{when * 1e9:.3f}", "ns"]
    nearest = [(abs(when - edge), when - edge, direction)
               for direction, times in edges.items() for edge in times]
    if nearest:
        _, after, direction = min(nearest)
        words += [f"{abs(after) * 1e9:.3f}", "ns", "after" if after >= 0 else "before", "P1D", direction]
    return words


def main():
    report_all(measure(load("settle.txt", COLUMNS)))


if __name__ == "__main__":
    main()
