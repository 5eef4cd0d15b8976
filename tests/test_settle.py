import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write_table(path, time, signals):
    names = ["time", *signals]
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in (moment, *(column[i] for column in signals.values())))
                                for i, moment in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def exponential(time, start, tau, final=1.0, initial=0.0):
    return [initial if moment < start else final + (initial - final) * math.exp(-(moment - start) / tau) for moment in time]


TIME = [n * 10e-9 for n in range(2001)]  # 0 to 20 us


def test_known_exponential():
    # 1 V step at 10 us with tau = 0.5 us reaches 5 mV after tau * ln(200) = 2.65 us
    values = exponential(TIME, 10e-6, 0.5e-6)
    assert settle.settle_time(TIME, values) == pytest.approx(0.5e-6 * math.log(200), abs=20e-9)


def test_already_settled_is_zero():
    assert settle.settle_time(TIME, [0.9] * len(TIME)) == 0


def test_worst_in_both_orders(tmp_path):
    slow = exponential(TIME, 10e-6, 1e-6)
    fast = exponential(TIME, 10e-6, 0.2e-6)
    for order in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        path = tmp_path / "table.txt"
        write_table(path, TIME, order)
        name, seconds = settle.worst(path)
        assert name == "slow"
        assert seconds == pytest.approx(1e-6 * math.log(200), abs=20e-9)


def test_negative_going_signal():
    values = exponential(TIME, 10e-6, 0.5e-6, final=0.2, initial=1.2)
    assert settle.settle_time(TIME, values) == pytest.approx(0.5e-6 * math.log(200), abs=20e-9)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text((CASES / "settle_garbled.txt").read_text())
    with pytest.raises(ValueError):
        settle.worst(path)


def test_missing_file_fails_as_a_program(tmp_path):
    done = subprocess.run([sys.executable, str(Path(settle.__file__)), str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "settle_us" not in done.stdout


def test_short_run_fails():
    with pytest.raises(ValueError):
        settle.settle_time(TIME[:1001], [0.0] * 1001)
