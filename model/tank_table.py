# ----------------------------------------------------------------------------
# tank_table.py    itemised tank capacitance per side at 4 GHz
# ----------------------------------------------------------------------------

import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from model import ngspice
from model.loop_bench import spice_number, wire_capacitance

ROOT        = Path(__file__).resolve().parents[1]
VCO_LEVEL   = ROOT / "spice" / "pll_vco.spice"
COIL        = ROOT / "spice" / "pll_coil.spice"

F_TANK      = 4.0e9
DRIVE_V     = 0.5          # AC on each side, so the two sides differ by 1 V
EXTRACTION  = 20e-15       # kept for extraction, per side
LOCK_BANDS  = {"tt": 14, "ss": 4, "ff": 29}     # lock_band of the oscillator bench; update with the bank
ASYMMETRY   = 0.25
BANK_PORTS  = ["OUTP", "OUTN", "VCTRL", "VB", "B0", "B1", "B2", "B3", "B4", "VDD", "VSS"]

# bias currents into each block's IB diode
IB_CORE     = 100e-6
IB_DIV      = 50e-6
IB_BUF      = 50e-6
IB_WINDOW   = 20e-6


class TankError(RuntimeError):
    pass


# ============================================================================
# Capacitance from an admittance
# ============================================================================

def capacitance(admittance, frequency_hz):
    """Im(Y) / omega; negative for an inductive admittance."""
    admittance = complex(admittance)
    if not (np.isfinite(admittance.real) and np.isfinite(admittance.imag)):
        raise TankError(f"admittance {admittance} is not finite")
    if not (np.isfinite(frequency_hz) and frequency_hz > 0):
        raise TankError(f"bad frequency {frequency_hz}")
    return admittance.imag / (2 * np.pi * frequency_hz)


def side_capacitance(current_p, current_n, drive_v, frequency_hz, asymmetry=ASYMMETRY):
    """Capacitance per side of a part driven +drive_v on OUTP and -drive_v on OUTN.

    The currents flow from the drive into the part. The mean of the two sides
    is the differential-mode value. The bank's off switches read up to 17 %
    apart on the two sides at ss, so the asymmetry limit only catches a
    missing or swapped drive.
    """
    if not (np.isfinite(drive_v) and drive_v > 0):
        raise TankError(f"bad drive {drive_v}")
    positive = capacitance(complex(current_p) / drive_v, frequency_hz)
    negative = capacitance(complex(current_n) / -drive_v, frequency_hz)
    if abs(positive - negative) > asymmetry * max(abs(positive), abs(negative)) + 1e-18:
        raise TankError(f"sides disagree: {positive * 1e15:.2f} fF on OUTP, {negative * 1e15:.2f} fF on OUTN")
    return 0.5 * (positive + negative)


def needed_capacitance(inductance_h, frequency_hz=F_TANK):
    """Capacitance that resonates with inductance_h at frequency_hz."""
    if not (np.isfinite(inductance_h) and inductance_h > 0 and np.isfinite(frequency_hz) and frequency_hz > 0):
        raise TankError(f"bad inductance {inductance_h} or frequency {frequency_hz}")
    return 1 / ((2 * np.pi * frequency_hz) ** 2 * inductance_h)


# ============================================================================
# Netlist parts
# ============================================================================

