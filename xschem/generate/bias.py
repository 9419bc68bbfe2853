# ----------------------------------------------------------------------------
# bias.py    generator of pll_bias, the current reference
# ----------------------------------------------------------------------------

from pathlib import Path

from xschem.generate.sheet import Sheet

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("EN", "ipin"), ("IB_CP", "opin"), ("IB_VCO", "opin"),
         ("IB_DIV", "opin"), ("IB_BUF", "opin"), ("IB_AUX", "opin")]

# ============================================================================
# Sizes
# ============================================================================

# beta multiplier
CORE_N_WIDTH    = 4
CORE_N_LENGTH   = 2
CORE_K          = 4
RESISTOR_UNITS  = 3
RESISTOR_WIDTH  = 1.41
RESISTOR_LENGTH = 10.88

# 10 uA PMOS unit
UNIT_P_WIDTH    = 8
UNIT_P_LENGTH   = 1

# enable switches
SWITCH_WIDTH    = 1
SWITCH_LENGTH   = 0.15

# output port and 10 uA units
OUTPUT_UNITS = [("IB_CP", 2), ("IB_VCO", 10), ("IB_DIV", 5), ("IB_BUF", 5), ("IB_AUX", 2)]


def build():
    sheet = Sheet("pll_bias", "beta-multiplier current reference", PORTS, Path(__file__).stem)

    sheet.section("Enable")
    sheet.pfet("MEN1", "ENB", "EN", "VDD", SWITCH_WIDTH, SWITCH_LENGTH, "EN inverter")
    sheet.nfet("MEN2", "ENB", "EN", "VSS", 0.5, SWITCH_LENGTH, "EN inverter")
    sheet.pfet("MOFF1", "VP", "EN", "VDD", SWITCH_WIDTH, SWITCH_LENGTH, "off: mirror gate to VDD")
    sheet.pfet("MOFF2", "VPC", "EN", "VDD", SWITCH_WIDTH, SWITCH_LENGTH, "off: cascode gate to VDD")
    sheet.nfet("MOFF3", "VN", "ENB", "VSS", SWITCH_WIDTH, SWITCH_LENGTH, "off: core gate to VSS")

    sheet.section("Beta multiplier")
    sheet.nfet("MN1", "VN", "VN", "VSS", CORE_N_WIDTH, CORE_N_LENGTH, "10 uA, L=2 for Vt match")
    sheet.nfet("MN2", "VP", "VN", "NS", CORE_N_WIDTH, CORE_N_LENGTH, "K = 4 against MN1", mult=CORE_K)
    sheet.pfet("MP1", "VN", "VP", "VDD", UNIT_P_WIDTH, UNIT_P_LENGTH, "10 uA unit, Vov 0.17 V")
    sheet.pfet("MP2", "VP", "VP", "VDD", UNIT_P_WIDTH, UNIT_P_LENGTH, "10 uA unit, Vov 0.17 V")
    nodes = ["NS"] + [f"RB{index}" for index in range(1, RESISTOR_UNITS)] + ["VSS"]
    sheet.chain("R", nodes, RESISTOR_WIDTH, RESISTOR_LENGTH, "2.8 kohm unit, 3 set 10 uA", note_every_unit=True)

    sheet.section("Start-up")
    sheet.pfet("MS1", "KICK", "ENB", "VDD", 0.42, 8, "weak pull-up, under 1 uA")
    sheet.nfet("MS2", "KICK", "VN", "VSS", CORE_N_WIDTH, CORE_N_LENGTH, "releases KICK once VN is up")
    sheet.nfet("MS3", "VP", "KICK", "VSS", 0.42, 1, "pulls VP down at zero current")
    sheet.nfet("MS4", "KICK", "ENB", "VSS", 0.42, SWITCH_LENGTH, "off: no kick")

    sheet.section("Cascode gate")
    sheet.nfet("MC1", "VPC", "VN", "VSS", CORE_N_WIDTH, CORE_N_LENGTH, "10 uA copy of MN1")
    sheet.pfet("MC2", "VPC", "VPC", "VDD", 1, UNIT_P_LENGTH, "1/8 unit, 0.23 V across outputs")

    sheet.section("Outputs")
    for port, units in OUTPUT_UNITS:
        name = port[3:]
        sheet.pfet(f"MO_{name}", f"C_{name}", "VP", "VDD", UNIT_P_WIDTH, UNIT_P_LENGTH, f"{units} x 10 uA",
                   mult=units)
        sheet.pfet(f"MK_{name}", port, "VPC", f"C_{name}", UNIT_P_WIDTH, UNIT_P_LENGTH, "cascode, out to VDD-0.4",
                   mult=units)
    return sheet


if __name__ == "__main__":
    build().write()
