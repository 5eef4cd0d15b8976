#!/usr/bin/env python3
"""Model bench: block runs give the real-number model its parameters, one transistor cycle its reference.

usage: model_bench.py   (as a signoff command bench, from the project's root)
"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
STEP_NS = 0.02
ECHO = (0.26, 0.1, 1.0, 8e-3)        # start after the gate, edge, edge spacing (ns), height (V)
SERVO_OFFSET = 30e-3                 # core.sp vos
HELD = (40e-3, 250e-3)               # core.sp va and vb


class BenchError(Exception):
    pass


# Decks

def inline(path, subckts, seen=None):
    """The deck's text with its includes written in, leaving out files that define listed cells."""
    seen = seen or set()
    out = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            out.append(line)
            continue
        target = (Path(path).parent / match[1].strip("\"'")).resolve()
        if target in seen:
            continue
        seen.add(target)
        text = target.read_text()
        defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
        if defined and defined <= subckts:
            continue
        out.extend(inline(target, subckts, seen).splitlines())
    return "\n".join(out)


def local_images(deck, workdir):
    """Copies each cosimulation image into the run folder and points the deck at the copy.

    The Icarus cosimulation finds no ports in an image whose path holds a dot
    (such as a mktemp folder), so the copy gets a plain name, as the sign-off's
    own decks do.
    """
    def copy(match):
        source = Path(match[1].replace("$ROOT", str(ROOT)))
        if not source.is_file():
            raise BenchError(f"no cosimulation image {source}")
        target = workdir / f"cosim{copy.count}"
        copy.count += 1
        shutil.copyfile(source, target)
        return f'sim_args=["./{target.name}"]'
    copy.count = 0
    return re.sub(r'sim_args=\["([^"]+)"\]', copy, deck)


def listed_cells(netlist):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)}


def run_deck(name, body, workdir, header, netlist):
    """Runs a deck body under the sign-off's header and cells, returns its printed figures."""
    title, rest = body.split("\n", 1)
    deck = workdir / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}\n".replace("$ROOT", str(ROOT)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = r"^Error|simulation\(s\) aborted|Timestep too small|mismatched XSPICE/co-simulator"
    if result.returncode != 0 or re.search(failed, result.stdout + result.stderr, re.M | re.I):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    return figures(result.stdout)


def figures(text):
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return [values[name] for name in names]


# VGA

def fit_poles(frequency, response):
    """Two real poles and a delay fitted to the normalised response from 20 MHz to 2 GHz."""
    band = (frequency >= 20e6) & (frequency <= 2e9)
    f, h = frequency[band], response[band]
    best = None
    for p1 in np.geomspace(50e6, 3e9, 60):
        for p2 in np.geomspace(p1, 10e9, 40):
            shape = 1 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
            # delay from the leftover phase, least squares through the origin
            rest = np.unwrap(np.angle(h / shape))
            delay = max(0.0, -np.sum(rest * f) / np.sum(f * f) / (2 * np.pi))
            model = shape * np.exp(-2j * np.pi * f * delay)
            error = np.sum(np.abs(model - h) ** 2)
            if best is None or error < best[0]:
                best = (error, p1, p2, delay)
    if best is None:
        raise BenchError("no AC points in the fit band")
    return best[1:]


def highpass_corner(frequency, response):
    """The coupling corner from where the low-frequency magnitude crosses 1/sqrt(2)."""
    low = frequency < 20e6
    magnitude = np.abs(response[low])
    if magnitude[0] > 0.707 or magnitude[-1] < 0.707:
        raise BenchError("the high-pass corner is outside the AC sweep")
    return float(np.interp(0.707, magnitude, frequency[low]))


def echo(t_ns):
    start, edge, spacing, height = ECHO
    rise = np.clip((t_ns - start) / edge, 0, 1)
    fall = np.clip((t_ns - start - spacing) / edge, 0, 1)
    return height * (rise - fall)


