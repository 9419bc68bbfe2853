# ----------------------------------------------------------------------------
# window.py    generator of pll_window, the VCTRL window comparators
# ----------------------------------------------------------------------------

from pathlib import Path

from xschem.generate.sheet import Sheet

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("OUTP", "ipin"), ("OUTN", "ipin"), ("VCTRL", "ipin"),
         ("IB", "ipin"), ("CLK", "ipin"), ("VB", "opin"), ("VCEN", "opin"), ("VC_HI", "opin"),
         ("VC_MID", "opin"), ("VC_LO", "opin")]

# ============================================================================
# Sizes
# ============================================================================

# resistor unit, about 25 kohm
UNIT_WIDTH     = 0.35
UNIT_LENGTH    = 23

# VCEN tap string, VCEN_TAP steps above the replica source (negative below)
VCEN_TAP       = 3
TAP_STEPS      = 6
TAP_WIDTH      = 1.41
TAP_LENGTH     = 3.9

# detector and window edges
DETECTOR_MULT  = 2
REFERENCE_MULT = 1
EDGE_UNITS     = 3
MIRROR_WIDTH   = 4.0
MIRROR_LENGTH  = 4.0
MIRROR_P_WIDTH = 8.0

# comparators
LOAD_LENGTH    = 92
LATCH_LENGTH   = 0.15

# comparator letter, reference, output, output taken from Q instead of QB
COMPARATORS = [("H", "EH", "VC_HI", False), ("M", "VCEN", "VC_MID", False), ("L", "EL", "VC_LO", True)]


def comparator(sheet, letter, reference, output, from_q):
    def net(suffix):
        return f"{letter}{suffix}"

    sheet.section(f"Comparator {output}")
    sheet.nfet(f"M{letter}1", net("PA"), "VCTRL", net("TAIL"), 8, 1, "8/1, offset 1.8 mV sigma", fingers=2)
    sheet.nfet(f"M{letter}2", net("PB"), reference, net("TAIL"), 8, 1, "preamp input", fingers=2)
    sheet.res(f"R{letter}A", "VDD", net("PB"), UNIT_WIDTH, LOAD_LENGTH, "100 k load, gain 8")
    sheet.res(f"R{letter}B", "VDD", net("PA"), UNIT_WIDTH, LOAD_LENGTH, "100 k load")

    sheet.nfet(f"M{letter}T", net("S"), "CLK", "VSS", 2, LATCH_LENGTH, "latch tail")
    sheet.nfet(f"M{letter}3", net("D1"), net("PB"), net("S"), 2, 0.3, "latch input")
    sheet.nfet(f"M{letter}4", net("D2"), net("PA"), net("S"), 2, 0.3, "latch input")
    sheet.nfet(f"M{letter}5", net("O1"), net("O2"), net("D1"), 1, LATCH_LENGTH, "cross nmos")
    sheet.nfet(f"M{letter}6", net("O2"), net("O1"), net("D2"), 1, LATCH_LENGTH, "cross nmos")
    sheet.pfet(f"M{letter}7", net("O1"), net("O2"), "VDD", 1, LATCH_LENGTH, "cross pmos")
    sheet.pfet(f"M{letter}8", net("O2"), net("O1"), "VDD", 1, LATCH_LENGTH, "cross pmos")
    for index, node in enumerate(("O1", "O2", "D1", "D2")):
        sheet.pfet(f"M{letter}{9 + index}", net(node), "CLK", "VDD", 0.5, LATCH_LENGTH,
                   "reset" if index == 0 else "")

    sheet.pfet(f"M{letter}13", net("Q"), net("O1"), "VDD", 0.5, LATCH_LENGTH, "set-reset nand")
    sheet.pfet(f"M{letter}14", net("Q"), net("QB"), "VDD", 0.5, LATCH_LENGTH)
    sheet.nfet(f"M{letter}15", net("Q"), net("O1"), net("NQ"), 0.5, LATCH_LENGTH)
    sheet.nfet(f"M{letter}16", net("NQ"), net("QB"), "VSS", 0.5, LATCH_LENGTH)
    sheet.pfet(f"M{letter}17", net("QB"), net("O2"), "VDD", 0.5, LATCH_LENGTH)
    sheet.pfet(f"M{letter}18", net("QB"), net("Q"), "VDD", 0.5, LATCH_LENGTH)
    sheet.nfet(f"M{letter}19", net("QB"), net("O2"), net("NQB"), 0.5, LATCH_LENGTH)
    sheet.nfet(f"M{letter}20", net("NQB"), net("Q"), "VSS", 0.5, LATCH_LENGTH)
    if letter == "H":
        sheet.text("O1 falls and Q rises when VCTRL is above the reference.")

    driven = net("Q") if from_q else net("QB")
    sheet.inverter(f"M{letter}21", f"M{letter}22", output, driven, 2, 1, LATCH_LENGTH, "output inverter", "")


