#!/usr/bin/env python3
"""Each block's share of the output noise power, from the device list that benches/noise.sp writes."""
import re
import sys

# first match wins, so the CMFB sources in gm_int come before the rest of it
BLOCKS = [
    ("vga", (".xs1.", ".xs2.")),
    ("cmfb", (".xcore.xgm.xmqp.", ".xcore.xgm.xmqn.", ".xcore.xcmfb.")),
    ("gm", (".xcore.xgm.",)),
    ("gc", (".xcore.xservo.",)),
    # the drawn core is extracted flat, so its devices lose their leaf names
    ("core", (".xcore.",)),
    ("bias", (".xbias.",)),
]


def read_densities(path):
    """Every 'onoise... = number' line as name -> output noise density in V/rtHz."""
    densities = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(onoise\S*)\s*=\s*(\S+)\s*$", line)
            if match:
                densities[match[1]] = float(match[2])
    if "onoise_spectrum" not in densities:
        raise ValueError(f"{path} has no onoise_spectrum")
    return densities


def device_totals(densities):
    """One entry a device: a name that extends another name is one of its components."""
    names = set(densities) - {"onoise_spectrum"}
    totals = {}
    for name in names:
        parts = [name[:i] for i, char in enumerate(name) if char in "._" and i > len("onoise_")]
        if not any(part in names for part in parts):
            totals[name] = densities[name]
    return totals


def shares(densities):
    totals = device_totals(densities)
    if not totals:
        raise ValueError("no device noise listed")
    power = densities["onoise_spectrum"] ** 2
    summed = sum(value ** 2 for value in totals.values())
    if abs(summed - power) > 0.01 * power:
        raise ValueError(f"device noise adds up to {summed:.4g} V^2/Hz against {power:.4g}")
    if not any("rbody" in name and value > 0 for name, value in totals.items()):
        raise ValueError("no poly resistor makes noise")

    result = {f"share_{block}_pct": 0.0 for block, _ in BLOCKS} | {"share_other_pct": 0.0}
    for name, value in totals.items():
        path = "." + name.split(".", 1)[1] + "."
        block = next((block for block, marks in BLOCKS if any(mark in path for mark in marks)), "other")
        result[f"share_{block}_pct"] += 100 * value ** 2 / power
    result["share_core_pct"] += sum(result[f"share_{block}_pct"] for block in ("cmfb", "gm", "gc"))
    return result


def main(argv):
    path = argv[1] if len(argv) > 1 else "noise_devices.txt"
    for name, value in shares(read_densities(path)).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv)