def linear_pulse(gain, p1, p2, delay, t_ns):
    """The echo through the gain, the two poles and the delay, stepped as the model steps."""
    a1 = 1 - math.exp(-2 * math.pi * p1 * STEP_NS * 1e-9)
    a2 = 1 - math.exp(-2 * math.pi * p2 * STEP_NS * 1e-9)
    pole1 = pole2 = 0.0
    out = []
    for value in gain * echo(t_ns - delay):
        pole1 += (value - pole1) * a1
        pole2 += (pole1 - pole2) * a2
        out.append(pole2)
    return np.array(out)


def output_limit(linear, target_area):
    """v_limit with which v_limit tanh(linear / v_limit) has the transistors' pulse area."""
    def area(limit):
        return np.sum(limit * np.tanh(linear / limit)) * STEP_NS
    if area(100.0) <= target_area:
        return 100.0
    low, high = 1e-3, 100.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if area(middle) < target_area else (low, middle)
    return math.sqrt(low * high)


def input_limit(ratio, small, large):
    """v_limit with which tanh(large / v) / tanh(small / v) equals the measured ratio."""
    if ratio >= large / small * (1 - 1e-6):
        return 100.0
    if ratio <= 1:
        raise BenchError(f"held-input ratio {ratio} is not above 1")
    low, high = 1e-3, 100.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        value = math.tanh(large / middle) / math.tanh(small / middle)
        low, high = (middle, high) if value < ratio else (low, middle)
    return math.sqrt(low * high)


# Integrator core

def core_parameters(levels, servo):
    """Gm/C, the gate's window, compression, loss, pedestal and servo figures from core.sp's levels."""
    va, vb = HELD
    steps = np.diff(levels)
    pedestal = steps[0]
    if np.mean(levels[6:8]) <= 0:
        raise BenchError("held inputs left no level to read the loss from")
    loss = -np.mean(steps[6:8] - pedestal) / np.mean(levels[6:8])
    # what each held input added, with the window's own loss put back
    added = steps - pedestal + loss * levels[:-1]
    full, large, late_half, early_half, middle = added[1:6]
    if middle <= 0 or full <= 0:
        raise BenchError("held inputs left no step")
    k = middle / (va * 1.0)
    full_gain = full / va
    servo_steps = np.diff(servo)
    early = (servo_steps[0] - pedestal) / (full_gain * SERVO_OFFSET)
    late = (servo_steps[4] - pedestal) / (full_gain * SERVO_OFFSET)
    return {
        "gm.k_per_ns": k,
        "gm.t_open_ns": 1.5 - early_half / (k * va),
        "gm.t_close_ns": 1.5 + late_half / (k * va),
        "gm.v_limit": input_limit(large / full, va, vb),
        "gm.loss_pct": 100 * loss,
        "gm.pedestal_mv": 1000 * pedestal,
        "servo.residual_pct": 100 * early,
        "servo.droop_pct_per_us": -100 * (late - early) / 7.6,
    }


def capture(step, k, t_open, t_close, t_ns, v2):
    inside = (t_ns >= t_open) & (t_ns < t_close)
    area = np.trapezoid(v2[inside], t_ns[inside])
    return step / (k * area)


# Bench

