import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.antenna import AntennaError, count_devices, diode_pins, parse  # noqa: E402

CASES = ROOT / "tests" / "cases" / "antenna"


def test_six_violations_read_in_order():
    violations = parse((CASES / "six_violations.txt").read_text())
    assert len(violations) == 6
    assert [v["ratio"] for v in violations][:3] == pytest.approx([1607.69, 523.615, 852.265])
    assert {v["plane"] for v in violations} == {"metal3"}
    assert all(v["limit"] == 400 for v in violations)
    assert violations[0]["gate"] == (31097, 4712, 31127, 4912)
    assert violations[0]["antenna"] == (46052, 0, 46132, 3512)


def test_clean_check_reads_zero():
    assert parse((CASES / "clean.txt").read_text()) == []


@pytest.mark.parametrize("cut", ["antennacheck finished.", "Running antenna checks."])
def test_check_cut_short_fails(cut):
    text = (CASES / "six_violations.txt").read_text().replace(cut, "")
    with pytest.raises(AntennaError, match="did not run"):
        parse(text)


def test_violation_without_ratio_fails():
    text = (CASES / "six_violations.txt").read_text().replace("Effective antenna ratio 852.265 > limit 400\n", "")
    with pytest.raises(AntennaError, match="ratio"):
        parse(text)


@pytest.mark.parametrize("old, new", [("ratio 1607.69 >", "ratio lots >"),
                                      ("Gate rect (31097 4712)", "Gate rect (31097,4712)"),
                                      ("Running antenna checks.", "Running antenna checks.\nsomething else")])
def test_garbled_line_fails(old, new):
    text = (CASES / "six_violations.txt").read_text().replace(old, new)
    with pytest.raises(AntennaError, match="unread line"):
        parse(text)


def test_extraction_without_transistors_fails(tmp_path):
    with pytest.raises(AntennaError):
        count_devices(tmp_path / "missing.ext")
    ext = tmp_path / "cell.ext"
    ext.write_text("tech sky130A\ndevice mosfet sky130_fd_pr__nfet_01v8 0 0 1 1 30 84\n"
                   "device msubcircuit sky130_fd_pr__diode_pw2nd_05v5 0 0 1 1\n")
    assert count_devices(ext) == 1


def test_diode_pins_from_the_netlist(tmp_path):
    netlist = tmp_path / "int1.spice"
    netlist.write_text(".subckt tabis_int1 VSS P1 RST A\n"
                       "X1 VSS P1 sky130_fd_pr__diode_pw2nd_05v5 perim=3.2 area=0.64\n"
                       "X2 VSS RST sky130_fd_pr__diode_pw2nd_05v5 perim=3.2 area=0.64\n"
                       "X3 A VSS sky130_fd_pr__diode_pw2nd_05v5 perim=3.2 area=0.64\n"
                       "X4 A P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert diode_pins(netlist, "tabis_int1") == ["P1", "RST"]
    with pytest.raises(AntennaError, match="no subcircuit"):
        diode_pins(netlist, "other")
