import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flow.run import ReportError, derates, figures, route_violations, slacks  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
STA = (CASES / "sta.log").read_text()
ROUTE = (CASES / "route.log").read_text()
METRICS = json.loads((CASES / "route.json").read_text())


def flow_folder(tmp_path, sta=STA, route=ROUTE, metrics=METRICS, sdc=None):
    logs = tmp_path / "logs" / "sky130hd" / "tabis_seq" / "base"
    results = tmp_path / "results" / "sky130hd" / "tabis_seq" / "base"
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(route)
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    (results / "6_final.sdc").write_text(sdc if sdc is not None else (CASES / "final.sdc").read_text())
    (tmp_path / "sta.log").write_text(sta)
    return tmp_path


# WHOLE REPORT

def test_known_report(tmp_path):
    assert figures(flow_folder(tmp_path)) == [
        "violations = 0",
        "setup_slack_slow_ns = 8.3860",
        "hold_slack_slow_ns = 0.6081",
        "setup_slack_fast_ns = 9.4914",
        "hold_slack_fast_ns = 0.1426",
    ]


@pytest.mark.parametrize("name", ["logs/sky130hd/tabis_seq/base/5_2_route.log",
                                  "logs/sky130hd/tabis_seq/base/5_2_route.json",
                                  "results/sky130hd/tabis_seq/base/6_final.sdc",
                                  "sta.log"])
def test_missing_file_fails(tmp_path, name):
    folder = flow_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(ReportError):
        figures(folder)


def test_garbled_metrics_fail(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "logs/sky130hd/tabis_seq/base/5_2_route.json").write_text("{\"detailedroute__route")
    with pytest.raises(ReportError):
        figures(folder)


# SLACKS

def test_slacks_are_picked_by_name():
    lines = STA.splitlines()
    reordered = "\n".join([lines[5], lines[4], lines[3], lines[2]])
    assert slacks(reordered) == slacks(STA)
    assert slacks(STA)[("setup", "slow")] == 8.386
    assert slacks(STA)[("hold", "fast")] == 0.1426


def test_swapped_corners_swap_the_figures():
    swapped = STA.replace("corner=slow", "corner=other").replace("corner=fast", "corner=slow") \
                 .replace("corner=other", "corner=fast")
    found = slacks(swapped)
    assert found[("setup", "slow")] == 9.4914
    assert found[("setup", "fast")] == 8.386
    assert found[("hold", "slow")] == 0.1426
    assert found[("hold", "fast")] == 0.6081


def test_negative_slack_is_kept():
    found = slacks(STA.replace("derated=0.1426 plain=0.1590", "derated=-0.0250 plain=-0.0100"))
    assert found[("hold", "fast")] == -0.025


@pytest.mark.parametrize("old, new", [
    ("corner=fast derated=0.1426", "corner=fast derated=abc"),
    ("corner=fast derated=0.1426", "corner=fast derated=nan"),
    ("corner=fast derated=0.1426", "corner=typical derated=0.1426"),
    ("check=hold corner=fast", "check=recovery corner=fast"),
    ("slack check=hold corner=fast derated=0.1426 plain=0.1590", "slack check=hold corner=fast 0.1426"),
    ("slack check=hold corner=fast derated=0.1426 plain=0.1590", ""),
    ("check=hold corner=fast", "check=hold corner=slow"),
])
def test_garbled_slack_fails(old, new):
    assert old in STA
    with pytest.raises(ReportError):
        slacks(STA.replace(old, new))


def test_slack_without_derate_fails():
    with pytest.raises(ReportError):
        slacks(STA.replace("derated=8.3860 plain=8.4629", "derated=8.4629 plain=8.4629"))


# ROUTING AND DERATES

def test_route_counts_drc_and_antenna():
    assert route_violations(ROUTE, METRICS) == 0
    assert route_violations(ROUTE.replace("violations = 0.", "violations = 3."),
                            dict(METRICS, detailedroute__route__drc_errors=3)) == 3
    assert route_violations(ROUTE, dict(METRICS, detailedroute__antenna__violating__nets=2)) == 2


@pytest.mark.parametrize("route, metrics", [
    ("", METRICS),
    (ROUTE.replace("[INFO DRT-0199]", "[INFO DRT-0000]"), METRICS),
    (ROUTE, {k: v for k, v in METRICS.items() if k != "detailedroute__route__drc_errors"}),
    (ROUTE, {k: v for k, v in METRICS.items() if k != "detailedroute__antenna__violating__nets"}),
    (ROUTE, dict(METRICS, detailedroute__route__drc_errors="0")),
    (ROUTE, dict(METRICS, detailedroute__route__drc_errors=2)),
])
def test_garbled_route_fails(route, metrics):
    with pytest.raises(ReportError):
        route_violations(route, metrics)


def test_derates_are_five_percent():
    assert derates((CASES / "final.sdc").read_text()) == {"early": 0.95, "late": 1.05}


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -early 0.9500\n", ""),
    ("-late 1.0500", "-late 1.1000"),
    ("-early 0.9500", "-early 1.0500"),
    ("-late 1.0500", "-late -cell_delay 1.0500"),
])
def test_wrong_derates_fail(old, new):
    text = (CASES / "final.sdc").read_text()
    assert old in text
    with pytest.raises(ReportError):
        derates(text.replace(old, new))


def test_no_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--out", str(tmp_path / "flow")],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr

