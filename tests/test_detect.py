"""Detection harness: the Verilog wrapper, its images and the decks that run them."""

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
MAKEFILE = ROOT / "Makefile"
BENCHES = ROOT / "benches"
DECK = BENCHES / "detect.sp"

# every deck on the harness, with the wrapper image it runs
DECKS = {
    "detect.sp": "detect_top.vvp",
    "gain_change.sp": "gain_change_top.vvp",
    "powerup.sp": "powerup_top.vvp",
}


def run_wrapper(work, bench=BENCH, parameters=None):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp must be on PATH to run the wrapper testbench")

    module = re.search(r"^module (\w+)", bench.read_text(), re.MULTILINE).group(1)
    overrides = [f"-P{module}.{name}={value}" for name, value in (parameters or {}).items()]
    image = work / "wrapper_tb.vvp"
    subprocess.run([iverilog, "-g2012", *overrides, "-o", str(image), str(WRAPPER), str(SEQUENCER), str(bench)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         timeout=120, cwd=work)
    figures = {name: int(value)
               for name, value in re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE)}
    return figures, run.stdout


def image_parameters(image):
    """The wrapper parameters that the Makefile gives an image (none for the plain one)."""
    line = re.search(rf"^\S*{re.escape(image)}: WRAPPER_PARAMS := (.*)$", MAKEFILE.read_text(), re.MULTILINE)
    return dict(re.findall(r"-Pdetect_top\.(\w+)=(\S+)", line.group(1))) if line else {}


def deck_text(deck):
    """The deck with the includes from its own folder written in place."""
    def inline(match):
        included = deck.parent / match.group(1)
        return included.read_text() if included.parent == deck.parent else match.group(0)
    return re.sub(r"^\.include (\S+)$", inline, deck.read_text(), flags=re.MULTILINE)


