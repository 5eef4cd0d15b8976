#!/usr/bin/env python3
"""Settling time after a supply ramp, with each node's final value held to a window around its operating point.

usage: settle.py [TABLE LOG]   (as a signoff post script: startup.txt and run.log in $SIGNOFF_DIR)

The table is written by wrdata with wr_singlescale and wr_vecnames. The log
holds the operating point of every node of the table as op_NAME = value.
"""
import os
import re
import sys

RAMP_END_S = 10e-6
TAIL_S = 0.5e-6
TOLERANCE_V = 5e-3
FALLBACK = "Transient op"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Final value against the operating point at full supply, in V. The hold
# nodes float on their caps once the start-up auto-zero ends, so their level
# comes from the auto-zero and not from an operating point (None): they count
# in the settling time only.
WINDOWS_V = {
    "bias_loop": 0.02,
    "vcm": 0.02,
    "vcmi": 0.02,
    "vga_cm": 0.02,
    "cmfb_out": 0.02,
    "dump_cm": 0.02,
    "hold_cm": None,
    "hold_diff": None,
}


def read_table(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: ragged table")
    columns = list(zip(*[[float(word) for word in row] for row in rows]))
    time = columns[0]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{path}: time does not increase")
    return time, dict(zip(names[1:], columns[1:]))


def read_operating_points(text):
    if FALLBACK in text:
        raise ValueError("an operating point needed ngspice's transient fallback")
    return {name: float(value) for name, value in re.findall(rf"(?m)^\s*op_(\w+)\s*=\s*({NUMBER})\s*$", text)}


def final_value(time, values, tail=TAIL_S):
    tail_values = [value for moment, value in zip(time, values) if moment >= time[-1] - tail]
    return sum(tail_values) / len(tail_values)


def settle_time(time, values, ramp_end=RAMP_END_S, tail=TAIL_S, tolerance=TOLERANCE_V):
    """Time after ramp_end at which the signal last leaves tolerance of its final value (the mean of the tail)."""
    if time[-1] - tail <= ramp_end:
        raise ValueError("the run ends before the tail window")
    final = final_value(time, values, tail)
    last_out = ramp_end
    for moment, value in zip(time, values):
        if moment > ramp_end and abs(value - final) > tolerance:
            last_out = moment
    return last_out - ramp_end


def off_window(time, signals, points, windows=None):
    """{node: (final, operating point)} of every node whose final value is off its window."""
    windows = WINDOWS_V if windows is None else windows
    unknown = sorted(set(signals) - set(windows))
    if unknown:
        raise ValueError(f"no window for {', '.join(unknown)}")
    judged = [name for name in signals if windows[name] is not None]
    missing = sorted(set(judged) - set(points))
    if missing:
        raise ValueError(f"no operating point for {', '.join(missing)}")
    finals = {name: final_value(time, signals[name]) for name in judged}
    return {name: (finals[name], points[name]) for name in judged if abs(finals[name] - points[name]) > windows[name]}


def worst(time, signals):
    if not signals:
        raise ValueError("no signal")
    times = {name: settle_time(time, values) for name, values in signals.items()}
    name = max(times, key=times.get)
    return name, times[name]


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table, log = argv[1:3] if len(argv) == 3 else (os.path.join(folder, "startup.txt"), os.path.join(folder, "run.log"))
    try:
        time, signals = read_table(table)
        with open(log) as handle:
            points = read_operating_points(handle.read())
        name, seconds = worst(time, signals)
        off = off_window(time, signals, points)
    except (ValueError, OSError) as error:
        raise SystemExit(f"settle: {error}")

    # A node off its window has not reached its operating point, so the
    # settling time is left unprinted and the row fails as unmeasured.
    print(f"nodes_off_window = {len(off)}")
    for node, (final, point) in sorted(off.items()):
        print(f"* {node} ends at {final:.4f} V against {point:.4f} V at its operating point")
    if not off:
        print(f"settle_us = {seconds * 1e6:.4f}")
        print(f"* slowest node {name}")
    if "hold_cm" in signals and "vcm" in signals:
        print(f"hold_vcm_mv = {1e3 * (final_value(time, signals['hold_cm']) - final_value(time, signals['vcm'])):.4g}")


if __name__ == "__main__":
    main(sys.argv)
