import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
import quarter  # noqa: E402
from records import modulator, settle, supply, write  # noqa: E402

LOST_STATE = {"dac_disagreements", "dac_margin_v", "clocks_checked", "decision_sign_errors", "decision_sign_checked",
              "gclk_lost", "gclk_extra", "valid_edges"}


def quarter_record(**options):
    return modulator(301, 10, lambda t: np.full_like(t, 0.25), **options)[0]


def tone_record():
    return modulator(653, 10, lambda t: 0.5 * np.sin(2 * np.pi * 2e3 * t))[0]


def datavalid_record():
    return modulator(21, 10, lambda t: np.zeros_like(t), pd_time=1e-6)[0]


BENCHES = {
    "mean": (["300e-6"], "modulator.txt", quarter_record,
             {"plain_mean", "corrected_mean", "error_pct", "cpu_s_per_clock"} | LOST_STATE),
    "tone": ([], "modulator.txt", tone_record, {"amplitude_fs", "offset_fs", "sinad_db", "ideal_sinad_db", "ideal_sinad_min_db",
                                                 "ideal_sinad_max_db", "sinad_loss_db",
                                                 "cpu_s_per_clock"} | LOST_STATE),
    "datavalid": ([], "datavalid.txt", datavalid_record,
                  {"time_us", "cm_error_mv", "cm1_v", "cm2_v", "ota1_input_cm_v", "ota2_input_cm_v",
                   "cpu_s_per_clock"} | LOST_STATE),
    "supply": (["20e-6", "10", "active"], "supply.txt", supply, {"current_ua", "clocks_averaged", "cpu_s_per_clock"}),
    "settle": ([], "settle.txt", settle,
               {"step_rise_v", "step_fall_v", "error_pct"}
               | {f"{kind}_{phase}_{edge}_pct" for kind in ("error", "dynamic") for phase in ("p1", "p2")
                  for edge in ("rise", "fall")}
               | {f"sampling_{label}_pct" for label in ("mid_y1", "mid_y0", "quarter_y1", "quarter_y0")}
               | {f"boot_{kind}_max_v" for kind in ("vgs", "vgd", "vds")} | {"boot_stress_ratio"}),
}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run(bench, folder, arguments):
    (folder / "run.log").write_text("Transient analysis time = 600\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")] + arguments, cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = dict(match.groups() for match in map(FIGURE.match, result.stdout.splitlines()) if match)
    return result, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_script_prints_its_figures(bench, tmp_path):
    arguments, name, record, names = BENCHES[bench]
    write(tmp_path / name, record())
    result, figures = run(bench, tmp_path, arguments)
    assert result.returncode == 0, result.stderr
    assert set(figures) == names
    if "dac_disagreements" in names:
        assert "disagreement_clocks: none" in result.stdout.splitlines()
        assert figures["dac_disagreements"] == 0 and figures["valid_edges"] == 1
    if "cpu_s_per_clock" in names:
        stop = float(arguments[0]) if arguments else {"tone": 642e-6, "datavalid": 21e-6}[bench]
        assert figures["cpu_s_per_clock"] == pytest.approx(600 / (stop / common.CLOCK_PERIOD), rel=2e-3)


def test_disagreement_clocks_line(tmp_path):
    write(tmp_path / "modulator.txt", quarter_record(flip=(15, 210)))
    result, figures = run("mean", tmp_path, ["300e-6"])
    assert result.returncode == 0
    assert figures["dac_disagreements"] == 2
    assert "disagreement_clocks: 5 200" in result.stdout.splitlines()


def test_supply_script_with_references(tmp_path):
    sources = {"i(vrefp)": 2e-9, "i(vrefn)": -3e-9, "i(vcm)": 5e-9, "i(vinp)": 7e-9, "i(vinn)": -11e-9}
    write(tmp_path / "supply.txt", supply(sources=sources))
    result, figures = run("supply", tmp_path, ["20e-6", "10", "active"])
    assert result.returncode == 0, result.stderr
    assert figures["refp_current_ua"] == pytest.approx(0.002, rel=1e-4)
    assert figures["inn_current_ua"] == pytest.approx(-0.011, rel=1e-4)
    assert {"refn_current_ua", "vcm_current_ua", "inp_current_ua"} <= set(figures)


def damage(path, kind):
    lines = path.read_text().splitlines(keepends=True)
    if kind == "short":
        lines = lines[:len(lines) // 3]
    elif kind == "garbled":
        row = lines[len(lines) // 2].split()
        lines[len(lines) // 2] = " ".join(row[:2] + ["nan?"] + row[3:]) + "\n"
    elif kind == "missing_column":
        lines = [" ".join(line.split()[:-1]) + "\n" for line in lines]
    else:
        lines = []
    path.write_text("".join(lines))


@pytest.mark.parametrize("kind", ["short", "garbled", "missing_column", "empty"])
@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_damaged_record_fails(bench, kind, tmp_path):
    arguments, name, record, _ = BENCHES[bench]
    write(tmp_path / name, record())
    damage(tmp_path / name, kind)
    result, figures = run(bench, tmp_path, arguments)
    assert result.returncode != 0
    assert figures == {}


def test_quarter_runs_the_mean_bench(tmp_path, monkeypatch, capsys):
    write(tmp_path / "modulator.txt", quarter_record())
    (tmp_path / "quarter.log").write_text("Transient analysis time = 900\n")
    decks = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(quarter, "run_ngspice", lambda deck, name: decks.append(deck) or tmp_path / "quarter.log")
    quarter.transistors(tmp_path)
    printed = dict(FIGURE.match(line).groups() for line in capsys.readouterr().out.splitlines() if FIGURE.match(line))
    assert set(printed) == BENCHES["mean"][3]
    assert float(printed["error_pct"]) == pytest.approx(0.0, abs=1e-6)
    assert float(printed["cpu_s_per_clock"]) == pytest.approx(900 / (300e-6 / common.CLOCK_PERIOD), rel=2e-3)
    assert "wrdata modulator.txt" in decks[0]
