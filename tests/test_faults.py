import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def planted(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "gmid", copy / "gmid", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "tests").mkdir()
    shutil.copy(ROOT / "tests/test_measure.py", copy / "tests")
    subprocess.run(["patch", "-p1", "--batch", "-i", str(ROOT / "tests/faults" / patch)], cwd=copy, check=True,
                   capture_output=True)
    return copy


@pytest.mark.parametrize("patch, test", [
    ("gain_inverted.patch", "test_gain_against_hand_calculation"),
    ("step_peak_signed.patch", "test_step_picks_the_larger_excursion_in_either_sense[-1]"),
    ("im3_smaller.patch", "test_twotone_against_hand_calculation[first_larger]"),
    ("im3_smaller.patch", "test_twotone_against_hand_calculation[second_larger]"),
    ("floor_lowest_bin.patch", "test_twotone_floor_is_the_highest_of_its_bins_in_either_order"),
    ("floor_lowest_bin.patch", "test_twotone_im2_against_the_runs_own_floor[-0.05-False]"),
])
def test_measurement_tests_catch_the_planted_bug(tmp_path, patch, test):
    copy = planted(tmp_path, patch)
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"tests/test_measure.py::{test}"],
                          cwd=copy, capture_output=True, text=True, env={"PYTHONPATH": str(copy), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert f"FAILED tests/test_measure.py::{test}" in done.stdout

