import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_shares  # noqa: E402


def listing(vga=3e-9, gm=2e-9, cmfb=1e-9, gc=0.5e-9, total=None):
    lines = {
        "onoise.m.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt": vga,
        "onoise.m.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt.id": vga,
        "onoise.m.xcore.xgm.xmfp.msky130_fd_pr__pfet_01v8": gm,
        "onoise.m.xcore.xgm.xmfp.msky130_fd_pr__pfet_01v8.1overf": gm / 2,
        "onoise.m.xcore.xgm.xmqp.msky130_fd_pr__pfet_01v8": cmfb,
        "onoise_r.xcore.xservo.xrg.rbody": gc,
        "onoise_r.xcore.xservo.xrg.rbody_thermal": gc,
    }
    power = vga ** 2 + gm ** 2 + cmfb ** 2 + gc ** 2
    lines["onoise_spectrum"] = math.sqrt(power) if total is None else total
    return lines, power


def write(tmp_path, lines):
    path = tmp_path / "noise_devices.txt"
    path.write_text("frequency = 1.0e+07\n" + "".join(f"{name} = {value:.10e}\n" for name, value in lines.items()))
    return path


def test_known_shares(tmp_path):
    lines, power = listing()
    result = noise_shares.shares(noise_shares.read_densities(write(tmp_path, lines)))
    assert result["share_vga_pct"] == pytest.approx(100 * 9 / 14.25)
    assert result["share_gm_pct"] == pytest.approx(100 * 4 / 14.25)
    assert result["share_cmfb_pct"] == pytest.approx(100 * 1 / 14.25)
    assert result["share_gc_pct"] == pytest.approx(100 * 0.25 / 14.25)
    assert result["share_core_pct"] == pytest.approx(100 * 5.25 / 14.25)
    assert sum(result.values()) - result["share_core_pct"] == pytest.approx(100)


def test_extracted_core_counts_as_core(tmp_path):
    lines, _ = listing(gm=0.0, cmfb=0.0)
    lines["onoise.m.xcore.x12.msky130_fd_pr__pfet_01v8"] = 2e-9
    lines["onoise_spectrum"] = math.sqrt(3e-9 ** 2 + 2e-9 ** 2 + 0.5e-9 ** 2)
    result = noise_shares.shares(noise_shares.read_densities(write(tmp_path, lines)))
    assert result["share_gm_pct"] == 0
    assert result["share_core_pct"] == pytest.approx(100 * 4.25 / 13.25)
    assert result["share_vga_pct"] == pytest.approx(100 * 9 / 13.25)


def test_unequal_blocks_in_both_orders(tmp_path):
    for big, small in (("vga", "gm"), ("gm", "vga")):
        values = {big: 4e-9, small: 1e-9}
        lines, _ = listing(**values)
        result = noise_shares.shares(noise_shares.read_densities(write(tmp_path, lines)))
        assert result[f"share_{big}_pct"] > 5 * result[f"share_{small}_pct"]


def test_total_that_does_not_add_up_fails(tmp_path):
    lines, power = listing(total=2 * math.sqrt(3e-9 ** 2 + 2e-9 ** 2 + 1e-9 ** 2 + 0.5e-9 ** 2))
    with pytest.raises(ValueError, match="adds up"):
        noise_shares.shares(noise_shares.read_densities(write(tmp_path, lines)))


def test_silent_poly_resistor_fails(tmp_path):
    lines, _ = listing(gc=0.0)
    with pytest.raises(ValueError, match="poly resistor"):
        noise_shares.shares(noise_shares.read_densities(write(tmp_path, lines)))


def test_missing_total_fails(tmp_path):
    lines, _ = listing()
    del lines["onoise_spectrum"]
    with pytest.raises(ValueError, match="onoise_spectrum"):
        noise_shares.read_densities(write(tmp_path, lines))
