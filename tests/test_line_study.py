# ----------------------------------------------------------------------------
# test_line_study.py    the bank's switch lines with their resistance
# ----------------------------------------------------------------------------
import pytest

from model import line_study

SHEET = {"metal2": 0.1, "metal3": 0.05}

# one net in one row, one net over two rows joined by a track
WIRING = [
    ("line", "SP0", "metal2", -30.0, 0.0, 10.0, 0.0, 0.5),
    ("switch", "SP0", "metal2", -28.0, 0.0, -28.0, 0.0, 0.0),
    ("line", "SN4", "metal2", -32.0, 10.0, 20.0, 10.0, 1.0),
    ("line", "SN4", "metal2", -32.0, -10.0, 30.0, -10.0, 1.0),
    ("track", "SN4", "metal3", -31.0, -10.0, -31.0, 10.0, 0.4),
    ("switch", "SN4", "metal2", -29.0, 10.0, -29.0, 10.0, 0.0),
]


def test_single_row_runs_from_the_switch_to_the_far_end():
    assert line_study.net_resistance(WIRING, "SP0", SHEET) == pytest.approx(0.1 * 38.0 / 0.5)


def test_second_row_adds_the_track_and_its_own_line():
    home = 0.1 * 49.0 / 1.0
    other = 0.1 * 2.0 / 1.0 + 0.05 * 20.0 / 0.4 + 0.1 * 61.0 / 1.0
    assert line_study.net_resistance(WIRING, "SN4", SHEET) == pytest.approx(max(home, other))


def test_net_without_a_switch_point_raises():
    with pytest.raises(line_study.StudyError):
        line_study.net_resistance(WIRING[:1], "SP0", SHEET)


NETLIST = """.subckt pll_vco_bank OUTP OUTN VCTRL VB B0 B1 B2 B3 B4 VDD VSS
X0 sp4 B4 sn4 VSS sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X1 OUTP sp4 sky130_fd_pr__cap_mim_m3_1 l=3.25 w=3.25
X2 VCTRL gn VCTRL VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.5
.ends
.subckt other A B
X9 sp4 g sn4 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15
.ends
"""


def test_resistance_goes_between_the_fingers_and_the_net():
    text = line_study.with_lines(NETLIST, {"SP4": 12.0, "SN4": 11.0})
    lines = text.splitlines()
    assert "X0 sp4_sw B4 sn4_sw VSS" in lines[1]
    assert lines[2].startswith("X1 OUTP sp4 ")
    assert "Rline_SP4 sp4_sw sp4 12.0000" in lines and "Rline_SN4 sn4_sw sn4 11.0000" in lines
    assert "X9 sp4 g sn4 0" in text


def test_net_without_a_finger_raises():
    with pytest.raises(line_study.StudyError):
        line_study.with_lines(NETLIST, {"SP3": 5.0})
