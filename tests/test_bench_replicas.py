"""The stability bench's tail replicas carry the size of the tail they copy."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIELDS = ("L", "W", "nf", "ad", "as", "pd", "ps")


def schematic_sizes(cell, device):
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    match = re.search(r"\{name=" + device + r" ([^}]*)\}", text)
    assert match, f"{device} not found in {cell}"
    return {k: v for k, v in re.findall(r"(\w+)=(\S+)", match.group(1)) if k in FIELDS}


def deck_sizes(name):
    for line in (ROOT / "benches" / "stability.sp").read_text().splitlines():
        if line.split()[:1] == [name]:
            return {k: v for k, v in re.findall(r"(\w+)=(\S+)", line) if k in FIELDS}
    raise AssertionError(f"{name} not found in stability.sp")


@pytest.mark.parametrize("replica, cell", [("xrt1", "tabis_ota1"), ("xrt1h", "tabis_ota1"),
                                           ("xrt2", "tabis_ota2")])
def test_replica_matches_tail(replica, cell):
    tail = schematic_sizes(cell, "MT")
    assert set(tail) == set(FIELDS)
    assert deck_sizes(replica) == tail


def test_size_reader_sees_a_changed_width():
    tail = schematic_sizes("tabis_ota1", "MT")
    assert dict(tail, W="1") != deck_sizes("xrt1")
