#!/usr/bin/env python3
# Mirror pair runs

import argparse
import concurrent.futures
import csv
import json
import math
import pathlib
import re
import shutil
import subprocess
import sys
import time

STUDY = pathlib.Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
SHEET = ROOT / "build" / "pta" / "bias.json"
RUNS = ROOT / "build" / "mirror_pair"
RESULTS = STUDY / "results.csv"

CELLS = ("pta_mirror_n", "pta_mirror_p")
MARGIN_CORNERS = ("tt", "ss")
MARGIN_WORDS = (0, 5, 6, 8, 10)

# Two ngspice runs at a time, each on one thread
PARALLEL = 2

# Largest distance of the closed loop's OUT from AVDD/2
BALANCE_V = 0.01

# Fingers shorter than this are the leg switches, which sit in triode when on
SWITCH_LENGTH = 0.75e-6

COLUMNS = ("corner", "word", "phase_margin_deg", "crossover_hz", "transfer_margin_deg",
           "transfer_crossover_hz", "hand_crossover_hz", "out_capacitance_f",
           "hand_crossover_out_hz", "transfer_1k", "two_w0_tau", "least_margin_v",
           "least_margin_finger")

NUMBER = re.compile(r"^(\w+) = (\S+)\s*$")

# Model prefix and cut-off model suffix of a name in the show listing
FINGER = re.compile(r"^m\.|\.(m\w*)?$")


class RunError(Exception):
    pass


def ports(path):
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            return [field.upper() for field in fields[2:]]
    raise RunError(f"{path}: no .subckt line")


def netlists(choice):
    """Netlist of each cell, their kind and a note on why that kind was used."""
    extracted = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS}
    schematic = {cell: ROOT / "cells" / f"{cell}.spice" for cell in CELLS}
    missing = [str(path.relative_to(ROOT)) for path in extracted.values() if not path.is_file()]

    # Default to the extracted cells once both exist
    if choice == "schematic":
        return schematic, "schematic", "schematic netlists, chosen with --netlists schematic"
    if choice is None and missing:
        return (schematic, "schematic",
                f"schematic netlists, because {' and '.join(missing)} is not there yet")
    if missing:
        raise RunError(f"{' and '.join(missing)} is missing; run signoff extract first")

    # Refuse an extraction older than the cell's ports
    for cell in CELLS:
        if ports(extracted[cell]) != ports(schematic[cell]):
            raise RunError(f"{extracted[cell].relative_to(ROOT)}: ports differ from "
                           f"cells/{cell}.spice; extract {cell} again")
    return extracted, "extracted", "extracted netlists"


def cases(sheet_path):
    """Runs as {(corner, word): loop}, the loop closed where the tool has a margin."""
    if not sheet_path.is_file():
        raise RunError(f"{sheet_path}: the bias sheet is missing; run dewgm size first")
    runs = {(corner, word): True for corner in MARGIN_CORNERS for word in MARGIN_WORDS}
    try:
        for row in json.loads(sheet_path.read_text())["budget"]["excess"]:
            runs.setdefault((row["corner"], int(row["word"])), False)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise RunError(f"{sheet_path}: no excess rows ({error!r})") from None
    return runs


def saturation(path):
    """Least |V_DS| - |V_DSAT| over the mirror and cascode fingers of one show listing."""
    if not path.is_file():
        raise RunError(f"{path}: ngspice listed no operating point")
    least = None
    count = 0
    block = {}
    lines = path.read_text().splitlines() + [""]
    for line in lines:
        fields = line.split()
        if fields:
            block[fields[0]] = fields[1:]
            continue
        if "device" not in block:
            block = {}
            continue

        # Skip the switches and the dummies, whose terminals are all on one rail
        for index, name in enumerate(block["device"]):
            try:
                vds, vgs, vdsat, length = (float(block[key][index]) for key in ("vds", "vgs", "vdsat", "l"))
            except (KeyError, IndexError, ValueError):
                raise RunError(f"{path}: no clean vds, vgs, vdsat and l for {name}") from None
            if length < SWITCH_LENGTH or (abs(vds) < 1e-6 and abs(vgs) < 1e-6):
                continue
            count += 1
            margin = abs(vds) - abs(vdsat)
            if least is None or margin < least[0]:
                least = (margin, FINGER.sub("", name))
        block = {}
    if least is None:
        raise RunError(f"{path}: no mirror finger in the listing")
    return least[0], least[1], count


