# Second-method comparison of the mirror figures

import importlib.util
import json

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("second_method", ROOT / "tools" / "second_method.py")
second = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(second)

R = (1 + 5 ** 0.5) / 2


def sheet(sigma_d6=0.9, sigma_ref=0.3, main=10.0, sub=0.1):
    words = [{"word": word, "drawn": R ** (word - 10)} for word in range(11)]
    poles = [{"corner": corner, "mirror": mirror, "pole_hz": value * 1e6}
             for corner in ("tt", "ss", "ff") for mirror, value in (("cm3_main", main), ("cm3_sub", sub))]
    return {"coarse": {"r": R, "words": words},
            "budget": {"groups": [{"group": "cm3_D6", "sigma_pct": sigma_d6},
                                  {"group": "cm3_sref", "sigma_pct": sigma_ref}],
                       "poles": poles}}


def values(sigma=0.9, main=10.0, sub=0.1):
    table = {("mirror_sigma", "tt, sigma of 40 samples"): sigma}
    for corner in ("tt", "ss", "ff"):
        table[("mirror_main_pole", corner)] = main
        table[("mirror_sub_pole", corner)] = sub
    return table


def printed(errors=None):
    errors = errors or {}
    return {f"w{word}_error_pct": errors.get(word, 0.0) for word in range(10)}


def verdicts(rows):
    return {name: abs(deviation) <= bound for name, _, _, deviation, bound, _ in rows}


def test_matching_figures_pass():
    rows = second.comparisons(sheet(), values(sigma=(0.9 ** 2 + 0.3 ** 2) ** 0.5), printed())
    assert all(verdicts(rows).values())
    assert second.report(rows) == 0


def test_sigma_just_inside_and_just_past_25_pct():
    predicted = (0.9 ** 2 + 0.3 ** 2) ** 0.5
    inside = second.comparisons(sheet(), values(sigma=predicted * 1.249), printed())
    past = second.comparisons(sheet(), values(sigma=predicted * 1.251), printed())
    assert verdicts(inside)["word0_sigma"]
    assert not verdicts(past)["word0_sigma"]
    assert second.report(past) == 1


def test_pole_just_past_25_pct_below():
    rows = second.comparisons(sheet(), values(main=7.49, sigma=0.9487), printed())
    assert not verdicts(rows)["cm3_main_pole_ss"]
    rows = second.comparisons(sheet(), values(main=7.51, sigma=0.9487), printed())
    assert verdicts(rows)["cm3_main_pole_ss"]


def test_gain_just_past_0_3_points():
    rows = second.comparisons(sheet(), values(sigma=0.9487), printed({4: 0.301}))
    assert rows[-1][0] == "word_gain_w4"
    assert not verdicts(rows)["word_gain_w4"]
    rows = second.comparisons(sheet(), values(sigma=0.9487), printed({4: 0.299}))
    assert verdicts(rows)["word_gain_w4"]


def test_worst_word_in_either_order():
    first = second.comparisons(sheet(), values(sigma=0.9487), printed({0: -0.25, 9: 0.1}))
    last = second.comparisons(sheet(), values(sigma=0.9487), printed({0: 0.1, 9: -0.25}))
    assert first[-1][0] == "word_gain_w0"
    assert last[-1][0] == "word_gain_w9"


def test_listed_miss_does_not_fail():
    rows = second.comparisons(sheet(), values(sigma=2.0), printed())
    assert second.report(rows, listed={"word0_sigma": "known"}) == 0
    assert second.report(rows, listed={}) == 1


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(second.InputError, match="sign-off wrote no values"):
        second.read_values(tmp_path / "values.csv")
    with pytest.raises(second.InputError, match="bench log is missing"):
        second.read_printed(tmp_path / "run.log")
    with pytest.raises(second.InputError, match="bias sheet is missing"):
        second.read_sheet(tmp_path / "bias.json")

    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nmirror_sigma,tt,1.0x,%,layout\n")
    with pytest.raises(second.InputError, match="line 2: value '1.0x' is not a number"):
        second.read_values(garbled)

    columns = tmp_path / "columns.csv"
    columns.write_text("name,value\nmirror_sigma,1.0\n")
    with pytest.raises(second.InputError, match="line 1: no row, where and value columns"):
        second.read_values(columns)

    log = tmp_path / "garbled.log"
    log.write_text("w0_error_pct = 0.1\nw1_error_pct = 0.2?\n")
    with pytest.raises(second.InputError, match="line 2: '0.2\\?' is not a number"):
        second.read_printed(log)

    broken = tmp_path / "broken.json"
    broken.write_text("{\n  \"coarse\": \n")
    with pytest.raises(second.InputError, match="not JSON"):
        second.read_sheet(broken)


def test_missing_figure_fails():
    table = values(sigma=0.9487)
    del table[("mirror_main_pole", "ss")]
    with pytest.raises(second.InputError, match="no figure"):
        second.comparisons(sheet(), table, printed())
    with pytest.raises(second.InputError, match="no figure w3_error_pct"):
        logged = printed()
        del logged["w3_error_pct"]
        second.comparisons(sheet(), values(sigma=0.9487), logged)


def test_command_fails_without_sign_off(tmp_path):
    (tmp_path / "bias.json").write_text(json.dumps(sheet()))
    assert second.main(["second_method.py", str(tmp_path / "none"), str(tmp_path / "bias.json")]) == 1
