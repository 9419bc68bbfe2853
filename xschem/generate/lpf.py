# ----------------------------------------------------------------------------
# lpf.py    generator of pll_lpf, the passive loop filter
# ----------------------------------------------------------------------------

from pathlib import Path

from xschem.generate.sheet import Sheet

PORTS = [("VCTRL", "iopin"), ("VSS", "iopin")]

# ============================================================================
# Sizes
# ============================================================================

# zero resistor units
ZERO_UNITS  = 9
ZERO_WIDTH  = 1.41
ZERO_LENGTH = 11.95

# capacitors
C1_SIDE     = 30.2
C1_MULTIPLE = 8
C2_SIDE     = 9.8


def build():
    sheet = Sheet("pll_lpf", "second-order passive loop filter", PORTS, Path(__file__).stem)

    sheet.section("Zero resistor")
    nodes = ["VCTRL"] + [f"RZ{index}" for index in range(1, ZERO_UNITS)] + ["ZERO"]
    sheet.chain("R", nodes, ZERO_WIDTH, ZERO_LENGTH, "3.0 kohm unit, 9 for 27 kohm", note_every_unit=True)

    sheet.section("Capacitors")
    sheet.cap("C1", "ZERO", "VSS", C1_SIDE, C1_SIDE, "8 x 1.84 pF, 14.7 pF", multiple=C1_MULTIPLE)
    sheet.cap("C2", "VCTRL", "VSS", C2_SIDE, C2_SIDE, "0.2 pF, node adds about 0.5 pF")
    return sheet


if __name__ == "__main__":
    build().write()
