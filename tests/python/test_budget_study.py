# Budget coverage study inputs

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
STUDY = ROOT / "studies" / "budget_coverage"


def test_structures_patch_applies_to_the_packages(tmp_path):
    shutil.copytree(ROOT / "lib", tmp_path / "lib")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(tmp_path)],
                            stdin=(STUDY / "structures.patch").open(), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAILED" not in result.stdout and "offset" not in result.stdout


def test_structures_patch_fails_on_a_changed_package(tmp_path):
    shutil.copytree(ROOT / "lib", tmp_path / "lib")
    budget = tmp_path / "lib" / "dewgm" / "budget.tcl"
    budget.write_text(budget.read_text().replace("cm2        {kind pfet request main_p}", "cm2 {kind pfet}"))
    result = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(tmp_path)],
                            stdin=(STUDY / "structures.patch").open(), capture_output=True, text=True)
    assert result.returncode != 0


def rows():
    text = (STUDY / "results.md").read_text()
    return [line.split("|")[1:-1] for line in text.splitlines() if re.match(r"^\| (drawn|units|-\d/)", line)]


def test_results_hold_every_attempt_and_no_attempt_meets():
    names = [cells[0].strip() for cells in rows()]
    expected = ["drawn", "units"] + [f"{power}/{counts}/{bank}" for power in (-5, -4, -3)
                                      for counts in ("shared", "own") for bank in ("none", "a4")]
    assert names == expected
    assert all(cells[4].strip() == "misses" for cells in rows())


@pytest.mark.parametrize("column, pattern", [(2, r"^\d+\.\d\d mV at \(\d+, 63\)$"),
                                             (3, r"^\d+\.\d deg at word \d+, f = (0|63), (tt|ss|ff)$")])
def test_results_figures_parse(column, pattern):
    for cells in rows():
        assert re.match(pattern, cells[column].strip()), cells
