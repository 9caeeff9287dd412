"""Mirror symmetry and clock coupling of the drawn int1's extracted wiring."""

import sys
from collections import defaultdict

from meas.extracted import ExtractionError, subckt_lines, value

MIRRORS = (("x1p", "x1n"), ("t1p", "t1n"), ("b1p", "b1n"), ("o1p", "o1n"),
           ("xota_fp", "xota_fn"), ("xota_gp", "xota_gn"), ("xcmfb_rap", "xcmfb_ran"),
           ("xcmfb_rbp", "xcmfb_rbn"), ("xsw_boostp", "xsw_boostn"), ("xsw_ctopp", "xsw_ctopn"),
           ("xsw_cbotp", "xsw_cbotn"), ("xsw_pgatep", "xsw_pgaten"), ("xsw_pullp", "xsw_pulln"),
           ("xsw_gfootp", "xsw_gfootn"))
CLOCKS = ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "rst", "rstb", "dpp_b", "dpn", "dnp_b", "dnn")
QUIET = ("x1p", "x1n", "t1p", "t1n", "cmc", "xcmfb_rap", "xcmfb_ran", "xcmfb_rbp", "xcmfb_rbn",
         "xsw_pullp", "xsw_pulln")


def couplings(netlist):
    """Extracted capacitance between each pair of nets (a frozenset key; one net alone is to ground)."""
    lines = subckt_lines(netlist, "tabis_int1")
    if lines is None:
        raise ExtractionError(f"{netlist} holds no subcircuit tabis_int1")
    pairs = defaultdict(float)
    for line in lines:
        words = line.split()
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ExtractionError(f"capacitor without a value: {line}")
        a, b = words[1].lower(), words[2].lower()
        pairs[frozenset((a, b) if b != "0" else (a,))] += value(words[3])
    if not pairs:
        raise ExtractionError(f"{netlist}: no wiring capacitance in tabis_int1")
    return pairs


def totals(pairs):
    total = defaultdict(float)
    for key, capacitance in pairs.items():
        for net in key:
            total[net] += capacitance
    return total


def mirror_table(pairs):
    """(P net, N net, P total, N total) for each mirror pair, in F."""
    total = totals(pairs)
    rows = []
    for p, n in MIRRORS:
        if p not in total or n not in total:
            raise ExtractionError(f"{p} or {n} is missing from the extraction")
        rows.append((p, n, total[p], total[n]))
    return rows


def clock_table(pairs):
    """Largest coupling of each clock onto a quiet node and onto another clock: (clock, quiet net, F, clock net, F)."""
    rows = []
    for clock in CLOCKS:
        worst = {"quiet": ("-", 0.0), "clock": ("-", 0.0)}
        for key, capacitance in pairs.items():
            if clock not in key or len(key) != 2:
                continue
            [other] = key - {clock}
            kind = "quiet" if other in QUIET else "clock" if other in CLOCKS else None
            if kind and capacitance > worst[kind][1]:
                worst[kind] = (other, capacitance)
        rows.append((clock, *worst["quiet"], *worst["clock"]))
    return rows


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m meas.wiring EXTRACTED.spice")
    try:
        pairs = couplings(argv[1])
        mirrors = mirror_table(pairs)
        clocks = clock_table(pairs)
    except ExtractionError as error:
        sys.exit(f"wiring: {error}")
    print(f"{'net':12} {'mirror':12} {'P fF':>8} {'N fF':>8} {'P-N fF':>8} {'%':>6}")
    for p, n, cp, cn in mirrors:
        print(f"{p:12} {n:12} {cp * 1e15:8.2f} {cn * 1e15:8.2f} {(cp - cn) * 1e15:8.2f} "
              f"{200 * (cp - cn) / (cp + cn):6.2f}")
    print()
    print(f"{'clock':8} {'quiet node':12} {'fF':>6} {'clock':8} {'fF':>6}")
    for clock, quiet, cq, other, cc in clocks:
        print(f"{clock:8} {quiet:12} {cq * 1e15:6.3f} {other:8} {cc * 1e15:6.3f}")
    worst_quiet = max(clocks, key=lambda row: row[2])
    worst_clock = max(clocks, key=lambda row: row[4])
    print()
    print(f"int1.clock_to_quiet_fF = {worst_quiet[2] * 1e15:.3f} ({worst_quiet[0]} onto {worst_quiet[1]})")
    print(f"int1.clock_to_clock_fF = {worst_clock[4] * 1e15:.3f} ({worst_clock[0]} onto {worst_clock[3]})")


if __name__ == "__main__":
    main(sys.argv)
