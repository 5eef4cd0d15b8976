import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle  # noqa: E402

CASES = Path(__file__).parent / "cases"
WINDOWS = {"fast": 0.02, "slow": 0.02}


def write_table(path, time, signals):
    names = ["time", *signals]
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in (moment, *(column[i] for column in signals.values())))
                                for i, moment in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def exponential(time, start, tau, final=1.0, initial=0.0):
    return [initial if moment < start else final + (initial - final) * math.exp(-(moment - start) / tau) for moment in time]


TIME = [n * 10e-9 for n in range(2001)]  # 0 to 20 us


def run(tmp_path, signals, log="startup_op.log"):
    table = tmp_path / "startup.txt"
    write_table(table, TIME, signals)
    return subprocess.run([sys.executable, str(Path(settle.__file__)), str(table), str(CASES / log)],
                          capture_output=True, text=True)


def test_known_exponential():
    # 1 V step at 10 us with tau = 0.5 us reaches 5 mV after tau * ln(200) = 2.65 us
    values = exponential(TIME, 10e-6, 0.5e-6)
    assert settle.settle_time(TIME, values) == pytest.approx(0.5e-6 * math.log(200), abs=20e-9)


def test_already_settled_is_zero():
    assert settle.settle_time(TIME, [0.9] * len(TIME)) == 0


def test_worst_in_both_orders():
    slow = exponential(TIME, 10e-6, 1e-6)
    fast = exponential(TIME, 10e-6, 0.2e-6)
    for order in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        name, seconds = settle.worst(TIME, order)
        assert name == "slow"
        assert seconds == pytest.approx(1e-6 * math.log(200), abs=20e-9)


def test_negative_going_signal():
    values = exponential(TIME, 10e-6, 0.5e-6, final=0.2, initial=1.2)
    assert settle.settle_time(TIME, values) == pytest.approx(0.5e-6 * math.log(200), abs=20e-9)


def test_node_at_its_operating_point_is_in_window():
    signals = {"fast": exponential(TIME, 10e-6, 0.2e-6, final=1.01), "slow": exponential(TIME, 10e-6, 1e-6, final=0.99)}
    assert settle.off_window(TIME, signals, {"fast": 1.0, "slow": 1.0}, WINDOWS) == {}


def test_settled_node_away_from_its_operating_point_is_caught_in_both_orders():
    # a dead loop settles quickly, but at the wrong level
    dead = [0.04] * len(TIME)
    live = exponential(TIME, 10e-6, 0.2e-6)
    for order in ({"fast": dead, "slow": live}, {"slow": live, "fast": dead}):
        off = settle.off_window(TIME, order, {"fast": 1.0, "slow": 1.0}, WINDOWS)
        assert list(off) == ["fast"]
        assert off["fast"] == pytest.approx((0.04, 1.0))


def test_window_edge_in_both_directions():
    for final in (1.03, 0.97):
        signals = {"fast": [final] * len(TIME)}
        assert list(settle.off_window(TIME, signals, {"fast": 1.0}, {"fast": 0.02})) == ["fast"]
        assert settle.off_window(TIME, signals, {"fast": 1.0}, {"fast": 0.04}) == {}


def test_node_without_operating_point_or_window_fails():
    signals = {"fast": [1.0] * len(TIME)}
    with pytest.raises(ValueError, match="no operating point"):
        settle.off_window(TIME, signals, {}, WINDOWS)
    with pytest.raises(ValueError, match="no window"):
        settle.off_window(TIME, signals, {"fast": 1.0}, {})


def test_program_prints_settling_time_when_every_node_is_in_window(tmp_path, monkeypatch):
    monkeypatch.setattr(settle, "WINDOWS_V", WINDOWS)
    signals = {"fast": exponential(TIME, 10e-6, 0.2e-6), "slow": exponential(TIME, 10e-6, 1e-6)}
    table = tmp_path / "startup.txt"
    write_table(table, TIME, signals)
    captured = []
    monkeypatch.setattr("builtins.print", lambda *args: captured.append(" ".join(map(str, args))))
    settle.main(["settle.py", str(table), str(CASES / "startup_op.log")])
    assert "nodes_off_window = 0" in captured
    printed = [float(line.split("=")[1]) for line in captured if line.startswith("settle_us =")]
    assert printed == [pytest.approx(math.log(200), abs=0.02)]


def test_program_withholds_settling_time_for_a_node_off_its_window(tmp_path, monkeypatch):
    monkeypatch.setattr(settle, "WINDOWS_V", WINDOWS)
    signals = {"fast": [0.04] * len(TIME), "slow": exponential(TIME, 10e-6, 1e-6)}
    table = tmp_path / "startup.txt"
    write_table(table, TIME, signals)
    captured = []
    monkeypatch.setattr("builtins.print", lambda *args: captured.append(" ".join(map(str, args))))
    settle.main(["settle.py", str(table), str(CASES / "startup_op.log")])
    assert "nodes_off_window = 1" in captured
    assert not any(line.startswith("settle_us") for line in captured)


def test_transient_fallback_fails(tmp_path):
    done = run(tmp_path, {"fast": [1.0] * len(TIME)}, "startup_fallback.log")
    assert done.returncode != 0
    assert "settle_us" not in done.stdout


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        settle.read_table(CASES / "settle_garbled.txt")


def test_missing_file_fails_as_a_program(tmp_path):
    done = subprocess.run([sys.executable, str(Path(settle.__file__)), str(tmp_path / "absent.txt"), str(CASES / "startup_op.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "settle_us" not in done.stdout


def test_short_run_fails():
    with pytest.raises(ValueError):
        settle.settle_time(TIME[:1001], [0.0] * 1001)


def test_held_node_counts_in_settling_but_has_no_window():
    windows = {"fast": 0.02, "hold": None}
    signals = {"fast": [1.0] * len(TIME), "hold": [0.3] * len(TIME)}
    assert settle.off_window(TIME, signals, {"fast": 1.0}, windows) == {}
    with pytest.raises(ValueError, match="no operating point for fast"):
        settle.off_window(TIME, signals, {"hold": 0.3}, windows)
