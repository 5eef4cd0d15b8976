#!/usr/bin/env python3
"""Records too long for CI, run on the real-number model with a sign-off run's parameters and spreads.

usage: model_records.py SPEC_DIR CORNER OUT_DIR [SAMPLES] [JOBS]

SPEC_DIR is a sign-off run's spec folder: its model/CORNER/model_params.txt gives the
block parameters, and its values.csv the spreads (residual_offset and comparator_offset
at three sigma, input_noise). Two records are written to OUT_DIR:
detection_CORNER.md, the detection probability and false-alarm rate against the echo
amplitude over SAMPLES mismatch draws of 40 cycles each (none with SAMPLES 0), and
windows_CORNER.md, the output after each window of a cycle against the first window's
step times the count.
"""
import csv
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
AMPLITUDES_MV = [3.0, 3.25, 3.5, 3.75, 4.0, 4.25, 4.5, 4.75, 5.0, 6.0, 8.0]
CYCLES = 40
SEED = 11


class RecordError(Exception):
    pass


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise RecordError(f"{path}: not 'name value': {line!r}")
        params[words[0]] = float(words[1])
    return params


def spread(values_csv, row, corner):
    """A row's value at the corner, or its worst over the corners where it is judged.

    A sampled row has two lines a corner, "CORNER, 3sigma of N samples", for the
    mean minus and plus three sigma, and the larger magnitude is taken.
    """
    found = {}
    with open(values_csv) as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] == row:
                where = entry["where"].split(",")[0].strip()
                found[where] = max(found.get(where, 0.0), abs(float(entry["value"])))
    if not found:
        raise RecordError(f"{values_csv} has no row {row}")
    if corner in found:
        return found[corner], corner
    worst = max(found, key=found.get)
    return found[worst], worst


def draw(params, rng, residual_3sigma_mv, comparator_3sigma_mv):
    """One mismatch sample: comparator offset, and the residual offset as a pedestal per window.

    The residual offset is referred to the VGA input, so at the core input it is the top
    gain times larger, and a window integrates it over its width like a held input.
    """
    sample = dict(params)
    residual_core = rng.gauss(0, residual_3sigma_mv / 3) * 10 ** (params["vga.gain_db_7"] / 20)
    window_ns = params["gm.t_close_ns"] - params["gm.t_open_ns"]
    sample["gm.pedestal_mv"] = params["gm.pedestal_mv"] + residual_core * params["gm.k_per_ns"] * window_ns * params["gm.capture"]
    sample["comparator.offset_mv"] = params["comparator.offset_mv"] + rng.gauss(0, comparator_3sigma_mv / 3)
    return sample


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


def run_model(image, workdir, name, params, *plusargs):
    path = workdir / f"{name}.txt"
    path.write_text("".join(f"{key} {value:.8g}\n" for key, value in params.items()))
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={path.name}", *plusargs],
                            cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"model run {name} failed:\n{result.stdout[-1000:]}{result.stderr[-1000:]}")
    return figures(result.stdout)


def compile_model(workdir):
    image = workdir / "model_tb.vvp"
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(image), *sources,
                    str(ROOT / "rtl/sequencer.sv"), str(ROOT / "benches/model/model_tb.sv")], check=True)
    return image


def detection_record(image, workdir, params, corner, samples, jobs, spreads):
    residual, comparator, noise = spreads
    params = dict(params, **{"chain.noise_nv_rthz": noise[0]})
    rng = random.Random(SEED)
    draws = [draw(params, rng, residual[0], comparator[0]) for _ in range(samples)]
    jobs_list = [(amplitude, index, sample) for amplitude in AMPLITUDES_MV for index, sample in enumerate(draws)]

    def one(job):
        amplitude, index, sample = job
        name = f"detect_{amplitude:g}_{index}"
        result = run_model(image, workdir, name, sample, f"+echo_mv={amplitude}", f"+cycles={CYCLES}",
                           f"+seed={SEED + index}")
        if result.get("cycles") != CYCLES:
            raise RecordError(f"{name}: ran {result.get('cycles')} cycles")
        return amplitude, result["hits"], result["false_alarms"]

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, jobs_list))

    per_side = CYCLES // 2 * samples
    lines = [f"Detection against echo amplitude at {corner}, real-number model, {samples} mismatch draws "
             f"of {CYCLES} cycles each (seed {SEED}).",
             f"Spreads from the sign-off: residual offset {residual[0]:.3g} mV 3-sigma ({residual[1]}), "
             f"comparator offset {comparator[0]:.3g} mV 3-sigma ({comparator[1]}), input noise {noise[0]:.3g} nV/rtHz ({noise[1]}).",
             "",
             "| echo (mV) | detection probability | false-alarm rate |",
             "|---|---|---|"]
    table = []
    for amplitude in AMPLITUDES_MV:
        hits = sum(h for a, h, _ in results if a == amplitude)
        alarms = sum(f for a, _, f in results if a == amplitude)
        table.append((amplitude, hits / per_side, alarms / per_side))
        lines.append(f"| {amplitude:g} | {hits:.0f}/{per_side} = {hits / per_side:.3f} | {alarms:.0f}/{per_side} = {alarms / per_side:.3f} |")
    return "\n".join(lines) + "\n", table


def windows_record(image, workdir, params, corner):
    result = run_model(image, workdir, "windows", params, "+trace_windows", "+cycles=2")
    levels = [result.get(f"window_{n}_mv") for n in range(1, 33)]
    if None in levels:
        raise RecordError("the model printed fewer than 32 windows")
    first = levels[0]
    lines = [f"Output after each window of a cycle at {corner}, real-number model, 8 mV echo at top gain.",
             "",
             "| windows | output (mV) | against n times the first step |",
             "|---|---|---|"]
    for n, level in enumerate(levels, 1):
        if n in (1, 2, 4, 8, 16, 24, 32):
            lines.append(f"| {n} | {level:.2f} | {100 * (level / (n * first) - 1):+.2f}% |")
    return "\n".join(lines) + "\n", levels


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__)
    spec, corner, out = Path(argv[1]), argv[2], Path(argv[3])
    samples = int(argv[4]) if len(argv) > 4 else 20
    jobs = int(argv[5]) if len(argv) > 5 else 8
    params = read_params(spec / "model" / corner / "model_params.txt")
    values = spec / "values.csv"
    spreads = (spread(values, "residual_offset", corner), spread(values, "comparator_offset", corner),
               spread(values, "input_noise", corner))

    workdir = (out / f"work_{corner}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    image = compile_model(workdir)
    if samples > 0:
        text, table = detection_record(image, workdir, params, corner, samples, jobs, spreads)
        (out / f"detection_{corner}.md").write_text(text)
        (out / f"detection_{corner}.csv").write_text("echo_mv,detection,false_alarm\n" + "".join(f"{a},{d},{f}\n" for a, d, f in table))
    text, levels = windows_record(image, workdir, params, corner)
    (out / f"windows_{corner}.md").write_text(text)
    (out / f"windows_{corner}.csv").write_text("windows,output_mv\n" + "".join(f"{n},{v}\n" for n, v in enumerate(levels, 1)))
    if samples > 0:
        print((out / f"detection_{corner}.md").read_text())
    print((out / f"windows_{corner}.md").read_text())


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RecordError, OSError, KeyError, subprocess.CalledProcessError) as error:
        sys.exit(f"model records: {error}")
