"""Datasheet plots: the windows curve reads each window before the strobe."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

pytest.importorskip("matplotlib", reason="matplotlib is installed by .ci/run and make plots")
import plots  # noqa: E402


def test_gate_falls_known_answer():
    time = [0, 1, 2, 3, 4, 5, 6, 7]
    gate = [0, 1.8, 1.8, 0, 0, 1.8, 0.2, 0]
    assert plots.gate_falls(time, gate) == [3, 6]


def test_gate_falls_ignores_rises():
    assert plots.gate_falls([0, 1, 2], [0, 0.5, 1.8]) == []


def write_wave(folder, gates):
    run = folder / "detect" / "tt"
    run.mkdir(parents=True)
    lines = ["time out_diff v(det) v(gate)"]
    for n in range(gates):
        start = 1e-6 + n * 270e-9
        for t, level in ((start, 0.0), (start + 0.1e-9, 1.8), (start + 3e-9, 1.8), (start + 3.1e-9, 0.0)):
            lines.append(f"{t:.6e} {0.01 * (n + (t > start + 1e-9)):.6e} 0 {level}")
    lines.append(f"{1e-6 + gates * 270e-9:.6e} {0.01 * gates:.6e} 0 0")
    (run / "detect_wave.txt").write_text("\n".join(lines) + "\n")


class Sampled(Exception):
    pass


def test_windows_plot_reads_each_window(tmp_path, monkeypatch):
    write_wave(tmp_path, 32)
    seen = {}

    def stop(**_):
        raise Sampled

    monkeypatch.setattr(plots.plt, "subplots", stop)
    monkeypatch.setattr(plots, "interpolate", lambda xs, ys, x: seen.setdefault(round(x * 1e12), ys[0]))
    with pytest.raises(Sampled):
        plots.windows_plot(tmp_path, tmp_path, tmp_path / "windows.png")
    # one sample 1 ns after the first point of each closed gate, ahead of a strobe 3 ns later
    assert sorted(seen) == [round((1e-6 + n * 270e-9 + 3.1e-9 + 1e-9) * 1e12) for n in range(32)]


def test_windows_plot_with_missing_gates_fails(tmp_path):
    write_wave(tmp_path, 20)
    with pytest.raises(ValueError):
        plots.windows_plot(tmp_path, tmp_path, tmp_path / "windows.png")