def subckt(text, cell):
    """Ports and element lines of a .subckt, continuations joined."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    ports, lines, inside = None, [], False
    for line in joined:
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            if ports is not None:
                raise TankError(f"two .subckt {cell}")
            ports, inside = [field for field in fields[2:] if "=" not in field], True
        elif inside and fields[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            lines.append(line)
    if ports is None or inside:
        raise TankError(f"no complete .subckt {cell}")
    if not lines:
        raise TankError(f".subckt {cell} is empty")
    return ports, lines


def _pins(line):
    fields = []
    for field in line.split():
        if "=" in field:
            break
        fields.append(field)
    kind = fields[0][0].lower()
    if kind == "x" and len(fields) >= 3:
        return fields[1:-1]
    if kind in "crl" and len(fields) >= 4:
        return fields[1:3]
    if kind == "m" and len(fields) >= 6:
        return fields[1:5]
    raise TankError(f"unexpected element: {line}")


def split_bank(ports, lines):
    """Lines of the bank grouped as varactor, switched and fixed.

    Elements sharing an inner net form one group. A group reaching VCTRL is
    varactor, one reaching a bit B0..B4 is switched, and a lone two-pin
    element between the tank and VSS is fixed.
    """
    port_names = {port.upper() for port in ports}
    missing = {"OUTP", "OUTN", "VCTRL", "VSS"} - port_names
    if missing:
        raise TankError("bank has no port " + ", ".join(sorted(missing)))
    pins = [[pin.upper() for pin in _pins(line)] for line in lines]

    # groups joined by inner nets
    group = list(range(len(lines)))

    def root(index):
        while group[index] != index:
            group[index] = group[group[index]]
            index = group[index]
        return index

    owner = {}
    for index, nets in enumerate(pins):
        for net in nets:
            if net in port_names:
                continue
            if net in owner:
                group[root(index)] = root(owner[net])
            else:
                owner[net] = index

    members = {}
    for index in range(len(lines)):
        members.setdefault(root(index), []).append(index)

    parts = {"varactor": [], "switched": [], "fixed": []}
    for indices in members.values():
        nets = {net for index in indices for net in pins[index]}
        if "VCTRL" in nets:
            name = "varactor"
        elif any(net in port_names and net.startswith("B") and net[1:].isdigit() for net in nets):
            name = "switched"
        elif len(indices) == 1 and len(pins[indices[0]]) == 2 and "VSS" in nets and nets & {"OUTP", "OUTN"}:
            name = "fixed"
        else:
            raise TankError("bank element of no known part: " + "; ".join(lines[index] for index in indices))
        parts[name] += [lines[index] for index in sorted(indices)]
    empty = [name for name, found in parts.items() if not found]
    if empty:
        raise TankError("bank has no " + ", ".join(empty))
    return parts


def coil_inductance(text, cell="pll_coil", net="OUTP"):
    """Inductance of the coil half at net."""
    _, lines = subckt(text, cell)
    values = [spice_number(line.split()[3]) for line in lines
              if line[0] in "lL" and net.upper() in (pin.upper() for pin in line.split()[1:3])]
    if len(values) != 1:
        raise TankError(f"{len(values)} inductors at {net} in {cell}, expected 1")
    return values[0]


# ============================================================================
# Table
# ============================================================================

ROWS = [
    ("core",       "Cross-coupled pair and tail"),
    ("varactor",   "Varactor array at VCEN"),
    ("switched",   "Switched bank at the lock band"),
    ("fixed",      "Fixed MIM"),
    ("div2",       "pll_div2 inputs"),
    ("outbuf",     "pll_outbuf inputs"),
    ("window",     "pll_window inputs"),
    ("coil",       "Coil end capacitance"),
    ("wire",       "Wire estimate"),
    ("extraction", "Kept for extraction"),
]
SPARE = [("switched_0", "Switched bank at code 0"), ("switched_31", "Switched bank at code 31")]


def assemble(results):
    """Rows (label, one text cell per corner) from each corner's measured parts (F)."""
    if not results:
        raise TankError("no corners")
    names = [result.get("corner") for result in results]
    if len(set(names)) != len(names) or None in names:
        raise TankError(f"corners missing or repeated: {names}")
    needed = [key for key, _ in ROWS + SPARE] + ["required"]
    for result in results:
        absent = [key for key in needed if not np.isfinite(result.get("parts", {}).get(key, np.nan))]
        if absent or "lock_band" not in result:
            raise TankError(f"{result['corner']}: no " + ", ".join(absent or ["lock_band"]))

    def femto(value):
        return f"{value * 1e15:.1f}"

    rows = [("Lock band (code)", [str(int(result["lock_band"])) for result in results])]
    for key, label in ROWS:
        rows.append((label, [femto(result["parts"][key]) for result in results]))
    totals = [sum(result["parts"][key] for key, _ in ROWS) for result in results]
    required = [result["parts"]["required"] for result in results]
    rows.append(("Total at the lock band", [femto(total) for total in totals]))
    rows.append(("Needed by 1.0 nH at 4.0 GHz", [femto(value) for value in required]))
    rows.append(("Total less needed", [femto(total - value) for total, value in zip(totals, required)]))
    for key, label in SPARE:
        rows.append((label, [femto(result["parts"][key]) for result in results]))
    return names, rows


