# ----------------------------------------------------------------------------
# line_study.py    the bank's switch lines with their resistance (make line_study)
# ----------------------------------------------------------------------------
"""The extraction of pll_vco_bank holds capacitance only. This study adds each
switch net's line resistance, from the squares that layout/pll_vco_bank.tcl
records as it draws them and the kit's sheet resistance, in series with the
switch in a copy of the corner's netlist, and reads the start-up margin at
both ends of every band, the band edges and the tank's loss with and without
it. Outside CI; run by signoff sim benches/line_study.toml.

The resistance of a net is taken from its switch to the far end of its
farthest line, through the metal3 track where the net has one, as if all of
the net's units sat there: an upper bound on what the lines cost.
"""

import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from model import ngspice, tuning, vco_bench
from model.loop_bench import run_parallel

ROOT   = Path(__file__).resolve().parents[1]
WIRING = ROOT / "build" / "gds" / "pll_vco_bank.wiring"

# Sheet resistance, ohm a square, of the kit's Magic extraction styles (libs.tech/magic/sky130A.tech):
# nominal, maximum and minimum, taken with the corner's res setting
SHEET = {"typ": {"metal2": 0.125, "metal3": 0.047},
         "high": {"metal2": 0.145, "metal3": 0.056},
         "low": {"metal2": 0.105, "metal3": 0.038}}

# a switch finger of the bank in the extraction: w 6, l 0.15
FINGER = re.compile(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_01v8\s.*\bw=6\b.*\bl=0\.15\b")


class StudyError(RuntimeError):
    pass


def read_wiring(path=WIRING):
    """Lines, tracks and switch points of each net, as the layout script wrote them."""
    if not Path(path).is_file():
        raise StudyError(f"{path} missing: run make layout")
    items = []
    for number, text in enumerate(Path(path).read_text().splitlines(), 1):
        if not text.strip() or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 8 or fields[0] not in ("line", "track", "switch"):
            raise StudyError(f"{path}:{number}: unparsed line {text!r}")
        kind, net, layer, *numbers = fields
        items.append((kind, net, layer, *(float(value) for value in numbers)))
    return items


def net_resistance(items, net, sheet):
    """Ohms from the net's switch to the far end of its farthest line."""
    switch = [item for item in items if item[0] == "switch" and item[1] == net]
    lines = [item for item in items if item[0] == "line" and item[1] == net]
    tracks = [item for item in items if item[0] == "track" and item[1] == net]
    if len(switch) != 1 or not lines:
        raise StudyError(f"{net}: {len(switch)} switch points and {len(lines)} lines")
    _, _, _, x_switch, y_switch, *_ = switch[0]

    def along(line, x_from):
        _, _, layer, x1, _, x2, _, width = line
        return sheet[layer] * max(abs(x2 - x_from), abs(x1 - x_from)) / width

    home = [line for line in lines if abs(line[4] - y_switch) < 1e-6]
    if len(home) != 1:
        raise StudyError(f"{net}: {len(home)} lines through its switch")
    far = along(home[0], x_switch)
    for line in lines:
        if line is home[0]:
            continue
        if len(tracks) != 1:
            raise StudyError(f"{net}: a second line but {len(tracks)} tracks")
        _, _, layer, x_track, _, _, _, width = tracks[0]
        to_track = sheet["metal2"] * abs(x_track - x_switch) / home[0][7]
        down = sheet[layer] * abs(line[4] - y_switch) / width
        far = max(far, to_track + down + along(line, x_track))
    return far


def with_lines(text, resistances):
    """The netlist with each switch net's resistance between its switch fingers and the net,
    inside pll_vco_bank only."""
    lines, found, inside = [], set(), False
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".subckt pll_vco_bank "):
            inside = True
        elif inside and lowered.startswith(".ends"):
            lines += [f"Rline_{net} {net.lower()}_sw {net.lower()} {ohms:.4f}" for net, ohms in sorted(resistances.items())]
            inside = False
        match = FINGER.match(line) if inside else None
        if match:
            fields = line.split()
            for index in (1, 3):
                net = fields[index].upper()
                if net in resistances:
                    fields[index] = f"{net.lower()}_sw"
                    found.add(net)
            line = " ".join(fields)
        lines.append(line)
    missing = sorted(set(resistances) - found)
    if missing:
        raise StudyError("no switch finger on " + ", ".join(missing))
    return "\n".join(lines) + "\n"


def measure(corner, folder, trim):
    """Least start-up margin over every band end, and the band edges, at one trim word."""
    bias = vco_bench.operating_point(corner, folder)
    ends = list(vco_bench.control_ends(corner))
    table = vco_bench.band_table(corner, Path(folder) / "bands", trim, bias["vb_op"])
    margins, _ = vco_bench.startup_margins(corner, Path(folder) / "startup", trim, ends)
    coverage = tuning.band_edges(table["bottom_hz"], table["top_hz"])
    least = min(margins, key=margins.get)
    return {"margin": margins[least], "band": least[0], "end": least[1], "f_low_ghz": coverage["f_low"] / 1e9,
            "f_high_ghz": coverage["f_high"] / 1e9, "margins": margins}


def main():
    corner = ngspice.corner()
    folder = Path(corner.folder) / "line_study"
    items = read_wiring()
    sheet = SHEET[corner.res]
    nets = sorted({item[1] for item in items if item[0] == "switch"})
    resistances = {net: net_resistance(items, net, sheet) for net in nets}
    for net, ohms in resistances.items():
        print(f"line_{net.lower()}_ohm = {ohms:.4f}")
    copy = folder / "cells_lines.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(with_lines(Path(corner.netlist).read_text(), resistances))
    lined = dataclasses.replace(corner, netlist=copy)

    bias = vco_bench.operating_point(corner, folder / "trim")
    trim = vco_bench.law_trim(corner, folder / "trim", vco_bench.CENTRE_BAND, bias["vcen_op"])
    plain, drawn = run_parallel([(measure, (corner, folder / "capacitance", trim)),
                                 (measure, (lined, folder / "lines", trim))])
    # the pair's gm is the same in both, so the loss scales as the inverse of the margin
    each = [drawn["margins"][key] / plain["margins"][key] - 1 for key in plain["margins"]]
    print(f"trim_word = {trim}")
    for name, values in (("c", plain), ("rc", drawn)):
        print(f"startup_margin_{name} = {values['margin']:.4f}")
        print(f"startup_band_{name} = {values['band']}")
        print(f"f_low_ghz_{name} = {values['f_low_ghz']:.5f}")
        print(f"f_high_ghz_{name} = {values['f_high_ghz']:.5f}")
    print(f"margin_change_pct = {100 * (drawn['margin'] / plain['margin'] - 1):.3f}")
    print(f"worst_margin_change_pct = {100 * min(each):.3f}")
    print(f"loss_change_pct = {100 * (plain['margin'] / drawn['margin'] - 1):.3f}")
    return 0


def run():
    """main, with any failure printed and the exit status 1, so that signoff sees the study fail."""
    try:
        return main()
    except Exception as error:
        print(f"line study failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run())
