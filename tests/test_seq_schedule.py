"""The sequencer keeps the reference schedule clock by clock."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "sequencer.sv"
REFERENCE = ROOT / "tests" / "cases" / "sequencer_reference.sv"
BENCH = ROOT / "tests" / "cases" / "sequencer_schedule_tb.sv"


def compare(work, design=DESIGN):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    image = work / "schedule.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(design), str(REFERENCE), str(BENCH)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         timeout=300, cwd=work)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE))
    for name in ("clocks", "gates", "differing_clocks"):
        assert name in figures, f"the comparison printed no {name}:\n{run.stdout[-2000:]}"
    return {name: int(value) for name, value in figures.items()}, run.stdout


def test_schedule_matches_reference(tmp_path):
    figures, output = compare(tmp_path)
    assert figures["differing_clocks"] == 0, output[-3000:]
    assert figures["clocks"] >= 100_000
    assert figures["gates"] >= 1_000


def test_moved_edge_is_caught(tmp_path):
    # a carry decoded one count early moves every count from the first carry on
    source = DESIGN.read_text()
    assert "carry <= (low == 3'd6);" in source
    copy = tmp_path / "sequencer_moved.sv"
    copy.write_text("// deliberate test bug: carry one count early\n"
                    + source.replace("carry <= (low == 3'd6);", "carry <= (low == 3'd5);", 1))
    figures, _ = compare(tmp_path, copy)
    assert figures["differing_clocks"] > 0