def render(names, rows, runs):
    """reStructuredText of the table, headed by a comment naming the runs."""
    label_width = max(len("Part (fF per side)"), *(len(label) for label, _ in rows))
    widths = [max(len(name), *(len(cells[index]) for _, cells in rows)) for index, name in enumerate(names)]
    rule = " ".join(["=" * label_width] + ["=" * width for width in widths])

    def line(label, cells):
        return " ".join([label.ljust(label_width)] + [cell.rjust(width) for cell, width in zip(cells, widths)])

    text = [f".. Generated by model/tank_table.py from the runs in {', '.join(str(run) for run in runs)}.", ""]
    text += ["The tank capacitance per side at 4.0 GHz is listed below by part for each corner. Each part was",
             "simulated alone in a small-signal AC run at its DC bias, with the two tank nodes driven in antiphase",
             "around VDD, and is given as Im(Y)/omega per side. The varactor array is held at VCTRL = VCEN with its",
             "gates at VB from pll_window. The coil end capacitance and the wire estimate are the netlist values.",
             "The lock bands were chosen by the oscillator bench on the schematic, and the pair and the varactor",
             "are read at small signal rather than averaged over the swing. The total less the need therefore",
             "holds the extraction allowance and the difference between small-signal and large-signal values.",
             ""]
    text += [rule, line("Part (fF per side)", names), rule]
    text += [line(label, cells) for label, cells in rows]
    text += [rule, ""]
    return "\n".join(text)


# ============================================================================
# Deck
# ============================================================================

PARTS = ["core", "varactor", "switched_0", "switched", "switched_31", "fixed", "bank_0", "div2", "outbuf",
         "window"]


def _bits(code):
    return " ".join("VDD" if code >> bit & 1 else "0" for bit in range(5))


def _trim_bits(code=ngspice.MID_TRIM):
    return _bits(code)


def deck(corner, lock_band, bank_parts):
    """Every part on its own pair of tank drives, bias shared through ideal copies."""
    cells = "\n".join(f".subckt tank_{name} {' '.join(BANK_PORTS)}\n" + "\n".join(lines) + f"\n.ends tank_{name}"
                      for name, lines in bank_parts.items())
    drives = "\n".join(f"VP_{part:<12} tp_{part:<12} VDD  DC 0 AC {DRIVE_V}\n"
                       f"VN_{part:<12} tn_{part:<12} VDD  DC 0 AC {DRIVE_V} 180" for part in PARTS)
    reads = "\n".join(f"let ip_{part}_re = real(-i(VP_{part}))\nlet ip_{part}_im = imag(-i(VP_{part}))\n"
                      f"let in_{part}_re = real(-i(VN_{part}))\nlet in_{part}_im = imag(-i(VN_{part}))\n"
                      f"print ip_{part}_re ip_{part}_im in_{part}_re in_{part}_im" for part in PARTS)
    body = f"""
{cells}

* supply and bias
VDD     VDD    0       {corner.vdd}
IWIN    VDD    ibwin   {IB_WINDOW}
ICORE   VDD    ibcore  {IB_CORE}
IDIV    VDD    ibdiv   {IB_DIV}
IBUF    VDD    ibbuf   {IB_BUF}

* VCTRL held at VCEN, the bank's VB an ideal copy of the window's
EVCTRL  vctrl  0       vcen  0  1
EVB     vbank  0       vb    0  1

* tank drives
{drives}

* parts
xcore   tp_core tn_core ibcore {_trim_bits()} 0                            pll_vco_core
xvar    tp_varactor tn_varactor vctrl vbank {_bits(0)} VDD 0               tank_varactor
xsw0    tp_switched_0 tn_switched_0 vctrl vbank {_bits(0)} VDD 0           tank_switched
xsw     tp_switched tn_switched vctrl vbank {_bits(lock_band)} VDD 0       tank_switched
xsw31   tp_switched_31 tn_switched_31 vctrl vbank {_bits(31)} VDD 0        tank_switched
xfixed  tp_fixed tn_fixed vctrl vbank {_bits(0)} VDD 0                     tank_fixed
xbank   tp_bank_0 tn_bank_0 vctrl vbank {_bits(0)} VDD 0                   pll_vco_bank
xdiv2   VDD 0 tp_div2 tn_div2 d2p d2n ibdiv                                pll_div2
xdiv16  VDD 0 d2p d2n VDD fb                                               pll_div16
xbuf    VDD 0 tp_outbuf tn_outbuf ibbuf clkp clkn                          pll_outbuf
xwin    VDD 0 VDD tp_window tn_window vctrl ibwin 0 0 vb vcen hi mid lo amphi amplo    pll_window

* next stages
CFB     fb     0       5f
CCKP    clkp   0       100f
CCKN    clkn   0       100f

.control
set num_threads=1
op
let vb_v = v(vb)
let vcen_v = v(vcen)
print vb_v vcen_v
ac lin 1 {F_TANK:.6e} {F_TANK:.6e}
{reads}
.endc
"""
    return ngspice.deck("tank capacitance per side at 4 GHz", corner, body, includes=[])


