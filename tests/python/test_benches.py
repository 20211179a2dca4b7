# Bench inputs against the bias sheet

import copy
import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("second_method", ROOT / "tools" / "second_method.py")
second = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(second)

BENCHES = ROOT / "benches"

# Currents of each bench, at f = 63 (iref) and f = 0 (iref_f0)
CURRENTS = {
    "mirrorgain.sp": ("iref", "iref_f0"),
    "mirrorpole.sp": ("iref", "iref_f0"),
    "mirrorsigma.sp": ("iref",),
    "char/mirrorsigma_words.sp": ("iref",),
}


def deck(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text(f"bench\n{text}\n.end\n")
    return second.read_parameters(path)


def small_sheet(cm3=None, cm1=None, current=98.876404e-9, k=3.8102393):
    cm3 = cm3 or {}
    cm1 = cm1 or {}
    words = [{"word": word, "cm3_sigma_pct": cm3.get(word, 1.0), "cm1_sigma_pct": cm1.get(word, 0.5)}
             for word in range(11)]
    return {"coarse": {"main_reference": 89},
            "fine": {"k": k},
            "budget": {"words": words,
                       "units": [{"mirror": "cm3_main", "unit_current_a": current},
                                 {"mirror": "cm1_main", "unit_current_a": current}]}}


# Drawn design

def test_mirrorsigma_measures_the_worst_mid_word(sheet):
    path = BENCHES / "mirrorsigma.sp"
    words = second.mid_words(second.read_parameters(path), path)
    print(f"mirrorsigma measures CM3 at word {words['cm3']} and CM1 at word {words['cm1']}")
    problems = second.mid_word_problems(words, sheet)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("name", sorted(CURRENTS))
def test_bench_currents_follow_the_bias_sheet(sheet, name):
    path = BENCHES / name
    top, bottom = second.input_currents(sheet)
    print(f"bias sheet: I1 {top * 1e6:.4g} uA at f = 63, {bottom * 1e6:.4g} uA at f = 0")
    problems = second.current_problems(second.read_parameters(path), sheet, CURRENTS[name], path)
    assert not problems, "\n".join(problems)


# Mid word

@pytest.mark.parametrize("mirror, column", [("cm3", "cm3_sigma_pct"), ("cm1", "cm1_sigma_pct")])
def test_worst_mid_word_in_either_order(mirror, column):
    first = small_sheet(**{mirror: {5: 3.9, 6: 2.5}})
    last = small_sheet(**{mirror: {5: 2.5, 6: 3.9}})
    assert second.worst_mid_word(first, column) == (5, 3.9)
    assert second.worst_mid_word(last, column) == (6, 3.9)


def test_words_up_to_4_are_not_mid_words():
    assert second.worst_mid_word(small_sheet(cm3={0: 9.0, 4: 8.0, 9: 1.5}), "cm3_sigma_pct") == (9, 1.5)


def test_moved_worst_word_is_named():
    moved = small_sheet(cm3={5: 2.0, 7: 2.6}, cm1={5: 0.9, 6: 1.1})
    problems = second.mid_word_problems({"cm3": 5, "cm1": 5}, small_sheet(cm3={5: 2.0}, cm1={5: 0.9}))
    assert problems == []
    problems = second.mid_word_problems({"cm3": 5, "cm1": 5}, moved)
    assert len(problems) == 2
    assert problems[0] == ("mirrorsigma measures CM3 at word 5 (predicted 2.000 %), but the bias sheet's "
                           "largest cm3_sigma_pct above word 4 is at word 7 (2.600 %); set cm3_mid_word = 7")
    assert problems[1].startswith("mirrorsigma measures CM1 at word 5 (predicted 0.900 %)")
    assert problems[1].endswith("is at word 6 (1.100 %); set cm1_mid_word = 6")


def test_missing_sigma_column_fails():
    broken = small_sheet()
    del broken["budget"]["words"][8]["cm1_sigma_pct"]
    with pytest.raises(second.InputError, match="bias sheet word 8: no figure cm1_sigma_pct"):
        second.mid_word_problems({"cm3": 5, "cm1": 5}, broken)
    del broken["budget"]["words"][8]
    with pytest.raises(second.InputError, match="bias sheet: no word 8"):
        second.worst_mid_word(broken, "cm3_sigma_pct")


def test_mid_words_read_from_the_deck(tmp_path):
    parameters = deck(tmp_path, ".param iref=8.8u\n.param cm3_mid_word=5 cm1_mid_word = 7")
    assert second.mid_words(parameters, "bench.sp") == {"cm3": 5, "cm1": 7}


@pytest.mark.parametrize("text, message", [
    (".param cm3_mid_word=5", "bench.sp: no .param cm1_mid_word"),
    (".param cm3_mid_word=5 cm1_mid_word=five", "cm1_mid_word = 'five' is not a number"),
    (".param cm3_mid_word=5.5 cm1_mid_word=5", "cm3_mid_word = 5.5 is not a word from 5 to 10"),
    (".param cm3_mid_word=4 cm1_mid_word=5", "cm3_mid_word = 4 is not a word from 5 to 10"),
    (".param cm3_mid_word=5 cm1_mid_word=5\n.param cm1_mid_word=6", "cm1_mid_word is set 2 times"),
])
def test_missing_or_garbled_mid_word_fails(tmp_path, text, message):
    with pytest.raises(second.InputError, match=message):
        second.mid_words(deck(tmp_path, text), "bench.sp")


# Fine-end currents

def test_currents_from_the_sheet():
    top, bottom = second.input_currents(small_sheet())
    assert top == pytest.approx(8.8e-6, rel=1e-6)
    assert bottom == pytest.approx(8.8e-6 / 3.8102393, rel=1e-6)


@pytest.mark.parametrize("name, factor, passes", [
    ("iref", 1.0049, True), ("iref", 1.0051, False), ("iref", 0.9951, True), ("iref", 0.9949, False),
    ("iref_f0", 1.0049, True), ("iref_f0", 1.0051, False), ("iref_f0", 0.9951, True), ("iref_f0", 0.9949, False),
])
def test_current_just_inside_and_past_half_a_percent(tmp_path, name, factor, passes):
    currents = {"iref": 8.8e-6, "iref_f0": 8.8e-6 / 3.8102393}
    currents[name] *= factor
    parameters = deck(tmp_path, f".param iref={currents['iref']:.8e} iref_f0={currents['iref_f0']:.8e}")
    problems = second.current_problems(parameters, small_sheet(), ("iref", "iref_f0"), "bench.sp")
    assert (problems == []) is passes
    if not passes:
        assert problems[0].startswith(f"bench.sp: .param {name} = ")


def test_current_with_b_in_place_of_k_fails(tmp_path):
    # 8.8 uA over B^63 = 1.8717 is the f = 0 current that the review found wrong
    parameters = deck(tmp_path, ".param iref=8.8u iref_f0=4.7015u")
    problems = second.current_problems(parameters, small_sheet(), ("iref", "iref_f0"), "bench.sp")
    assert len(problems) == 1
    assert "iref_f0 = 4.702 uA, but the bias sheet gives 2.31 uA" in problems[0]


def test_spice_suffixes():
    parameters = {"a": ["2.3096u"], "b": ["2309.6n"], "c": ["2.3096e-6"], "d": ["0.0023096m"], "e": ["2.3096U"]}
    for name in parameters:
        assert second.parameter(parameters, name, "deck") == pytest.approx(2.3096e-6, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (".param iref=8.8u", "bench.sp: no .param iref_f0"),
    (".param iref=8.8u iref_f0=2.3x1u", "iref_f0 = '2.3x1u' is not a number"),
    (".param iref=8.8u iref_f0={iref/3.81}", "iref_f0 = '\\{iref/3.81\\}' is not a number"),
    (".param iref=8.8uA iref_f0=2.3096u", "iref = '8.8uA' is not a number"),
    (".param iref=8.8u iref_f0=2.3096u\n.param iref_f0=2.31u", "iref_f0 is set 2 times"),
])
def test_missing_or_garbled_current_fails(tmp_path, text, message):
    with pytest.raises(second.InputError, match=message):
        second.current_problems(deck(tmp_path, text), small_sheet(), ("iref", "iref_f0"), "bench.sp")


@pytest.mark.parametrize("edit, message", [
    (lambda sheet: sheet["fine"].pop("k"), "bias sheet fine: no figure k"),
    (lambda sheet: sheet["fine"].update(k="3.81"), "fine.k is '3.81', not a positive number"),
    (lambda sheet: sheet["budget"]["units"].pop(), "bias sheet units: no figure cm1_main"),
    (lambda sheet: sheet["coarse"].pop("main_reference"), "bias sheet coarse: no figure main_reference"),
])
def test_sheet_without_currents_fails(tmp_path, edit, message):
    broken = copy.deepcopy(small_sheet())
    edit(broken)
    parameters = deck(tmp_path, ".param iref=8.8u iref_f0=2.3096u")
    with pytest.raises(second.InputError, match=message):
        second.current_problems(parameters, broken, ("iref", "iref_f0"), "bench.sp")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(second.InputError, match="the deck is missing"):
        second.read_parameters(tmp_path / "none.sp")
