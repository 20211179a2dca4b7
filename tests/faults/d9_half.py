#!/usr/bin/env python3
# Writer of the d9_half fault patch

import difflib
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
PATCH = ROOT / "tests" / "faults" / "d9_half.patch"
CELLS = ("pta_mirror_n", "pta_mirror_p")
RAILS = {"nfet": "VSS", "pfet": "AVDD"}

HEADER = """\
Deliberate test bug: half of the D9 leg (A4 of the main bank) of CM1 and of
CM3 is turned into dummy stacks, in the committed netlists and layout scripts.
dewgm size would refuse such a plan, so the fault's build only redraws the
layouts, and the mirror_gain row must catch it (word 5 at about -50 %).
Written by tests/faults/d9_half.py from the committed views.

"""


def d9_stacks(netlist):
    """Names of the main-bank stacks whose cascode drives y_d9, in file order."""
    names = []
    for line in netlist.splitlines():
        match = re.match(r"^X(main_r\d+_c\d+)_c y_d9 ", line)
        if match:
            names.append(match.group(1))
    return names


def halve_netlist(netlist, names):
    lines = []
    for line in netlist.splitlines(keepends=True):
        match = re.match(r"^X(main_r\d+_c\d+)_([mc]) \S+ \S+ \S+ (\S+) (sky130_fd_pr__(\w+)_g5v0d10v5) (.*)$",
                         line, re.S)
        if match and match.group(1) in names:
            rail = RAILS[match.group(5)]
            line = f"X{match.group(1)}_{match.group(2)} {rail} {rail} {rail} {match.group(3)} " \
                   f"{match.group(4)} {match.group(6)}"
        lines.append(line)
    return "".join(lines)


def halve_layout(script, count):
    lines = []
    changed = 0
    for line in script.splitlines(keepends=True):
        if line.startswith("place main_D9 ") and changed < count:
            line = line.replace("place main_D9 ", "place main_dummy ", 1)
            changed += 1
        lines.append(line)
    if changed != count:
        raise SystemExit(f"d9_half: the layout script has {changed} D9 stacks, not {count}")
    return "".join(lines)


def main(argv):
    root = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT
    output = pathlib.Path(argv[2]) if len(argv) > 2 else PATCH
    patch = HEADER
    for cell in CELLS:
        netlist_path = root / "cells" / f"{cell}.spice"
        layout_path = root / "layout" / f"{cell}.tcl"
        if not netlist_path.is_file() or not layout_path.is_file():
            raise SystemExit(f"d9_half: {cell} has no committed netlist or layout script under {root}")
        netlist = netlist_path.read_text()
        script = layout_path.read_text()

        # Halve the leg, the first stacks in drawing order
        names = d9_stacks(netlist)
        if len(names) < 2 or len(names) % 2:
            raise SystemExit(f"d9_half: {cell} has {len(names)} D9 stacks, cannot halve them")
        if script.count("place main_D9 ") != len(names):
            raise SystemExit(f"d9_half: {cell} netlist and layout script differ in D9 stacks")
        half = names[: len(names) // 2]
        print(f"d9_half: {cell}, {len(half)} of {len(names)} D9 stacks become dummies")

        for path, before, after in ((netlist_path, netlist, halve_netlist(netlist, half)),
                                    (layout_path, script, halve_layout(script, len(half)))):
            name = str(path.relative_to(root))
            patch += "".join(difflib.unified_diff(before.splitlines(keepends=True),
                                                  after.splitlines(keepends=True),
                                                  f"a/{name}", f"b/{name}"))

    output.write_text(patch)
    print(f"d9_half: wrote {output}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
