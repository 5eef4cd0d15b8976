"""Sequencer bench around the channel model, its planted faults, and a design that doesn't compile."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "seq_bench.sh"
DESIGN = ROOT / "rtl" / "sequencer.sv"
FAULTS = ROOT / "tests" / "faults"


def run_script(work, design=None):
    command = ["bash", str(SCRIPT)] + ([str(design)] if design else [])
    run = subprocess.run(command, capture_output=True, text=True, timeout=600, cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(work)))
    figures = {name: int(value)
               for name, value in re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE)}
    return run, figures


def test_bench_passes(tmp_path):
    run, figures = run_script(tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["failures"] == 0, run.stderr
    assert figures["checks"] >= 100
    assert figures["hits"] == 2
    assert figures["silences"] == 21


@pytest.mark.parametrize("fault", ["strobe_early", "inputs_through_az"])
def test_planted_fault_is_caught(tmp_path, fault):
    if shutil.which("patch") is None:
        pytest.fail("patch must be on PATH")
    copy = tmp_path / "rtl" / "sequencer.sv"
    copy.parent.mkdir()
    shutil.copy(DESIGN, copy)
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{fault}.patch")], cwd=tmp_path, check=True,
                   capture_output=True, text=True)
    run, figures = run_script(tmp_path, copy)
    assert run.returncode == 0, run.stderr
    assert figures["failures"] > 0


def test_design_that_does_not_compile_fails(tmp_path):
    copy = tmp_path / "sequencer_broken.sv"
    copy.write_text("// deliberate test bug: does not compile\n"
                    + DESIGN.read_text().replace("endmodule", "", 1))
    run, figures = run_script(tmp_path, copy)
    assert run.returncode != 0
    assert "failures" not in figures
