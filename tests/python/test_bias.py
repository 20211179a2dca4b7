# Coarse invariants re-checked from the bias sheet

import json

import numpy as np
import pytest

from conftest import ROOT

SHEET = ROOT / "build" / "pta" / "bias.json"
TABLE_III = ["000001", "000010", "000011", "000100", "000111", "001000",
             "001111", "010000", "011111", "100000", "111111"]


@pytest.fixture(scope="module")
def coarse():
    if not SHEET.is_file():
        pytest.fail(f"{SHEET} is missing; run make first")
    return json.loads(SHEET.read_text())["coarse"]


def test_r_is_the_positive_root(coarse):
    roots = np.roots([-1.0, 1.0, 1.0])
    assert coarse["r"] == pytest.approx(roots.max(), abs=1e-7)
    assert coarse["r"] > 0
    assert abs(1 + coarse["r"] - coarse["r"] ** 2) < 1e-7


def test_legs_follow_equation_24(coarse):
    r = coarse["r"]
    powers = [leg["power"] for leg in coarse["legs"]]
    gains = np.array([leg["nominal"] for leg in coarse["legs"]])

    assert powers == [-10, -9, -7, -5, -3, -1]
    assert gains == pytest.approx(r ** np.array(powers, dtype=float), rel=1e-7)


def test_drawn_fingers_give_every_word_within_1_pct(coarse):
    r = coarse["r"]
    reference = coarse["reference_fingers"]
    fingers = np.array([leg["fingers"] for leg in coarse["legs"]], dtype=float)

    for word in range(11):
        bits = np.array([int(bit) for bit in reversed(TABLE_III[word])])
        gain = bits @ fingers / reference
        assert abs(gain / r ** (word - 10) - 1) <= 0.01, f"word {word}"


def test_words_match_table_iii(coarse):
    patterns = [word["pattern"] for word in coarse["words"]]
    assert patterns == TABLE_III + ["111111"] * 5


def test_fine_range_exceeds_r(coarse):
    fine_range = coarse["fine_step"] ** 63
    assert fine_range == pytest.approx(coarse["fine_range"], rel=1e-7)
    assert fine_range > coarse["r"]
    assert coarse["overlap_pct"] == pytest.approx((fine_range / coarse["r"] - 1) * 100, rel=1e-6)


def test_sheet_figures_against_the_architecture(coarse):
    # Reference design values of the architecture: 15.7 % overlap, range 230
    assert coarse["overlap_pct"] == pytest.approx(15.7, abs=0.05)
    assert coarse["total_range"] == pytest.approx(230, abs=0.5)
    assert coarse["reference_fingers"] == 987
