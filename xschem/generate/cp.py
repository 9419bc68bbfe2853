# ----------------------------------------------------------------------------
# cp.py    generator of pll_cp, the charge pump
# ----------------------------------------------------------------------------

from pathlib import Path

from xschem.generate.sheet import Sheet

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("UP", "ipin"), ("UPB", "ipin"), ("DN", "ipin"), ("DNB", "ipin"),
         ("IB", "iopin"), ("PRESET", "ipin"), ("VPRE", "iopin"), ("VCTRL", "iopin")]

# ============================================================================
# Sizes
# ============================================================================

# 10 uA mirror units
PUMP_UNITS     = 7
N_UNIT_WIDTH   = 8
P_UNIT_WIDTH   = 16
UNIT_LENGTH    = 2

# switches and follower pair
SWITCH_LENGTH  = 0.15
UP_SWITCH      = 4
DN_SWITCH      = 2
PAIR_LENGTH    = 1
LVT_PMOS       = "pfet_01v8_lvt"

# capacitors
FILTER_SIDE    = 10
DUMMY_CAP_SIDE = 20


def build():
    sheet = Sheet("pll_cp", "current-steering charge pump with preset", PORTS, Path(__file__).stem)

    sheet.section("Reference and preset gating")
    sheet.nfet("MB1", "IB", "IB", "VSS", N_UNIT_WIDTH, UNIT_LENGTH, "IB diode, 2 x 10 uA units", mult=2)
    sheet.pfet("MPI1", "PRB", "PRESET", "VDD", 1, SWITCH_LENGTH, "PRESET inverter")
    sheet.nfet("MPI2", "PRB", "PRESET", "VSS", 0.5, SWITCH_LENGTH, "PRESET inverter")
    sheet.nfet("MG1", "VNG", "PRB", "IB", 1, SWITCH_LENGTH, "pass, no DC current")
    sheet.nfet("MG2", "VNG", "PRESET", "VSS", 1, SWITCH_LENGTH, "preset: DN source off")
    sheet.pfet("MG3", "VPG", "PRB", "VDD", 1, SWITCH_LENGTH, "preset: UP source off")
    sheet.nfet("MG4", "VSS", "VNG", "VSS", FILTER_SIDE, FILTER_SIDE, "0.9 pF against switch kick")
    sheet.pfet("MG5", "VDD", "VPG", "VDD", FILTER_SIDE, FILTER_SIDE, "0.9 pF against switch kick")

    sheet.section("Pump current sources")
    sheet.nfet("MF1", "VPG", "VNG", "VSS", N_UNIT_WIDTH, UNIT_LENGTH, "20 uA into the PMOS diode", mult=2)
    sheet.pfet("MF2", "VPG", "VPG", "VDD", P_UNIT_WIDTH, UNIT_LENGTH, "2 units, Vov 0.15 V", mult=2)
    sheet.pfet("MUP", "SP", "VPG", "VDD", P_UNIT_WIDTH, UNIT_LENGTH, f"Icp = {PUMP_UNITS} units, L=2 for match",
               mult=PUMP_UNITS)
    sheet.nfet("MDN", "SN", "VNG", "VSS", N_UNIT_WIDTH, UNIT_LENGTH, f"Icp = {PUMP_UNITS} units, L=2 for match",
               mult=PUMP_UNITS)

    sheet.section("Steering switches")
    sheet.pfet("MSU1", "VCTRL", "UPB", "SP", UP_SWITCH, SWITCH_LENGTH, "UP into VCTRL")
    sheet.pfet("MSU2", "DUM", "UP", "SP", UP_SWITCH, SWITCH_LENGTH, "UP into dummy")
    sheet.nfet("MSD1", "VCTRL", "DN", "SN", DN_SWITCH, SWITCH_LENGTH, "DN out of VCTRL")
    sheet.nfet("MSD2", "DUM", "DNB", "SN", DN_SWITCH, SWITCH_LENGTH, "DN out of dummy")
    sheet.cap("CD", "DUM", "VSS", DUMMY_CAP_SIDE, DUMMY_CAP_SIDE, "0.8 pF holds dummy over a pulse")

    sheet.section("Dummy follower, NMOS half")
    sheet.nfet("MAN1", "TN", "IB", "VSS", N_UNIT_WIDTH, UNIT_LENGTH, "60 uA tail, works above 0.8 V", mult=6)
    sheet.nfet("MAN2", "AN", "VCTRL", "TN", N_UNIT_WIDTH, PAIR_LENGTH, "input, L=1 for gain")
    sheet.nfet("MAN3", "DUM", "DUM", "TN", N_UNIT_WIDTH, PAIR_LENGTH, "input, L=1 for gain")
    sheet.pfet("MAN4", "AN", "AN", "VDD", P_UNIT_WIDTH, UNIT_LENGTH, "lvt: pair stays saturated at 1.5 V", mult=3,
               model=LVT_PMOS)
    sheet.pfet("MAN5", "DUM", "AN", "VDD", P_UNIT_WIDTH, UNIT_LENGTH, "mirror load", mult=3, model=LVT_PMOS)

    sheet.section("Dummy follower, PMOS half")
    sheet.nfet("MAP0", "VPB", "IB", "VSS", N_UNIT_WIDTH, UNIT_LENGTH, "PMOS bias, not gated", mult=2)
    sheet.pfet("MAP6", "VPB", "VPB", "VDD", P_UNIT_WIDTH, UNIT_LENGTH, "PMOS bias diode", mult=2)
    sheet.pfet("MAP1", "TP", "VPB", "VDD", P_UNIT_WIDTH, UNIT_LENGTH, "60 uA tail, works below 1.0 V", mult=6)
    sheet.pfet("MAP2", "AP", "VCTRL", "TP", P_UNIT_WIDTH, PAIR_LENGTH, "lvt input reaches 1.0 V", model=LVT_PMOS)
    sheet.pfet("MAP3", "DUM", "DUM", "TP", P_UNIT_WIDTH, PAIR_LENGTH, "lvt input reaches 1.0 V", model=LVT_PMOS)
    sheet.nfet("MAP4", "AP", "AP", "VSS", N_UNIT_WIDTH, UNIT_LENGTH, "mirror load", mult=3)
    sheet.nfet("MAP5", "DUM", "AP", "VSS", N_UNIT_WIDTH, UNIT_LENGTH, "mirror load", mult=3)

    sheet.section("Preset switch")
    sheet.nfet("MT1", "VCTRL", "PRESET", "VPRE", DN_SWITCH, SWITCH_LENGTH, "about 2 kohm with MT2")
    sheet.pfet("MT2", "VCTRL", "PRB", "VPRE", UP_SWITCH, SWITCH_LENGTH, "about 2 kohm with MT1")
    return sheet


if __name__ == "__main__":
    build().write()
