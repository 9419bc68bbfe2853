# ----------------------------------------------------------------------------
# test_logic_tables.py    tables of the logic's bench from printed figures
# ----------------------------------------------------------------------------

import json
import math

import pytest

from model import logic_tables
from model.logic_model import load_table
from model.logic_tables import CORNERS, FigureError, main, provisional, tables_from_run

VCO = dict(vcen_v=0.84, window_lo_v=0.755, window_hi_v=0.925, kvco_mhz_per_v=230.0, band_step_pct=0.5,
           f_centre_ghz=3.96, lock_band=14, amp_per_unit_mv=9.45, div_max_ghz=8.0, trim_lock_code=16)
MODEL = dict(r_kohm=27.0, c1_pf=14.7, c2_pf=0.65, icp_small_ua=80.0)


def make_run(folder, vco=VCO, model=MODEL, corners=CORNERS, benches=("vco", "model")):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    for corner in corners:
        for bench, figures in (("vco", vco), ("model", model)):
            if bench not in benches:
                continue
            path = folder / "spec" / bench / corner / "command.log"
            path.parent.mkdir(parents=True)
            lines = ["# bench at " + corner, "steps_per_cycle = 100"]
            lines += [f"{name} = {value}" for name, value in figures.items()]
            path.write_text("\n".join(lines) + "\n")
    return folder


def test_known_run_gives_known_table(tmp_path):
    run = make_run(tmp_path / "run")
    tables = tables_from_run(run, commit="abc1234")
    assert set(tables) == set(CORNERS)
    ss = tables["ss"]
    assert ss["provisional"] is False
    assert ss["generated_by"] == "model/logic_tables.py"
    assert ss["run"]["folder"] == str(run) and ss["run"]["commit"] == "abc1234" and ss["run"]["date"]
    assert ss["figures"] == {**VCO, "vdd_v": 1.71, "r_kohm": 27.0, "c1_pf": 14.7, "c2_pf": 0.65, "icp_ua": 80.0}
    assert ss["sources"]["icp_ua"] == "model.icp_small_ua at ss"
    assert tables["ff"]["figures"]["vdd_v"] == 1.89


def test_written_table_reads_back(tmp_path):
    run = make_run(tmp_path / "run")
    assert main([str(run), "--commit", "abc1234", "--out", str(tmp_path / "tables")]) == 0
    corner = load_table(tmp_path / "tables" / "tt.json")
    assert corner.kvco_mhz_per_v == 230.0 and corner.icp_ua == 80.0 and corner.vdd_v == 1.8


def test_missing_figure_fails(tmp_path):
    vco = {name: value for name, value in VCO.items() if name != "div_max_ghz"}
    run = make_run(tmp_path / "run", vco=vco)
    with pytest.raises(FigureError, match="vco.div_max_ghz"):
        tables_from_run(run, commit="abc1234")
    assert main([str(run), "--commit", "abc1234", "--out", str(tmp_path / "tables")]) == 1
    assert not (tmp_path / "tables" / "tt.json").exists()


def test_missing_corner_and_unfinished_run_fail(tmp_path):
    run = make_run(tmp_path / "run", corners=("tt", "ss", "ff"))
    with pytest.raises(FigureError, match="ss_cold"):
        tables_from_run(run, commit="abc1234")
    run = make_run(tmp_path / "other")
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(FigureError, match="values.csv"):
        tables_from_run(run, commit="abc1234")


def test_sim_runs_one_bench_and_corner_each(tmp_path):
    # signoff sim leaves OUT/spec/BENCH/CORNER/command.log, one folder a run
    for corner in CORNERS:
        make_run(tmp_path / "sims" / f"vco-{corner}", corners=(corner,), benches=("vco",))
        make_run(tmp_path / "sims" / f"model-{corner}", vco=VCO, model={**MODEL, "r_kohm": 30.0},
                 corners=(corner,), benches=("model",))
    tables = tables_from_run(tmp_path / "sims", commit="abc1234")
    assert tables["ff_hot"]["figures"]["r_kohm"] == 30.0
    assert tables["ff_hot"]["run"]["logs"]["vco"].endswith("vco-ff_hot/spec/vco/ff_hot/command.log")

    # the same folders given one by one
    folders = sorted((tmp_path / "sims").iterdir())
    assert tables_from_run(folders, commit="abc1234")["tt"]["figures"] == tables["tt"]["figures"]
    assert main([*map(str, folders), "--commit", "abc1234", "--out", str(tmp_path / "tables")]) == 0
    assert load_table(tmp_path / "tables" / "ss.json").r_kohm == 30.0

    # a bench and corner run twice is refused, and so is one left out
    make_run(tmp_path / "sims" / "vco-tt-again", corners=("tt",), benches=("vco",))
    with pytest.raises(FigureError, match="two runs"):
        tables_from_run(tmp_path / "sims", commit="abc1234")
    with pytest.raises(FigureError, match="model at ss_cold"):
        tables_from_run([folder for folder in folders if folder.name != "model-ss_cold"], commit="abc1234")


