#!/usr/bin/env python3
"""Settling time after a supply ramp, from a wrdata table written with wr_singlescale and wr_vecnames."""
import os
import sys

RAMP_END_S = 10e-6
TAIL_S = 0.5e-6
TOLERANCE_V = 5e-3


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


def settle_time(time, values, ramp_end=RAMP_END_S, tail=TAIL_S, tolerance=TOLERANCE_V):
    """Time after ramp_end at which the signal last leaves tolerance of its final value (the mean of the tail)."""
    if time[-1] - tail <= ramp_end:
        raise ValueError("the run ends before the tail window")
    tail_values = [value for moment, value in zip(time, values) if moment >= time[-1] - tail]
    final = sum(tail_values) / len(tail_values)
    last_out = ramp_end
    for moment, value in zip(time, values):
        if moment > ramp_end and abs(value - final) > tolerance:
            last_out = moment
    return last_out - ramp_end


def worst(path):
    time, signals = read_table(path)
    if not signals:
        raise ValueError(f"{path}: no signal")
    times = {name: settle_time(time, values) for name, values in signals.items()}
    name = max(times, key=times.get)
    return name, times[name]


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ["SIGNOFF_DIR"], "startup.txt")
    name, seconds = worst(path)
    print(f"settle_us = {seconds * 1e6:.4f}")
    print(f"* slowest node {name}")


if __name__ == "__main__":
    main(sys.argv)
