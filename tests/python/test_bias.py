# Coarse invariants and the mirror budget re-checked from the bias sheet

import re

import numpy as np
import pytest

from conftest import ROOT

TABLE_III = ["000001", "000010", "000011", "000100", "000111", "001000",
             "001111", "010000", "011111", "100000", "111111"]
BITS = ["D11", "D10", "D9", "D8", "D7", "D6"]


@pytest.fixture(scope="module")
def coarse(sheet):
    return sheet["coarse"]


@pytest.fixture(scope="module")
def budget(sheet):
    return sheet["budget"]


def gains_from_counts(coarse):
    feed = coarse["feed"] / coarse["main_reference"]
    gains = {}
    for leg in coarse["legs"]:
        if leg["bank"] == "main":
            gains[leg["bit"]] = leg["units"] / coarse["main_reference"]
        else:
            gains[leg["bit"]] = feed * leg["units"] / coarse["sub_reference"]
    return gains


def test_r_is_the_positive_root(coarse):
    roots = np.roots([-1.0, 1.0, 1.0])
    assert coarse["r"] == pytest.approx(roots.max(), abs=1e-7)
    assert abs(1 + coarse["r"] - coarse["r"] ** 2) < 1e-7


def test_legs_follow_equation_24(coarse):
    r = coarse["r"]
    powers = [leg["power"] for leg in coarse["legs"]]
    gains = np.array([leg["nominal"] for leg in coarse["legs"]])
    assert powers == [-10, -9, -7, -5, -3, -1]
    assert gains == pytest.approx(r ** np.array(powers, dtype=float), rel=1e-7)


def test_legs_split_at_r_minus_5(coarse):
    banks = {leg["bit"]: leg["bank"] for leg in coarse["legs"]}
    assert banks == {"D6": "sub", "D7": "sub", "D8": "sub", "D9": "main", "D10": "main", "D11": "main"}


def test_every_word_within_half_a_pct_from_both_banks(coarse):
    r = coarse["r"]
    gains = gains_from_counts(coarse)
    for word in range(11):
        gain = sum(gains[bit] for bit, on in zip(BITS, TABLE_III[word]) if on == "1")
        assert abs(gain / r ** (word - 10) - 1) <= 0.005, f"word {word}"
        assert gain == pytest.approx(coarse["words"][word]["drawn"], rel=1e-6)


def test_words_match_table_iii(coarse):
    patterns = [word["pattern"] for word in coarse["words"]]
    assert patterns == TABLE_III + ["111111"] * 5


def test_fine_range_exceeds_r(coarse):
    fine_range = coarse["fine_step"] ** 63
    assert fine_range == pytest.approx(coarse["fine_range"], rel=1e-7)
    assert fine_range > coarse["r"]
    assert coarse["overlap_pct"] == pytest.approx((fine_range / coarse["r"] - 1) * 100, rel=1e-6)


def test_sheet_figures_against_the_architecture(coarse):
    # Reference design of the architecture: 15.7 % overlap, range 230, span 0.35 to 80 uS
    assert coarse["overlap_pct"] == pytest.approx(15.7, abs=0.05)
    assert coarse["total_range"] == pytest.approx(230, abs=0.5)
    assert coarse["gm_max"] / coarse["gm_min"] <= coarse["total_range"]
    assert coarse["units"] == coarse["main_reference"] + coarse["feed"] + coarse["sub_reference"] + sum(
        leg["units"] for leg in coarse["legs"])


def test_offset_at_word_0_from_the_group_sigmas(budget):
    # Word 0 is one sub leg: CM1 through its turnaround and feed, CM3 through the CM2 feed
    sigma = {group["group"]: group["sigma_pct"] / 100 for group in budget["groups"]}
    path = ["cm1_D6", "cm1_sref", "t_out", "t_ref", "cm1_feed", "cm1_ref",
            "cm3_D6", "cm3_sref", "cm2_feed", "cm2_ref"]
    total = np.sqrt(budget["swing_v"] ** 2 * sum(sigma[group] ** 2 for group in path)
                    + budget["input_offset_sigma_v"] ** 2)
    offset = next(entry for entry in budget["offsets"] if entry["code"] == "0,63")
    assert offset["sigma_mv"] == pytest.approx(total * 1e3, rel=1e-6)


