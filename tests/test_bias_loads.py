# ----------------------------------------------------------------------------
# test_bias_loads.py    bias outputs loaded in every deck as in pll_top
# ----------------------------------------------------------------------------
"""A deck that leaves out a block which takes a bias output loads that output
with a diode; the diode must be the block's own input device, so that
pll_bias sits at pll_top's operating point."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONSUMER = {"IB_CP": "pll_cp", "IB_VCO": "pll_vco_core", "IB_DIV": "pll_div2", "IB_BUF": "pll_outbuf",
            "IB_WIN": "pll_window", "IB_AUX": "pll_duty_mon"}
INSTANCE = re.compile(r"(?im)^\s*(?:[A-Z_]+\s*=\s*\"*)?[\"(]*\s*(x\w+(?:\s+[^\s=]+)+)\s+pll_bias\b")
DIODE = re.compile(r"(?im)^X\w+\s+(\w+)\s+(\w+)\s+\S+\s+\S+\s+sky130_fd_pr__nfet_01v8\s+(.*)$")
SIZE = re.compile(r"(?i)\b(W|L|m|mult)\s*=\s*([0-9.]+)")
DECKS = sorted(ROOT.glob("benches/*.sp")) + sorted(ROOT.glob("model/*.py"))


def size(text):
    """W, L and the multiplier (m or mult, 1 when absent) of a device line."""
    found = {"M": 1.0}
    found.update({key.upper()[0]: float(value) for key, value in SIZE.findall(text)})
    return found


def diode(block):
    """W and L of the block's nfet whose drain and gate are IB."""
    netlist = ROOT / "build" / f"{block}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} missing: run make netlist")
    for line in netlist.read_text().replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].upper().startswith("X") and fields[1].upper() == "IB" \
                and fields[2].upper() == "IB" and "nfet" in fields[5]:
            return size(" ".join(fields[6:]))
    pytest.fail(f"{block} has no diode on IB")


def bias_ports():
    """Ports of pll_bias in its netlist's order."""
    netlist = ROOT / "build" / "pll_bias.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} missing: run make netlist")
    for line in netlist.read_text().splitlines():
        if line.lower().startswith(".subckt pll_bias "):
            return line.split()[2:]
    pytest.fail("no .subckt pll_bias")


def loads():
    """(deck, output, size) of every diode-connected nfet on a bias output of a pll_bias instance,
    the outputs found by their place in the instance, whatever the deck names them."""
    ports = bias_ports()
    found = []
    for path in DECKS:
        text = path.read_text()
        outputs = {}
        for match in INSTANCE.finditer(text):
            nodes = match.group(1).split()[1:]
            if len(nodes) == len(ports):
                outputs.update({node.lower(): port for node, port in zip(nodes, ports) if port in CONSUMER})
        for match in DIODE.finditer(text):
            drain, gate, rest = match.group(1).lower(), match.group(2).lower(), match.group(3)
            if drain == gate and drain in outputs:
                found.append((path.relative_to(ROOT).as_posix(), outputs[drain], size(rest)))
    return found


def test_decks_hold_diode_loads():
    assert len(loads()) >= 30


@pytest.mark.parametrize("deck,output,drawn", loads(), ids=lambda value: str(value) if isinstance(value, str) else "")
def test_load_is_the_consumers_diode(deck, output, drawn):
    assert drawn == diode(CONSUMER[output]), f"{deck}: IB_{output.upper()} load {drawn}"
