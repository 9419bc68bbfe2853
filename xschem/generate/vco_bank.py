# ----------------------------------------------------------------------------
# vco_bank.py    generator of pll_vco_bank, the tank capacitors
# ----------------------------------------------------------------------------

from pathlib import Path

from xschem.generate.sheet import Sheet

PORTS = [("OUTP", "iopin"), ("OUTN", "iopin"), ("VCTRL", "ipin"), ("VB", "ipin"),
         ("B0", "ipin"), ("B1", "ipin"), ("B2", "ipin"), ("B3", "ipin"), ("B4", "ipin"),
         ("VDD", "iopin"), ("VSS", "iopin")]

# ============================================================================
# Sizes
# ============================================================================

# switched bank, unit of bit 0
BITS             = 5
UNIT_CAP_SIDE    = 2.92
SWITCH_WIDTH     = 6
SWITCH_LENGTH    = 0.15
HOLD_WIDTH       = 0.35
HOLD_LENGTH      = 55

# varactors, per side
COUPLING_SIDE    = 22.5
GATE_RES_WIDTH   = 0.69
GATE_RES_LENGTH  = 5.4
VARACTOR_WIDTH   = 4
VARACTOR_FINGERS = 2
VARACTOR_LENGTH  = 0.5
VARACTOR_UNITS   = 11

# fixed capacitance, per side
FIXED_CAP_SIDE   = 22.4


def build():
    sheet = Sheet("pll_vco_bank", "switched MIM bank and MOS varactor array", PORTS, Path(__file__).stem)

    sheet.section("Switched MIM bank")
    for bit in range(BITS):
        weight = 2 ** bit
        size = f"{weight} x {UNIT_CAP_SIDE:g} x {UNIT_CAP_SIDE:g} um" + (", 15.5 fF step" if bit == 0 else "")
        switch = f"{weight} x {SWITCH_WIDTH:g} um" + (", Q 40 at tt, 25 at ss" if bit == 0 else "")
        sheet.cap(f"C{bit}P", "OUTP", f"SP{bit}", UNIT_CAP_SIDE, UNIT_CAP_SIDE, size, multiple=weight)
        sheet.cap(f"C{bit}N", "OUTN", f"SN{bit}", UNIT_CAP_SIDE, UNIT_CAP_SIDE, multiple=weight)
        sheet.nfet(f"MS{bit}", f"SP{bit}", f"B{bit}", f"SN{bit}", SWITCH_WIDTH, SWITCH_LENGTH, switch, mult=weight)
        sheet.res(f"RS{bit}P", f"SP{bit}", "VSS", HOLD_WIDTH, HOLD_LENGTH,
                  "50 kohm, switch node at VSS" if bit == 0 else "")
        sheet.res(f"RS{bit}N", f"SN{bit}", "VSS", HOLD_WIDTH, HOLD_LENGTH)
    sheet.text("Switch nodes held at VSS, so an off switch never sees VDD plus the swing across its gate")

    sheet.section("Varactor array")
    varactor = (f"{VARACTOR_UNITS} units W={VARACTOR_WIDTH:g} nf={VARACTOR_FINGERS} L={VARACTOR_LENGTH}, "
                "as the replica")
    for side, output, gate in (("P", "OUTP", "GP"), ("N", "OUTN", "GN")):
        first = side == "P"
        sheet.cap(f"CC{side}", output, gate, COUPLING_SIDE, COUPLING_SIDE,
                  "0.88 of the tank swing at the gate" if first else "")
        sheet.res(f"RB{side}", gate, "VB", GATE_RES_WIDTH, GATE_RES_LENGTH,
                  "3 kohm, gate settles in 3.5 ns" if first else "")
        sheet.nfet(f"MV{side}", "VCTRL", gate, "VCTRL", VARACTOR_WIDTH, VARACTOR_LENGTH,
                   varactor if first else "", fingers=VARACTOR_FINGERS, mult=VARACTOR_UNITS)

    sheet.section("Fixed tank capacitance")
    sheet.cap("CFP", "OUTP", "VSS", FIXED_CAP_SIDE, FIXED_CAP_SIDE, "mid band at 4.03 GHz, 20 fF kept for extraction")
    sheet.cap("CFN", "OUTN", "VSS", FIXED_CAP_SIDE, FIXED_CAP_SIDE)
    return sheet


if __name__ == "__main__":
    build().write()
