# ----------------------------------------------------------------------------
# duty_mon.py    generator of pll_duty_mon, the duty monitor
# ----------------------------------------------------------------------------

from pathlib import Path

from xschem.generate.sheet import Sheet

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("CLKP", "ipin"), ("CLKN", "ipin"), ("CLK", "ipin"),
         ("IB", "ipin"), ("DUTY_HI", "opin")]

# ============================================================================
# Sizes
# ============================================================================

# RC averages
AVERAGE_RES_WIDTH  = 1
AVERAGE_RES_LENGTH = 60
AVERAGE_CAP_SIDE   = 22

# comparator
PAIR_WIDTH         = 4
PAIR_LENGTH        = 1
CROSS_WIDTH        = 1
CROSS_LENGTH       = 0.3
RESET_WIDTH        = 0.5
TAIL_WIDTH         = 2
SWITCH_LENGTH      = 0.15

# set-reset latch and output
LATCH_WIDTH        = 0.5
OUTPUT_P_WIDTH     = 1
OUTPUT_N_WIDTH     = 0.5

# IB diode
DIODE_WIDTH        = 2
DIODE_LENGTH       = 1


def build():
    sheet = Sheet("pll_duty_mon", "duty monitor, RC averages and clocked latch", PORTS, Path(__file__).stem)

    sheet.section("RC averages")
    sheet.res("R1", "CLKP", "AVP", AVERAGE_RES_WIDTH, AVERAGE_RES_LENGTH, "20 k, 20 ns with C1")
    sheet.res("R2", "CLKN", "AVN", AVERAGE_RES_WIDTH, AVERAGE_RES_LENGTH, "20 k, 20 ns with C2")
    sheet.cap("C1", "AVP", "VSS", AVERAGE_CAP_SIDE, AVERAGE_CAP_SIDE, "1 pF, ripple 6 mV pp at 4 GHz")
    sheet.cap("C2", "AVN", "VSS", AVERAGE_CAP_SIDE, AVERAGE_CAP_SIDE, "1 pF, ripple 6 mV pp at 4 GHz")

    sheet.section("StrongARM comparator")
    sheet.nfet("M1", "XP", "AVP", "TAIL", PAIR_WIDTH, PAIR_LENGTH, "4/1 pair, long L for matching")
    sheet.nfet("M2", "XN", "AVN", "TAIL", PAIR_WIDTH, PAIR_LENGTH, "4/1 pair, long L for matching")
    sheet.nfet("M3", "OUTP", "OUTN", "XP", CROSS_WIDTH, CROSS_LENGTH, "latch, L 0.3 for matching")
    sheet.nfet("M4", "OUTN", "OUTP", "XN", CROSS_WIDTH, CROSS_LENGTH, "latch, L 0.3 for matching")
    sheet.pfet("M5", "OUTP", "OUTN", "VDD", CROSS_WIDTH, CROSS_LENGTH, "latch, L 0.3 for matching")
    sheet.pfet("M6", "OUTN", "OUTP", "VDD", CROSS_WIDTH, CROSS_LENGTH, "latch, L 0.3 for matching")
    for index, node in enumerate(("OUTP", "OUTN", "XP", "XN")):
        sheet.pfet(f"M{7 + index}", node, "CLK", "VDD", RESET_WIDTH, SWITCH_LENGTH, "precharge while CLK low")
    sheet.nfet("M11", "TAIL", "CLK", "VSS", TAIL_WIDTH, SWITCH_LENGTH, "clocked tail")

    sheet.section("SR latch and output")
    # cross-coupled NAND halves, pull-ups then series pull-down
    halves = [(12, "Q", "OUTP", "QB", "set on OUTP low"), (16, "QB", "OUTN", "Q", "reset on OUTN low")]
    for first, output, trigger, other, note in halves:
        stack = f"N{output}"
        sheet.pfet(f"M{first}", output, trigger, "VDD", LATCH_WIDTH, SWITCH_LENGTH, f"SR latch, {note}")
        sheet.pfet(f"M{first + 1}", output, other, "VDD", LATCH_WIDTH, SWITCH_LENGTH, "SR latch")
        sheet.nfet(f"M{first + 2}", output, trigger, stack, LATCH_WIDTH, SWITCH_LENGTH, "SR latch")
        sheet.nfet(f"M{first + 3}", stack, other, "VSS", LATCH_WIDTH, SWITCH_LENGTH, "SR latch")
    sheet.inverter("M20", "M21", "DUTY_HI", "QB", OUTPUT_P_WIDTH, OUTPUT_N_WIDTH, SWITCH_LENGTH,
                   "drives the synchroniser")

    sheet.section("Bias diode")
    sheet.nfet("M22", "IB", "IB", "VSS", DIODE_WIDTH, DIODE_LENGTH, "IB_AUX share, 10 uA, not mirrored")
    return sheet


if __name__ == "__main__":
    build().write()
