import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from ota1_loads import ExtractionError, write  # noqa: E402

OTA = """** sch_path: tabis_ota1.sch
.subckt tabis_ota1 VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC VBN
XMIN FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=2.5 W=200
+ nf=20 m=1
XMSP FP VBN1 VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=66 nf=6 m=1
Cw1 FP VSS 5f m=1
.ends
"""

INT1 = """* int1
.subckt tabis_int1 VDD VSS INP INN VREFP VREFN VCM O1P O1N VBP VBPC VBNC VBN
xota VDD VSS X1N X1P O1P O1N CMC VBP VBPC VBNC VBN tabis_ota1
.ends tabis_int1
"""


def extraction(fp_vss="40f", stray="20f"):
    return f"""* extracted
.subckt tabis_int1 VDD VSS INP INN O1P O1N VBP P1D
X1 xota_fp x1p xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=29 as=29 w=200 l=2.5
X2 xota_fp xota_fp xota_fp VSS sky130_fd_pr__nfet_01v8 ad=3.19 as=0 w=11 l=12
X3 xota_fn xota_fn xota_fn xota_tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 as=0 w=10 l=2.5
X4 x1p x1p x1p VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 w=1 l=1
C1 xota_fp VSS {fp_vss}
C2 xota_fp P1D 3f
C3 xota_fp x1p 18f
C4 O1P xota_fp
+ 7f
C5 x1p O1P 100f
C6 x1p VSS 150f
C7 t1p VREFN {stray}
C8 VBP xota_gp 17f
C9 P1D VSS 9f
C10 xota_fp xota_fp 2f
.ends tabis_int1
"""


def generate(tmp_path, **kwargs):
    (tmp_path / "ota.spice").write_text(OTA)
    (tmp_path / "int1.spice").write_text(INT1)
    (tmp_path / "ext.spice").write_text(extraction(**kwargs))
    out = tmp_path / "out.spice"
    write(tmp_path / "ext.spice", tmp_path / "ota.spice", tmp_path / "int1.spice", out)
    text = out.read_text()
    ota, wiring = text.split(".subckt tabis_int1_wiring")
    return ota, wiring


def capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            key = frozenset(words[1:3])
            found[key] = found.get(key, 0.0) + float(words[3])
    return found


def test_known_loads(tmp_path):
    ota, wiring = generate(tmp_path)
    inner = capacitors(ota)
    # FP to VSS and to the clock line, which is an AC ground; OTA ports by int1's instance
    assert inner[frozenset(("FP", "VSS"))] == pytest.approx(43e-15)
    assert inner[frozenset(("FP", "INN"))] == pytest.approx(18e-15)
    assert inner[frozenset(("FP", "OUTP"))] == pytest.approx(7e-15)
    assert inner[frozenset(("VBP", "GP"))] == pytest.approx(17e-15)
    assert len(inner) == 4
    outer = capacitors(wiring)
    assert outer == pytest.approx({frozenset(("X1P", "O1P")): 100e-15, frozenset(("X1P", "VSS")): 150e-15,
                                   frozenset(("T1P", "VSS")): 20e-15})
    # the estimated wire load is gone, the schematic's devices and the OTA's dummies are kept
    assert "Cw1" not in ota and "XMIN FP INN TAIL TAIL" in ota and "nf=20" in ota
    dummies = [line.split()[1:5] for line in ota.splitlines() if line.startswith("XD")]
    assert sorted(dummies) == [["FN", "FN", "FN", "TAIL"], ["FP", "FP", "FP", "VSS"]]
    assert ota.splitlines()[3].startswith(".subckt tabis_ota1_drawn VDD VSS INP INN OUTP OUTN CMC")
    assert ".subckt tabis_int1_wiring X1P X1N T1P T1N O1P O1N CMC VSS" in ".subckt tabis_int1_wiring" + wiring


def test_twice_the_extraction_twice_the_load(tmp_path):
    once = capacitors(generate(tmp_path)[0])
    ota, wiring = generate(tmp_path, fp_vss="83f", stray="40f")
    assert capacitors(ota)[frozenset(("FP", "VSS"))] == pytest.approx(2 * once[frozenset(("FP", "VSS"))])
    assert capacitors(wiring)[frozenset(("T1P", "VSS"))] == pytest.approx(40e-15)


def test_missing_or_garbled_input_fails(tmp_path):
    generate(tmp_path)
    (tmp_path / "ext.spice").write_text(extraction(fp_vss="forty"))
    with pytest.raises(ExtractionError, match="forty"):
        write(tmp_path / "ext.spice", tmp_path / "ota.spice", tmp_path / "int1.spice", tmp_path / "o.spice")
    (tmp_path / "ext.spice").write_text(".subckt other A\n.ends\n")
    with pytest.raises(ExtractionError, match="no subcircuit tabis_int1"):
        write(tmp_path / "ext.spice", tmp_path / "ota.spice", tmp_path / "int1.spice", tmp_path / "o.spice")
    (tmp_path / "ext.spice").write_text(".subckt tabis_int1 A\nC1 x1p VSS 1f\n.ends\n")
    with pytest.raises(ExtractionError, match="no capacitor on a net of OTA1"):
        write(tmp_path / "ext.spice", tmp_path / "ota.spice", tmp_path / "int1.spice", tmp_path / "o.spice")
    (tmp_path / "int1.spice").write_text(INT1.replace("tabis_ota1", "tabis_ota2"))
    (tmp_path / "ext.spice").write_text(extraction())
    with pytest.raises(ExtractionError, match="exactly one tabis_ota1"):
        write(tmp_path / "ext.spice", tmp_path / "ota.spice", tmp_path / "int1.spice", tmp_path / "o.spice")


def test_command_fails_without_its_extraction(tmp_path):
    (tmp_path / "ota.spice").write_text(OTA)
    (tmp_path / "int1.spice").write_text(INT1)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "ota1_loads.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "ota.spice"), str(tmp_path / "int1.spice"), str(tmp_path / "o.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "o.spice").exists()
