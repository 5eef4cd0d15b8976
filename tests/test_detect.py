"""Detection testbench harness: the Verilog wrapper and its deck."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "rtl" / "detect_top.sv"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "tests" / "cases" / "detect_top_tb.sv"
EVENTS = ROOT / "tests" / "cases" / "detect_events_tb.sv"
DECK = ROOT / "benches" / "detect.sp"


def run_wrapper(work, bench=BENCH):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp must be on PATH to run the wrapper testbench")

    image = work / "wrapper_tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image), str(WRAPPER), str(SEQUENCER), str(bench)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         timeout=120, cwd=work)
    figures = {name: int(value)
               for name, value in re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE)}
    return figures, run.stdout


def deck_text(deck):
    """The deck with its includes from its own folder written in place."""
    def inline(match):
        included = deck.parent / match.group(1)
        return included.read_text() if included.parent == deck.parent else match.group(0)
    return re.sub(r"^\.include (\S+)$", inline, deck.read_text(), flags=re.MULTILINE)


def spice_time(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    number = re.fullmatch(r"([0-9.]+)([fpnum]?)", text.lower())
    assert number, f"not a time: {text}"
    return float(number.group(1)) * scale.get(number.group(2), 1.0)


def test_wrapper_echoes_and_strobes(tmp_path):
    figures, output = run_wrapper(tmp_path)
    assert figures.get("failures") == 0, output[-3000:]
    assert figures["checks"] >= 100
    assert "PASS" in output.splitlines()


def test_deck_runs_past_the_second_strobe(tmp_path):
    figures, _ = run_wrapper(tmp_path)
    stop = re.search(r"^tran\s+\S+\s+(\S+)", deck_text(DECK), re.MULTILINE)
    assert stop, "no tran line in the detection deck"
    # the quiet decision is read as the strobe falls, 3 ns after it rises
    assert spice_time(stop.group(1)) > (figures["second_strobe_ns"] + 10) * 1e-9


def test_deck_bit_order_matches_wrapper():
    wrapper = WRAPPER.read_text()
    deck = deck_text(DECK)

    packed = re.search(r"assign controls = \{([^}]*)\};", wrapper)
    assert packed, "wrapper packs no controls"
    names = [re.sub(r"\[(\d)\]", r"\1", name.strip()) for name in packed.group(1).split(",")]

    instance = re.search(r"^Aseq \[(\w+)\] \[([^\]]*)\] (\w+)", deck, re.MULTILINE)
    assert instance, "no cosimulation instance in the deck"
    nodes = instance.group(2).split()
    assert nodes == [name + "_d" for name in names]


def test_deck_cosimulation_model():
    deck = deck_text(DECK)
    model = re.search(r"^\.model sequencer d_cosim (.*)$", deck, re.MULTILINE)
    assert model, "no d_cosim model"
    assert 'simulation="ivlng"' in model.group(1)
    assert 'sim_args=["$ROOT/build/detect_top.vvp"]' in model.group(1)
    assert re.search(r"\bdelay=10p\b", model.group(1))


def breakpoints(deck, stop):
    """Corner times of the deck's edge sources, in ps."""
    times = set()
    for args in re.findall(r"^Vedge_\w+ \S+ 0 pulse\(([^)]*)\)", deck, re.MULTILINE):
        _, _, delay, rise, width, fall, period = (spice_time(a) for a in args.split())
        start = delay
        while start < stop:
            for offset in (0, rise, rise + width, rise + width + fall):
                times.add(round((start + offset) * 1e12))
            start += period
    for source in re.findall(r"^Vedge_\w+ \S+ 0 (pwl\(.*?\).*?)$",
                             re.sub(r"\n\+", " ", deck), re.MULTILINE):
        points = re.search(r"pwl\(([^)]*)\)", source).group(1).split()
        delay = re.search(r"\btd=(\S+)", source)
        delay = spice_time(delay.group(1)) if delay else 0.0
        repeat = re.search(r"\br=\S+", source) is not None
        corners = [spice_time(t) for t in points[0::2]]
        start = delay
        while start < stop:
            times.update(round((start + t) * 1e12) for t in corners)
            if not repeat:
                break
            start += corners[-1]
    return times


def test_breakpoints_cover_every_edge(tmp_path):
    _, output = run_wrapper(tmp_path, EVENTS)
    edges = [int(t) for t in re.findall(r"^edge (\d+)$", output, re.MULTILINE)]
    assert len(edges) > 200, "the wrapper listed too few edges"

    deck = deck_text(DECK)
    stop = spice_time(re.search(r"^tran\s+\S+\s+(\S+)", deck, re.MULTILINE).group(1))
    corners = breakpoints(deck, stop)
    assert 1184300 in corners, "the fine breakpoints are not read"
    missing = [t for t in edges if t not in corners]
    assert not missing, f"edges without a breakpoint (ps): {missing[:10]}"


def test_breakpoint_check_sees_a_moved_gate():
    deck = deck_text(DECK).replace("pulse(0 1 1183.5n", "pulse(0 1 1186.5n")
    assert deck != deck_text(DECK)
    assert 1184750 not in breakpoints(deck, 18.5e-6)
