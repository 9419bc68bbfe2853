# ----------------------------------------------------------------------------
# div16.py    generator of pll_div16, the TSPC divide-by-16
# ----------------------------------------------------------------------------

from pathlib import Path

from xschem.generate.sheet import Sheet

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("INP", "ipin"), ("INN", "ipin"), ("RSTB", "ipin"), ("FB", "opin")]

# ============================================================================
# Sizes
# ============================================================================

LENGTH             = 0.15
MINIMUM            = 0.42
FAST_MODEL         = "nfet_01v8_lvt"

# CML to CMOS converter
COUPLING_SIDE      = 4
FEEDBACK_WIDTH     = 0.35
FEEDBACK_LENGTH    = 20
INPUT_N            = 0.84
INPUT_P            = 1.68
CROSS_N            = 0.42
CROSS_P            = 0.42
CLOCK_N            = 1.0
CLOCK_P            = 2.0

# toggle stages
STAGES             = 4
FIRST_STAGE_N      = 1.0
FIRST_STAGE_P      = 1.0
STAGE_N            = 0.64
STAGE_P            = 0.64
RESET_PULLUP_RATIO = 1.5
SERIES_PULLUP      = 1.5

# Q buffers
BUFFER_N           = 0.64
BUFFER_P           = 1.28

# input, coupled node, inverter output, other inverter output, first device number
CONVERTER = [("INP", "AP", "BP", "BN", 1), ("INN", "AN", "BN", "BP", 5)]


def toggle_stage(sheet, stage):
    clock, q, x, y = f"CK{stage}", f"Q{stage}", f"X{stage}", f"Y{stage}"
    pass_node, evaluate, pullup, output = f"A{stage}", f"B{stage}", f"C{stage}", f"D{stage}"
    if stage == 1:
        width_n, width_p, size = FIRST_STAGE_N, FIRST_STAGE_P, "1 um, 2.3 GHz at ss"
    else:
        width_n, width_p, size = STAGE_N, STAGE_P, "0.64 um, half the rate"
    base = 20 * stage

    sheet.section(f"Toggle stage {stage}, 2 GHz" if stage == 1 else f"Toggle stage {stage}")
    sheet.pfet(f"M{base + 1}", pass_node, q, "VDD", width_p, LENGTH, f"D from Q, {size}")
    sheet.pfet(f"M{base + 2}", x, clock, pass_node, width_p, LENGTH, "transparent while clock low")
    sheet.nfet(f"M{base + 3}", x, q, "VSS", width_n, LENGTH, "input")
    sheet.pfet(f"M{base + 4}", y, clock, "VDD", width_p, LENGTH, "precharge")
    sheet.nfet(f"M{base + 5}", y, x, evaluate, width_n, LENGTH, "evaluate")
    sheet.nfet(f"M{base + 6}", evaluate, clock, "VSS", width_n, LENGTH, "evaluate")
    sheet.pfet(f"M{base + 7}", pullup, "RST", "VDD", RESET_PULLUP_RATIO * width_p, LENGTH,
               "opens the pull-up in reset")
    sheet.pfet(f"M{base + 8}", q, y, pullup, SERIES_PULLUP * width_p, LENGTH, "1.5x, two in series")
    sheet.nfet(f"M{base + 9}", q, clock, output, width_n, LENGTH, "output")
    sheet.nfet(f"M{base + 10}", output, y, "VSS", width_n, LENGTH, "output")
    sheet.nfet(f"M{base + 11}", q, "RST", "VSS", MINIMUM, LENGTH, "holds Q low in reset")
    if stage < STAGES:
        sheet.inverter(f"M{base + 12}", f"M{base + 13}", f"QB{stage}", q, BUFFER_P, BUFFER_N, LENGTH,
                       "isolates the dynamic node Q")
        sheet.inverter(f"M{base + 14}", f"M{base + 15}", f"CK{stage + 1}", f"QB{stage}", BUFFER_P, BUFFER_N,
                       LENGTH, "full-swing clock, next stage")


def build():
    sheet = Sheet("pll_div16", "CML-to-CMOS converter and TSPC divide-by-16", PORTS, Path(__file__).stem)

    sheet.section("CML to CMOS")
    for index, (source, coupled, output, other, number) in enumerate(CONVERTER):
        names = (f"C{index + 1}", f"R{index + 1}", f"M{number}", f"M{number + 1}")
        sheet.coupled_inverter(names, source, coupled, output, COUPLING_SIDE, (FEEDBACK_WIDTH, FEEDBACK_LENGTH),
                               (INPUT_P, INPUT_N), LENGTH,
                               ("32 fF coupling", "input inverter", "lvt for gain at ss, -40 C"), FAST_MODEL)
        sheet.inverter(f"M{number + 2}", f"M{number + 3}", other, output, CROSS_P, CROSS_N, LENGTH,
                       "weak cross-coupling", n_model=FAST_MODEL)
    sheet.inverter("M9", "M10", "CK1", "BP", CLOCK_P, CLOCK_N, LENGTH, "drives stage 1 clock, 4 gates",
                   "lvt, full swing at ss, -40 C", n_model=FAST_MODEL)

    sheet.section("Reset and output")
    sheet.inverter("M11", "M12", "RST", "RSTB", 2 * MINIMUM, MINIMUM, LENGTH, "reset inverter")
    sheet.inverter("M13", "M14", "QB4", "Q4", BUFFER_P, BUFFER_N, LENGTH, "isolates the dynamic node Q")
    sheet.inverter("M15", "M16", "FB", "QB4", 2 * BUFFER_P, 2 * BUFFER_N, LENGTH, "drives the PFD clock pin")

    for stage in range(1, STAGES + 1):
        toggle_stage(sheet, stage)
    return sheet


if __name__ == "__main__":
    build().write()
