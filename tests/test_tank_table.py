# ----------------------------------------------------------------------------
# test_tank_table.py    tank table capacitances, bank split and table
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from model import tank_table
from model.tank_table import TankError

ROOT = Path(__file__).resolve().parents[1]

FF = 1e-15
F_TANK = 4e9
OMEGA = 2 * np.pi * F_TANK

BANK = """
.subckt pll_vco_bank OUTP OUTN VCTRL VB B0 B1 B2 B3 B4 VDD VSS
XC0P OUTP SP0 sky130_fd_pr__cap_mim_m3_1 W=2.92 L=2.92 MF=1 m=1
XC0N OUTN SN0 sky130_fd_pr__cap_mim_m3_1 W=2.92 L=2.92 MF=1 m=1
XMS0 SP0 B0 SN0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XRS0P VSS SP0 VSS sky130_fd_pr__res_high_po W=0.35 L=55 mult=1 m=1
XCCP OUTP GP sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 MF=1 m=1
XRBP VB GP VSS sky130_fd_pr__res_high_po W=0.69 L=5.4 mult=1 m=1
XMVP VCTRL GP VCTRL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 mult=11 m=11
XCFP OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XCFN OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
.ends
"""


# ============================================================================
# Capacitance from an admittance
# ============================================================================

def test_capacitor_reads_its_value():
    assert tank_table.capacitance(1j * OMEGA * 100 * FF, F_TANK) == pytest.approx(100 * FF)


def test_conductance_does_not_count():
    assert tank_table.capacitance(-3e-3 + 1j * OMEGA * 50 * FF, F_TANK) == pytest.approx(50 * FF)


def test_inductor_reads_negative():
    inductance = 1e-9
    assert tank_table.capacitance(1 / (1j * OMEGA * inductance), F_TANK) < 0


@pytest.mark.parametrize("admittance, frequency", [(complex(np.nan, 1e-3), F_TANK), (1j * np.inf, F_TANK),
                                                   (1e-3j, 0.0), (1e-3j, -F_TANK), (1e-3j, np.nan)])
def test_capacitance_rejects_garbage(admittance, frequency):
    with pytest.raises(TankError):
        tank_table.capacitance(admittance, frequency)


def _currents(c_positive, c_negative, drive=0.5):
    return 1j * OMEGA * c_positive * drive, 1j * OMEGA * c_negative * -drive


def test_differential_drive_gives_capacitance_per_side():
    current_p, current_n = _currents(100 * FF, 100 * FF)
    assert tank_table.side_capacitance(current_p, current_n, 0.5, F_TANK) == pytest.approx(100 * FF)


def test_drive_amplitude_scales_the_reading():
    current_p, current_n = _currents(100 * FF, 100 * FF, drive=1.0)
    assert tank_table.side_capacitance(current_p, current_n, 1.0, F_TANK) == pytest.approx(100 * FF)
    assert tank_table.side_capacitance(current_p, current_n, 0.5, F_TANK) == pytest.approx(200 * FF)


@pytest.mark.parametrize("c_positive, c_negative", [(100 * FF, 105 * FF), (105 * FF, 100 * FF)])
def test_close_sides_are_averaged_in_either_order(c_positive, c_negative):
    current_p, current_n = _currents(c_positive, c_negative)
    assert tank_table.side_capacitance(current_p, current_n, 0.5, F_TANK) == pytest.approx(102.5 * FF)


@pytest.mark.parametrize("c_positive, c_negative", [(100 * FF, 150 * FF), (150 * FF, 100 * FF)])
def test_unequal_sides_fail(c_positive, c_negative):
    current_p, current_n = _currents(c_positive, c_negative)
    with pytest.raises(TankError):
        tank_table.side_capacitance(current_p, current_n, 0.5, F_TANK)


def test_drive_on_one_side_only_fails():
    current_p, _ = _currents(100 * FF, 100 * FF)
    with pytest.raises(TankError):
        tank_table.side_capacitance(current_p, current_p, 0.5, F_TANK)


@pytest.mark.parametrize("drive", [0.0, -0.5, np.nan])
def test_bad_drive_fails(drive):
    current_p, current_n = _currents(100 * FF, 100 * FF)
    with pytest.raises(TankError):
        tank_table.side_capacitance(current_p, current_n, drive, F_TANK)


def test_coil_needs_1p58_pf_at_4_ghz():
    assert tank_table.needed_capacitance(1.0e-9, 4.0e9) == pytest.approx(1.5831e-12, rel=1e-3)


@pytest.mark.parametrize("inductance", [0.0, -1e-9, np.nan])
def test_needed_capacitance_rejects_bad_inductance(inductance):
    with pytest.raises(TankError):
        tank_table.needed_capacitance(inductance)


# ============================================================================
# Netlist parts
# ============================================================================

