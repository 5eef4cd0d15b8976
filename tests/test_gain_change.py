"""Gain change testbench: the wrapper's code step, the sequencer's hold and the deck's breakpoints."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_detect import breakpoints, deck_text, spice_time

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "rtl" / "detect_top.sv"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "tests" / "cases" / "gain_change_tb.sv"
DECK = ROOT / "benches" / "gain_change.sp"
MAKEFILE = ROOT / "Makefile"


def image_parameters():
    """The wrapper parameters that the Makefile gives the gain change image."""
    line = re.search(r"^\S*gain_change_top\.vvp: WRAPPER_PARAMS := (.*)$",
                     MAKEFILE.read_text(), re.MULTILINE)
    assert line, "the Makefile builds no gain change image"
    parameters = dict(re.findall(r"-Pdetect_top\.(\w+)=(\S+)", line.group(1)))
    assert parameters, "the gain change image sets no wrapper parameter"
    return parameters


def run_bench(work, parameters, sequencer=SEQUENCER):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp must be on PATH to run the gain change testbench")

    image = work / "gain_change_tb.vvp"
    overrides = [f"-Pgain_change_tb.{name}={value}" for name, value in parameters.items()]
    subprocess.run([iverilog, "-g2012", *overrides, "-o", str(image),
                    str(WRAPPER), str(sequencer), str(BENCH)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         timeout=120, cwd=work)
    figures = {name: int(value)
               for name, value in re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE)}
    for name in ("checks", "failures"):
        assert name in figures, f"testbench printed no {name}:\n{run.stdout[-2000:]}"
    return figures, run.stdout


def test_image_steps_from_six_to_seven_mid_cycle():
    parameters = image_parameters()
    assert parameters == {"GAIN": "6", "NEXT_GAIN": "7", "GAIN_STEP_GATE": "16", "ECHO_FIRST_GATE": "32"}


def test_code_holds_until_az(tmp_path):
    figures, output = run_bench(tmp_path, image_parameters())
    assert figures["failures"] == 0, output[-3000:]
    assert figures["checks"] >= 70
    assert "PASS" in output.splitlines()
    # one clock after az rises
    assert figures["g_change_ps"] - figures["az_rise_ps"] == 3000


def test_default_wrapper_keeps_its_code(tmp_path):
    figures, output = run_bench(tmp_path, {})
    assert figures["failures"] == 0, output[-3000:]
    assert figures["g_change_ps"] == 0


def test_code_taken_mid_cycle_is_caught(tmp_path):
    source = SEQUENCER.read_text()
    old = "end else if (take_inputs) begin"
    assert old in source, "planted bug no longer applies"
    bug = tmp_path / "sequencer_bug.sv"
    bug.write_text("// deliberate test bug, planted by tests/test_gain_change.py\n"
                   + source.replace(old, "end else if (take_inputs || tx) begin", 1))
    figures, _ = run_bench(tmp_path, image_parameters(), bug)
    assert figures["failures"] > 0


def test_deck_runs_the_gain_change_image():
    model = re.search(r"^\.model sequencer d_cosim (.*)$", deck_text(DECK), re.MULTILINE)
    assert model, "no d_cosim model"
    assert 'sim_args=["$ROOT/build/gain_change_top.vvp"]' in model.group(1)
    assert re.search(r"\bdelay=10p\b", model.group(1))


def test_deck_prints_every_figure():
    printed = re.search(r"^print (.*)$", DECK.read_text(), re.MULTILINE)
    assert printed, "the deck prints no figures"
    for name in ("hit", "false_alarm", "hit_margin_mv", "quiet_margin_mv", "g_moved_mid_cycle"):
        assert name in printed.group(1).split()


def test_deck_breakpoints_cover_every_edge(tmp_path):
    figures, output = run_bench(tmp_path, image_parameters())
    edges = [int(t) for t in re.findall(r"^edge (\d+)$", output, re.MULTILINE)]
    assert figures["g_change_ps"] in edges

    deck = deck_text(DECK)
    stop = spice_time(re.search(r"^tran\s+\S+\s+(\S+)", deck, re.MULTILINE).group(1))
    assert stop > (figures["second_strobe_ns"] + 10) * 1e-9
    corners = breakpoints(deck, stop)
    missing = [t for t in edges if t not in corners]
    assert not missing, f"edges without a breakpoint (ps): {missing[:10]}"


def test_breakpoint_check_sees_the_code_edge_dropped(tmp_path):
    figures, _ = run_bench(tmp_path, image_parameters())
    deck = deck_text(DECK).replace("td={t_release+10644n}", "td={t_release+10654n}")
    assert deck != deck_text(DECK)
    assert figures["g_change_ps"] in breakpoints(deck_text(DECK), 19.6e-6)
    assert figures["g_change_ps"] not in breakpoints(deck, 19.6e-6)
