#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.icarus import BenchError, build_and_run, figures  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELLS = [KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v"]
# The kit's functional cell models, with a unit delay on every flop
DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")
VIEWS = {"rtl": ROOT / "rtl" / "tabis_seq.sv", "gates": ROOT / "build" / "seq" / "tabis_seq.v"}
NAMES = ("reset.checks", "reset.unknown_outputs")
LEAST_CHECKS = 500


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    folder.mkdir(parents=True, exist_ok=True)
    total = dict.fromkeys(NAMES, 0)
    for view, design in VIEWS.items():
        try:
            for source in CELLS + [design]:
                if not source.is_file():
                    raise BenchError(f"{source} is missing")
            output = build_and_run(CELLS + [design, ROOT / "benches" / "reset_tb.sv"], folder / f"reset_{view}.vvp",
                                   defines=DEFINES, top="reset_tb")
            found = figures(output, "reset", NAMES, LEAST_CHECKS)
        except BenchError as error:
            sys.exit(f"reset test, {view}: {error}")
        for line in output.splitlines():
            if line.startswith("UNKNOWN"):
                print(f"{view}: {line}")
        print(f"{view}: {found['reset.unknown_outputs']} of 4 outputs unknown in {found['reset.checks']} checks")
        for name in NAMES:
            total[name] += found[name]
    for name in NAMES:
        print(f"{name.split('.')[1]} = {total[name]}")


if __name__ == "__main__":
    main()
