import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_break  # noqa: E402

CASES = Path(__file__).parent / "cases"

NETLIST = """.subckt other a b
XM1 a pd b b nfet w=1
.ends other
.subckt bias vdd vss pd q1
XMP1 q1 pd vdd vdd pfet w=1
XMP2 pd pd vdd vdd pfet w=1
.ends bias
"""


def subckt(text, name):
    lines = text.split("\n")
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {name}"))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return lines[start:end + 1]


def test_load_side_moves_the_gate_and_probes_from_it():
    body = subckt(loop_break.open_loop(NETLIST, "bias", "load", "pd", [("XMP1", 2)]), "bias")
    assert "XMP1 q1 pd_brk vdd vdd pfet w=1" in body
    assert "XMP2 pd pd vdd vdd pfet w=1" in body
    assert "vbrk pd_brk pd dc 0 ac 1" in body
    assert "ibrk 0 pd_brk dc 0 ac 0" in body
    assert body[-1].startswith(".ends")


def test_driver_side_turns_the_probe_round():
    body = subckt(loop_break.open_loop(NETLIST, "bias", "driver", "pd", [("XMP2", 1)]), "bias")
    assert "XMP2 pd_brk pd vdd vdd pfet w=1" in body
    assert "vbrk pd pd_brk dc 0 ac 1" in body
    assert "ibrk 0 pd dc 0 ac 0" in body


def test_other_subcircuits_stay_as_they_were():
    text = loop_break.open_loop(NETLIST, "bias", "load", "pd", [("XMP1", 2)])
    assert subckt(text, "other") == subckt(NETLIST, "other")


def test_terminal_on_another_net_fails():
    with pytest.raises(ValueError, match="not on pd"):
        loop_break.open_loop(NETLIST, "bias", "load", "pd", [("XMP1", 1)])


def test_missing_instance_or_cell_fails():
    with pytest.raises(ValueError, match="0 lines for XMP9"):
        loop_break.open_loop(NETLIST, "bias", "load", "pd", [("XMP9", 2)])
    with pytest.raises(ValueError, match="no subcircuit nokit"):
        loop_break.open_loop(NETLIST, "nokit", "load", "pd", [("XMP1", 2)])


def test_garbled_terminal_list_fails():
    assert loop_break.parse_terminals(["XMFB1:2", "XMFB2:3"]) == [("XMFB1", 2), ("XMFB2", 3)]
    with pytest.raises(ValueError):
        loop_break.parse_terminals(["XMFB1-2"])
    with pytest.raises(ValueError):
        loop_break.parse_terminals([])


# A two-pole loop of ideal elements (tests/cases/loop_known.spice): gain
# a0 x 10/11 and poles at 1 kHz and 1 MHz. With a0 = -100 it is a negative loop
# of 39.17 dB that crosses 0 dB at 90.53 kHz with 180 - atan(90.53) -
# atan(0.09053) = 85.46 degrees of phase margin. With a0 = 0.5 it is a positive
# loop of -6.85 dB.
KNOWN = ("loop", "xloop", "load", "fb", ["E1:3", "Rin:1"])


def run_known(tmp_path, kind, a0, capsys):
    deck = tmp_path / "loop_known.sp"
    deck.write_text((CASES / "loop_known.sp").read_text().replace(".param a0=-100", f".param a0={a0}"))
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n")
    cell, path, side, net, terminals = KNOWN
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / "loop_known.spice")}
    with pytest.MonkeyPatch.context() as patch:
        for name, value in environment.items():
            patch.setenv(name, value)
        loop_break.main(["loop_break.py", str(deck), kind, "--from", "1", "--open", cell, path, side, net, *terminals])
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.split("\n") if " = " in line}


def test_known_negative_loop(tmp_path, capsys):
    figures = run_known(tmp_path, "negative", -100, capsys)
    assert figures["dc_gain_db"] == pytest.approx(39.17, abs=0.1)
    assert figures["pm_deg"] == pytest.approx(85.46, abs=0.5)
    assert figures["fu_hz"] == pytest.approx(90.53e3, rel=0.02)


