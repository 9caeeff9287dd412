import pytest

from meas import extracted

UNIT = 125e-15

NETLIST = """* test netlist
.subckt other A B
C1 t1p VSS 1p
.ends
.subckt tabis_int1 VDD VSS O1P O1N
{units}
C10 t1p VSS 40f
C11 t1n VSS 30f
C12 b1p t1p 2f
C13 t1p x1p 100f
C14 O1P x1p 9f
C15 t1p
+ VREFN 4e-15
C16 t1n VREFN 4f
.ends tabis_int1
"""


def units(cs_p=4, cs_n=4, cf=16, side=7.76):
    lines, index = [], 0
    for count, a, b in ((cs_p, "b1p", "t1p"), (cs_n, "b1n", "t1n"), (cf, "x1p", "O1P"), (cf, "x1n", "O1N")):
        for _ in range(count):
            lines.append(f"X{index} {a} {b} sky130_fd_pr__cap_mim_m3_1 l={side} w={side}")
            index += 1
    return "\n".join(lines)


def test_known_capacitances(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_text(NETLIST.format(units=units()))
    caps = extracted.int1_capacitors(path, UNIT)
    assert caps["cs"] == pytest.approx(4 * UNIT + 1e-15)
    assert caps["cf"] == pytest.approx(16 * UNIT + 4.5e-15)
    # top plate to VSS and VREFN only: the bottom plate and the summing node do not count
    assert caps["top"] == pytest.approx((44e-15 + 34e-15) / 2)


def test_unit_scales_with_area(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_text(NETLIST.format(units=units(side=7.76 * 2 ** 0.5)))
    assert extracted.int1_capacitors(path, UNIT)["cs"] == pytest.approx(8 * UNIT + 1e-15)


def test_follows_includes(tmp_path):
    (tmp_path / "int1.spice").write_text(NETLIST.format(units=units()))
    top = tmp_path / "top.spice"
    top.write_text(".include int1.spice\n")
    assert extracted.int1_capacitors(top, UNIT)["cf"] > 0


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_text(".subckt other A\n.ends\n")
    with pytest.raises(extracted.ExtractionError, match="no subcircuit"):
        extracted.int1_capacitors(path, UNIT)


def test_missing_file_fails(tmp_path):
    with pytest.raises(extracted.ExtractionError):
        extracted.int1_capacitors(tmp_path / "none.spice", UNIT)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_text(NETLIST.format(units=units()).replace("40f", "forty"))
    with pytest.raises(extracted.ExtractionError, match="forty"):
        extracted.int1_capacitors(path, UNIT)


def test_half_without_cs_fails(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_text(NETLIST.format(units=units(cs_n=0)).replace("C16 t1n VREFN 4f", ""))
    with pytest.raises(extracted.ExtractionError, match="N half"):
        extracted.int1_capacitors(path, UNIT)
