# ----------------------------------------------------------------------------
# vco_core.py    generator of pll_vco_core, the VCO pair and tail
# ----------------------------------------------------------------------------

from pathlib import Path

from xschem.generate.sheet import Sheet

PORTS = [("OUTP", "iopin"), ("OUTN", "iopin"), ("IB", "ipin"), ("VSS", "iopin")]

# ============================================================================
# Sizes
# ============================================================================

# cross-coupled pair
PAIR_WIDTH    = 30
PAIR_FINGERS  = 6
PAIR_LENGTH   = 0.15

# tail mirror
MIRROR_WIDTH  = 5
MIRROR_LENGTH = 0.5
TAIL_RATIO    = 24


def build():
    sheet = Sheet("pll_vco_core", "NMOS cross-coupled pair and tail mirror", PORTS, Path(__file__).stem)
    finger = f"{PAIR_FINGERS} x {PAIR_WIDTH / PAIR_FINGERS:g} um"

    sheet.section("Cross-coupled pair")
    sheet.nfet("M1", "OUTP", "OUTN", "TAIL", PAIR_WIDTH, PAIR_LENGTH,
               f"{finger}, loop gain 2.3 at ss, L 0.15 for least tank load", fingers=PAIR_FINGERS)
    sheet.nfet("M2", "OUTN", "OUTP", "TAIL", PAIR_WIDTH, PAIR_LENGTH, f"{finger}, short for least tank load",
               fingers=PAIR_FINGERS)

    sheet.section("Tail mirror")
    sheet.nfet("M3", "IB", "IB", "VSS", MIRROR_WIDTH, MIRROR_LENGTH, "100 uA diode")
    sheet.nfet("M4", "TAIL", "IB", "VSS", MIRROR_WIDTH, MIRROR_LENGTH,
               f"x{TAIL_RATIO}, {TAIL_RATIO / 10:g} mA tail for the AM-FM crossing", mult=TAIL_RATIO)
    return sheet


if __name__ == "__main__":
    build().write()
