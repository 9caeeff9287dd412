import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUGS = ROOT / "tests" / "cases" / "noise_bugs"

# Each planted bug and the test that must fail on a copy carrying it
CAUGHT_BY = {
    "amplitude_integral": "test_noise.py::test_known_density_gives_its_rms",
    "closed_loop_referral": "test_noise.py::test_bench_figures_on_known_spectra",
    "unfolded_sample": "test_noise.py::test_sampled_noise_folds_by_the_oversampling_ratio",
    "unordered_band": "test_noise.py::test_swapped_or_outside_band_fails",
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
