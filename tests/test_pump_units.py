# ----------------------------------------------------------------------------
# test_pump_units.py    trim units of pll_cp in its netlist
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WEIGHTS = {"F": 24, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16}


def devices(text):
    """Instance name to (nets, mult) of every kit MOS in a netlist."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XM") and "sky130_fd_pr__" in line:
            mult = re.search(r"\bmult=(\d+)", line)
            found[fields[0].upper()] = (fields[1:5], int(mult.group(1)) if mult else 1)
    return found


def unit_groups(text):
    """Gate net and weight of each UP and DN unit switch, by group."""
    table = devices(text)
    groups = {}
    for tag in WEIGHTS:
        for side, switch, unit in (("up", "XMWU", "XMU"), ("dn", "XMWD", "XMD")):
            if switch + tag not in table or unit + tag not in table:
                raise AssertionError(f"no {side} unit group {tag}")
            (drain, gate, source, _), weight = table[switch + tag]
            if table[unit + tag][1] != weight:
                raise AssertionError(f"{side} group {tag}: switch and unit weights differ")
            groups[(side, tag)] = (gate.upper(), weight)
    return groups


@pytest.fixture(scope="module")
def groups():
    return unit_groups((ROOT / "build" / "pll_cp.spice").read_text())


@pytest.mark.parametrize("tag", sorted(WEIGHTS))
def test_unit_weights(groups, tag):
    assert groups[("up", tag)][1] == WEIGHTS[tag]
    assert groups[("dn", tag)][1] == WEIGHTS[tag]


@pytest.mark.parametrize("tag", sorted(WEIGHTS))
def test_unit_switch_gates(groups, tag):
    if tag == "F":
        assert groups[("up", tag)][0] == "VSS"
        assert groups[("dn", tag)][0] == "VDD"
    else:
        assert groups[("up", tag)][0] == f"TB{tag}"
        assert groups[("dn", tag)][0] == f"T{tag}"


def test_reversed_bus_is_seen():
    text = (ROOT / "build" / "pll_cp.spice").read_text()
    swapped = re.sub(r"^(XMWD0 \S+ )T0 ", r"\1T4 ", text, flags=re.M)
    assert swapped != text
    with pytest.raises(AssertionError):
        assert unit_groups(swapped)[("dn", "0")][0] == "T0"


def test_missing_group_fails():
    text = (ROOT / "build" / "pll_cp.spice").read_text()
    with pytest.raises(AssertionError):
        unit_groups(re.sub(r"^XMWU3 .*$", "", text, flags=re.M))
