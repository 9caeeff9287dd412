"""Capacitances of the drawn int1, read from its extracted netlist."""

import re
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_SIDE = 7.76
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


class ExtractionError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractionError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


def subckt_lines(path, name, seen=None):
    """Lines of one subcircuit, from a netlist and the files that it includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return None
    seen.add(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error}") from error
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".include" and not inside:
            found = subckt_lines(path.parent / words[1].strip("'\""), name, seen)
            if found is not None:
                return found
        elif keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif keyword == ".ends" and inside:
            return body
        elif inside:
            if keyword.startswith("+") and body:
                body[-1] += " " + line.strip()[1:]
            else:
                body.append(line)
    if inside:
        raise ExtractionError(f"{path}: subcircuit {name} has no .ends")
    return None


def int1_capacitors(netlist, unit):
    """Cs1, Cf1 and the top-plate stray of Cs1, each the mean of the two halves, in F.

    MIM units count at unit each for a 7.76 um square, scaled by area. The stray is the
    extracted wiring from the top plate to every net but its own bottom plate and the
    summing node, which phase 2 joins to it; switch junctions are not in the extraction.
    """
    lines = subckt_lines(netlist, "tabis_int1")
    if lines is None:
        raise ExtractionError(f"{netlist} holds no subcircuit tabis_int1")
    pairs = {}
    for line in lines:
        words = line.split()
        if words[0][0] in "xX" and len(words) >= 4 and words[3] == MIM:
            sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise ExtractionError(f"MIM device without its size: {line}")
            area = value(sizes["w"]) * value(sizes["l"]) / UNIT_SIDE ** 2
            key = frozenset((words[1].lower(), words[2].lower()))
            pairs[key] = pairs.get(key, 0.0) + area * unit
        elif words[0][0] in "cC":
            if len(words) < 4:
                raise ExtractionError(f"capacitor without a value: {line}")
            key = frozenset((words[1].lower(), words[2].lower()))
            pairs[key] = pairs.get(key, 0.0) + value(words[3])

    def between(a, b):
        return pairs.get(frozenset((a, b)), 0.0)

    sides = []
    for side in "pn":
        top, bottom, summing, output = f"t1{side}", f"b1{side}", f"x1{side}", f"o1{side}"
        cs, cf = between(bottom, top), between(summing, output)
        if cs <= 0 or cf <= 0:
            raise ExtractionError(f"no Cs1 or Cf1 on the {side.upper()} half")
        stray = sum(c for key, c in pairs.items() if top in key and len(key) == 2
                    and not key & {bottom, summing})
        sides.append((cs, cf, stray))
    cs, cf, stray = (sum(values) / 2 for values in zip(*sides))
    return {"cs": cs, "cf": cf, "top": stray}
