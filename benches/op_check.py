#!/usr/bin/env python3
"""Operating point of a deck run: no transient fallback, and cap-held nodes at their schematic levels.

usage: op_check.py [--reference CELL]   (as a signoff post script)

With --reference, the deck prints the DC level of each cap-held node as
level_NAME. When CELL is simulated extracted, the same deck is run again on
its schematic, and every level must lie within WINDOW_V of the schematic's.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

FALLBACK = "Transient op"
# The extracted core puts the X nodes 8 to 14 mV from the schematic's, while a
# node that lost its DC path is off by hundreds of mV.
WINDOW_V = 0.05
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class OperatingPointError(Exception):
    pass


def check_log(text, name="run.log"):
    if "Doing analysis" not in text:
        raise OperatingPointError(f"{name} holds no analysis")
    if FALLBACK in text:
        raise OperatingPointError(f"{name}: the operating point needed ngspice's transient fallback, so cap-held nodes and chokes did not hold their DC")


def levels(text):
    """The last value of every 'level_NAME = number' line."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(level_\w+)\s*=\s*({NUMBER})\s*$", text):
        found[name.lower()] = float(value)
    return found


def subckt_span(lines, cell):
    start = next((i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
    if start is None:
        raise OperatingPointError(f"no subcircuit {cell} in the run's cells")
    end = next((i for i in range(start, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise OperatingPointError(f"subcircuit {cell} has no .ends")
    return start, end


def instances(lines):
    """(instance, subcircuit) of the x lines among lines."""
    return [(words[0], words[-1]) for words in (line.split() for line in lines)
            if words and words[0][0].lower() == "x" and "=" not in words[-1]]


def is_flat(cells_text, cell):
    lines = cells_text.split("\n")
    start, end = subckt_span(lines, cell)
    body = [line.split("$")[0] for line in lines[start + 1:end]]
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", cells_text)}
    return not any(child.lower() in defined for _, child in instances(body))


def schematic_cells(cells_text, cell, folder):
    """The run's cells with CELL's extracted subcircuit swapped for its schematic and the leaves under it."""
    lines = cells_text.split("\n")
    start, end = subckt_span(lines, cell)
    kept = "\n".join(lines[:start] + lines[end + 1:])
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", kept)}
    added, todo, children = [], [cell], []
    while todo:
        name = todo.pop()
        if name.lower() in defined:
            continue
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise OperatingPointError(f"no schematic {path}")
        text = path.read_text()
        text = re.sub(r"(?im)^\s*\.include\s+.*$", "", text)
        defined |= {found.lower() for found in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
        added.append(text)
        found = instances([line.split("$")[0] for line in text.split("\n")])
        if name == cell:
            children = [instance for instance, _ in found]
        todo += [child for _, child in found if not child.lower().startswith("sky130_")]
    return kept + "\n" + "\n".join(added), children


def schematic_names(deck, cell, children):
    """Undoes the sign-off's renaming of xdut.x1.n to xdut.x1_n for the instances of CELL."""
    for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}\s*$", deck):
        for child in children:
            deck = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.{re.escape(child)})_", lambda match: f"{match[1]}.", deck)
    return deck


def reference_levels(folder, cell, schematics):
    folder = Path(folder)
    cells_text, children = schematic_cells((folder / "cells.spice").read_text(), cell, schematics)
    work = folder / "reference"
    work.mkdir(exist_ok=True)
    (work / "cells.spice").write_text(cells_text)
    (work / "run.sp").write_text(schematic_names((folder / "run.sp").read_text(), cell, children))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / "run.log").write_text(text)
    if result.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b", text):
        raise OperatingPointError(f"the schematic reference failed, see {work}/run.log")
    check_log(text, "the schematic reference")
    return levels(text)


def compare(measured, reference, window=WINDOW_V):
    """The largest distance from the schematic level; raises if a level is missing or off its window."""
    if not measured:
        raise OperatingPointError("the deck printed no level_ values")
    missing = sorted(set(measured) - set(reference))
    if missing:
        raise OperatingPointError(f"the schematic reference has no {', '.join(missing)}")
    distances = {name: abs(value - reference[name]) for name, value in measured.items()}
    off = {name: distance for name, distance in distances.items() if distance > window}
    if off:
        listed = ", ".join(f"{name} {measured[name]:.4f} V against {reference[name]:.4f} V" for name in sorted(off))
        raise OperatingPointError(f"off the schematic's level by more than {window * 1e3:g} mV: {listed}")
    return max(distances.values())


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    cell = None
    if len(argv) == 3 and argv[1] == "--reference":
        cell = argv[2]
    elif len(argv) != 1:
        raise SystemExit(__doc__)
    try:
        text = Path(folder, "run.log").read_text()
        check_log(text)
        if cell:
            measured = levels(text)
            if is_flat(Path(folder, "cells.spice").read_text(), cell):
                reference = reference_levels(folder, cell, Path.cwd() / "spice")
            else:
                reference = measured
            print(f"level_offset_mv = {1e3 * compare(measured, reference):.4g}")
    except (OperatingPointError, OSError) as error:
        raise SystemExit(f"op_check: {error}")


if __name__ == "__main__":
    main(sys.argv)