# ============================================================================
# Measurement
# ============================================================================

def measure(corner, folder, lock_band):
    """Capacitance per side (F) of every part at this corner."""
    netlist = Path(corner.netlist).read_text()
    ports, lines = subckt(netlist, "pll_vco_bank")
    if [port.upper() for port in ports] != BANK_PORTS:
        raise TankError(f"pll_vco_bank ports {ports}, expected {BANK_PORTS}")
    bank_parts = split_bank(ports, lines)

    wanted = ["vb_v", "vcen_v"] + [f"{side}_{part}_{kind}" for part in PARTS for side in ("ip", "in")
                                   for kind in ("re", "im")]
    values = ngspice.run(folder, deck(corner, lock_band, bank_parts), wanted=wanted)
    parts = {}
    for part in PARTS:
        current_p = complex(values[f"ip_{part}_re"], values[f"ip_{part}_im"])
        current_n = complex(values[f"in_{part}_re"], values[f"in_{part}_im"])
        try:
            parts[part] = side_capacitance(current_p, current_n, DRIVE_V, F_TANK)
        except TankError as error:
            raise TankError(f"{part}: {error}") from None

    # the varactor alone against the bank less its own off-state
    difference = parts["bank_0"] - parts["switched_0"] - parts["fixed"]
    if abs(difference - parts["varactor"]) > 0.05e-15 + 1e-4 * abs(parts["bank_0"]):
        raise TankError(f"varactor alone {parts['varactor'] * 1e15:.2f} fF, bank less off-state "
                        f"{difference * 1e15:.2f} fF")

    vco_text, coil_text = VCO_LEVEL.read_text(), COIL.read_text()
    parts["coil"] = 0.5 * (wire_capacitance(coil_text, "OUTP") + wire_capacitance(coil_text, "OUTN"))
    parts["wire"] = 0.5 * (wire_capacitance(vco_text, "OUTP") + wire_capacitance(vco_text, "OUTN"))
    parts["extraction"] = EXTRACTION
    parts["required"] = needed_capacitance(coil_inductance(coil_text))
    return {"corner": corner.name, "lock_band": lock_band, "vb_v": values["vb_v"], "vcen_v": values["vcen_v"],
            "parts": parts}


def lock_band(corner):
    try:
        return LOCK_BANDS[corner.name]
    except KeyError:
        raise TankError(f"no lock band known for corner {corner.name}") from None


# ============================================================================
# Main
# ============================================================================

def bench():
    corner = ngspice.corner()
    result = measure(corner, corner.folder / "tank", lock_band(corner))
    for name, value in result["parts"].items():
        print(f"c_{name}_ff = {value * 1e15:.4f}")
    print(f"vb_v = {result['vb_v']:.4f}")
    print(f"vcen_v = {result['vcen_v']:.4f}")
    (Path(corner.folder) / "tank.json").write_text(json.dumps(result, indent=1))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


def table(output, folders):
    results = []
    for folder in folders:
        path = Path(folder) / "tank.json"
        try:
            results.append(json.loads(path.read_text()))
        except (OSError, ValueError) as error:
            raise TankError(f"{path}: {error}") from None
    names, rows = assemble(results)
    runs = [os.path.relpath(Path(folder).resolve(), ROOT) for folder in folders]
    Path(output).write_text(render(names, rows, runs))


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.tank_table")
    parser.add_argument("--table", metavar="RST", help="write the table from the run folders instead of measuring")
    parser.add_argument("folders", nargs="*", help="run folders holding tank.json, one column each")
    arguments = parser.parse_args(argv)
    if arguments.table:
        if not arguments.folders:
            parser.error("--table needs run folders")
        table(arguments.table, arguments.folders)
    else:
        if arguments.folders:
            parser.error("run folders only go with --table")
        bench()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ngspice.SimulationError, TankError) as error:
        print(f"tank table failed: {error}", file=sys.stderr)
        sys.exit(1)
