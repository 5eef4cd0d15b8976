"""Spreads, draws and parameter files of the model records."""

import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_records  # noqa: E402
from model_records import RecordError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def test_spread_at_the_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "residual_offset,tt,0.6,mV,extracted\nresidual_offset,ss_cold,-0.79,mV,extracted\n")
    assert model_records.spread(values, "residual_offset", "tt") == (0.6, "tt")


@pytest.mark.parametrize("order", [0, 1])
def test_spread_takes_the_worst_elsewhere(tmp_path, order):
    rows = ["comparator_offset,tt,4.2,mV,schematic\n", "comparator_offset,ss_hot,-4.67,mV,schematic\n"]
    if order:
        rows.reverse()
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "".join(rows))
    assert model_records.spread(values, "comparator_offset", "ss_cold") == (4.67, "ss_hot")


def test_sampled_row_takes_the_larger_side(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + 'residual_offset,"ss_hot, 3sigma of 30 samples",-0.52,mV,extracted\n'
                      'residual_offset,"ss_hot, 3sigma of 30 samples",0.61,mV,extracted\n')
    assert model_records.spread(values, "residual_offset", "ss_hot") == (0.61, "ss_hot")


def test_missing_row_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "input_noise,tt,6.5,nV/rtHz,extracted\n")
    with pytest.raises(RecordError):
        model_records.spread(values, "residual_offset", "tt")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("gm.k_per_ns 0.037\ngm.loss_pct\n")
    with pytest.raises(RecordError):
        model_records.read_params(path)


class Fixed(random.Random):
    def gauss(self, mu=0.0, sigma=1.0):
        return mu + sigma


def test_draw_known_answer():
    params = {"vga.gain_db_7": 20.0, "gm.t_open_ns": 0.0, "gm.t_close_ns": 3.0, "gm.k_per_ns": 0.04,
              "gm.capture": 1.0, "gm.pedestal_mv": 0.01, "comparator.offset_mv": 0.5}
    sample = model_records.draw(params, Fixed(), 0.3, 3.0)
    # 0.1 mV at the input is 1 mV at the core, 0.12 mV a window
    assert sample["gm.pedestal_mv"] == pytest.approx(0.13)
    assert sample["comparator.offset_mv"] == pytest.approx(1.5)
