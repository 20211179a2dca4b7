#!/usr/bin/env python3
# Coarse decoder model against the Icarus table

import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORDS = range(16)
BITS = (11, 10, 9, 8, 7, 6)

# A level counts as a logic value within this fraction of DVDD of its rail
LEVEL_BAND = 0.1

NGSPICE_SECONDS = 120
FIGURE = re.compile(r"^([A-Za-z]\w*) = (\S*)$")
LEVEL_NAME = re.compile(r"w(\d+)_d(\d+)")


class CheckError(Exception):
    pass


def read_table(path):
    """Word -> pattern D11..D6, from the table that the Icarus testbench wrote."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no Icarus table; run make test-decoder first")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\d+) ([01]{6})", line.strip())
        if not match:
            raise CheckError(f"{path}: line {number}: '{line}' is not a word and a six-bit pattern")
        word = int(match[1])
        if word not in WORDS:
            raise CheckError(f"{path}: line {number}: word {word} is outside 0 to 15")
        if word in table:
            raise CheckError(f"{path}: line {number}: word {word} is given twice")
        table[word] = match[2]
    missing = [word for word in WORDS if word not in table]
    if missing:
        raise CheckError(f"{path}: no pattern for word {', '.join(map(str, missing))}")
    return table


def read_levels(text):
    """DVDD and {(word, bit): volts} from the figures that decoderop printed."""
    dvdd = None
    levels = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2]
        try:
            volts = float(value)
        except ValueError:
            raise CheckError(f"output line {number}: {name} = '{value}' is not a number") from None
        if not math.isfinite(volts):
            raise CheckError(f"output line {number}: {name} = {value} is not finite")
        if name == "dvdd":
            if dvdd is not None:
                raise CheckError(f"output line {number}: dvdd is printed twice")
            dvdd = volts
            continue
        key = LEVEL_NAME.fullmatch(name)
        if not key or int(key[1]) not in WORDS or int(key[2]) not in BITS:
            raise CheckError(f"output line {number}: {name} is not a figure of decoderop")
        key = (int(key[1]), int(key[2]))
        if key in levels:
            raise CheckError(f"output line {number}: {name} is printed twice")
        levels[key] = volts
    if dvdd is None:
        raise CheckError("the output has no dvdd figure")
    missing = [f"w{word}_d{bit}" for word in WORDS for bit in BITS if (word, bit) not in levels]
    if missing:
        raise CheckError(f"the output lacks {len(missing)} levels, first {missing[0]}")
    return dvdd, levels


def logic(volts, dvdd):
    """1 near DVDD, 0 near VSS, None anywhere else."""
    if abs(volts - dvdd) < LEVEL_BAND * dvdd:
        return 1
    if abs(volts) < LEVEL_BAND * dvdd:
        return 0
    return None


def compare(table, dvdd, levels):
    """Pattern of every word as read, and the mismatches against the table."""
    patterns = {}
    problems = []
    for word in WORDS:
        bits = [logic(levels[(word, bit)], dvdd) for bit in BITS]
        patterns[word] = "".join("?" if bit is None else str(bit) for bit in bits)
        for bit, value in zip(BITS, bits):
            volts = levels[(word, bit)]
            if value is None:
                problems.append(f"word {word}: D{bit} at {volts:.4g} V is neither 0 nor DVDD = {dvdd:.4g} V")
            elif str(value) != table[word][BITS.index(bit)]:
                problems.append(f"word {word}: D{bit} at {volts:.4g} V, Icarus gives {table[word]}")
    return patterns, problems


def run_deck(bench, model, dvdd, folder):
    """Output of the bench at one DVDD, run in its own folder with the model included."""
    bench = pathlib.Path(bench)
    model = pathlib.Path(model).resolve()
    for path in (bench, model):
        if not path.is_file():
            raise CheckError(f"{path}: no such file")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Add what sign-off supplies after the title line
    title, _, body = bench.read_text().partition("\n")
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n.param dvdd={dvdd}\n.include {model}\n{body}")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_SECONDS)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{deck}: ngspice ran past {NGSPICE_SECONDS} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"{deck}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    return result.stdout


def check(table, bench, model, dvdd, folder, report=print):
    """Mismatches of the model at one DVDD, printing the pattern of every word."""
    printed, levels = read_levels(run_deck(bench, model, dvdd, folder))
    if abs(printed - dvdd) > 1e-9 * dvdd:
        raise CheckError(f"the deck ran at dvdd = {printed} V, not {dvdd} V")
    patterns, problems = compare(table, dvdd, levels)
    for word in WORDS:
        verdict = "pass" if patterns[word] == table[word] else "FAIL"
        report(f"decoder op: dvdd {dvdd} V, word {word}, D11..D6 {patterns[word]}, Icarus {table[word]}, {verdict}")
    return problems


def main(argv):
    parser = argparse.ArgumentParser(description="Compare the XSPICE decoder in .op with the Icarus table.")
    parser.add_argument("--table", default=ROOT / "build" / "decoder" / "table.txt")
    parser.add_argument("--model", default=ROOT / "models" / "coarse_decoder.spice")
    parser.add_argument("--bench", default=ROOT / "benches" / "decoderop.sp")
    parser.add_argument("--out", default=ROOT / "build" / "decoder" / "op")
    parser.add_argument("--dvdd", type=float, nargs="+", default=[1.8, 1.62, 1.98])
    options = parser.parse_args(argv[1:])

    failed = 0
    try:
        table = read_table(options.table)
        for dvdd in options.dvdd:
            folder = pathlib.Path(options.out) / f"dvdd_{dvdd:g}"
            problems = check(table, options.bench, options.model, dvdd, folder)
            for problem in problems:
                print(f"decoder op: dvdd {dvdd} V, {problem}")
            print(f"decoder op: dvdd {dvdd} V, 16 words, {len(problems)} mismatched levels")
            failed += len(problems)
    except CheckError as error:
        print(f"decoder op: {error}")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