def test_subckt_joins_continuations():
    ports, lines = tank_table.subckt(BANK, "pll_vco_bank")
    assert ports[:3] == ["OUTP", "OUTN", "VCTRL"]
    switch = [line for line in lines if line.startswith("XMS0")]
    assert len(switch) == 1 and switch[0].endswith("mult=1 m=1")


@pytest.mark.parametrize("text", ["", ".subckt other A B\nR1 A B 1k\n.ends\n",
                                  ".subckt pll_vco_bank OUTP OUTN\nXC1 OUTP OUTN cap\n",
                                  ".subckt pll_vco_bank OUTP OUTN\n.ends\n"])
def test_subckt_missing_or_unfinished_fails(text):
    with pytest.raises(TankError):
        tank_table.subckt(text, "pll_vco_bank")


def test_bank_splits_into_its_parts():
    ports, lines = tank_table.subckt(BANK, "pll_vco_bank")
    parts = tank_table.split_bank(ports, lines)
    names = {part: [line.split()[0] for line in found] for part, found in parts.items()}
    assert names == {"varactor": ["XCCP", "XRBP", "XMVP"], "switched": ["XC0P", "XC0N", "XMS0", "XRS0P"],
                     "fixed": ["XCFP", "XCFN"]}


def test_bank_element_of_no_part_fails():
    ports, lines = tank_table.subckt(BANK, "pll_vco_bank")
    lines.append("XRX OUTP VDD VSS sky130_fd_pr__res_high_po W=0.35 L=5")
    with pytest.raises(TankError):
        tank_table.split_bank(ports, lines)


def test_bank_without_varactor_fails():
    ports, lines = tank_table.subckt(BANK, "pll_vco_bank")
    lines = [line for line in lines if not line.startswith(("XCCP", "XRBP", "XMVP"))]
    with pytest.raises(TankError):
        tank_table.split_bank(ports, lines)


def test_project_bank_splits():
    netlist = ROOT / "build" / "pll_vco_bank.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} missing; run make build/pll_vco_bank.spice")
    ports, lines = tank_table.subckt(netlist.read_text(), "pll_vco_bank")
    parts = tank_table.split_bank(ports, lines)
    assert sum(len(found) for found in parts.values()) == len(lines)


def test_coil_half_is_1_nh():
    assert tank_table.coil_inductance((ROOT / "spice" / "pll_coil.spice").read_text()) == pytest.approx(1e-9)


def test_coil_with_two_inductors_at_one_end_fails():
    text = ".subckt pll_coil OUTP OUTN VDD VSS\nLP OUTP A 1n\nLQ OUTP B 1n\n.ends\n"
    with pytest.raises(TankError):
        tank_table.coil_inductance(text)


# ============================================================================
# Table
# ============================================================================

def _result(corner, band, scale):
    parts = {key: scale * 100 * FF for key, _ in tank_table.ROWS + tank_table.SPARE}
    parts["required"] = 1583 * FF
    return {"corner": corner, "lock_band": band, "parts": parts}


def test_table_columns_follow_the_corners():
    slow, fast = _result("ss", 4, 1.1), _result("ff", 29, 0.9)
    slow["parts"]["varactor"] = 60 * FF
    names, rows = tank_table.assemble([slow, fast])
    table = dict(rows)
    assert names == ["ss", "ff"]
    assert table["Lock band (code)"] == ["4", "29"]
    assert table["Varactor array at VCEN"] == ["60.0", "90.0"]
    assert table["Total at the lock band"] == [f"{60 + 9 * 110:.1f}", f"{10 * 90:.1f}"]
    assert table["Total less needed"] == [f"{60 + 9 * 110 - 1583:.1f}", f"{900 - 1583:.1f}"]

    names, rows = tank_table.assemble([fast, slow])
    assert names == ["ff", "ss"] and dict(rows)["Varactor array at VCEN"] == ["90.0", "60.0"]


def test_table_missing_part_fails():
    broken = _result("ss", 4, 1.0)
    del broken["parts"]["fixed"]
    with pytest.raises(TankError):
        tank_table.assemble([broken, _result("ff", 29, 1.0)])


def test_table_nan_part_fails():
    broken = _result("ss", 4, 1.0)
    broken["parts"]["core"] = float("nan")
    with pytest.raises(TankError):
        tank_table.assemble([broken])


def test_table_repeated_corner_fails():
    with pytest.raises(TankError):
        tank_table.assemble([_result("ss", 4, 1.0), _result("ss", 4, 1.1)])


def test_rendered_table_names_generator_and_runs():
    names, rows = tank_table.assemble([_result("ss", 4, 1.1), _result("ff", 29, 0.9)])
    text = tank_table.render(names, rows, ["build/runs/ss", "build/runs/ff"])
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by model/tank_table.py") and "build/runs/ss" in first
    rules = [line for line in text.splitlines() if line.startswith("====")]
    assert len(rules) == 3 and len({len(line) for line in rules}) == 1


def test_table_from_missing_folder_fails(tmp_path):
    with pytest.raises(TankError):
        tank_table.table(tmp_path / "tank.rst", [tmp_path / "absent"])
