#!/usr/bin/env python3
# Mirror predictions against sign-off

import csv
import json
import math
import pathlib
import re
import sys

# Bounds of each comparison
SIGMA_BOUND = 0.25
POLE_BOUND = 0.25
GAIN_BOUND_PCT = 0.3

# Comparisons that miss and stay listed, as name: reason
LISTED_MISSES = {}

NUMBER = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class InputError(Exception):
    pass


def read_sheet(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: the bias sheet is missing; run dewgm size first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: line {error.lineno}: not JSON: {error.msg}") from None


def read_values(path):
    """Rows of sign-off's values.csv as {(row, where): value}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: sign-off wrote no values; run signoff first")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise InputError(f"{path}: line 1: no row, where and value columns")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise InputError(f"{path}: line {line}: value '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise InputError(f"{path}: line {line}: value '{record['value']}' is not finite")
            values[(record["row"], record["where"])] = value
    return values


def read_printed(path):
    """Figures that a bench printed as 'name = number'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: the bench log is missing")
    figures = {}
    for line, text in enumerate(path.read_text().splitlines(), start=1):
        match = NUMBER.match(text)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise InputError(f"{path}: line {line}: '{match.group(2)}' is not a number") from None
    return figures


def need(table, key, source):
    if key not in table:
        raise InputError(f"{source}: no figure {key}")
    return table[key]


def word0_sigma(sheet):
    """Predicted sigma of CM3's word 0 alone, its A1 leg against its sub reference."""
    groups = {group["group"]: group["sigma_pct"] for group in sheet["budget"]["groups"]}
    return math.hypot(need(groups, "cm3_D6", "bias sheet"), need(groups, "cm3_sref", "bias sheet"))


def bank_pole_mhz(sheet, corner, mirror):
    for pole in sheet["budget"]["poles"]:
        if pole["corner"] == corner and pole["mirror"] == mirror:
            return pole["pole_hz"] / 1e6
    raise InputError(f"bias sheet: no pole of {mirror} at {corner}")


def ratio_errors_pct(sheet):
    """Predicted error of each word's ratio to word 10 against r^(c-10), from the counts."""
    coarse = sheet["coarse"]
    words = {word["word"]: word["drawn"] for word in coarse["words"]}
    top = need(words, 10, "bias sheet")
    return {word: 100 * (words[word] / top / coarse["r"] ** (word - 10) - 1) for word in range(10)}


def worst(pairs):
    """Key and size of the largest absolute deviation."""
    key = max(pairs, key=lambda item: abs(pairs[item]))
    return key, pairs[key]


def comparisons(sheet, values, printed):
    """Rows of (name, predicted, measured, deviation, bound, unit)."""
    rows = []

    # Word-0 sigma against 40 samples
    predicted = word0_sigma(sheet)
    measured = need(values, ("mirror_sigma", "tt, sigma of 40 samples"), "values.csv")
    rows.append(("word0_sigma", predicted, measured, measured / predicted - 1, SIGMA_BOUND, "relative"))

    # Bank poles against the AC bench, every corner
    for row, mirror in (("mirror_main_pole", "cm3_main"), ("mirror_sub_pole", "cm3_sub")):
        for corner in ("tt", "ss", "ff"):
            predicted = bank_pole_mhz(sheet, corner, mirror)
            measured = need(values, (row, corner), "values.csv")
            rows.append((f"{mirror}_pole_{corner}", predicted, measured, measured / predicted - 1,
                         POLE_BOUND, "relative"))

    # Word ratios against the tt mirrorgain run
    predicted = ratio_errors_pct(sheet)
    deviations = {word: need(printed, f"w{word}_error_pct", "mirrorgain log") - predicted[word]
                  for word in range(10)}
    word, deviation = worst(deviations)
    rows.append((f"word_gain_w{word}", predicted[word], printed[f"w{word}_error_pct"], deviation,
                 GAIN_BOUND_PCT, "points"))
    return rows


def report(rows, listed=LISTED_MISSES):
    missed = 0
    for name, predicted, measured, deviation, bound, unit in rows:
        size = abs(deviation)
        if size <= bound:
            verdict = "pass"
        elif name in listed:
            verdict = f"miss (listed: {listed[name]})"
        else:
            verdict = "FAIL"
            missed += 1
        shown = f"{100 * deviation:+.1f} %" if unit == "relative" else f"{deviation:+.3f} points"
        limit = f"{100 * bound:.0f} %" if unit == "relative" else f"{bound} points"
        print(f"{verdict:5} {name}: predicted {predicted:.4g}, measured {measured:.4g}, {shown} (bound {limit})")
    return missed


def main(argv):
    root = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path("build/signoff/dewgm")
    sheet_path = pathlib.Path(argv[2]) if len(argv) > 2 else pathlib.Path("build/pta/bias.json")
    try:
        rows = comparisons(read_sheet(sheet_path), read_values(root / "spec" / "values.csv"),
                           read_printed(root / "spec" / "mirrorgain" / "tt" / "run.log"))
    except InputError as error:
        print(f"second method: {error}")
        return 1
    missed = report(rows)
    print(f"second method: {len(rows) - missed} passed, {missed} failed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
