import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402

CASES = Path(__file__).parent / "cases"
STEP = 24 / 7


def ideal_gains():
    return {f"gain_db_{k}": 6 + STEP * k for k in range(8)}


def margins(low_code, low=60.0):
    return {f"vds_margin_mv_{k}": low if k == low_code else 120.0 + k for k in range(8)}


def test_vga_gain_ideal_is_zero():
    result = figures.vga_gain(ideal_gains() | margins(3))
    assert result["step_error_db"] == pytest.approx(0, abs=1e-12)
    assert result["gain_error_db"] == pytest.approx(0, abs=1e-12)
    assert result["vds_margin_mv"] == 60.0


def test_vga_gain_known_errors_in_both_orders():
    # code 5 is 0.4 dB high: its steps read +0.4 and -0.4 dB off, and its gain 0.4 dB off
    for code, other in ((5, 2), (2, 5)):
        values = ideal_gains() | margins(code)
        values[f"gain_db_{code}"] += 0.4
        values[f"gain_db_{other}"] -= 0.1
        result = figures.vga_gain(values)
        assert result["step_error_db"] == pytest.approx(0.5 if abs(code - other) == 1 else 0.4)
        assert result["gain_error_db"] == pytest.approx(0.4)
        assert result["vds_margin_mv"] == 60.0


def test_vga_gain_sign_of_a_low_code():
    values = ideal_gains() | margins(0)
    values["gain_db_7"] -= 1.0
    result = figures.vga_gain(values)
    assert result["step_error_db"] == pytest.approx(1.0)
    assert result["gain_error_db"] == pytest.approx(1.0)


def window_values(step=0.0125, last_step=0.0124, droop_per_gate=-0.0001, offset_step=0.00002):
    v0 = 0.0
    v31 = 31 * step
    return {"v0": v0, "v1": step, "v31": v31, "v32": v31 + last_step,
            "d0": 0.2, "d32": 0.2 + 32 * droop_per_gate, "z0": 0.0, "z4": 4 * offset_step}


def test_windows_known_answer():
    result = figures.windows(window_values())
    assert result["step1_mv"] == pytest.approx(12.5)
    assert result["step32_mv"] == pytest.approx(12.4)
    assert result["out32_mv"] == pytest.approx(399.9)
    assert result["loss_echo_pct"] == pytest.approx(100 * 0.0001 / (31 * 0.0125))
    # droop of 0.12 mV a gate, net of the offset step, against 198.4 mV held
    assert result["loss_droop_pct"] == pytest.approx(100 * 0.00012 / 0.1984)
    assert result["linearity_error_pct"] == pytest.approx(100 * (400 - 399.9) / 400)


def test_windows_worst_loss_in_both_orders():
    echo_worse = figures.windows(window_values(last_step=0.0120, droop_per_gate=-0.00002, offset_step=0.0))
    assert echo_worse["loss_pct"] == echo_worse["loss_echo_pct"]
    droop_worse = figures.windows(window_values(last_step=0.01249, droop_per_gate=-0.001, offset_step=0.0))
    assert droop_worse["loss_pct"] == droop_worse["loss_droop_pct"]
    assert droop_worse["loss_droop_pct"] > echo_worse["loss_droop_pct"]


def test_windows_rejects_a_negative_step():
    with pytest.raises(ValueError):
        figures.windows(window_values(step=-0.0125))


def test_run_log_as_a_program(tmp_path):
    log = tmp_path / "run.log"
    lines = [f"{name} = {value:.9e}" for name, value in (ideal_gains() | margins(4)).items()]
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + "\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, figures.__file__, "vga_gain", str(log)], capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(printed["step_error_db"]) == pytest.approx(0, abs=1e-6)
    assert float(printed["vds_margin_mv"]) == 60.0


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "figures_garbled.log").read_text())
    done = subprocess.run([sys.executable, figures.__file__, "windows", str(log)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "loss_pct" not in done.stdout


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, figures.__file__, "windows", str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert done.returncode != 0
