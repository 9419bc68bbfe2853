# ----------------------------------------------------------------------------
# pfd.py    generator of pll_pfd, the phase-frequency detector
# ----------------------------------------------------------------------------

from pathlib import Path

from xschem.generate.sheet import Sheet

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("REF", "ipin"), ("FB", "ipin"),
         ("UP", "opin"), ("UPB", "opin"), ("DN", "opin"), ("DNB", "opin")]

# ============================================================================
# Output inverter chains
# ============================================================================

# output, source, then (cell, note) per stage
DRIVERS = [
    ("UPB", "QU", [("inv_1", "edge matched to DN"), ("inv_1", ""), ("inv_2", "drives MSU1")]),
    ("DN",  "QD", [("inv_1", "edge matched to UPB"), ("inv_2", "drives MSD1")]),
    ("UP",  "QU", [("inv_1", "one stage behind UPB"), ("inv_1", ""), ("inv_1", ""), ("inv_2", "drives MSU2")]),
    ("DNB", "QD", [("inv_1", "one stage behind DN"), ("inv_1", ""), ("inv_2", "drives MSD2")]),
]


def build():
    sheet = Sheet("pll_pfd", "tri-state phase-frequency detector", PORTS, Path(__file__).stem)

    sheet.section("Flip-flops")
    sheet.stdcell("XFU", "dfrtp_1", {"CLK": "REF", "D": "VDD", "RESET_B": "RSTB", "Q": "QU"}, "set by REF")
    sheet.stdcell("XFD", "dfrtp_1", {"CLK": "FB", "D": "VDD", "RESET_B": "RSTB", "Q": "QD"}, "set by FB")

    sheet.section("Reset")
    sheet.stdcell("XR1", "a21oi_2", {"A1": "QU", "A2": "QD", "B1": "HOLD", "Y": "RSTB"},
                  "one stage, sets the 250 ps pulse")
    sheet.stdcell("XR2", "and2_1", {"A": "QU", "B": "QD", "X": "BOTH"}, "stretches RSTB past Q falling")
    sheet.stdcell("XR3", "buf_1", {"A": "BOTH", "X": "HOLD"}, "master latch needs the longer reset")

    sheet.section("Output drivers")
    for output, source, stages in DRIVERS:
        net = source
        for index, (cell, note) in enumerate(stages):
            driven = output if index == len(stages) - 1 else f"{output}{index + 1}"
            sheet.stdcell(f"X{output}{index + 1}", cell, {"A": net, "Y": driven}, note)
            net = driven
    return sheet


if __name__ == "__main__":
    build().write()
