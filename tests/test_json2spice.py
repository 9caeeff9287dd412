import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NETLIST = ROOT / "build" / "seq" / "tabis_seq.json"


@pytest.fixture(scope="module")
def base():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run 'make seq' first")
    return json.loads(NETLIST.read_text())


def convert(netlist, tmp_path):
    source, output = tmp_path / "in.json", tmp_path / "out.spice"
    source.write_text(json.dumps(netlist))
    result = subprocess.run([sys.executable, str(ROOT / "synth" / "json2spice.py"), str(source), str(KIT), str(output)],
                            capture_output=True, text=True)
    return result.returncode, output.read_text() if output.exists() else None


def cells(netlist):
    return netlist["modules"]["tabis_seq"]["cells"]


def first(netlist, kind):
    return next(cell for cell in cells(netlist).values() if cell["type"] == kind)


def test_clean_netlist(base, tmp_path):
    status, text = convert(base, tmp_path)
    assert status == 0
    assert text.startswith(".subckt tabis_seq VDD VSS CLK GCLK PD BIAS_EN RUN RST VALID")
    assert sum(line.startswith("x") for line in text.splitlines()) == len(cells(base))
    flop = next(line for line in text.splitlines() if line.endswith("dfrtp_1")).split()
    assert flop[1] in ("CLK", "GCLK")
    assert flop[4:8] == ["VSS", "VSS", "VDD", "VDD"]


@pytest.mark.parametrize("damage", ["unknown_cell", "generic_cell", "unknown_pin", "missing_pin",
                                    "undefined_bit", "shared_port_net"])
def test_damaged_netlist_fails(base, tmp_path, damage):
    bad = copy.deepcopy(base)
    if damage == "unknown_cell":
        first(bad, "sky130_fd_sc_hd__inv_1")["type"] = "sky130_fd_sc_hd__inv_99"
    elif damage == "generic_cell":
        first(bad, "sky130_fd_sc_hd__inv_1")["type"] = "$_NOT_"
    elif damage == "unknown_pin":
        flop = first(bad, "sky130_fd_sc_hd__dfrtp_1")
        flop["connections"]["SET_B"] = flop["connections"]["RESET_B"]
    elif damage == "missing_pin":
        del first(bad, "sky130_fd_sc_hd__dfrtp_1")["connections"]["D"]
    elif damage == "undefined_bit":
        first(bad, "sky130_fd_sc_hd__dfrtp_1")["connections"]["D"] = ["x"]
    else:
        ports = bad["modules"]["tabis_seq"]["ports"]
        ports["valid"]["bits"] = ports["run"]["bits"]
    status, text = convert(bad, tmp_path)
    assert status != 0
    assert text is None


def test_garbled_file_fails(tmp_path):
    source, output = tmp_path / "in.json", tmp_path / "out.spice"
    source.write_text('{"modules": ')
    result = subprocess.run([sys.executable, str(ROOT / "synth" / "json2spice.py"), str(source), str(KIT), str(output)],
                            capture_output=True)
    assert result.returncode != 0
    assert not output.exists()
