#!/usr/bin/env python3
"""Runs a loop-gain deck on a copy of the cells whose loop is opened inside one subcircuit.

usage: loop_break.py DECK CELL SIDE NET INSTANCE:TERMINAL [INSTANCE:TERMINAL ...]

The named terminals (1-based, as in the instance line) move from NET to NET_brk
inside CELL. SIDE says which side of the break they are on: "load" when they
receive the loop signal (a gate), "driver" when they deliver it (a follower's
source). The copy gets a series probe vbrk from the load side to the driver side
and a current probe ibrk into the load side, as in benches/cmfb_loop.sp, and the
deck finds them as v.XINST.vbrk and i.XINST.ibrk.
"""
import os
import re
import subprocess
import sys


def open_loop(netlist, cell, side, net, terminals):
    lines = netlist.split("\n")
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
    if start is None:
        raise ValueError(f"no subcircuit {cell}")
    end = next(i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I))

    broken = f"{net}_brk"
    for instance, terminal in terminals:
        found = [i for i in range(start + 1, end) if lines[i].split() and lines[i].split()[0].lower() == instance.lower()]
        if len(found) != 1:
            raise ValueError(f"{cell} has {len(found)} lines for {instance}")
        words = lines[found[0]].split()
        if terminal < 1 or terminal >= len(words) or words[terminal] != net:
            raise ValueError(f"terminal {terminal} of {instance} is not on {net}: {lines[found[0]]}")
        words[terminal] = broken
        lines[found[0]] = " ".join(words)

    load, driver = (broken, net) if side == "load" else (net, broken)
    probes = [f"vbrk {load} {driver} dc 0 ac 1", f"ibrk 0 {load} dc 0 ac 0"]
    return "\n".join(lines[:end] + probes + lines[end:])


def parse_terminals(words):
    terminals = []
    for word in words:
        match = re.fullmatch(r"(\w+):(\d+)", word)
        if not match:
            raise ValueError(f"not INSTANCE:TERMINAL: {word}")
        terminals.append((match[1], int(match[2])))
    if not terminals:
        raise ValueError("no terminal to move")
    return terminals


def main(argv):
    if len(argv) < 6 or argv[3] not in ("load", "driver"):
        raise SystemExit(__doc__)
    deck, cell, side, net = argv[1:5]
    terminals = parse_terminals(argv[5:])
    workdir = os.environ["SIGNOFF_DIR"]

    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        patched = open_loop(handle.read(), cell, side, net, terminals)
    with open(os.path.join(workdir, "cells_open.spice"), "w") as handle:
        handle.write(patched)

    with open(deck) as handle:
        title, body = handle.read().split("\n", 1)
    # the deck's own includes (levels above the cells) are taken from the deck's folder
    folder = os.path.dirname(os.path.abspath(deck))
    body = re.sub(r"(?im)^\.include\s+(\S+)", lambda match: f".include {os.path.normpath(os.path.join(folder, match[1]))}", body)
    run = os.path.join(workdir, "run.sp")
    with open(run, "w") as handle:
        handle.write(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include cells_open.spice\n{body}")

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0 or "pm_deg =" not in result.stdout:
        sys.stderr.write(result.stderr)
        raise SystemExit("the loop deck did not print pm_deg")


if __name__ == "__main__":
    main(sys.argv)
