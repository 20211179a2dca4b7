#!/usr/bin/env python3
# Bias-sheet predictions against sign-off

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
WIRING_BOUND = 0.25
DAC_VOLTAGE_BOUND = 0.015
TAIL_RATIO_BOUND = 0.05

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


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def read_wiring(path):
    """Capacitance of the extracted netlist on every net, summed over its capacitors."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: the extracted netlist is missing; run signoff first")
    nets = {}
    for line, text in enumerate(path.read_text().splitlines(), start=1):
        fields = text.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", fields[3] if len(fields) > 3 else "")
        if len(fields) != 4 or not match:
            raise InputError(f"{path}: line {line}: capacitor cannot be read: {text}")
        try:
            value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
        except ValueError:
            raise InputError(f"{path}: line {line}: '{fields[3]}' is not a number") from None
        for net in fields[1:3]:
            nets[net] = nets.get(net, 0.0) + value
    if not nets:
        raise InputError(f"{path}: no capacitors")
    return nets


def wiring_rows(sheet, wiring):
    """Predicted wiring of each gate line against the extracted cells, in fF."""
    rows = []
    for line in need(sheet["budget"], "lines", "bias sheet"):
        cell = need(wiring, line["cell"], "extracted netlists")
        measured = need(cell, line["net"], f"extracted {line['cell']}") * 1e15
        predicted = line["wiring_f"] * 1e15
        rows.append((f"{line['mirror']}_wiring", predicted, measured, measured / predicted - 1,
                     WIRING_BOUND, "relative"))
    return rows


def need(table, key, source):
    if key not in table:
        raise InputError(f"{source}: no figure {key}")
    return table[key]


CELLS = ("pta_mirror_n", "pta_mirror_p")

# Sigma rows of sign-off and the groups of the bias sheet in each path
SIGMAS = (
    ("mirror_sigma", "cm3_w0_sigma", "cm3_sigma_pct"),
    ("mirror_sigma_cm1", "cm1_w0_sigma", "cm1_sigma_pct"),
)

# Pole rows of sign-off and the bank of the bias sheet that each measures
POLES = (
    ("mirror_main_pole", "cm3_main"),
    ("mirror_sub_pole", "cm3_sub"),
    ("mirror_cm1_main_pole", "cm1_main"),
    ("mirror_cm1_sub_pole", "cm1_sub"),
    ("mirror_cm2_pole", "cm2"),
    ("mirror_turn_pole", "turnaround"),
)


def word0_sigma(sheet, column):
    """Predicted sigma of a mirror's word 0 over every device in its path."""
    for word in sheet["budget"]["words"]:
        if word["word"] == 0:
            return need(word, column, "bias sheet word 0")
    raise InputError("bias sheet: no word 0")


def ratio_sigma(sheet):
    """Predicted sigma of CM2's output against its reference."""
    groups = {group["group"]: group["sigma_pct"] for group in sheet["budget"]["groups"]}
    return math.hypot(need(groups, "cm2_out", "bias sheet"), need(groups, "cm2_ref", "bias sheet"))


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

    # Word-0 and CM2 sigmas against 40 samples
    where = "tt, sigma of 40 samples"
    for row, name, column in SIGMAS:
        predicted = word0_sigma(sheet, column)
        measured = need(values, (row, where), "values.csv")
        rows.append((name, predicted, measured, measured / predicted - 1, SIGMA_BOUND, "relative"))
    predicted = ratio_sigma(sheet)
    measured = need(values, ("mirror_sigma_cm2", where), "values.csv")
    rows.append(("cm2_ratio_sigma", predicted, measured, measured / predicted - 1, SIGMA_BOUND, "relative"))

    # Bank poles against the AC bench, every corner
    for row, mirror in POLES:
        for corner in ("tt", "ss", "ff"):
            predicted = bank_pole_mhz(sheet, corner, mirror)
            measured = need(values, (row, corner), "values.csv")
            rows.append((f"{mirror}_pole_{corner}", predicted, measured, measured / predicted - 1,
                         POLE_BOUND, "relative"))

    # Word ratios of each mirror against the tt mirrorgain run
    predicted = ratio_errors_pct(sheet)
    for mirror in ("cm1", "cm3"):
        deviations = {word: need(printed, f"{mirror}_w{word}_error_pct", "mirrorgain log") - predicted[word]
                      for word in range(10)}
        word, deviation = worst(deviations)
        rows.append((f"{mirror}_word_gain_w{word}", predicted[word], printed[f"{mirror}_w{word}_error_pct"],
                     deviation, GAIN_BOUND_PCT, "points"))
    return rows


def fine_point(sheet, corner):
    for point in need(need(sheet, "fine", "bias sheet"), "corners", "bias sheet fine"):
        if point.get("corner") == corner:
            return point
    raise InputError(f"bias sheet: no fine operating point at {corner}")


def equation16(minus, plus, step, tap):
    return minus + (1 - step ** tap) / (1 - step ** 63) * (plus - minus)


def dac_rows(sheet, values, printed):
    """Predicted references and middle tap at tt, and the tail ratio at each corner."""
    rows = []
    point = fine_point(sheet, "tt")
    step = need(sheet["fine"], "step", "bias sheet fine")
    predicted = {
        "vref_minus_v": point["vref_minus"],
        "vref_plus_v": point["vref_plus"],
        "tap32_v": equation16(point["vref_minus"], point["vref_plus"], step, 32),
    }
    for name, value in predicted.items():
        measured = need(printed, name, "dactaps log")
        rows.append((f"dac_{name}", value, measured, measured - value, DAC_VOLTAGE_BOUND, "V"))
    for corner in ("tt", "ss", "ff"):
        value = fine_point(sheet, corner)["ratio"]
        measured = need(values, ("dac_tail_ratio", corner), "values.csv")
        rows.append((f"dac_tail_ratio_{corner}", value, measured, measured / value - 1,
                     TAIL_RATIO_BOUND, "relative"))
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
        if unit == "relative":
            shown, limit = f"{100 * deviation:+.1f} %", f"{100 * bound:.0f} %"
        elif unit == "V":
            shown, limit = f"{1e3 * deviation:+.1f} mV", f"{1e3 * bound:.0f} mV"
        else:
            shown, limit = f"{deviation:+.3f} points", f"{bound} points"
        print(f"{verdict:5} {name}: predicted {predicted:.4g}, measured {measured:.4g}, {shown} (bound {limit})")
    return missed


def main(argv):
    root = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path("build/signoff/dewgm")
    sheet_path = pathlib.Path(argv[2]) if len(argv) > 2 else pathlib.Path("build/pta/bias.json")
    try:
        sheet = read_sheet(sheet_path)
        values = read_values(root / "spec" / "values.csv")
        rows = comparisons(sheet, values, read_printed(root / "spec" / "mirrorgain" / "tt" / "run.log"))
        rows += dac_rows(sheet, values, read_printed(root / "spec" / "dactaps" / "tt" / "run.log"))
        wiring = {cell: read_wiring(root / "netlists" / f"{cell}.spice") for cell in CELLS}
        rows += wiring_rows(sheet, wiring)
    except InputError as error:
        print(f"second method: {error}")
        return 1
    missed = report(rows)
    print(f"second method: {len(rows) - missed} passed, {missed} failed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