def spice_time(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    number = re.fullmatch(r"([0-9.]+)([fpnum]?)", text.lower())
    assert number, f"not a time: {text}"
    return float(number.group(1)) * scale.get(number.group(2), 1.0)


def expand(deck):
    """The deck with each {t_release+...} written as a time in seconds."""
    release = re.search(r"^\.param t_release=(\S+)$", deck, re.MULTILINE)
    assert release, "the deck sets no t_release"
    start = spice_time(release.group(1))

    def value(match):
        offset = match.group(1)
        return repr(start + (spice_time(offset) if offset else 0.0))
    expanded = re.sub(r"\{t_release(?:\+([0-9.]+[fpnum]?))?\}", value, deck)
    assert "{t_release" not in expanded, "a breakpoint expression the test cannot read"
    return expanded


def time_value(text):
    try:
        return float(text)
    except ValueError:
        return spice_time(text)


def breakpoints(deck, stop):
    """Corner times of the deck's edge sources, in ps."""
    deck = expand(deck)
    times = set()
    for args in re.findall(r"^Vedge_\w+ \S+ 0 pulse\(([^)]*)\)", deck, re.MULTILINE):
        # ngspice's order: V1 V2 TD TR TF PW PER
        _, _, delay, rise, fall, width, period = (time_value(a) for a in args.split())
        start = delay
        while start < stop:
            for offset in (0, rise, rise + width, rise + width + fall):
                times.add(round((start + offset) * 1e12))
            start += period
    for source in re.findall(r"^Vedge_\w+ \S+ 0 (pwl\(.*?\).*?)$",
                             re.sub(r"\n\+", " ", deck), re.MULTILINE):
        points = re.search(r"pwl\(([^)]*)\)", source).group(1).split()
        delay = re.search(r"\btd=(\S+)", source)
        delay = time_value(delay.group(1)) if delay else 0.0
        repeat = re.search(r"\br=\S+", source) is not None
        corners = [time_value(t) for t in points[0::2]]
        start = delay
        while start < stop:
            times.update(round((start + t) * 1e12) for t in corners)
            if not repeat:
                break
            start += corners[-1]
    return times


def stop_time(deck):
    stop = re.search(r"^tran\s+\S+\s+(\S+)", deck, re.MULTILINE)
    assert stop, "no tran line in the deck"
    return spice_time(stop.group(1))


def test_wrapper_echoes_strobes_and_blanks(tmp_path):
    figures, output = run_wrapper(tmp_path)
    assert figures.get("failures") == 0, output[-3000:]
    assert figures["checks"] >= 100
    assert "PASS" in output.splitlines()


def test_deck_runs_past_the_second_strobe(tmp_path):
    figures, _ = run_wrapper(tmp_path)
    # the quiet decision is read as the strobe falls, 3 ns after it rises
    assert stop_time(deck_text(DECK)) > (figures["second_strobe_ns"] + 10) * 1e-9


@pytest.mark.parametrize("deck_name", DECKS)
def test_deck_bit_order_matches_wrapper(deck_name):
    wrapper = WRAPPER.read_text()
    deck = deck_text(BENCHES / deck_name)

    packed = re.search(r"assign controls = \{([^}]*)\};", wrapper)
    assert packed, "wrapper packs no controls"
    names = [re.sub(r"\[(\d)\]", r"\1", name.strip()) for name in packed.group(1).split(",")]

    instance = re.search(r"^Aseq \[(\w+)\] \[([^\]]*)\] (\w+)", deck, re.MULTILINE)
    assert instance, "no cosimulation instance in the deck"
    nodes = instance.group(2).split()
    assert nodes == [name + "_d" for name in names]


@pytest.mark.parametrize("deck_name, image", DECKS.items())
def test_deck_cosimulation_model(deck_name, image):
    deck = deck_text(BENCHES / deck_name)
    model = re.search(r"^\.model sequencer d_cosim (.*)$", deck, re.MULTILINE)
    assert model, "no d_cosim model"
    assert 'simulation="ivlng"' in model.group(1)
    assert f'sim_args=["$ROOT/build/{image}"]' in model.group(1)
    assert re.search(r"\bdelay=10p\b", model.group(1))
    assert f"$(BUILD)/{image}" in MAKEFILE.read_text(), "the Makefile does not build the image"


@pytest.mark.parametrize("deck_name, image", DECKS.items())
def test_breakpoints_cover_every_edge(tmp_path, deck_name, image):
    deck = deck_text(BENCHES / deck_name)
    stop = stop_time(deck)
    parameters = image_parameters(image) | {"STOP": round(stop * 1e12)}
    _, output = run_wrapper(tmp_path, EVENTS, parameters)
    edges = [int(t) for t in re.findall(r"^edge (\d+) ", output, re.MULTILINE)]
    assert len(edges) > 200, "the wrapper listed too few edges"

    corners = breakpoints(deck, stop)
    missing = [t for t in edges if t not in corners]
    assert not missing, f"edges without a breakpoint (ps): {missing[:10]}"


def test_powerup_image_releases_after_the_ramp(tmp_path):
    deck = deck_text(BENCHES / "powerup.sp")
    release = spice_time(re.search(r"^\.param t_release=(\S+)$", deck, re.MULTILINE).group(1))
    ramp = re.search(r"^Vdd vdd 0 pwl\(0 0 (\S+) \{vdd\}\)", deck, re.MULTILINE)
    assert ramp, "the power-up deck has no supply ramp"
    assert release > spice_time(ramp.group(1))
    parameters = image_parameters("powerup_top.vvp")
    assert 1000 + int(parameters["RESET_LENGTH"]) == round(release * 1e12)


def test_breakpoint_check_sees_a_moved_gate():
    deck = deck_text(DECK).replace("pulse(0 1 {t_release+2259.5n}", "pulse(0 1 {t_release+2262.5n}")
    assert deck != deck_text(DECK)
    assert 2269750 in breakpoints(deck_text(DECK), 19.6e-6)
    assert 2269750 not in breakpoints(deck, 19.6e-6)


def test_pulse_corners_in_ngspice_order():
    corners = breakpoints(".param t_release=0\nVedge_x x 0 pulse(0 1 {t_release+1n} 1n 3n 2n 100n)\n", 50e-9)
    assert corners == {1000, 2000, 4000, 7000}


def test_breakpoint_expression_without_release_fails():
    with pytest.raises(AssertionError):
        breakpoints("Vedge_x x 0 pulse(0 1 {t_release+1n} 1n 1n 1n 10n)\n", 1e-6)
