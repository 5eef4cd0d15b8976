#!/usr/bin/env python3
"""Loop gain by double injection, judged on the measures that exist in the run.

usage: loop_break.py DECK negative|positive [--from FREQ] [--open CELL PATH SIDE NET INSTANCE:TERMINAL ...]

With --open, the named terminals (1-based, as in the instance line) move from
NET to NET_brk inside a copy of CELL, whose instance in the deck is PATH (for
example xcore.xgm). SIDE says which side of the break they are on: "load" when
they receive the loop signal (a gate), "driver" when they deliver it. Without
--open the deck holds its own top-level probes vbrk (load to driver) and ibrk
(into the load side).

A negative loop prints pm_deg at its 0 dB crossings; a positive loop, which
must stay under unity gain at every frequency, prints gain_margin_db.
"""
import math
import os
import re
import subprocess
import sys

STOP_HZ = "10g"
FALLBACK = "Transient op"


class LoopError(Exception):
    pass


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


def top_probes(deck):
    """Load and driver nodes of the deck's own vbrk, which must inject 1 V of AC."""
    found = re.findall(r"(?im)^vbrk\s+(\S+)\s+(\S+)\s+.*\bac\s+1\b", deck)
    if len(found) != 1 or not re.search(r"(?im)^ibrk\s+0\s+" + re.escape(found[0][0]) + r"\s", deck):
        raise ValueError("the deck needs one vbrk from the load to the driver with ac 1, and ibrk from 0 into the load")
    return found[0]


def control(kind, load, driver, vbrk, ibrk, start):
    lines = [
        ".control",
        "set num_threads=1",
        f"ac dec 40 {start} {STOP_HZ}",
        f"let tv = -v({driver})/v({load})",
        f"alter @{vbrk}[acmag]=0",
        f"alter @{ibrk}[acmag]=1",
        f"ac dec 40 {start} {STOP_HZ}",
        f"let idl = -i({vbrk})",
        "let ti = -idl/(1 + idl)",
        "let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)",
        "let tdb = db(t)",
        "let tph = 180*cph(t)/pi",
        f"meas ac dc_gain_db find tdb at={start}",
        f"meas ac dc_phase find tph at={start}",
        "meas ac peak_gain_db max tdb",
    ]
    if kind == "negative":
        lines += [
            "meas ac fu_first when tdb=0 fall=1",
            "meas ac phase_first find tph at=fu_first",
            "meas ac fu_last when tdb=0 fall=last",
            "meas ac phase_last find tph at=fu_last",
        ]
    return "\n".join(lines + [".endc"])


def read_measures(text):
    """The 'name = number' lines of a run, with names in lower case. A failed measure is left out."""
    failed = {name.lower() for name in re.findall(r"(?im)^\s*(?:error: measure\s+(\S+))", text)}
    failed |= {name.lower() for name in re.findall(r"(?im)^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed", text)}
    values = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", text):
        if name.lower() not in failed:
            values[name.lower()] = float(number)
    return values


def judge(kind, measures):
    """The figures of a loop from its measures; raises LoopError when the loop can't be judged or breaks its kind."""
    def need(*names):
        missing = [name for name in names if name not in measures or not math.isfinite(measures[name])]
        if missing:
            raise LoopError(f"no measure {', '.join(missing)}")
        return [measures[name] for name in names]

    dc_gain, dc_phase, peak = need("dc_gain_db", "dc_phase", "peak_gain_db")
    figures = {"dc_gain_db": dc_gain, "peak_gain_db": peak}
    if kind == "positive":
        # T = -(return ratio), so a positive loop starts near 180 degrees
        if abs(dc_phase) < 90:
            raise LoopError(f"the loop is negative at low frequency (phase {dc_phase:.1f} deg)")
        if peak >= 0:
            raise LoopError(f"the positive loop reaches {peak:.2f} dB")
        return figures | {"gain_margin_db": -peak}

    if abs(dc_phase) >= 90:
        raise LoopError(f"the loop is positive at low frequency (phase {dc_phase:.1f} deg)")
    if dc_gain <= 0:
        raise LoopError(f"the loop gain starts at {dc_gain:.2f} dB and never crosses 0 dB")
    fu_first, phase_first, fu_last, phase_last = need("fu_first", "phase_first", "fu_last", "phase_last")
    margins = {180 + phase_first: fu_first, 180 + phase_last: fu_last}
    worst = min(margins)
    return figures | {"pm_deg": worst, "fu_hz": margins[worst]}


def parse_arguments(argv):
    if len(argv) < 3 or argv[2] not in ("negative", "positive"):
        raise SystemExit(__doc__)
    deck, kind, rest = argv[1], argv[2], argv[3:]
    start, opening = "1k", None
    while rest:
        if rest[0] == "--from" and len(rest) > 1:
            start, rest = rest[1], rest[2:]
        elif rest[0] == "--open" and len(rest) > 5 and rest[3] in ("load", "driver"):
            cell, path, side, net = rest[1:5]
            opening, rest = (cell, path, side, net, parse_terminals(rest[5:])), []
        else:
            raise SystemExit(__doc__)
    return deck, kind, start, opening


def write_run(deck_path, kind, start, opening, workdir, header, netlist_path):
    with open(netlist_path) as handle:
        netlist = handle.read()
    with open(deck_path) as handle:
        title, body = handle.read().split("\n", 1)
    if re.search(r"(?im)^\.control\b", body):
        raise LoopError(f"{deck_path} has a .control block of its own")

    if opening:
        cell, path, side, net, terminals = opening
        netlist = open_loop(netlist, cell, side, net, terminals)
        broken = f"{path}.{net}_brk"
        load, driver = (broken, f"{path}.{net}") if side == "load" else (f"{path}.{net}", broken)
        vbrk, ibrk = f"v.{path}.vbrk", f"i.{path}.ibrk"
    else:
        load, driver = top_probes(body)
        vbrk, ibrk = "vbrk", "ibrk"
    with open(os.path.join(workdir, "cells_open.spice"), "w") as handle:
        handle.write(netlist)

    # the deck's own includes (levels above the cells) are taken from the deck's folder
    folder = os.path.dirname(os.path.abspath(deck_path))
    body = re.sub(r"(?im)^\.include\s+(\S+)", lambda match: f".include {os.path.normpath(os.path.join(folder, match[1]))}", body)
    body = re.sub(r"(?im)^\.end\s*$", "", body).rstrip()
    run = os.path.join(workdir, "run.sp")
    with open(run, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include cells_open.spice\n{body}\n\n"
                     f"{control(kind, load, driver, vbrk, ibrk, start)}\n.end\n")
    return run


def main(argv):
    deck, kind, start, opening = parse_arguments(argv)
    workdir = os.environ["SIGNOFF_DIR"]
    try:
        run = write_run(deck, kind, start, opening, workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        result = subprocess.run(["ngspice", "-b", os.path.basename(run)], cwd=workdir, capture_output=True, text=True)
        with open(os.path.join(workdir, "loop.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b(?!: measure)", result.stdout + result.stderr):
            raise LoopError("ngspice failed, see loop.log")
        if FALLBACK in result.stdout:
            raise LoopError("the operating point needed ngspice's transient fallback")
        figures = judge(kind, read_measures(result.stdout))
    except (LoopError, ValueError) as error:
        raise SystemExit(f"loop_break: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
