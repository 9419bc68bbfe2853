# ----------------------------------------------------------------------------
# test_plain_deck.py    plain decks of benches/ set for a corner
# ----------------------------------------------------------------------------

import pytest

from model import ngspice

DECK = """* a bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pll_bias.spice
.include ../build/pll_window.spice
.include ../spice/pll_vco.spice
.param vdd = 1.8
.param level = 0.9
V1 a 0 {level}
.end
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "BENCHES", tmp_path / "benches")
    (tmp_path / "benches").mkdir()

    def write(text=DECK):
        (tmp_path / "benches" / "probe.sp").write_text(text)
        return ngspice.Corner("tt", "tt", 1.8, 27, "typ", "typ", tmp_path / "header.spice",
                              tmp_path / "cells.spice", tmp_path)
    return write


def test_kit_and_cells_become_the_corner(bench, tmp_path):
    corner = bench()
    text = ngspice.plain_deck("probe.sp", corner, {"vdd": 1.71, "level": 0.3})
    lines = text.splitlines()
    assert lines[0] == "* a bench" and lines[1] == ".option klu"
    assert f".include {corner.header}" in lines and f".include {corner.netlist}" in lines
    assert not any("../build" in line or "sky130.lib" in line for line in lines)
    assert f".include {(tmp_path / 'spice' / 'pll_vco.spice').resolve()}" in lines
    assert ".param vdd = 1.71" in lines and ".param level = 0.3" in lines


def test_unknown_parameter_fails(bench):
    with pytest.raises(ngspice.SimulationError, match="level2"):
        ngspice.plain_deck("probe.sp", bench(), {"level2": 1.0})


def test_doubled_parameter_fails(bench):
    with pytest.raises(ngspice.SimulationError, match="level"):
        ngspice.plain_deck("probe.sp", bench(DECK.replace(".param vdd", ".param level = 1\n.param vdd")),
                           {"level": 1.0})


def test_deck_without_kit_fails(bench):
    with pytest.raises(ngspice.SimulationError, match="kit"):
        ngspice.plain_deck("probe.sp", bench(DECK.replace(".lib", "*.lib")), {})


def test_noise_deck_keeps_the_default_solver(bench):
    text = ngspice.plain_deck("probe.sp", bench(DECK.replace("V1 a 0", ".noise v(a) V1 dec 1 1 10\nV1 a 0")), {})
    assert ".option klu" not in text
