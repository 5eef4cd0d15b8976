#!/usr/bin/env python3
"""Figures that pick a worst case, from the values a deck printed in its run.log."""
import os
import re
import sys

STEP_DB = 24 / 7
CODES = 8


def read_values(path):
    """Every 'name = number' line. A name printed with something else is kept as None."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    values[match[1]] = float(match[2])
                except ValueError:
                    values[match[1]] = None
    return values


def need(values, names):
    missing = [name for name in names if name not in values]
    garbled = [name for name in names if name in values and values[name] is None]
    if missing or garbled:
        raise ValueError(f"not printed: {', '.join(missing) or '-'}; not a number: {', '.join(garbled) or '-'}")
    return [values[name] for name in names]


def vga_gain(values):
    gains = need(values, [f"gain_db_{k}" for k in range(CODES)])
    margins = need(values, [f"vds_margin_mv_{k}" for k in range(CODES)])
    steps = [later - earlier for earlier, later in zip(gains, gains[1:])]
    return {
        "step_error_db": max(abs(step - STEP_DB) for step in steps),
        "gain_error_db": max(abs(gain - (6 + STEP_DB * k)) for k, gain in enumerate(gains)),
        "vds_margin_mv": min(margins),
    }


def windows(values):
    v0, v1, v31, v32, d0, d32, z0, z4 = need(values, ["v0", "v1", "v31", "v32", "d0", "d32", "z0", "z4"])
    step1, step32 = v1 - v0, v32 - v31
    if step1 <= 0:
        raise ValueError(f"the first window's step is {step1 * 1e3:.4g} mV, so the echo did not integrate")

    # Echo loss: the drop of the step over the cycle, against the voltage held
    loss_echo = 100 * (step1 - step32) / (v31 - v0)

    # Droop: the drift per gate with the input tied, less the offset step at zero output
    drift, offset_step = (d32 - d0) / 32, (z4 - z0) / 4
    loss_droop = -100 * (drift - offset_step) / ((d0 + d32) / 2 - v0)

    out32 = v32 - v0
    return {
        "step1_mv": 1e3 * step1,
        "step32_mv": 1e3 * step32,
        "out32_mv": 1e3 * out32,
        "loss_echo_pct": loss_echo,
        "loss_droop_pct": loss_droop,
        "loss_pct": max(loss_echo, loss_droop, key=abs),
        "linearity_error_pct": 100 * abs(out32 - 32 * step1) / (32 * step1),
    }


BENCHES = {"vga_gain": vga_gain, "windows": windows}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: figures.py {{{'|'.join(BENCHES)}}} [run.log]")
    path = argv[2] if len(argv) > 2 else os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    for name, value in BENCHES[argv[1]](read_values(path)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
