"""Sequencer reset test: the bench script, a flop without reset, a design that doesn't compile."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "seq_reset.sh"
DESIGN = ROOT / "rtl" / "sequencer.sv"


def run_script(work, design=None):
    command = ["bash", str(SCRIPT)] + ([str(design)] if design else [])
    run = subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(work)))
    figures = {name: int(value)
               for name, value in re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE)}
    return run, figures


def test_reset_leaves_no_unknown(tmp_path):
    run, figures = run_script(tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["unknown_outputs"] == 0
    assert figures["samples"] > 100_000


def test_flop_without_reset_is_caught(tmp_path):
    source = DESIGN.read_text()
    for line in ("      period_start <= 1'b0;\n", "      tx <= 1'b0;\n"):
        assert source.count(line) == 1
        source = source.replace(line, "")
    copy = tmp_path / "sequencer_tx_unreset.sv"
    copy.write_text("// deliberate test bug: tx and its source have no reset\n" + source)
    run, figures = run_script(tmp_path, copy)
    assert run.returncode == 0, run.stderr
    assert figures["unknown_outputs"] > 0


def test_design_that_does_not_compile_fails(tmp_path):
    copy = tmp_path / "sequencer_broken.sv"
    copy.write_text("// deliberate test bug: does not compile\n"
                    + DESIGN.read_text().replace("endmodule", "", 1))
    run, figures = run_script(tmp_path, copy)
    assert run.returncode != 0
    assert "unknown_outputs" not in figures
