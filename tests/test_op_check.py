import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import op_check  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCHEMATICS = CASES / "op_schematics"


def test_transient_fallback_fails():
    with pytest.raises(op_check.OperatingPointError, match="transient fallback"):
        op_check.check_log((CASES / "startup_fallback.log").read_text())
    op_check.check_log((CASES / "startup_op.log").read_text())


def test_log_without_analysis_fails():
    with pytest.raises(op_check.OperatingPointError, match="no analysis"):
        op_check.check_log("Circuit: nothing\nError: no such vector\n")


def test_levels_take_the_last_value():
    text = "level_hp = 8.8e-01\nlevel_hn = 0.87\nlevel_hp = 0.9\nother = 3\n"
    assert op_check.levels(text) == {"level_hp": 0.9, "level_hn": 0.87}


def test_worst_distance_in_both_orders():
    reference = {"level_a": 0.88, "level_b": 1.49}
    assert op_check.compare({"level_a": 0.88, "level_b": 1.50}, reference) == pytest.approx(0.01)
    assert op_check.compare({"level_a": 0.87, "level_b": 1.49}, reference) == pytest.approx(0.01)
    assert op_check.compare({"level_a": 0.90, "level_b": 1.47}, reference) == pytest.approx(0.02)
    assert op_check.compare({"level_a": 0.86, "level_b": 1.50}, reference) == pytest.approx(0.02)


def test_node_off_its_schematic_level_fails_either_side():
    # hold nodes at 0.04 V with gc off, as after a transient fallback
    for level in (0.04, 1.7):
        with pytest.raises(op_check.OperatingPointError, match="level_hp"):
            op_check.compare({"level_hp": level, "level_hn": 0.88}, {"level_hp": 0.88, "level_hn": 0.88})


def test_missing_levels_fail():
    with pytest.raises(op_check.OperatingPointError, match="no level_"):
        op_check.compare({}, {"level_hp": 0.88})
    with pytest.raises(op_check.OperatingPointError, match="has no level_hn"):
        op_check.compare({"level_hp": 0.88, "level_hn": 0.88}, {"level_hp": 0.88})


def test_schematic_and_extracted_cells_are_told_apart():
    schematic = (SCHEMATICS / "core.spice").read_text() + (SCHEMATICS / "leaf.spice").read_text()
    assert not op_check.is_flat(schematic, "core")
    assert op_check.is_flat((CASES / "op_extracted.spice").read_text(), "core")
    with pytest.raises(op_check.OperatingPointError, match="no subcircuit nokit"):
        op_check.is_flat(schematic, "nokit")


def test_flat_names_return_to_the_schematic():
    deck = "Xc top mid core\nlet level_n = v(xc.xleaf_n)\nlet level_m = v(xc.mid_x)\n"
    assert op_check.schematic_names(deck, "core", ["xleaf"]) == "Xc top mid core\nlet level_n = v(xc.xleaf.n)\nlet level_m = v(xc.mid_x)\n"


def run_extracted(tmp_path, cells):
    shutil.copy(CASES / "op_deck.sp", tmp_path / "run.sp")
    shutil.copy(cells, tmp_path / "cells.spice")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    (tmp_path / "run.log").write_text(done.stdout)
    return op_check.levels(done.stdout)


def test_reference_runs_the_schematic(tmp_path):
    measured = run_extracted(tmp_path, CASES / "op_extracted.spice")
    assert measured == {"level_mid": pytest.approx(0.5556, abs=1e-3), "level_n": pytest.approx(0.7778, abs=1e-3)}
    reference = op_check.reference_levels(tmp_path, "core", SCHEMATICS)
    assert reference == {"level_mid": pytest.approx(0.5, abs=1e-3), "level_n": pytest.approx(0.75, abs=1e-3)}
    with pytest.raises(op_check.OperatingPointError, match="off the schematic.s level by more than 50 mV: level_mid 0.5556 V against 0.5000 V$"):
        op_check.compare(measured, reference)


def test_missing_schematic_fails(tmp_path):
    run_extracted(tmp_path, CASES / "op_extracted.spice")
    with pytest.raises(op_check.OperatingPointError, match="no schematic"):
        op_check.reference_levels(tmp_path, "core", tmp_path)


def test_program_fails_on_a_missing_log(tmp_path):
    done = subprocess.run([sys.executable, str(Path(op_check.__file__))], cwd=tmp_path, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "level_offset_mv" not in done.stdout
