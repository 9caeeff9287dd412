import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from merge_fingers import MergeError, main, merge  # noqa: E402

HEAD = [".subckt cell A B G VSS\n"]
TAIL = ["C0 A VSS 1e-15\n", "X9 A B sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76\n", ".ends cell\n"]


def finger(name, drain, gate, source, width=2.0, length=0.15, area=0.58):
    return (f"{name} {drain} {gate} {source} VSS sky130_fd_pr__nfet_01v8 ad={area} pd=4.58 "
            f"as={area} ps=4.58 w={width} l={length}\n")


def devices(lines):
    return [line for line in lines if line.startswith("XM")]


def sizes(line):
    return dict(field.split("=") for field in line.split()[6:])


# MERGING
def test_parallel_fingers_add_up():
    out = merge(HEAD + [finger("X0", "A", "G", "B"), finger("X1", "A", "G", "B", width=3.0)] + TAIL)
    [device] = devices(out)
    values = sizes(device)
    assert float(values["w"]) == pytest.approx(5.0)
    assert float(values["ad"]) == pytest.approx(1.16)
    assert float(values["ps"]) == pytest.approx(9.16)
    assert values["nf"] == "2" and values["l"] == "0.15"


def test_swapped_drain_and_source_merge():
    out = merge(HEAD + [finger("X0", "A", "G", "B"), finger("X1", "B", "G", "A")] + TAIL)
    assert len(devices(out)) == 1


@pytest.mark.parametrize("other", [finger("X1", "A", "B", "B"), finger("X1", "A", "G", "B", length=0.5),
                                   finger("X1", "A", "G", "VSS")])
def test_different_devices_stay_apart(other):
    out = merge(HEAD + [finger("X0", "A", "G", "B"), other] + TAIL)
    assert len(devices(out)) == 2


def test_other_elements_kept_in_place():
    out = merge(HEAD + [finger("X0", "A", "G", "B")] + TAIL)
    assert out[0] == HEAD[0].strip()
    assert out[-3:] == [line.strip() for line in TAIL]


# BAD INPUT
@pytest.mark.parametrize("line", [
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2\n",
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=abc\n",
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 nf=2\n",
])
def test_garbled_transistor_fails(line):
    with pytest.raises(MergeError):
        merge(HEAD + [line] + TAIL)


def test_no_transistor_fails():
    with pytest.raises(MergeError):
        merge(HEAD + TAIL)


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(finger("X0", "A", "G", "B"))
    with pytest.raises(MergeError):
        main(source, tmp_path / "out.spice")
