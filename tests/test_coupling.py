import pytest

from measure.coupling import capacitors, coupling, value
from measure.waveform import RecordError

NETLIST = """* extracted
.subckt other fg up vss
C9 fg up 5f
.ends
.subckt umatrim_core vdd vss out fg up up_b down down_b
X0 out fg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2
C0 fg up 0.25f
C1 up_b fg 0.10f
C2 fg
+ up 0.05f
C3 down_b fg 2.0e-16
C4 fg vss 3.5f $ wiring
C5 up up_b 1f
.ends
"""


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_values_with_suffixes():
    assert value("2f") == pytest.approx(2e-15)
    assert value("0.5p") == pytest.approx(5e-13)
    assert value("3e-15") == pytest.approx(3e-15)
    assert value("1.5fF") == pytest.approx(1.5e-15)
    with pytest.raises(RecordError):
        value("abc")


def test_net_coupling_known_answer(tmp_path):
    figures = coupling(capacitors(netlist(tmp_path), "umatrim_core"))
    # up: 0.25 + 0.05 against 0.10; down: nothing against 0.2
    assert figures["coupling_up_ff"] == pytest.approx(0.20, abs=1e-9)
    assert figures["coupling_down_ff"] == pytest.approx(-0.20, abs=1e-9)
    assert figures["coupling_reset_ff"] == 0.0
    assert figures["fg_ground_ff"] == pytest.approx(3.5, abs=1e-9)


def test_other_subcircuits_do_not_count(tmp_path):
    figures = coupling(capacitors(netlist(tmp_path), "umatrim_core"))
    assert figures["coupling_up_ff"] < 1.0


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(RecordError):
        capacitors(tmp_path / "none.spice", "umatrim_core")
    with pytest.raises(RecordError):
        capacitors(netlist(tmp_path), "nocell")
    with pytest.raises(RecordError):
        capacitors(netlist(tmp_path, NETLIST.replace("0.25f", "x0.25f")), "umatrim_core")
