# ----------------------------------------------------------------------------
# sheet.py    schematic and symbol writer for the block generators
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

XSCHEM  = Path(__file__).resolve().parents[1]
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"
VERSION = "v {xschem version=3.4.5 file_version=1.2}"
RULE    = "-" * 60

# ============================================================================
# Block interfaces, in port order
# ============================================================================

INTERFACE = """
pll_bias        VDD VSS EN IB_CP IB_VCO IB_DIV IB_BUF IB_AUX
pll_pfd         VDD VSS REF FB UP UPB DN DNB
pll_cp          VDD VSS UP UPB DN DNB IB PRESET VPRE VCTRL
pll_lpf         VCTRL VSS
pll_vco_core    OUTP OUTN IB VSS
pll_vco_bank    OUTP OUTN VCTRL VB B0 B1 B2 B3 B4 VDD VSS
pll_div2        VDD VSS CKP CKN OUTP OUTN IB
pll_div16       VDD VSS INP INN RSTB FB
pll_outbuf      VDD VSS INP INN IB CLKP CLKN
pll_window      VDD VSS OUTP OUTN VCTRL IB CLK VB VCEN VC_HI VC_MID VC_LO
pll_duty_mon    VDD VSS CLKP CLKN CLK IB DUTY_HI
"""

DIRECTION = {"ipin": "in", "opin": "out", "iopin": "inout"}

MOS_JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
                 'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
                 'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
STDCELL_SUPPLIES = "VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__"

# ============================================================================
# Drawing grid
# ============================================================================

COLUMNS      = 8
COLUMN_PITCH = 400
ROW_PITCH    = 280
SECTION_GAP  = 200
PORT_X       = -400
PORT_PITCH   = 40

_pin_cache = {}


def interface(cell):
    for line in INTERFACE.strip().splitlines():
        name, *ports = line.split()
        if name == cell:
            return ports
    raise ValueError(f"{cell} is not in the block interface table")


def kit_pins(symbol):
    """Pin name to (x, y) offset, read from the kit symbol."""
    if symbol not in _pin_cache:
        path = KIT / symbol
        if not path.is_file():
            raise FileNotFoundError(f"no kit symbol {path}")
        pins = {}
        for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", path.read_text(), re.MULTILINE):
            x = (float(match.group(1)) + float(match.group(3))) / 2
            y = (float(match.group(2)) + float(match.group(4))) / 2
            pins[match.group(5)] = (round(x), round(y))
        if not pins:
            raise ValueError(f"no pins found in {path}")
        _pin_cache[symbol] = pins
    return _pin_cache[symbol]