def test_known_positive_loop(tmp_path, capsys):
    figures = run_known(tmp_path, "positive", 0.5, capsys)
    assert figures["gain_margin_db"] == pytest.approx(6.85, abs=0.1)
    assert "pm_deg" not in figures


def test_loop_of_the_other_sign_fails(tmp_path, capsys):
    with pytest.raises(SystemExit, match="positive at low frequency"):
        run_known(tmp_path, "negative", 0.5, capsys)
    with pytest.raises(SystemExit, match="negative at low frequency"):
        run_known(tmp_path, "positive", -100, capsys)


def test_positive_loop_over_unity_fails(tmp_path, capsys):
    # a0 = 2 gives 1.82, 5.19 dB
    with pytest.raises(SystemExit, match="reaches 5.19 dB"):
        run_known(tmp_path, "positive", 2, capsys)


MEASURES = {"dc_gain_db": 40.0, "dc_phase": -0.1, "peak_gain_db": 40.0,
            "fu_first": 1e6, "phase_first": -120.0, "fu_last": 5e6, "phase_last": -140.0}


def test_worst_crossing_in_both_orders():
    assert loop_break.judge("negative", MEASURES)["pm_deg"] == pytest.approx(40)
    assert loop_break.judge("negative", MEASURES)["fu_hz"] == pytest.approx(5e6)
    swapped = MEASURES | {"phase_first": -140.0, "phase_last": -120.0}
    assert loop_break.judge("negative", swapped)["pm_deg"] == pytest.approx(40)
    assert loop_break.judge("negative", swapped)["fu_hz"] == pytest.approx(1e6)


def test_missing_measure_fails():
    for name in ("dc_phase", "fu_first", "phase_last"):
        with pytest.raises(loop_break.LoopError, match=f"no measure {name}"):
            loop_break.judge("negative", {key: value for key, value in MEASURES.items() if key != name})


def test_failed_measure_in_the_log_is_left_out():
    text = ("dc_gain_db          =  3.9e+01\n"
            " meas ac fu_first when tdb=0 fall=1 failed!\n"
            "fu_first = 1e6\n"
            "Error: measure  phase_first  find(FIND) : bad syntax of WHEN\n"
            "phase_first = 7\n")
    assert loop_break.read_measures(text) == {"dc_gain_db": 39.0}


def test_garbled_log_gives_no_figures():
    with pytest.raises(loop_break.LoopError):
        loop_break.judge("positive", loop_break.read_measures("dc_gain_db = nan-ish\npeak_gain_db = \n"))


def test_deck_with_its_own_control_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\nac dec 10 1 1g\n.endc\n.end\n")
    with pytest.raises(loop_break.LoopError, match="control"):
        loop_break.write_run(str(deck), "negative", "1", None, str(tmp_path), "header.spice", str(CASES / "loop_known.spice"))


def test_deck_without_probes_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nXloop 0 loop\n.end\n")
    with pytest.raises(ValueError, match="vbrk"):
        loop_break.write_run(str(deck), "negative", "1", None, str(tmp_path), "header.spice", str(CASES / "loop_known.spice"))


def test_known_loop_broken_in_the_deck(tmp_path, capsys, monkeypatch):
    # the same loop at the top level, with the deck's own probes
    cell = (CASES / "loop_known.spice").read_text().split("\n")
    body = [line.replace("vss", "0") for line in cell if line and not line.startswith((".subckt", ".ends", "*"))]
    body = [line.replace(" fb ", " fb_brk ") if line.startswith(("E1", "Rin")) else line for line in body]
    deck = tmp_path / "top.sp"
    deck.write_text("top: the known loop in the deck\n.param a0=-100\n" + "\n".join(body)
                    + "\nvbrk fb_brk fb dc 0 ac 1\nibrk 0 fb_brk dc 0 ac 0\n.end\n")
    (tmp_path / "header.spice").write_text("* no kit\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    loop_break.main(["loop_break.py", str(deck), "negative", "--from", "1"])
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.split("\n") if " = " in line}
    assert figures["pm_deg"] == pytest.approx(85.46, abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(39.17, abs=0.1)
