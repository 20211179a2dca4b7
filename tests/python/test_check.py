# dewgm check on drawn netlists, good and damaged

import re
import shutil

import pytest

from conftest import DESIGN, ROOT, run_dewgm

CELLS = ("pta_mirror_n", "pta_mirror_p", "pta_dac")
CASCODES = ("VCN", "VCNS", "VCNT", "VCP", "VCPS", "VCP2")


@pytest.fixture
def project(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "designs").mkdir()
    shutil.copy(DESIGN, tmp_path / "designs" / "pta.tcl")
    for cell in CELLS:
        shutil.copy(ROOT / "cells" / f"{cell}.spice", tmp_path / "cells" / f"{cell}.spice")
    return tmp_path


def check(project):
    return run_dewgm("check", "designs/pta.tcl", cwd=project)


def stacks(text, drain):
    """Mirror and cascode lines of every unit whose cascode drives drain."""
    lines = text.splitlines()
    result = []
    for cascode in lines:
        fields = cascode.split()
        if len(fields) == 8 and fields[1] == drain and fields[2] in CASCODES:
            mirror = next(line for line in lines
                          if line.split()[:2] == [line.split()[0], fields[3]]
                          and line.split()[3] in ("VSS", "AVDD"))
            result.append((mirror, cascode))
    return result


def drop_units(text, drain, count):
    for mirror, cascode in stacks(text, drain)[:count]:
        text = text.replace(mirror + "\n", "").replace(cascode + "\n", "")
    return text


def add_units(text, drain, count):
    mirror, cascode = stacks(text, drain)[0]
    middle = cascode.split()[3]
    extra = ""
    for index in range(count):
        net = f"{middle}_extra{index}"
        extra += re.sub(r"^(X\S+) \S+", rf"\1_extra{index} {net}", mirror) + "\n"
        extra += re.sub(r"^(X\S+) (\S+) (\S+) \S+", rf"\1_extra{index} \2 \3 {net}", cascode) + "\n"
    return text.replace("* leg switches", extra + "* leg switches")


def test_committed_netlist_passes(project):
    result = check(project)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "dewgm check: 39 passed, 0 failed" in result.stdout


def test_sub_reference_one_short_is_just_past_half_a_pct(project):
    # 143 in place of 144 sub reference units puts word 0 at +0.504 %
    path = project / "cells" / "pta_mirror_n.spice"
    path.write_text(drop_units(path.read_text(), "INS", 1))
    result = check(project)
    assert result.returncode == 1
    assert re.search(r"FAIL  cm3_word0: .* \+0\.50\d %", result.stdout)
    assert "pass  cm1_word0" in result.stdout


def test_worst_word_in_either_order(project):
    path = project / "cells" / "pta_mirror_n.spice"
    text = path.read_text()

    # A1 one unit short (-12.7 % at word 0) and A6 one unit long (+1.82 % at word 9)
    path.write_text(add_units(drop_units(text, "y_d6", 1), "y_d11", 1))
    result = check(project)
    assert re.search(r"CM3 largest drawn gain error of the 11 words 12\.\d+ %", result.stdout)

    path.write_text(add_units(text, "y_d11", 1))
    result = check(project)
    assert re.search(r"CM3 largest drawn gain error of the 11 words 1\.8\d+ %", result.stdout)


def test_odd_finger_in_a_bank_fails(project):
    path = project / "cells" / "pta_mirror_n.spice"
    text = path.read_text()
    mirror, cascode = stacks(text, "y_d6")[0]
    odd = re.sub(r"W=\S+", "W=0.8", mirror)
    path.write_text(text.replace(mirror, odd))
    result = check(project)
    assert result.returncode == 1
    assert "FAIL  n_sub_unit" in result.stdout


@pytest.mark.parametrize("cell", CELLS)
def test_missing_netlist_fails(project, cell):
    (project / "cells" / f"{cell}.spice").unlink()
    result = check(project)
    assert result.returncode == 1
    assert f"cannot read cells/{cell}.spice" in result.stderr


def test_garbled_line_fails(project):
    path = project / "cells" / "pta_mirror_n.spice"
    text = path.read_text()
    path.write_text(text.replace(".ends", "XA1 x_a INS VSS VSS model W=abc L=2\n.ends"))
    result = check(project)
    assert result.returncode == 1
    assert "cannot be read" in result.stderr


def test_missing_leg_fails(project):
    path = project / "cells" / "pta_mirror_n.spice"
    path.write_text(drop_units(path.read_text(), "y_d9", 8))
    result = check(project)
    assert result.returncode == 1
    assert "no unit on y_d9 in the main bank" in result.stderr


def test_mirror_finger_without_cascode_fails(project):
    path = project / "cells" / "pta_mirror_n.spice"
    text = path.read_text()
    mirror, cascode = stacks(text, "y_d7")[0]
    path.write_text(text.replace(cascode + "\n", ""))
    result = check(project)
    assert result.returncode == 1
    assert "without one cascode" in result.stderr


