import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.icarus import BenchError, build_and_run, figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELLS = [KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v"]
NAMES = ("logic.checks", "logic.failures")
GOOD = "start\nlogic.checks = 1386\nlogic.failures = 0\nend\n"


# FIGURE LINES

def test_known_figures():
    assert figures(GOOD, "logic", NAMES, 1000) == {"logic.checks": 1386, "logic.failures": 0}
    assert figures(GOOD.replace("failures = 0", "failures = 7"), "logic", NAMES, 1000)["logic.failures"] == 7


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("logic.failures = 0\n", ""),
    GOOD.replace("logic.checks = 1386\n", ""),
    GOOD + "logic.failures = 0\n",
    GOOD.replace("failures = 0", "failures = x"),
    GOOD.replace("failures = 0", "failures = -1"),
    GOOD.replace("failures = 0", "failures = 0.5"),
    GOOD + "logic.unknown = 3\n",
    GOOD.replace("checks = 1386", "checks = 12"),
])
def test_bad_figures_fail(text):
    with pytest.raises(BenchError):
        figures(text, "logic", NAMES, 1000)


# COMPILE AND RUN

def test_run_reports_counts(tmp_path):
    output = build_and_run([CASES / "figures.sv"], tmp_path / "figures.vvp", ["+checks=1200", "+failures=3"])
    assert figures(output, "logic", NAMES, 1000) == {"logic.checks": 1200, "logic.failures": 3}


def test_fatal_run_fails(tmp_path):
    with pytest.raises(BenchError):
        build_and_run([CASES / "figures.sv"], tmp_path / "figures.vvp", ["+fatal"])


def test_compile_error_fails(tmp_path):
    with pytest.raises(BenchError):
        build_and_run([CASES / "broken.sv"], tmp_path / "broken.vvp")


# RESET TEST

def reset_run(design, folder):
    output = build_and_run(CELLS + [design, ROOT / "benches" / "reset_tb.sv"], folder / "reset.vvp",
                           defines=("FUNCTIONAL", "UNIT_DELAY=#1"), top="reset_tb")
    return output, figures(output, "reset", ("reset.checks", "reset.unknown_outputs"), 500)


def test_reset_rtl_is_known(tmp_path):
    assert reset_run(ROOT / "rtl" / "tabis_seq.sv", tmp_path)[1]["reset.unknown_outputs"] == 0


def test_reset_netlist_is_known(tmp_path):
    netlist = ROOT / "build" / "seq" / "tabis_seq.v"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing: run 'make seq' first")
    assert reset_run(netlist, tmp_path)[1]["reset.unknown_outputs"] == 0


def test_count_without_reset_is_caught(tmp_path):
    output, found = reset_run(CASES / "tabis_seq_no_count_reset.sv", tmp_path)
    assert found["reset.unknown_outputs"] == 2
    assert "rst is x" in output and "valid is x" in output