def test_fault_runs_inside_a_run_are_not_read(tmp_path):
    run = make_run(tmp_path / "run")
    make_run(run / "faults" / "moved_row" / "run", model={**MODEL, "r_kohm": 99.0}, corners=("tt",))
    assert tables_from_run(tmp_path, commit="abc1234")["tt"]["figures"]["r_kohm"] == 27.0


@pytest.mark.parametrize("garbled", ["kvco_mhz_per_v = 2x30", "kvco_mhz_per_v = nan", "kvco_mhz_per_v = "])
def test_garbled_figure_fails(tmp_path, garbled):
    run = make_run(tmp_path / "run")
    path = run / "spec" / "vco" / "ff_hot" / "command.log"
    path.write_text(path.read_text().replace("kvco_mhz_per_v = 230.0", garbled))
    with pytest.raises(FigureError, match="kvco_mhz_per_v"):
        tables_from_run(run, commit="abc1234")


def test_figure_out_of_range_fails(tmp_path):
    run = make_run(tmp_path / "run", vco={**VCO, "window_hi_v": 0.80})
    with pytest.raises(ValueError, match="straddle"):
        tables_from_run(run, commit="abc1234")


# ============================================================================
# Provisional tables
# ============================================================================

TYPED = dict(lock_band=14, lock_vctrl_v=0.8014, vcen_v=0.8392, edge_low_v=0.753, edge_high_v=0.927,
             amplitude_v=0.3684, kvco_mhz_per_v=230.8, step_mv=83.42, f_max_ghz=4.374, div_margin_pct=96,
             r_kohm=27.25, c1_pf=14.75, c2_pf=0.6743, icp_ua=68.11)


def test_provisional_known_case():
    figures, sources = provisional(TYPED, "tt", 1.8, 0.3684)
    step = 83.42e-3 * 230.8e6 / 4e9
    assert figures["band_step_pct"] == pytest.approx(100 * step, abs=1e-5)
    f_lock = 4e9 - 230.8e6 * (0.8014 - 0.8392)
    assert figures["f_centre_ghz"] == pytest.approx(f_lock / (1 + step) ** 2 / 1e9, abs=1e-6)
    assert figures["div_max_ghz"] == pytest.approx(4.374 * 1.96, abs=1e-4)
    # code 16 on the lock band gives the target of 0.21 VDD at tt
    assert figures["amp_per_unit_mv"] * 40 * (1 + step) ** 4 == pytest.approx(378, abs=0.01)
    assert figures["trim_lock_code"] == 16
    assert set(sources) == set(figures)


def test_provisional_missing_and_garbled_fail():
    typed = {name: value for name, value in TYPED.items() if name != "step_mv"}
    with pytest.raises(FigureError, match="step_mv"):
        provisional(typed, "tt", 1.8, 0.3684)
    with pytest.raises(FigureError, match="kvco_mhz_per_v"):
        provisional({**TYPED, "kvco_mhz_per_v": "230.8"}, "tt", 1.8, 0.3684)


def test_committed_tables_match_their_cases_or_name_their_runs():
    tables = logic_tables.tables_from_cases(logic_tables.ROOT / "tests" / "cases" / "logic_figures.toml")
    for corner, entry in tables.items():
        committed = json.loads((logic_tables.TABLES / f"{corner}.json").read_text())
        if committed["provisional"]:
            assert committed == entry
        else:
            assert committed["run"]["commit"] and committed["run"]["logs"]["vco"] and committed["run"]["logs"]["model"]
            assert set(committed["figures"]) == set(entry["figures"])
            assert all(isinstance(committed["figures"][name], int) for name in logic_tables.CODES)
        assert all(math.isfinite(value) for value in committed["figures"].values())
