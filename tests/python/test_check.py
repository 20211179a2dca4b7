# dewgm check on drawn netlists, good and damaged

import re
import shutil

import pytest

from conftest import DESIGN, ROOT, run_dewgm

NETLIST = ROOT / "cells" / "pta_mirror_n.spice"


@pytest.fixture
def project(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "designs").mkdir()
    shutil.copy(DESIGN, tmp_path / "designs" / "pta.tcl")
    shutil.copy(NETLIST, tmp_path / "cells" / "pta_mirror_n.spice")
    return tmp_path


def check(project):
    return run_dewgm("check", "designs/pta.tcl", cwd=project)


def mirror_lines(text, drain):
    return [line for line in text.splitlines()
            if re.match(rf"^X\S+ {drain} IN VSS VSS ", line)]


def change_reference(project, count):
    path = project / "cells" / "pta_mirror_n.spice"
    text = path.read_text()
    lines = mirror_lines(text, "x_ref")
    if count < len(lines):
        for line in lines[count:]:
            text = text.replace(line + "\n", "")
    else:
        extra = "".join(re.sub(r"^(X\S+)", rf"\1_extra{index}", lines[0]) + "\n"
                        for index in range(count - len(lines)))
        text = text.replace(".ends", extra + ".ends")
    path.write_text(text)


def test_committed_netlist_passes(project):
    result = check(project)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "dewgm check: 16 passed, 0 failed" in result.stdout


def test_word_10_just_past_1_pct_fails(project):
    # 987 of 997 is -1.003 % at word 10
    change_reference(project, 997)
    result = check(project)
    assert result.returncode == 1
    assert "FAIL  word10" in result.stdout


def test_word_1_just_inside_and_just_past_1_pct(project):
    # 13 of 979 is +0.93 % at word 1, 13 of 978 is +1.03 %
    change_reference(project, 979)
    assert check(project).returncode == 0
    change_reference(project, 978)
    result = check(project)
    assert result.returncode == 1
    assert "FAIL  word1:" in result.stdout


def test_worst_word_in_either_order(project):
    path = project / "cells" / "pta_mirror_n.spice"
    text = path.read_text()

    # A1 one finger short (-12.8 % at word 0) and A6 ten fingers long (+1.6 % at word 9)
    short_a1 = text.replace(mirror_lines(text, "x_d6")[0] + "\n", "")
    long_a6 = short_a1.replace(".ends", "".join(
        re.sub(r"^(X\S+)", rf"\1_extra{index}", mirror_lines(text, "x_d11")[0]) + "\n"
        for index in range(10)) + ".ends")
    path.write_text(long_a6)
    result = check(project)
    assert re.search(r"largest drawn gain error of the 11 words 12\.\d+ %", result.stdout)

    only_a6 = text.replace(".ends", "".join(
        re.sub(r"^(X\S+)", rf"\1_extra{index}", mirror_lines(text, "x_d11")[0]) + "\n"
        for index in range(10)) + ".ends")
    path.write_text(only_a6)
    result = check(project)
    assert re.search(r"largest drawn gain error of the 11 words 1\.6\d+ %", result.stdout)


def test_odd_finger_width_fails(project):
    path = project / "cells" / "pta_mirror_n.spice"
    text = path.read_text()
    line = mirror_lines(text, "x_d6")[0]
    path.write_text(text.replace(line, line.replace("W=1 ", "W=0.8 ")))
    result = check(project)
    assert result.returncode == 1
    assert "FAIL  unit_finger" in result.stdout


def test_missing_netlist_fails(project):
    (project / "cells" / "pta_mirror_n.spice").unlink()
    result = check(project)
    assert result.returncode == 1
    assert "cannot read cells/pta_mirror_n.spice" in result.stderr


def test_garbled_line_fails(project):
    path = project / "cells" / "pta_mirror_n.spice"
    text = path.read_text()
    path.write_text(text.replace(".ends", "XA1 x_d6 IN VSS VSS model W=abc L=2\n.ends"))
    result = check(project)
    assert result.returncode == 1
    assert "cannot be read" in result.stderr


def test_missing_leg_fails(project):
    path = project / "cells" / "pta_mirror_n.spice"
    text = path.read_text()
    for line in mirror_lines(text, "x_d9"):
        text = text.replace(line + "\n", "")
    path.write_text(text)
    result = check(project)
    assert result.returncode == 1
    assert "no mirror finger for leg D9" in result.stderr
