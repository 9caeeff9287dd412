#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.icarus import BenchError, build_and_run, figures  # noqa: E402
from model.run import ideal_params, write_params  # noqa: E402

SOURCES = [ROOT / "model" / "tabis_model.sv", ROOT / "rtl" / "tabis_seq.sv", ROOT / "benches" / "logic_tb.sv"]
NAMES = ("logic.checks", "logic.failures")
LEAST_CHECKS = 1000


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    params = write_params(ideal_params(), folder / "params.txt")
    try:
        output = build_and_run(SOURCES, folder / "logic_tb.vvp", [f"+params={params}"])
        found = figures(output, "logic", NAMES, LEAST_CHECKS)
    except BenchError as error:
        sys.exit(f"logic bench: {error}")
    print("\n".join(line for line in output.splitlines() if not line.startswith("logic.")))
    for name in NAMES:
        print(f"{name.split('.')[1]} = {found[name]}")


if __name__ == "__main__":
    main()
