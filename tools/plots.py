#!/usr/bin/env python3
"""Datasheet plots from the runs of a sign-off: gain per code at every corner, and the detection waveform at tt."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def figures(log):
    text = Path(log).read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M)
            if re.fullmatch(r"[-+0-9.eE]+", value)}


def gain_plot(runs, out):
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    codes = list(range(8))
    axis.plot(codes, [6 + 24 * k / 7 for k in codes], "k--", lw=1, label="6 + 24k/7 dB")
    for corner in CORNERS:
        values = figures(runs / "vga_gain" / corner / "run.log")
        axis.plot(codes, [values[f"gain_db_{k}"] for k in codes], "o-", ms=3, lw=1, label=corner)
    axis.set_xlabel("gain code k")
    axis.set_ylabel("VGA gain at 10 MHz (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def detect_plot(runs, out):
    rows = [line.split() for line in (runs / "detect" / "tt" / "detect_wave.txt").read_text().split("\n")[1:] if line.strip()]
    time = [float(row[0]) * 1e6 for row in rows]
    output = [float(row[1]) * 1e3 for row in rows]
    det = [float(row[2]) for row in rows]
    fig, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.plot(time, output, lw=0.8, label="integrator output (mV)")
    axis.plot(time, [100 * value for value in det], lw=0.8, label="det x 100")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    fig.savefig(out)


def main(argv):
    runs = Path(argv[1] if len(argv) > 1 else "build/signoff/regal_echo/spec")
    out = Path(argv[2] if len(argv) > 2 else "doc/img")
    out.mkdir(parents=True, exist_ok=True)
    gain_plot(runs, out / "vga_gain.png")
    detect_plot(runs, out / "detect_tt.png")


if __name__ == "__main__":
    main(sys.argv)
