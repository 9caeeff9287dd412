"""Spread of a bench figure over the mismatch samples of a signoff sim run, corner by corner."""

import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.spread import SpreadError, spread  # noqa: E402

SAMPLE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+?)_sample_(?P<index>\d+)$")
LOST = "dac_disagreements"


def figure_of(text, name):
    """The one value printed as `name = number` in a bench's output."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise SpreadError(f"{len(found)} lines give {name}")
    try:
        return float(found[0])
    except ValueError:
        raise SpreadError(f"{name} = {found[0]} is not a number")


def samples_by_corner(folder, figure):
    """Per corner, the figure and the lost-decision count of each sample, in sample order."""
    found = defaultdict(dict)
    for run in sorted(Path(folder).iterdir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        logs = [run / name for name in ("post.log", "command.log") if (run / name).is_file()]
        if not logs:
            raise SpreadError(f"{run} holds no bench output")
        text = logs[0].read_text(errors="replace")
        found[match["corner"]][int(match["index"])] = (figure_of(text, figure), figure_of(text, LOST))
    if not found:
        raise SpreadError(f"no mismatch sample in {folder}")
    return {corner: [values[i] for i in sorted(values)] for corner, values in found.items()}


def main(folder, figure, expected):
    for corner, samples in sorted(samples_by_corner(folder, figure).items()):
        if len(samples) != expected:
            raise SpreadError(f"{corner}: {len(samples)} samples, expected {expected}")
        values = [value for value, _ in samples]
        lost = [index + 1 for index, (_, count) in enumerate(samples) if count > 0]
        figures = spread(values)
        print(f"{figure} {corner}: {figures['samples']} samples, mean {figures['mean']:+.4f}, "
              f"sigma {figures['sigma']:.4f} (95 % upper bound {figures['sigma_bound']:.4f}), "
              f"mean -+ 3 sigma {figures['low_3sigma']:+.4f} .. {figures['high_3sigma']:+.4f}, "
              f"samples {figures['least']:+.4f} .. {figures['greatest']:+.4f}")
        print(f"{figure} {corner}: samples that lost a decision: {', '.join(map(str, lost)) or 'none'}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: mismatch.py BENCH_FOLDER FIGURE SAMPLES")
    try:
        main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
    except (OSError, SpreadError) as error:
        sys.exit(f"mismatch: {error}")