class Sheet:
    def __init__(self, cell, title, ports, script):
        names = [name for name, _ in ports]
        expected = interface(cell)
        if names != expected:
            missing = [name for name in expected if name not in names]
            extra = [name for name in names if name not in expected]
            raise ValueError(f"{cell} ports {' '.join(names)} do not match {' '.join(expected)}"
                             f" (missing {missing or 'none'}, unknown {extra or 'none'})")
        for name, kind in ports:
            if kind not in DIRECTION:
                raise ValueError(f"{cell} port {name} has unknown kind {kind}")
        self.cell, self.title, self.ports, self.script = cell, title, list(ports), script
        self.body = []
        self.labels = 0
        self.slot = 0
        self.top = 0

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    def _next_position(self):
        column, row = self.slot % COLUMNS, self.slot // COLUMNS
        self.slot += 1
        return COLUMN_PITCH * column, self.top + ROW_PITCH * row

    def _close_rows(self):
        rows = (self.slot + COLUMNS - 1) // COLUMNS
        self.top += ROW_PITCH * rows
        self.slot = 0

    def section(self, title):
        self._close_rows()
        self.top += SECTION_GAP
        self.body.append(f"T {{{title}}} -40 {self.top - 120} 0 0 0.4 0.4 {{}}")

    def text(self, text):
        self._close_rows()
        self.body.append(f"T {{{text}}} 0 {self.top - 60} 0 0 0.25 0.25 {{}}")
        self.top += 60

    def place(self, symbol, attributes, nets, note=""):
        pins = kit_pins(symbol)
        unknown = [pin for pin in nets if pin not in pins]
        if unknown:
            raise ValueError(f"{symbol} has no pin {' '.join(unknown)}")
        open_pins = [pin for pin in pins if pin not in nets]
        if open_pins:
            raise ValueError(f"{symbol} pin {' '.join(open_pins)} is not connected")

        x, y = self._next_position()
        self.body.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.labels += 1
            flip = 0 if dx < 0 else 1
            self.body.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{self.labels} lab={net}}}")
        if note:
            self.body.append(f"T {{{note}}} {x + 40} {y + 45} 0 0 0.2 0.2 {{}}")

    # ------------------------------------------------------------------------
    # Kit devices
    # ------------------------------------------------------------------------

    def nfet(self, name, drain, gate, source, width, length, note="", fingers=1, mult=1, model="nfet_01v8",
             body="VSS"):
        self._mos(name, drain, gate, source, body, width, length, note, fingers, mult, model)

    def pfet(self, name, drain, gate, source, width, length, note="", fingers=1, mult=1, model="pfet_01v8",
             body="VDD"):
        self._mos(name, drain, gate, source, body, width, length, note, fingers, mult, model)

    def _mos(self, name, drain, gate, source, body, width, length, note, fingers, mult, model):
        attributes = (f"name={name} L={length} W={width} nf={fingers} mult={mult} {MOS_JUNCTIONS} "
                      f"model={model} spiceprefix=X")
        nets = {"D": drain, "G": gate, "S": source, "B": body}
        self.place(f"sky130_fd_pr/{model}.sym", attributes, nets, note)

    def inverter(self, p_name, n_name, output, input_net, p_width, n_width, length, note="", n_note=None,
                 fingers=1, n_model="nfet_01v8"):
        """PMOS then NMOS, the NMOS note repeating the PMOS one unless given."""
        self.pfet(p_name, output, input_net, "VDD", p_width, length, note, fingers=fingers)
        self.nfet(n_name, output, input_net, "VSS", n_width, length, note if n_note is None else n_note,
                  fingers=fingers, model=n_model)

    def coupled_inverter(self, names, source, coupled, output, cap_side, res_size, widths, length, notes,
                         n_model="nfet_01v8"):
        """Inverter fed through a MIM from source, held at its trip point by a resistor from its output."""
        cap_name, res_name, p_name, n_name = names
        cap_note, p_note, n_note = notes
        self.cap(cap_name, source, coupled, cap_side, cap_side, cap_note)
        self.res(res_name, output, coupled, *res_size, "self bias at the trip point")
        self.inverter(p_name, n_name, output, coupled, *widths, length, p_note, n_note, n_model=n_model)

    def res(self, name, plus, minus, width, length, note="", body="VSS", mult=1):
        attributes = f"name={name} W={width} L={length} model=res_high_po spiceprefix=X mult={mult}"
        self.place("sky130_fd_pr/res_high_po.sym", attributes, {"P": plus, "M": minus, "B": body}, note)

    def cap(self, name, top, bottom, width, length, note="", multiple=1):
        attributes = f"name={name} model=cap_mim_m3_1 W={width} L={length} MF={multiple} spiceprefix=X"
        self.place("sky130_fd_pr/cap_mim_m3_1.sym", attributes, {"c0": top, "c1": bottom}, note)

    def stdcell(self, name, cell, nets, note=""):
        self.place(f"sky130_stdcells/{cell}.sym", f"name={name} {STDCELL_SUPPLIES}", nets, note)

    def chain(self, prefix, nodes, width, length, note="", note_every_unit=False):
        """Series resistors between consecutive nodes, named prefix1, prefix2 and on."""
        for index in range(len(nodes) - 1):
            self.res(f"{prefix}{index + 1}", nodes[index], nodes[index + 1], width, length,
                     note if index == 0 or note_every_unit else "")

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def schematic(self):
        # Port instances go first and in table order, because xschem takes the .subckt port order from
        # them. Devices follow in call order, which is the netlist order.
        lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"T {{{RULE}\n{self.cell}.sch    {self.title}\n{RULE}}} -440 -500 0 0 0.35 0.35 {{}}",
                 f"T {{Generated by xschem/generate/{self.script}.py. Make changes there, not in this file.}} "
                 f"-440 -340 0 0 0.25 0.25 {{}}"]
        for index, (name, kind) in enumerate(self.ports):
            lines.append(f"C {{{kind}.sym}} {PORT_X} {-250 + PORT_PITCH * index} 0 0 "
                         f"{{name=p{index + 1} lab={name}}}")
        return "\n".join(lines + self.body) + "\n"

    def symbol(self):
        inputs = [port for port in self.ports if port[1] == "ipin"]
        others = [port for port in self.ports if port[1] != "ipin"]
        bottom = 20 * max(len(inputs), len(others)) + 20
        lines = [VERSION, "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                 "V {}", "S {}", "E {}",
                 f"L 4 -80 -20 80 -20 {{}}", f"L 4 80 -20 80 {bottom} {{}}",
                 f"L 4 80 {bottom} -80 {bottom} {{}}", f"L 4 -80 {bottom} -80 -20 {{}}"]
        for name, kind in self.ports:
            if kind == "ipin":
                y = 20 * inputs.index((name, kind))
                lines += [f"L 7 -100 {y} -80 {y} {{}}",
                          f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={name} dir={DIRECTION[kind]}}}",
                          f"T {{{name}}} -75 {y - 4} 0 0 0.2 0.2 {{}}"]
            else:
                y = 20 * others.index((name, kind))
                lines += [f"L 7 80 {y} 100 {y} {{}}",
                          f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={name} dir={DIRECTION[kind]}}}",
                          f"T {{{name}}} 75 {y - 4} 0 1 0.2 0.2 {{}}"]
        lines += [f"T {{@symname}} -60 {bottom + 10} 0 0 0.3 0.3 {{}}", "T {@name} -60 -45 0 0 0.2 0.2 {}",
                  f"T {{{self.cell}.sym    generated by xschem/generate/{self.script}.py}} "
                  f"-60 {bottom + 50} 0 0 0.1 0.1 {{hide=instance}}"]
        return "\n".join(lines) + "\n"

    def write(self, folder=None):
        folder = Path(folder) if folder else XSCHEM
        folder.mkdir(parents=True, exist_ok=True)
        schematic, symbol = self.schematic(), self.symbol()
        (folder / f"{self.cell}.sch").write_text(schematic)
        (folder / f"{self.cell}.sym").write_text(symbol)
        return folder / f"{self.cell}.sch"