def run(corner, word, loop, cells, kind):
    """One ngspice run in its own folder, with links to the deck and the netlists."""
    folder = RUNS / kind / f"{corner}_w{word}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in ("pair.cir", "bench.inc", "corners.lib"):
        (folder / name).symlink_to(STUDY / name)
    for cell, path in cells.items():
        (folder / f"{cell}.spice").symlink_to(path)

    command = ["ngspice", "-b", "-D", f"corner={corner}", "-D", f"word={word}"]
    if loop:
        command += ["-D", "loop"]
    start = time.monotonic()
    with (folder / "run.log").open("w") as log:
        subprocess.run(command + ["pair.cir"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       check=False)
    seconds = time.monotonic() - start

    # Collect the printed figures
    figures = {}
    for line in (folder / "run.log").read_text().splitlines():
        match = NUMBER.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    needed = ["avdd_v", "cload_f", "gmd_s", "transfer_1k", "two_w0_tau"]
    if loop:
        needed += ["loop_out_v", "phase_margin_deg", "crossover_hz", "transfer_crossover_size",
                   "transfer_margin_deg", "transfer_crossover_hz", "cells_out_f"]
    absent = [name for name in needed if name not in figures or not math.isfinite(figures[name])]
    if absent:
        raise RunError(f"{folder / 'run.log'}: no {', '.join(absent)}")

    # Refuse a loop that did not settle at AVDD/2
    if loop and abs(figures["loop_out_v"] - figures["avdd_v"] / 2) > BALANCE_V:
        raise RunError(f"{folder / 'run.log'}: OUT settled at {figures['loop_out_v']:.4f} V, "
                       f"not within {BALANCE_V * 1e3:.0f} mV of AVDD/2")

    # Take the least saturation margin of both operating points
    listings = ["saturation_hold.txt"] + (["saturation_loop.txt"] if loop else [])
    margins = [saturation(folder / name) for name in listings]
    least, finger, count = min(margins)

    row = {"corner": corner, "word": word, "transfer_1k": figures["transfer_1k"],
           "two_w0_tau": figures["two_w0_tau"], "least_margin_v": least,
           "least_margin_finger": finger}
    if loop:
        row["phase_margin_deg"] = figures["phase_margin_deg"]
        row["crossover_hz"] = figures["crossover_hz"]
        row["transfer_margin_deg"] = figures["transfer_margin_deg"]
        row["transfer_crossover_hz"] = figures["transfer_crossover_hz"]

        # Compute the hand crossover on the load alone and with the cells' own capacitance
        hand = figures["gmd_s"] * figures["transfer_crossover_size"] / (2 * math.pi)
        row["hand_crossover_hz"] = hand / figures["cload_f"]
        row["out_capacitance_f"] = figures["cells_out_f"]
        row["hand_crossover_out_hz"] = hand / (figures["cload_f"] + figures["cells_out_f"])
    return row, seconds, count


def number(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def main():
    parser = argparse.ArgumentParser(description="Run every case of the mirror pair study.")
    parser.add_argument("--netlists", choices=("extracted", "schematic"),
                        help="netlists to simulate (default: extracted once both cells have one)")
    parser.add_argument("--output", type=pathlib.Path, default=RESULTS,
                        help=f"table to write (default: {RESULTS.relative_to(ROOT)})")
    arguments = parser.parse_args()
    output = arguments.output.resolve()

    try:
        cells, kind, note = netlists(arguments.netlists)
        runs = cases(SHEET)
    except RunError as error:
        print(f"mirror_pair: {error}", file=sys.stderr)
        return 1
    sources = " and ".join(str(path.relative_to(ROOT)) for path in cells.values())
    print(f"mirror_pair: {len(runs)} runs on {sources}, {PARALLEL} at a time")

    # Run every case, two at a time
    rows = []
    failed = 0
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = {pool.submit(run, corner, word, loop, cells, kind): (corner, word)
                   for (corner, word), loop in sorted(runs.items())}
        for future in concurrent.futures.as_completed(futures):
            corner, word = futures[future]
            try:
                row, seconds, count = future.result()
            except RunError as error:
                print(f"mirror_pair: {corner} word {word} failed: {error}", file=sys.stderr)
                failed += 1
                continue
            rows.append(row)
            margin = (f", phase margin {row['phase_margin_deg']:.2f} deg"
                      if "phase_margin_deg" in row else "")
            print(f"mirror_pair: {corner} word {word} done in {seconds:.0f} s{margin}, "
                  f"2 w0 tau {row['two_w0_tau']:.4f}, least margin {row['least_margin_v']:.3f} V "
                  f"over {count} fingers", flush=True)
    if failed:
        print(f"mirror_pair: {failed} runs failed, {output.name} left as it was", file=sys.stderr)
        return 1

    # Write the table, the source on its first line
    order = {corner: index for index, corner in enumerate(("tt", "ss", "ff"))}
    rows.sort(key=lambda row: (order.get(row["corner"], len(order)), row["word"]))
    with output.open("w", newline="") as stream:
        command = " ".join(["python3 studies/mirror_pair/run.py"] + sys.argv[1:])
        stream.write(f"# written by {command} from {sources} ({note})\n")
        writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: number(value) for key, value in row.items()})
    print(f"mirror_pair: wrote {output} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
