# ----------------------------------------------------------------------------
# outbuf.py    generator of pll_outbuf, the CML-to-CMOS clock buffer
# ----------------------------------------------------------------------------

from pathlib import Path

from xschem.generate.sheet import Sheet

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("INP", "ipin"), ("INN", "ipin"), ("IB", "ipin"), ("CLKP", "opin"),
         ("CLKN", "opin")]

# ============================================================================
# Sizes
# ============================================================================

LENGTH          = 0.15
FAST_MODEL      = "nfet_01v8_lvt"

# input pair
DIODE_WIDTH     = 4
MIRROR_LENGTH   = 0.5
TAIL_WIDTH      = 40
TAIL_FINGERS    = 10
PAIR_WIDTH      = 8
PAIR_FINGERS    = 2
LOAD_WIDTH      = 2.85
LOAD_LENGTH     = 12

# coupling and self bias
COUPLING_SIDE   = 5
FEEDBACK_WIDTH  = 0.35
FEEDBACK_LENGTH = 20

# inverter chain, NMOS and PMOS widths
FIRST_N         = 2.0
FIRST_P         = 6.0
SECOND_N        = 3.0
SECOND_P        = 8.0
CROSS_N         = 0.42
CROSS_P         = 0.84
THIRD_N         = 4.0
THIRD_P         = 12.5
THIRD_FINGERS   = 2
LAST_CROSS_N    = 2.0
LAST_CROSS_P    = 5.0
OUTPUT_N        = 3.5
OUTPUT_P        = 22.0
OUTPUT_FINGERS  = 2
REGULAR_N       = 4.0

# side, title, input, other side, first device number, output
PATHS = [("P", "True path", "PP", "N", 10, "CLKP"), ("N", "Complement path", "PN", "P", 30, "CLKN")]


def build():
    sheet = Sheet("pll_outbuf", "CML-to-CMOS output buffer", PORTS, Path(__file__).stem)

    sheet.section("Input pair")
    sheet.nfet("M1", "IB", "IB", "VSS", DIODE_WIDTH, MIRROR_LENGTH, "50 uA reference diode")
    sheet.nfet("M2", "TAIL", "IB", "VSS", TAIL_WIDTH, MIRROR_LENGTH, f"tail x{TAIL_WIDTH / DIODE_WIDTH:g}, 0.5 mA",
               fingers=TAIL_FINGERS)
    sheet.nfet("M3", "PN", "INP", "TAIL", PAIR_WIDTH, LENGTH, "gates on the tank at VDD", fingers=PAIR_FINGERS)
    sheet.nfet("M4", "PP", "INN", "TAIL", PAIR_WIDTH, LENGTH, "gates on the tank at VDD", fingers=PAIR_FINGERS)
    sheet.res("R1", "VDD", "PN", LOAD_WIDTH, LOAD_LENGTH, "1.5 kohm, 0.75 V swing")
    sheet.res("R2", "VDD", "PP", LOAD_WIDTH, LOAD_LENGTH, "1.5 kohm, 0.75 V swing")

    for side, title, source, other, number, output in PATHS:
        coupled, first, second, third = f"A{side}", f"B{side}", f"C{side}", f"D{side}"
        sheet.section(title)
        names = (f"C{number + 1}", f"R{number + 1}", f"M{number + 1}", f"M{number + 2}")
        sheet.coupled_inverter(names, source, coupled, first, COUPLING_SIDE, (FEEDBACK_WIDTH, FEEDBACK_LENGTH),
                               (FIRST_P, FIRST_N), LENGTH,
                               ("50 fF coupling", "input inverter", "lvt for gain at ss, -40 C"), FAST_MODEL)
        sheet.inverter(f"M{number + 5}", f"M{number + 6}", second, first, SECOND_P, SECOND_N, LENGTH,
                       "taper x1.4", n_model=FAST_MODEL)
        sheet.inverter(f"M{number + 7}", f"M{number + 8}", f"C{other}", second, CROSS_P, CROSS_N, LENGTH,
                       "weak cross-coupling", n_model=FAST_MODEL)
        sheet.inverter(f"M{number + 9}", f"M{number + 10}", third, second, THIRD_P, THIRD_N, LENGTH,
                       "taper x1.5", fingers=THIRD_FINGERS, n_model=FAST_MODEL)
        sheet.inverter(f"M{number + 13}", f"M{number + 14}", f"D{other}", third, LAST_CROSS_P, LAST_CROSS_N,
                       LENGTH, "holds DP and DN complementary")

        # The pull-down is split between an lvt and a regular device. Alone, each shifts the duty of CLKP and
        # CLKN together between tt and ss, in opposite directions, so the mix keeps the pair complementary.
        sheet.inverter(f"M{number + 11}", f"M{number + 12}", output, third, OUTPUT_P, OUTPUT_N, LENGTH,
                       "100 fF at 4 GHz", "lvt half of the pull-down", fingers=OUTPUT_FINGERS,
                       n_model=FAST_MODEL)
        sheet.nfet(f"M{number + 17}", output, third, "VSS", REGULAR_N, LENGTH, "regular half of the pull-down",
                   fingers=OUTPUT_FINGERS)
    return sheet


if __name__ == "__main__":
    build().write()