def test_group_sigma_follows_pelgrom(sheet, budget):
    units = {unit["mirror"]: unit for unit in budget["units"]}
    for group in budget["groups"]:
        unit = units[group["mirror"]]
        constants = sheet["mismatch"][unit["kind"]]
        area = group["units"] * unit["w_um"] * unit["l_um"]
        expected = np.hypot(unit["gm_id_tt"] * constants["avt_v_um"], constants["abeta_um"]) / np.sqrt(area)
        assert group["sigma_pct"] == pytest.approx(100 * expected, rel=1e-6)


def test_budget_limits_hold_where_the_cells_were_sized(budget):
    drawn = [entry for entry in budget["offsets"] if entry["code"] in ("0,63", "10,63")]
    assert len(drawn) == 2 and max(entry["worst_mv"] for entry in drawn) <= 8.0
    sized = [row for row in budget["margins"] if row["end"] == 63 and row["corner"] == "ss"]
    assert len(sized) == 11 and min(row["phase_margin_deg"] for row in sized) >= 60.0
    assert min(entry["worst_pct"] for entry in budget["overlaps"]) >= 5.0
    assert budget["scope"] == "drawn"


def test_whole_code_space_is_covered(budget):
    assert {entry["code"] for entry in budget["offsets"]} == {f"{word},63" for word in range(11)}
    cases = {(row["word"], row["end"], row["corner"]) for row in budget["margins"]}
    assert cases == {(word, end, corner) for word in range(11) for end in (63, 0) for corner in ("tt", "ss", "ff")}
    assert len(budget["words"]) == 11 and len(budget["overlaps"]) == 10


def test_unmet_list_names_the_worst_of_each_kind(budget):
    # The sheet's list of misses over the whole code space, against the tables
    worst_offset = max(budget["offsets"], key=lambda entry: entry["worst_mv"])
    worst_margin = min(budget["margins"], key=lambda row: row["phase_margin_deg"])
    expected = []
    if worst_offset["worst_mv"] > 8.0:
        expected.append(("offset", f"at ({worst_offset['code'].replace(',', ', ')})"))
    if worst_margin["phase_margin_deg"] < 60.0:
        row = worst_margin
        expected.append(("phase_margin", f"at word {row['word']}, f = {row['end']}, {row['corner']}"))
    unmet = [(miss["limit"], miss["text"]) for miss in budget["unmet"]]
    assert [limit for limit, text in unmet] == [limit for limit, where in expected]
    for (limit, text), (_, where) in zip(unmet, expected):
        assert where in text


def test_excess_phase_at_every_corner(budget):
    corners = {entry["corner"] for entry in budget["excess"]}
    assert corners == {"tt", "ss", "ff"}
    assert all(entry["two_w0_tau"] > 0 for entry in budget["excess"])


@pytest.mark.parametrize("bench", ["mirrorgain", "mirrorsigma", "mirrorpole"])
def test_benches_feed_the_planned_currents(budget, coarse, bench):
    # The benches hold I1 and I2 as a number; it must follow the design
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    current = re.search(r"^\.param iref=(\S+)u$", text, flags=re.M)
    assert current, f"{bench}: no iref"
    assert float(current.group(1)) * 1e-6 == pytest.approx(budget["swing_v"] * coarse["gm_max"], rel=1e-9)
    assert re.search(r"^i1 \S+ 0 dc \{iref\}", text, flags=re.M), f"{bench}: I1 is not iref"
    assert re.search(r"^i2 \S+ 0 dc \{iref\}", text, flags=re.M), f"{bench}: I2 is not iref"


@pytest.mark.parametrize("cell", ["pta_mirror_n", "pta_mirror_p"])
def test_cell_guide_shows_the_sheets_placement(cell):
    markdown = (ROOT / "build" / "pta" / "bias.md").read_text()
    guide = (ROOT / "doc" / f"{cell}.md").read_text()
    section = markdown[markdown.index(f"## Cell {cell}"):]
    following = section.find("\n## ", 1)
    section = section if following < 0 else section[:following]
    maps = section[section.index("Placement of the"):].strip()
    assert maps in guide, f"doc/{cell}.md holds an old placement map; copy it from build/pta/bias.md"
