import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_break  # noqa: E402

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
