"""Sequencer testbench under Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "tests" / "cases" / "sequencer_tb.sv"
MONITOR = ROOT / "benches" / "seq_monitor.sv"


def run_bench(work, design=DESIGN):
    """Compile and run the testbench, return its printed figures and output."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp must be on PATH to run the sequencer testbench")

    image = work / "sequencer_tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image), str(design), str(MONITOR), str(BENCH)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         timeout=300, cwd=work)
    figures = {name: int(value)
               for name, value in re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE)}
    for name in ("checks", "failures", "unknown_outputs"):
        assert name in figures, f"testbench printed no {name}:\n{run.stdout[-2000:]}"
    return figures, run.stdout


def planted(work, old, new):
    """Copy the design with one deliberate bug, for showing that the bench catches it."""
    source = DESIGN.read_text()
    assert old in source, f"planted bug no longer applies: {old!r}"
    copy = work / "sequencer_bug.sv"
    copy.write_text("// deliberate test bug, planted by tests/test_sequencer.py\n"
                    + source.replace(old, new, 1))
    return copy


def test_sequencer_passes(tmp_path):
    figures, output = run_bench(tmp_path)
    assert figures["failures"] == 0, output[-3000:]
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] >= 100_000
    assert "PASS" in output.splitlines()


def test_early_gate_is_caught(tmp_path):
    # a settle of 21 clocks lets the 23 to 22 step gate one clock too early
    bug = planted(tmp_path, "SETTLE_CLOCKS - 2", "SETTLE_CLOCKS - 3")
    figures, _ = run_bench(tmp_path, bug)
    assert figures["failures"] > 0


def test_range_taken_mid_cycle_is_caught(tmp_path):
    bug = planted(tmp_path, "end else if (take_inputs) begin", "end else if (take_inputs || tx) begin")
    figures, _ = run_bench(tmp_path, bug)
    assert figures["failures"] > 0


def test_unknown_output_is_caught(tmp_path):
    bug = planted(tmp_path, "dump <= 1'b0;", "dump <= 1'bx;")
    figures, _ = run_bench(tmp_path, bug)
    assert figures["unknown_outputs"] > 0
    assert figures["failures"] > 0


def test_full_tail_into_the_last_start_up_period_is_caught(tmp_path):
    bug = planted(tmp_path, "else if (small_tail_next && period_end)", "else if (startup_last && period_end)")
    figures, _ = run_bench(tmp_path, bug)
    assert figures["failures"] > 0


def test_short_dump_alone_is_caught(tmp_path):
    bug = planted(tmp_path, "STARTUP_AZ_PERIOD = 3'd4;", "STARTUP_AZ_PERIOD = 3'd3;")
    figures, _ = run_bench(tmp_path, bug)
    assert figures["failures"] > 0


def test_release_through_one_flop_is_caught(tmp_path):
    bug = planted(tmp_path, "assign run_n = release_sync[1];", "assign run_n = release_sync[0];")
    figures, _ = run_bench(tmp_path, bug)
    assert figures["failures"] > 0


def test_blank_of_two_clocks_is_caught(tmp_path):
    bug = planted(tmp_path, "blank <= period_start || tx || tx_late;", "blank <= period_start || tx;")
    figures, _ = run_bench(tmp_path, bug)
    assert figures["failures"] > 0


def test_range_below_three_is_caught(tmp_path):
    # rng 0 from reset puts the gate inside the blank
    bug = planted(tmp_path, "else if (rng < 7'(FIRST_COUNT))", "else if (1'b0)")
    figures, _ = run_bench(tmp_path, bug)
    assert figures["failures"] > 0
