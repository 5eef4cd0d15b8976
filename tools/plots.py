#!/usr/bin/env python3
"""Datasheet plots from the runs of a sign-off and the model records."""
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


def gate_falls(time, gate):
    """Times at which the gate column falls through half of its swing."""
    half = (max(gate) + min(gate)) / 2
    return [time[i] for i in range(1, len(time)) if gate[i - 1] >= half > gate[i]]


def windows_plot(runs, records, out):
    # transistor levels 1 ns after each gate of the hit cycle closes, ahead of
    # the strobe, which follows the last gate by 3 ns and kicks the output
    rows = [line.split() for line in (runs / "detect" / "tt" / "detect_wave.txt").read_text().split("\n")[1:] if line.strip()]
    time = [float(row[0]) for row in rows]
    output = [float(row[1]) * 1e3 for row in rows]
    falls = gate_falls(time, [float(row[3]) for row in rows])
    if len(falls) < 32:
        raise ValueError(f"the detection waveform has {len(falls)} gates, not 32")
    counts = list(range(1, 33))
    transistor = [interpolate(time, output, fall + 1e-9) for fall in falls[:32]]
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    axis.plot(counts, [n * transistor[0] for n in counts], "k--", lw=1, label="n x first step, tt")
    axis.plot(counts, transistor, "o", ms=3, label="transistors, tt")
    for corner in CORNERS:
        path = records / f"windows_{corner}.csv"
        if path.exists():
            levels = [float(line.split(",")[1]) for line in path.read_text().split("\n")[1:] if line.strip()]
            axis.plot(counts, levels, lw=1, label=f"model, {corner}")
    axis.set_xlabel("windows")
    axis.set_ylabel("integrator output (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def interpolate(xs, ys, x):
    for i in range(1, len(xs)):
        if xs[i] >= x:
            return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1])
    raise ValueError(f"{x} is past the waveform")


def offset_plot(runs, out):
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for place, corner in enumerate(CORNERS):
        values = [figures(log)["residual_mv"] for log in sorted((runs / "offset").glob(f"{corner}_sample_*/run.log"))]
        axis.plot([place] * len(values), values, "o", ms=3, alpha=0.6)
    axis.axhline(1.0, color="k", ls="--", lw=1)
    axis.axhline(-1.0, color="k", ls="--", lw=1)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("residual offset at the VGA input (mV)")
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def noise_plot(runs, out):
    shares = ["vga", "core", "bias", "other"]
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    bottom = [0.0] * len(CORNERS)
    for share in shares:
        heights = []
        for corner in CORNERS:
            values = figures(runs / "noise" / corner / "run.log")
            heights.append(values["en_nv"] ** 2 * values[f"share_{share}_pct"] / 100)
        axis.bar(CORNERS, heights, bottom=bottom, label=share)
        bottom = [b + h for b, h in zip(bottom, heights)]
    axis.axhline(64, color="k", ls="--", lw=1, label="limit, 8 nV/rtHz")
    axis.set_ylabel("input noise power (nV^2/Hz)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(out)


def detection_plot(records, out):
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for path in sorted(records.glob("detection_*.csv")):
        rows = [line.split(",") for line in path.read_text().split("\n")[1:] if line.strip()]
        corner = path.stem.split("_", 1)[1]
        axis.plot([float(r[0]) for r in rows], [float(r[1]) for r in rows], "o-", ms=3, lw=1, label=f"detection, {corner}")
        axis.plot([float(r[0]) for r in rows], [float(r[2]) for r in rows], "x--", ms=3, lw=1, label=f"false alarm, {corner}")
    axis.set_xlabel("echo amplitude (mV differential, 1 ns)")
    axis.set_ylabel("probability per cycle")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def main(argv):
    runs = Path(argv[1] if len(argv) > 1 else "build/signoff/regal_echo/spec")
    out = Path(argv[2] if len(argv) > 2 else "doc/img")
    records = Path(argv[3] if len(argv) > 3 else "build/records")
    out.mkdir(parents=True, exist_ok=True)
    gain_plot(runs, out / "vga_gain.png")
    detect_plot(runs, out / "detect_tt.png")
    windows_plot(runs, records, out / "windows.png")
    offset_plot(runs, out / "residual_offset.png")
    noise_plot(runs, out / "noise_shares.png")
    detection_plot(records, out / "detection_probability.png")


if __name__ == "__main__":
    main(sys.argv)
