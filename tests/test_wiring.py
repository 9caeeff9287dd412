import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import wiring  # noqa: E402
from meas.extracted import ExtractionError  # noqa: E402


def netlist(tmp_path, extra=""):
    mirrored = "\n".join(f"C{index} {p} VSS 10f\nC{index}n {n} VSS 10f"
                         for index, (p, n) in enumerate(wiring.MIRRORS))
    path = tmp_path / "int1.spice"
    path.write_text(f".subckt tabis_int1 VDD VSS\n{mirrored}\n{extra}\n.ends\n")
    return path


def row(rows, net):
    return next(item for item in rows if item[0] == net)


@pytest.mark.parametrize("side", ["x1p", "x1n"])
def test_mirror_difference_on_either_side(tmp_path, side):
    pairs = wiring.couplings(netlist(tmp_path, f"C90 {side} O1P 2f"))
    p, n, cp, cn = row(wiring.mirror_table(pairs), "x1p")
    assert (cp - cn) * 1e15 == pytest.approx(2.0 if side == "x1p" else -2.0)
    # the same coupling loads O1P too
    assert row(wiring.mirror_table(pairs), "o1p")[2] * 1e15 == pytest.approx(12.0)


def test_worst_clock_coupling_in_both_orders(tmp_path):
    pairs = wiring.couplings(netlist(tmp_path, "C90 P2 cmc 0.8f\nC91 x1n P2 0.3f\nC92 P2 RST 0.5f\n"
                                                "C93 P1 x1p 0.4f\nC94 cmc P1 0.9f\nC95 P1 VDD 5f"))
    rows = {clock: rest for clock, *rest in wiring.clock_table(pairs)}
    assert rows["p2"][0] == "cmc" and rows["p2"][1] * 1e15 == pytest.approx(0.8)
    assert rows["p2"][2] == "rst" and rows["p2"][3] * 1e15 == pytest.approx(0.5)
    assert rows["p1"][0] == "cmc" and rows["p1"][1] * 1e15 == pytest.approx(0.9)
    assert rows["rst"][2] == "p2"


def test_missing_mirror_fails(tmp_path):
    path = netlist(tmp_path)
    path.write_text(path.read_text().replace("xsw_gfootn", "other"))
    with pytest.raises(ExtractionError, match="xsw_gfootn"):
        wiring.mirror_table(wiring.couplings(path))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ExtractionError, match="ten"):
        wiring.couplings(netlist(tmp_path, "C90 x1p VSS ten"))


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_text(".subckt other A\nC1 A 0 1f\n.ends\n")
    with pytest.raises(ExtractionError, match="no subcircuit"):
        wiring.couplings(path)
