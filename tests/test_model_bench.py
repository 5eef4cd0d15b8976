"""Parameter fits and figure reading of the model bench."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


def test_poles_and_delay_are_recovered():
    f = np.geomspace(1e6, 5e9, 200)
    response = np.exp(-2j * np.pi * f * 60e-12) / ((1 + 1j * f / 300e6) * (1 + 1j * f / 1.2e9))
    p1, p2, delay = model_bench.fit_poles(f, response)
    assert p1 == pytest.approx(300e6, rel=0.1)
    assert p2 == pytest.approx(1.2e9, rel=0.15)
    assert delay == pytest.approx(60e-12, abs=15e-12)


def test_highpass_corner():
    f = np.geomspace(1e4, 5e9, 300)
    response = (1j * f / 160e3) / (1 + 1j * f / 160e3)
    assert model_bench.highpass_corner(f, response) == pytest.approx(160e3, rel=0.05)


def test_highpass_outside_the_sweep_fails():
    f = np.geomspace(1e4, 5e9, 300)
    with pytest.raises(BenchError):
        model_bench.highpass_corner(f, np.ones_like(f, dtype=complex))


def test_input_limit_known_answer():
    ratio = math.tanh(0.25 / 0.8) / math.tanh(0.04 / 0.8)
    assert model_bench.input_limit(ratio, 0.04, 0.25) == pytest.approx(0.8, rel=1e-3)
    # a linear stage has no limit, and a step that shrinks is not a stage
    assert model_bench.input_limit(0.25 / 0.04, 0.04, 0.25) == 100.0
    with pytest.raises(BenchError):
        model_bench.input_limit(0.9, 0.04, 0.25)


def test_output_limit_matches_the_area():
    grid = np.arange(0, 5, model_bench.STEP_NS)
    linear = 0.3 * np.exp(-((grid - 2) ** 2))
    target = np.sum(0.5 * np.tanh(linear / 0.5)) * model_bench.STEP_NS
    assert model_bench.output_limit(linear, target) == pytest.approx(0.5, rel=1e-3)


def synthetic_levels(k, t_open, t_close, pedestal, loss):
    """core.sp's levels for an ideal window integrator with no compression."""
    va, vb = model_bench.HELD
    inputs = [0.0, va * (t_close - t_open), vb * (t_close - t_open), va * (t_close - 1.5),
              va * (1.5 - t_open), va * 1.0, 0.0, 0.0]
    levels = [0.0]
    for area in inputs:
        levels.append(levels[-1] * (1 - loss) + k * area + pedestal)
    return np.array(levels)


def test_core_parameters_known_answer():
    levels = synthetic_levels(0.04, 0.1, 3.2, 20e-6, 0.002)
    gain = 0.04 * 3.1
    servo = np.array([0.0, 30e-3 * gain * -0.007 + 20e-6, 0.0, 0.0, 0.0, 30e-3 * gain * -0.005 + 20e-6])
    params = model_bench.core_parameters(levels, servo)
    assert params["gm.k_per_ns"] == pytest.approx(0.04, rel=0.02)
    assert params["gm.t_open_ns"] == pytest.approx(0.1, abs=0.05)
    assert params["gm.t_close_ns"] == pytest.approx(3.2, abs=0.05)
    assert params["gm.pedestal_mv"] == pytest.approx(0.02, rel=1e-6)
    assert params["gm.loss_pct"] == pytest.approx(0.2, rel=0.1)
    assert params["servo.residual_pct"] == pytest.approx(-0.7, rel=0.05)
    assert params["servo.droop_pct_per_us"] == pytest.approx(-0.2 / 7.6, rel=0.05)


def test_core_without_steps_fails():
    with pytest.raises(BenchError):
        model_bench.core_parameters(np.zeros(9), np.zeros(6))


def test_capture_known_answer():
    t = np.arange(-1, 5, 0.01)
    v = np.where((t > 1) & (t < 2), 0.2, 0.0)
    # the window holds 0.2 V ns, so k = 0.05 per ns gives 10 mV
    assert model_bench.capture(0.011, 0.05, 0.0, 3.0, t, v) == pytest.approx(1.1, rel=0.02)


def test_figures_and_missing_names():
    values = model_bench.figures("gain_db_7 = 29.7\nnoise = nan?\nstep = garbled\n")
    assert values == {"gain_db_7": 29.7}
    with pytest.raises(BenchError):
        model_bench.need(values, "gain_db_7", "gain_db_6")


def test_inline_leaves_out_listed_cells(tmp_path):
    (tmp_path / "core.spice").write_text(".subckt int_core a b\n.ends int_core\n")
    (tmp_path / "top.spice").write_text(".include core.spice\n.subckt channel a b\nxcore a b int_core\n.ends channel\n")
    (tmp_path / "deck.sp").write_text("title\n.include top.spice\n.end\n")
    text = model_bench.inline(tmp_path / "deck.sp", {"int_core"})
    assert ".subckt channel" in text and ".subckt int_core" not in text
    text = model_bench.inline(tmp_path / "deck.sp", {"bias"})
    assert ".subckt int_core" in text


def test_failing_deck_stops_the_bench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    with pytest.raises(BenchError):
        model_bench.run_deck("broken", "broken deck\nR1 a 0 {undefined_parameter}\n.op\n.end",
                             tmp_path, header, header)


def test_cosimulation_image_is_copied_to_a_plain_name(tmp_path):
    image = tmp_path / "with.dot" / "detect_top.vvp"
    image.parent.mkdir()
    image.write_text("image")
    work = tmp_path / "run"
    work.mkdir()
    deck = f'.model sequencer d_cosim simulation="ivlng" sim_args=["{image}"] delay=10p'
    text = model_bench.local_images(deck, work)
    assert 'sim_args=["./cosim0"]' in text
    assert (work / "cosim0").read_text() == "image"


def test_missing_cosimulation_image_fails(tmp_path):
    deck = f'.model sequencer d_cosim sim_args=["{tmp_path / "none.vvp"}"]'
    with pytest.raises(BenchError):
        model_bench.local_images(deck, tmp_path)