def build():
    sheet = Sheet("pll_window", "window comparators, VB and VCEN", PORTS, Path(__file__).stem)
    replica = "VCEN" if VCEN_TAP == 0 else "REP"

    sheet.section("VB divider and filter")
    sheet.chain("RV", ["VDD", "VBT1", "VB"] + [f"VBB{index}" for index in range(1, 8)] + ["VSS"],
                UNIT_WIDTH, UNIT_LENGTH, "2 of 10 units of 25 k, VB at 0.8 VDD, 40 k source")
    sheet.cap("CVB", "VB", "VSS", 30, 30, "10 pF, VB pole near 400 kHz", multiple=5)

    sheet.section("Bias mirrors")
    sheet.nfet("MIB", "IB", "IB", "VSS", 2, 1, "10 uA diode")
    sheet.nfet("MNR", replica, "IB", "VSS", 2, 1, "20 uA replica sink", mult=2)
    sheet.nfet("MNS", f"SM{TAP_STEPS}", "IB", "VSS", 2, 1, "20 uA tap string sink", mult=2)
    sheet.nfet("MNP", "PB", "IB", "VSS", 2, 1, "10 uA to pmos diode")
    sheet.pfet("MPB", "PB", "PB", "VDD", 4, 1, "pmos diode")
    sheet.pfet("MPS", f"SP{TAP_STEPS}", "PB", "VDD", 4, 1, "20 uA tap string source", mult=2)
    for letter, *_ in COMPARATORS:
        sheet.nfet(f"MT{letter}", f"{letter}TAIL", "IB", "VSS", 2, 1, "10 uA preamp tail")

    sheet.section("Varactor replica and VCEN tap")
    sheet.nfet("MREP", "VDD", "VB", replica, 4, 0.5, "100 varactor units, 0.2 uA each at the C-V midpoint",
               fingers=2, mult=100)
    taps = [f"SP{step}" for step in range(TAP_STEPS, 0, -1)] + [replica]
    taps += [f"SM{step}" for step in range(1, TAP_STEPS + 1)]
    taps[TAP_STEPS - VCEN_TAP] = "VCEN"
    sheet.chain("RT", taps, TAP_WIDTH, TAP_LENGTH, "1.1 k units, 23 mV a step at 20 uA")
    sheet.text(f"VCEN is taken {VCEN_TAP} steps above the replica source. "
               "Change VCEN_TAP in the generator to move the window centre by 23 mV a step.")
    sheet.cap("CCEN", "VCEN", "VSS", 30, 30, "2 pF, holds VCEN through preset")

    sheet.section("Tank amplitude detector")
    sheet.nfet("MDP", "VDD", "OUTP", "DETX", 2, 0.5, "peak follower, 2 x 2/0.5, 10 fF on the tank",
               mult=DETECTOR_MULT)
    sheet.nfet("MDN", "VDD", "OUTN", "DETX", 2, 0.5, "peak follower", mult=DETECTOR_MULT)
    sheet.nfet("MQP", "VDD", "VDD", "DETY", 2, 0.5, "quarter width, cancels the kT/q loss of the peak",
               mult=REFERENCE_MULT)
    sheet.cap("CDX", "DETX", "VSS", 20, 20, "0.8 pF hold")
    sheet.cap("CDY", "DETY", "VSS", 20, 20, "0.8 pF, matches CDX")
    sheet.chain("RX", ["DETX"] + [f"RXN{index}" for index in range(1, 8)] + ["DX"], UNIT_WIDTH, UNIT_LENGTH,
                "8 units, 200 k tail")
    sheet.chain("RY", ["DETY"] + [f"RYN{index}" for index in range(1, 8)] + ["DY"], UNIT_WIDTH, UNIT_LENGTH,
                "8 units, 200 k tail")
    sheet.nfet("MDX", "DX", "DX", "VSS", MIRROR_WIDTH, MIRROR_LENGTH, "tail diode")
    sheet.nfet("MDY", "DY", "DY", "VSS", MIRROR_WIDTH, MIRROR_LENGTH, "tail diode")

    sheet.section("Window edges")
    sheet.nfet("MXL", "EL", "DX", "VSS", MIRROR_WIDTH, MIRROR_LENGTH, "sink IX at EL")
    sheet.nfet("MXP", "PX", "DX", "VSS", MIRROR_WIDTH, MIRROR_LENGTH, "IX to pmos")
    sheet.pfet("MPX", "PX", "PX", "VDD", MIRROR_P_WIDTH, MIRROR_LENGTH, "pmos diode")
    sheet.pfet("MXH", "EH", "PX", "VDD", MIRROR_P_WIDTH, MIRROR_LENGTH, "source IX into EH")
    sheet.nfet("MYH", "EH", "DY", "VSS", MIRROR_WIDTH, MIRROR_LENGTH, "sink IY at EH")
    sheet.nfet("MYP", "PY", "DY", "VSS", MIRROR_WIDTH, MIRROR_LENGTH, "IY to pmos")
    sheet.pfet("MPY", "PY", "PY", "VDD", MIRROR_P_WIDTH, MIRROR_LENGTH, "pmos diode")
    sheet.pfet("MYL", "EL", "PY", "VDD", MIRROR_P_WIDTH, MIRROR_LENGTH, "source IY into EL")
    sheet.chain("RH", ["EH"] + [f"RHN{index}" for index in range(1, EDGE_UNITS)] + ["VCEN"],
                UNIT_WIDTH, UNIT_LENGTH, f"{EDGE_UNITS} units against 8 in the tails")
    sheet.chain("RL", ["VCEN"] + [f"RLN{index}" for index in range(1, EDGE_UNITS)] + ["EL"],
                UNIT_WIDTH, UNIT_LENGTH, "matches RH")
    sheet.cap("CEH", "EH", "VSS", 22, 22, "1 pF")
    sheet.cap("CEL", "EL", "VSS", 22, 22, "1 pF")

    for letter, reference, output, from_q in COMPARATORS:
        comparator(sheet, letter, reference, output, from_q)
    return sheet


if __name__ == "__main__":
    build().write()
