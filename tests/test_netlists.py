# ----------------------------------------------------------------------------
# test_netlists.py    block netlists against the port table
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

PORTS = {
    "pll_bias":     "VDD VSS EN IB_CP IB_VCO IB_DIV IB_BUF IB_WIN IB_AUX RLO RHI EN_VCO",
    "pll_pfd":      "VDD VSS REF FB UP UPB DN DNB",
    "pll_cp":       "VDD VSS UP UPB DN DNB IB T0 T1 T2 T3 T4 PRESET VPRE VCTRL",
    "pll_lpf":      "VCTRL VSS",
    "pll_vco_core": "OUTP OUTN IB T0 T1 T2 T3 T4 VSS",
    "pll_vco_bank": "OUTP OUTN VCTRL VB B0 B1 B2 B3 B4 VDD VSS",
    "pll_div2":     "VDD VSS CKP CKN OUTP OUTN IB",
    "pll_div16":    "VDD VSS INP INN RSTB FB",
    "pll_outbuf":   "VDD VSS INP INN IB CLKP CLKN",
    "pll_window":   "VDD VSS EN OUTP OUTN VCTRL IB CLK ACLK VB VCEN VC_HI VC_MID VC_LO AMP_HI AMP_LO",
    "pll_duty_mon": "VDD VSS CLKP CLKN CLK IB DUTY_HI",
}

IDEAL = re.compile(r"^\s*[RCLVIEGFHB]\S*\s", re.IGNORECASE)


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise AssertionError(f"no .subckt {cell}")
    return match.group(1).split()


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_ports_follow_the_table(cell):
    text = (ROOT / "build" / f"{cell}.spice").read_text()
    assert subckt_ports(text, cell) == PORTS[cell].split()


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_only_kit_devices(cell):
    text = (ROOT / "build" / f"{cell}.spice").read_text()
    ideal = [line for line in logical_lines(text) if IDEAL.match(line)]
    assert not ideal, f"ideal elements in {cell}: {ideal[:3]}"
    devices = [line for line in logical_lines(text) if line[:1].upper() == "X"]
    assert devices, f"{cell} holds no devices"
    for line in devices:
        assert "sky130_fd_" in line or re.search(r"\spll_\w+\s*$", line), f"not a kit device: {line}"


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_mos_have_junction_areas(cell):
    text = (ROOT / "build" / f"{cell}.spice").read_text()
    for line in logical_lines(text):
        if re.search(r"sky130_fd_pr__[np]fet", line):
            for key in ("ad=", "as=", "pd=", "ps="):
                assert key in line.lower(), f"{key} missing: {line}"


def test_ports_reader_rejects_a_missing_cell():
    with pytest.raises(AssertionError):
        subckt_ports(".subckt other A B\n.ends\n", "pll_cp")
