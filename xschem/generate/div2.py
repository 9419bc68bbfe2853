# ----------------------------------------------------------------------------
# div2.py    generator of pll_div2, the CML divide-by-2
# ----------------------------------------------------------------------------

from pathlib import Path

from xschem.generate.sheet import Sheet

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("CKP", "ipin"), ("CKN", "ipin"), ("OUTP", "opin"),
         ("OUTN", "opin"), ("IB", "ipin")]

# ============================================================================
# Sizes
# ============================================================================

# bias and clock coupling
DIODE_WIDTH        = 4
DIODE_LENGTH       = 0.5
COUPLING_SIDE      = 5
BIAS_WIDTH         = 0.35
BIAS_LENGTH        = 20
DIVIDER_TOP_LENGTH = 12
DIVIDER_LENGTH     = 24

# latch tail and clock pair
TAIL_WIDTH         = 72
TAIL_LENGTH        = 0.5
TAIL_FINGERS       = 18
CLOCK_WIDTH        = 6
CLOCK_FINGERS      = 2
CLOCK_MODEL        = "nfet_01v8_lvt"

# latch data and hold pairs, loads
PAIR_LENGTH        = 0.15
DATA_WIDTH         = 12
DATA_FINGERS       = 4
LATCH_WIDTH        = 24
LATCH_FINGERS      = 6
LOAD_WIDTH         = 2.85
LOAD_LENGTH        = 6

# latch letter, first device number, tracking clock, holding clock, inputs, outputs
LATCHES = [
    ("M", 10, "GN", "GP", ("OUTN", "OUTP"), ("MP", "MN"), "Master latch, tracks while CKN is high"),
    ("S", 20, "GP", "GN", ("MP", "MN"), ("OUTP", "OUTN"), "Slave latch, tracks while CKP is high"),
]


def build():
    sheet = Sheet("pll_div2", "CML master-slave divide-by-2", PORTS, Path(__file__).stem)

    sheet.section("Bias and clock coupling")
    sheet.nfet("M1", "IB", "IB", "VSS", DIODE_WIDTH, DIODE_LENGTH, "50 uA reference diode")
    sheet.res("R1", "VDD", "VCM", BIAS_WIDTH, DIVIDER_TOP_LENGTH, "clock gates at 0.67 VDD")
    sheet.res("R2", "VCM", "VSS", BIAS_WIDTH, DIVIDER_LENGTH, "clock gates at 0.67 VDD")
    sheet.cap("C1", "CKP", "GP", COUPLING_SIDE, COUPLING_SIDE, "50 fF, tank sees about 12 fF")
    sheet.cap("C2", "CKN", "GN", COUPLING_SIDE, COUPLING_SIDE, "50 fF, tank sees about 12 fF")
    sheet.res("R3", "GP", "VCM", BIAS_WIDTH, BIAS_LENGTH, "21 kohm, high-pass near 0.1 GHz")
    sheet.res("R4", "GN", "VCM", BIAS_WIDTH, BIAS_LENGTH, "21 kohm, high-pass near 0.1 GHz")

    for latch, number, clock, hold, (input_p, input_n), (output_p, output_n), title in LATCHES:
        tail, track, keep = f"TAIL_{latch}", f"SD_{latch}", f"SL_{latch}"
        sheet.section(title)
        sheet.nfet(f"M{number + 1}", tail, "IB", "VSS", TAIL_WIDTH, TAIL_LENGTH,
                   f"tail x{TAIL_WIDTH / DIODE_WIDTH:g}, 0.9 mA", fingers=TAIL_FINGERS)
        sheet.nfet(f"M{number + 2}", track, clock, tail, CLOCK_WIDTH, PAIR_LENGTH, "lvt for headroom, tracks",
                   fingers=CLOCK_FINGERS, model=CLOCK_MODEL)
        sheet.nfet(f"M{number + 3}", keep, hold, tail, CLOCK_WIDTH, PAIR_LENGTH, "lvt for headroom, holds",
                   fingers=CLOCK_FINGERS, model=CLOCK_MODEL)
        sheet.nfet(f"M{number + 4}", output_n, input_p, track, DATA_WIDTH, PAIR_LENGTH, "12 um, 0.45 mA each",
                   fingers=DATA_FINGERS)
        sheet.nfet(f"M{number + 5}", output_p, input_n, track, DATA_WIDTH, PAIR_LENGTH, "12 um, 0.45 mA each",
                   fingers=DATA_FINGERS)
        sheet.nfet(f"M{number + 6}", output_n, output_p, keep, LATCH_WIDTH, PAIR_LENGTH,
                   "twice the input pair, holds at 125 C", fingers=LATCH_FINGERS)
        sheet.nfet(f"M{number + 7}", output_p, output_n, keep, LATCH_WIDTH, PAIR_LENGTH,
                   "twice the input pair, holds at 125 C", fingers=LATCH_FINGERS)
        sheet.res(f"R{number + 1}", "VDD", output_p, LOAD_WIDTH, LOAD_LENGTH, "830 ohm, about 0.7 V swing")
        sheet.res(f"R{number + 2}", "VDD", output_n, LOAD_WIDTH, LOAD_LENGTH, "830 ohm, about 0.7 V swing")
    return sheet


if __name__ == "__main__":
    build().write()