def test_turnaround_one_short_moves_cm1_sub_words(project):
    # 12 in place of 13 turnaround output units takes 7.7 % off CM1's words 0 to 4 only
    path = project / "cells" / "pta_mirror_n.spice"
    path.write_text(drop_units(path.read_text(), "TOUT", 1))
    result = check(project)
    assert result.returncode == 1
    assert re.search(r"FAIL  cm1_word0: .* -7\.\d+ %", result.stdout)
    assert "pass  cm3_word0" in result.stdout and "pass  cm1_word5" in result.stdout


def test_cm2_feed_one_long_moves_cm3_sub_words(project):
    # 14 in place of 13 CM2 feed units adds 7.7 % to CM3's words 0 to 4 only
    path = project / "cells" / "pta_mirror_p.spice"
    path.write_text(add_units(path.read_text(), "FEED2", 1))
    result = check(project)
    assert result.returncode == 1
    assert re.search(r"FAIL  cm3_word0: .* \+7\.\d+ %", result.stdout)
    assert "pass  cm1_word0" in result.stdout


def test_pfet_finger_on_the_wrong_rail_fails(project):
    path = project / "cells" / "pta_mirror_p.spice"
    text = path.read_text()
    mirror, cascode = stacks(text, "y_d8")[0]
    fields = mirror.split()
    fields[3] = "VSS"
    path.write_text(text.replace(mirror, " ".join(fields)))
    result = check(project)
    assert result.returncode == 1
    assert "with its source on VSS, not AVDD" in result.stderr


# Fine DAC invariants

def dac_text(project):
    return (project / "cells" / "pta_dac.spice").read_text()


def write_dac(project, text):
    (project / "cells" / "pta_dac.spice").write_text(text)


def failed_rows(result):
    return sorted(re.findall(r"^FAIL  (\w+):", result.stdout, flags=re.M))


def segment_lines(text):
    return [line for line in text.splitlines() if "res_xhigh_po" in line and line.startswith("X")]


def test_dac_rows_pass_on_the_committed_netlist(project):
    result = check(project)
    for row in ("dac_gmd0", "dac_step", "dac_vref_minus", "dac_vref_plus", "dac_taps", "dac_tree"):
        assert re.search(rf"^pass  {row}:", result.stdout, flags=re.M), row


def test_segment_lengthened_past_one_pct_of_a_step_fails(project):
    # 2.5 % more on segment 30 moves tap 31 by about 0.6 of that, 1.5 % of its step
    text = dac_text(project)
    line = segment_lines(text)[30]
    drawn = re.search(r"L=(\S+)", line).group(1)
    longer = line.replace(f"L={drawn}", f"L={float(drawn) * 1.025:.3f}")
    write_dac(project, text.replace(line, longer))
    result = check(project)
    assert result.returncode == 1
    assert failed_rows(result) == ["dac_taps"]


def test_segment_lengthened_by_half_a_pct_of_a_step_passes(project):
    text = dac_text(project)
    line = segment_lines(text)[30]
    drawn = re.search(r"L=(\S+)", line).group(1)
    longer = line.replace(f"L={drawn}", f"L={float(drawn) * 1.003:.3f}")
    write_dac(project, text.replace(line, longer))
    assert check(project).returncode == 0


def test_swapped_switch_gates_fail_the_tree(project):
    text = dac_text(project)
    lines = [line for line in text.splitlines() if re.match(r"^X\S+ \S+ F0B? ", line)]
    first, second = lines[0], lines[1]
    gate_first, gate_second = first.split()[2], second.split()[2]
    swapped = text.replace(first, first.replace(f" {gate_first} ", f" {gate_second} ", 1)) \
        .replace(second, second.replace(f" {gate_second} ", f" {gate_first} ", 1))
    write_dac(project, swapped)
    result = check(project)
    assert result.returncode == 1
    assert failed_rows(result) == ["dac_tree"]


def test_vref_minus_off_equation_17_fails(project):
    text = dac_text(project)
    minus = re.search(r"vref_minus (\S+)", text).group(1)
    write_dac(project, text.replace(f"vref_minus {minus}", f"vref_minus {float(minus) + 0.001:.10g}"))
    result = check(project)
    assert result.returncode == 1
    assert "dac_vref_minus" in failed_rows(result)


def test_missing_segment_fails(project):
    text = dac_text(project)
    write_dac(project, text.replace(segment_lines(text)[10] + "\n", ""))
    result = check(project)
    assert result.returncode != 0
    assert "string segments" in result.stderr


def test_dac_without_note_fails(project):
    text = dac_text(project)
    write_dac(project, "\n".join(line for line in text.splitlines() if not line.startswith("* fine:")) + "\n")
    result = check(project)
    assert result.returncode != 0
    assert "no fine note line" in result.stderr
