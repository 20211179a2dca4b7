# Shared fixtures

import json
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
DEWGM = ROOT / "dewgm"
DESIGN = ROOT / "designs" / "pta.tcl"


TABLES = ROOT / "build" / "tables"
SHEET = ROOT / "build" / "pta" / "bias.json"


def run_dewgm(*args, cwd):
    env = dict(os.environ)
    env.setdefault("DEWGM_TABLES", str(TABLES))
    return subprocess.run([str(DEWGM), *map(str, args)], cwd=cwd, capture_output=True,
                          text=True, timeout=300, env=env)


def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in pathlib.Path(folder).rglob("*")
                  if path.is_file())


@pytest.fixture
def workdir(tmp_path):
    """An empty folder that holds a copy of the reference design."""
    shutil.copy(DESIGN, tmp_path / "pta.tcl")
    return tmp_path


@pytest.fixture(scope="module")
def sheet():
    """The bias sheet that make wrote."""
    if not SHEET.is_file():
        pytest.fail(f"{SHEET} is missing; run make first")
    return json.loads(SHEET.read_text())