def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    cells = listed_cells(netlist)
    params = {}

    core = run_deck("core", inline(ROOT / "benches/model/core.sp", cells), workdir, header, netlist)
    levels = need(core, *[f"level_{i}" for i in range(9)])
    servo = need(core, *[f"servo_{i}" for i in range(6)])
    params.update(core_parameters(np.array(levels), np.array(servo)))

    vga = run_deck("vga", inline(ROOT / "benches/model/vga.sp", cells), workdir, header, netlist)
    gains = need(vga, *[f"gain_db_{code}" for code in range(8)])
    params.update({f"vga.gain_db_{code}": gain for code, gain in enumerate(gains)})
    ac = np.loadtxt(workdir / "vga_ac.txt")
    response = (ac[:, 1] + 1j * ac[:, 2]) / 10 ** (gains[7] / 20)
    p1, p2, delay = fit_poles(ac[:, 0], response)
    pulse = np.loadtxt(workdir / "vga_pulse.txt")
    t_ns, v2 = pulse[:, 0] * 1e9 - 100.0, pulse[:, 1]
    grid = np.arange(0.0, 30.0, STEP_NS)
    linear = linear_pulse(10 ** (gains[7] / 20), p1, p2, delay, grid)
    target = np.trapezoid(np.interp(grid, t_ns, v2), grid)
    params.update({
        "vga.f_highpass_hz": highpass_corner(ac[:, 0], response),
        "vga.f_pole1_hz": p1,
        "vga.f_pole2_hz": p2,
        "vga.delay_ns": delay * 1e9,
        "vga.v_limit": output_limit(linear, target),
    })
    step, = need(vga, "capture_step_mv")
    params["gm.capture"] = capture(step / 1000, params["gm.k_per_ns"], params["gm.t_open_ns"],
                                   params["gm.t_close_ns"], t_ns, v2)

    comparator = run_deck("comparator", inline(ROOT / "benches/comparator.sp", cells), workdir, header, netlist)
    offset, kick = need(comparator, "offset_mv", "kick_held_mv")
    threshold = re.search(r"^\.param\s+vth\s*=\s*(\S+)", (ROOT / "benches/detect_harness.inc").read_text(), re.M)
    if not threshold:
        raise BenchError("no vth in the detection harness")
    params.update({
        "comparator.threshold_mv": 1000 * float(threshold[1]),
        "comparator.offset_mv": offset,
        "comparator.kick_held_mv": kick,
    })

    (workdir / "model_params.txt").write_text("".join(f"{name} {value:.6g}\n" for name, value in params.items()))
    for name, value in params.items():
        print(f"{name.replace('.', '_')} = {value:.6g}")

    # transistor reference, the detection bench's first cycle
    detect = inline(ROOT / "benches/detect.sp", cells)
    detect = re.sub(r"(?ms)^\.control.*?^\.endc", REFERENCE_CONTROL, detect)
    detect = local_images(detect, workdir)
    reference, = need(run_deck("cycle", detect, workdir, header, netlist), "reference_mv")

    # the model's 100 cycles
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
    image = workdir / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(image), *sources,
                    str(ROOT / "rtl/sequencer.sv"), str(ROOT / "benches/model/model_tb.sv")],
                   check=True, cwd=workdir)
    result = subprocess.run(["vvp", "-n", str(image), "+model_params=model_params.txt"],
                            cwd=workdir, capture_output=True, text=True)
    (workdir / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("the model run failed, see model.log")
    model = figures(result.stdout)
    cycles, out32, hits, false_alarms = need(model, "cycles", "out32_mv", "hits", "false_alarms")

    print(f"reference_mv = {reference:.4f}")
    print(f"out32_mv = {out32:.4f}")
    print(f"hits = {hits:.0f}")
    print(f"false_alarms = {false_alarms:.0f}")
    print(f"cycles = {cycles:.0f}")
    print(f"error_pct = {100 * abs(out32 - reference) / reference:.4f}")


REFERENCE_CONTROL = """.control
set num_threads=1
set xtrtol=7
save v(strobe) v(vdd) v(xchan.intp) v(xchan.intn)
tran 10n 10.70u
meas tran vdd_level find v(vdd) at=10n
let half = vdd_level/2
let out_diff = v(xchan.intp) - v(xchan.intn)
meas tran out_hit find out_diff when v(strobe)=half rise=1
let reference_mv = 1000*out_hit
print reference_mv
.endc"""


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, OSError, KeyError) as error:
        sys.exit(f"model bench: {error}")
