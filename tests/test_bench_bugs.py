import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUGS = ROOT / "tests" / "cases" / "bench_bugs"

# Each planted bug and the test that must fail on a copy carrying it
CAUGHT_BY = {
    "settle_feedback_sign": "test_settle_supply_benches.py::test_settle_errors",
    "datavalid_time_scale": "test_modulator_benches.py::test_datavalid_time_and_common_modes",
    "v1_after_fall": "test_modulator_benches.py::test_mean_error_sign_and_window",
    "mean_window_offset": "test_modulator_benches.py::test_mean_error_sign_and_window",
    "dout_on_rise": "test_modulator_benches.py::test_mean_exact_on_ideal_loop",
    "disagreement_index": "test_modulator_benches.py::test_mean_disagreement_at_its_clock",
    "valid_rises_only": "test_modulator_benches.py::test_second_valid_edge",
    "decision_sign_swapped": "test_modulator_benches.py::test_decision_against_v2_at_its_clock",
    "gclk_net_count": "test_modulator_benches.py::test_gclk_pulses",
    "reference_sign": "test_settle_supply_benches.py::test_supply_figures_with_references",
    "supply_uniform_grid": "test_settle_supply_benches.py::test_supply_current_on_own_time_points",
    "bootstrap_stress_signed": "test_bootstrap_stress.py::test_bootstrap_negative_difference_kept",
}


def test_every_bug_is_listed():
    assert sorted(path.stem for path in BUGS.glob("*.patch")) == sorted(CAUGHT_BY)


@pytest.mark.parametrize("bug", sorted(CAUGHT_BY))
def test_planted_bug_is_caught(bug, tmp_path):
    for folder in ("benches", "meas", "tests"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(BUGS / f"{bug}.patch")],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                             f"tests/{CAUGHT_BY[bug]}"], cwd=tmp_path, capture_output=True, text=True)
    # 1 is a failed test; a collection or import error would be 2 and proves nothing
    assert result.returncode == 1, result.stdout[-2000:]
    assert " failed" in result.stdout
