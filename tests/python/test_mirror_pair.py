# Mirror pair phase margins against the tool

import csv
import importlib.util
import json
import math
import pathlib

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("mirror_pair_run", ROOT / "studies" / "mirror_pair" / "run.py")
runner = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(runner)

RESULTS = ROOT / "studies" / "mirror_pair" / "results.csv"
SHEET = ROOT / "build" / "pta" / "bias.json"
CASES = ROOT / "tests" / "cases" / "mirror_pair"

# Sheet field of each corner's margin
CORNERS = ("tt", "ss")
WORDS = (0, 5, 6, 8, 10)
BOUND_DEG = 10.0

# Least V_DS - V_DSAT of every mirror and cascode finger
SATURATION_V = 0.1

# Cases that miss the bound and stay listed, as (corner, word): reason
LISTED_MISSES = {}


class CheckError(Exception):
    pass


def read_results(path, column="phase_margin_deg"):
    """One column of results.csv as {(corner, word): value}, rows without it left out."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: missing; run studies/mirror_pair/run.py")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# written by "):
        raise CheckError(f"{path}: line 1: no '# written by' line")

    reader = csv.DictReader(lines[1:])
    if not reader.fieldnames or not {"corner", "word", column} <= set(reader.fieldnames):
        raise CheckError(f"{path}: line 2: no corner, word and {column} columns")
    values = {}
    for line, record in enumerate(reader, start=3):
        if None in record or None in record.values():
            raise CheckError(f"{path}: line {line}: {len(reader.fieldnames)} fields expected")
        try:
            word = int(record["word"])
        except ValueError:
            raise CheckError(f"{path}: line {line}: word '{record['word']}' is not a number") from None

        # A run without the loop leaves the margin empty
        text = record[column]
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise CheckError(f"{path}: line {line}: {column} '{text}' is not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"{path}: line {line}: {column} '{text}' is not finite")
        key = (record["corner"], word)
        if key in values:
            raise CheckError(f"{path}: line {line}: {key[0]} word {word} is repeated")
        values[key] = value
    return values


def read_tool(path):
    """The tool's phase margins of bias.json as {(corner, word): degrees}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: missing; run make first")
    try:
        rows = json.loads(path.read_text())["budget"]["margins"]
        return {(row["corner"], int(row["word"])): float(row["phase_margin_deg"])
                for row in rows if row["corner"] in CORNERS and int(row["end"]) == 63}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{path}: no phase margins of the words ({error!r})") from None


def compare(simulated, tool):
    """Rows of (corner, word, simulated, tool, difference) for every case."""
    rows = []
    for corner in CORNERS:
        for word in WORDS:
            if (corner, word) not in simulated:
                raise CheckError(f"no simulated phase margin at {corner} word {word}")
            if (corner, word) not in tool:
                raise CheckError(f"the tool gives no phase margin at {corner} word {word}")
            value = simulated[(corner, word)]
            rows.append((corner, word, value, tool[(corner, word)], value - tool[(corner, word)]))
    return rows


def misses(results, sheet):
    """Cases past the bound that are not listed, printed with every row."""
    found = []
    for corner, word, simulated, predicted, difference in compare(read_results(results), read_tool(sheet)):
        verdict = "ok"
        if abs(difference) > BOUND_DEG:
            verdict = "listed" if (corner, word) in LISTED_MISSES else "MISS"
        print(f"mirror_pair: {corner} word {word:2d} simulated {simulated:6.2f} deg, "
              f"tool {predicted:6.2f} deg, {difference:+6.2f} deg {verdict}")
        if verdict == "MISS":
            found.append((corner, word, difference))
    return found


def triode(results):
    """Runs whose least finger is closer to triode than SATURATION_V, every margin case present."""
    least = read_results(results, "least_margin_v")
    for corner in CORNERS:
        for word in WORDS:
            if (corner, word) not in least:
                raise CheckError(f"no saturation margin at {corner} word {word}")
    return [(corner, word, value) for (corner, word), value in least.items() if value < SATURATION_V]


def test_simulated_margins_within_10_degrees_of_the_tool():
    assert misses(RESULTS, SHEET) == []


def test_every_finger_at_least_0_1_v_out_of_triode():
    assert triode(RESULTS) == []


# Fixtures

SMALL_SHEET = CASES / "bias.json"


def test_fixture_within_the_bound_passes():
    assert misses(CASES / "good.csv", SMALL_SHEET) == []


def test_just_past_the_bound_above_fails():
    assert misses(CASES / "high.csv", SMALL_SHEET) == [("tt", 6, pytest.approx(10.01))]


def test_just_past_the_bound_below_fails():
    assert misses(CASES / "low.csv", SMALL_SHEET) == [("ss", 10, pytest.approx(-10.01))]


@pytest.mark.parametrize("name, message", [
    ("absent.csv", "missing"),
    ("garbled.csv", "line 7: phase_margin_deg '7x.25' is not a number"),
    ("short.csv", "line 5: 13 fields expected"),
    ("no_source.csv", "line 1: no '# written by' line"),
    ("no_word.csv", "no simulated phase margin at tt word 8"),
    ("no_corner.csv", "no simulated phase margin at ss word 0"),
    ("repeated.csv", "line 8: tt word 10 is repeated"),
])
def test_damaged_results_fail(name, message):
    with pytest.raises(CheckError, match=message):
        misses(CASES / name, SMALL_SHEET)


def test_sheet_without_typical_margins_fails():
    with pytest.raises(CheckError, match="the tool gives no phase margin at tt word 0"):
        misses(CASES / "good.csv", CASES / "old_bias.json")


def test_finger_just_inside_triode_fails():
    assert triode(CASES / "good.csv") == []
    assert triode(CASES / "triode.csv") == [("ss", 5, pytest.approx(0.0999))]


@pytest.mark.parametrize("name", ["show.txt", "show_reversed.txt"])
def test_listing_gives_the_least_finger_in_either_order(name):
    least, finger, count = runner.saturation(CASES / name)
    assert least == pytest.approx(0.152605)
    assert finger == "xn.xsub_r11_c17_m"
    assert count == 3


@pytest.mark.parametrize("name, message", [
    ("show_absent.txt", "listed no operating point"),
    ("show_garbled.txt", "no clean vds, vgs, vdsat and l for m.xn.xsub_r11_c17_m.m"),
    ("show_short.txt", "no clean vds, vgs, vdsat and l for m.xn.xsub_r11_c17_m.m"),
    ("good.csv", "no mirror finger in the listing"),
])
def test_damaged_listing_fails(name, message):
    with pytest.raises(runner.RunError, match=message):
        runner.saturation(CASES / name)
