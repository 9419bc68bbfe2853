# ----------------------------------------------------------------------------
# test_logic_tables.py    tables of the logic's bench from printed figures
# ----------------------------------------------------------------------------

import json
import math
import shutil
from pathlib import Path

import pytest

from model import logic_tables
from model.logic_model import FIGURES, TableError, load_table
from model.logic_tables import CORNERS, FigureError, main, tables_from_run

VCO = dict(vcen_v=0.84, window_lo_v=0.755, window_hi_v=0.925, kvco_mhz_per_v=230.0, lock_band=14,
           div_max_ghz=8.0, startup_time_ns=16.5, trim_lock_code=16, amp_code_a=16, amp_a_v=0.378, amp_code_b=17,
           amp_b_v=0.3885)
# Bands 0.5 % apart, band 16 at 3.96 GHz at VCEN at 50 steps a cycle; the band
# choice reads band 14 0.13 % faster at 200 steps
BAND_TABLE = [3.96e9 * 1.005 ** (16 - band) for band in range(32)]
LOCK_BAND_HZ = BAND_TABLE[14] * 1.0013
# trim trials at the lock band: 16 high at 1.04 of the corner's target, 8 low
# at 0.9, 12 inside at the target
TRIALS = ["# trim band 14 code 16: {high:.4f} V, AMP_HI 1 AMP_LO 0, ideal thresholds 1 0",
          "# trim band 14 code  8: {low:.4f} V, AMP_HI 0 AMP_LO 1, ideal thresholds 0 1",
          "# trim band 14 code 12: {target:.4f} V, AMP_HI 0 AMP_LO 0, ideal thresholds 0 0"]
MODEL = dict(r_kohm=27.0, c1_pf=14.7, c2_pf=0.65, icp_small_ua=80.0)
WINDOW = dict(amp_hi_pct=3.2, amp_lo_pct=-3.07, amp_table_errors=0)
RUN = "signoff run signoff/pll.toml"
SIM = "signoff sim signoff/pll.toml vco model window"
FIXTURE = Path(__file__).resolve().parent / "cases" / "logic_run"


def band_file(vcen=0.84, lock_band=14, table=BAND_TABLE, chosen=LOCK_BAND_HZ):
    """The oscillator bench's logic_tables.json: every band's ends, the centre
    band's shape, the band choice's candidate and the lock-point run."""
    slope = 230e6 / table[16]
    def curve(band, points, scale=1.0):
        return {"band": band, "trim": 16, "vctrl_v": points,
                "frequency_hz": [scale * table[band] * (1 + slope * (point - vcen)) for point in points]}
    bands = [curve(band, [0.4, 1.4, 1.8] if band == 0 else [0.4, 1.4]) for band in range(32)]
    bands.append(curve(16, [0.4, 0.65, 0.9, 1.15, 1.4]))
    bands.append(curve(lock_band, [round(vcen + offset, 6) for offset in (-0.1, 0.0, 0.1)],
                       chosen / table[lock_band]))
    bands.append(curve(lock_band, [0.755, vcen, 0.925], 1.0009))
    return {"corner": "tt", "target_hz": 4e9, "trim_centre_code": 16, "trim_lock_code": 16, "lock_band": lock_band,
            "vcen_v": vcen, "window_lo_v": 0.755, "window_hi_v": 0.925, "bands": bands}


def make_run(folder, vco=VCO, model=MODEL, window=WINDOW, corners=CORNERS, benches=("vco", "model", "window"),
             whole=True, trials=TRIALS):
    """A finished run laid out as signoff leaves it; a whole run (signoff run) has a report.json."""
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    if whole:
        (folder / "report.json").write_text('{"name": "pll", "verdict": "OPEN"}\n')
    for corner in corners:
        for bench, figures in (("vco", vco), ("model", model), ("window", window)):
            if bench not in benches:
                continue
            path = folder / "spec" / bench / corner / "command.log"
            path.parent.mkdir(parents=True)
            lines = ["# bench at " + corner, "steps_per_cycle = 100"]
            if bench == "vco":
                target = 0.21 * logic_tables.supplies()[corner]
                lines += [line.format(high=1.04 * target, low=0.9 * target, target=target) for line in trials]
                (path.parent / "logic_tables.json").write_text(json.dumps(band_file(vco.get("vcen_v", 0.84))))
            lines += [f"{name} = {value}" for name, value in figures.items()]
            path.write_text("\n".join(lines) + "\n")
    return folder


def edit_log(run, bench, corner, old, new):
    path = run / "spec" / bench / corner / "command.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def strings(value):
    """Every string in a JSON value, keys included."""
    if isinstance(value, dict):
        return [text for key, item in value.items() for text in [key, *strings(item)]]
    if isinstance(value, list):
        return [text for item in value for text in strings(item)]
    return [value] if isinstance(value, str) else []


def test_known_run_gives_known_table(tmp_path):
    run = make_run(tmp_path / "run")
    tables = tables_from_run(run, RUN, commit="abc1234")
    assert set(tables) == set(CORNERS)
    ss = tables["ss"]
    assert ss["generated_by"] == "model/logic_tables.py"
    assert set(ss["run"]) == {"command", "commit", "date"}
    assert ss["run"]["command"] == RUN and ss["run"]["commit"] == "abc1234" and ss["run"]["date"]
    assert list(ss["figures"]) == list(FIGURES)
    table = ss["figures"].pop("band_table_ghz")
    assert table == pytest.approx([value / 1e9 for value in BAND_TABLE], rel=1e-12)
    assert ss["figures"].pop("lock_band_ghz") == pytest.approx(LOCK_BAND_HZ / 1e9, rel=1e-12)
    assert ss["figures"] == {**VCO, "vdd_v": 1.71, "amp_hi_pct": 3.2, "amp_lo_pct": -3.07, "r_kohm": 27.0,
                             "c1_pf": 14.7, "c2_pf": 0.65, "icp_ua": 80.0}
    assert all(isinstance(ss["figures"][name], int) for name in ("lock_band", "trim_lock_code", "amp_code_a",
                                                                  "amp_code_b"))
    assert ss["sources"]["icp_ua"] == "model.icp_small_ua at ss"
    assert ss["sources"]["amp_a_v"] == "vco.amp_a_v at ss"
    assert ss["sources"]["amp_lo_pct"] == "window.amp_lo_pct at ss"
    assert tables["ff"]["figures"]["vdd_v"] == 1.89


def test_tables_hold_no_folder(tmp_path):
    run = make_run(tmp_path / "machine_folder" / "run")
    assert main([str(run), "--command", RUN, "--commit", "abc1234", "--out", str(tmp_path / "tables")]) == 0
    for corner in CORNERS:
        text = (tmp_path / "tables" / f"{corner}.json").read_text()
        assert str(tmp_path) not in text and "machine_folder" not in text and "command.log" not in text
        entry = json.loads(text)
        # the only slash is the configuration's, in the command
        assert [word for word in strings(entry) if "/" in word] == ["model/logic_tables.py", RUN]
        assert set(entry["run"]) == {"command", "commit", "date"}


def test_written_table_reads_back(tmp_path):
    run = make_run(tmp_path / "run")
    assert main([str(run), "--command", RUN, "--commit", "abc1234", "--out", str(tmp_path / "tables")]) == 0
    corner = load_table(tmp_path / "tables" / "tt.json")
    assert corner.kvco_mhz_per_v == 230.0 and corner.icp_ua == 80.0 and corner.vdd_v == 1.8
    assert corner.amp_law == (pytest.approx(10.5e-3, rel=1e-9), pytest.approx(20.0, abs=1e-9))
    assert (corner.amp_hi_pct, corner.amp_lo_pct) == (3.2, -3.07)


@pytest.mark.parametrize("bench, name", [("vco", "div_max_ghz"), ("vco", "amp_code_a"), ("vco", "amp_a_v"),
                                         ("vco", "amp_code_b"), ("vco", "amp_b_v"), ("vco", "trim_lock_code"),
                                         ("vco", "lock_band"), ("window", "amp_hi_pct"), ("window", "amp_lo_pct")])
def test_missing_figure_fails(tmp_path, bench, name):
    vco = {key: value for key, value in VCO.items() if (bench, key) != ("vco", name)}
    window = {key: value for key, value in WINDOW.items() if (bench, key) != ("window", name)}
    run = make_run(tmp_path / "run", vco=vco, window=window)
    with pytest.raises(FigureError, match=f"{bench}.{name}"):
        tables_from_run(run, RUN, commit="abc1234")
    assert main([str(run), "--command", RUN, "--commit", "abc1234", "--out", str(tmp_path / "tables")]) == 1
    assert not (tmp_path / "tables" / "tt.json").exists()


def test_missing_corner_bench_and_unfinished_run_fail(tmp_path):
    run = make_run(tmp_path / "run", corners=("tt", "ss", "ff"))
    with pytest.raises(FigureError, match="ss_cold"):
        tables_from_run(run, RUN, commit="abc1234")
    run = make_run(tmp_path / "no_window", benches=("vco", "model"))
    with pytest.raises(FigureError, match="window at tt"):
        tables_from_run(run, RUN, commit="abc1234")
    run = make_run(tmp_path / "other")
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(FigureError, match="values.csv"):
        tables_from_run(run, RUN, commit="abc1234")


def test_sim_runs_one_bench_and_corner_each(tmp_path):
    # signoff sim leaves OUT/spec/BENCH/CORNER/command.log, one folder a run, and no report.json
    for corner in CORNERS:
        make_run(tmp_path / "sims" / f"vco-{corner}", corners=(corner,), benches=("vco",), whole=False)
        make_run(tmp_path / "sims" / f"model-{corner}", model={**MODEL, "r_kohm": 30.0}, corners=(corner,),
                 benches=("model",), whole=False)
        make_run(tmp_path / "sims" / f"window-{corner}", corners=(corner,), benches=("window",), whole=False)
    tables = tables_from_run(tmp_path / "sims", SIM, commit="abc1234")
    assert tables["ff_hot"]["figures"]["r_kohm"] == 30.0
    assert tables["ff_hot"]["run"]["command"] == SIM
    assert tables["ff_hot"]["sources"]["amp_hi_pct"] == "window.amp_hi_pct at ff_hot"

    # the same folders given one by one
    folders = sorted((tmp_path / "sims").iterdir())
    assert tables_from_run(folders, SIM, commit="abc1234")["tt"]["figures"] == tables["tt"]["figures"]
    assert main([*map(str, folders), "--command", SIM, "--commit", "abc1234", "--out", str(tmp_path / "tables")]) == 0
    assert load_table(tmp_path / "tables" / "ss.json").r_kohm == 30.0

    # signoff sim runs named as a whole run are refused
    with pytest.raises(FigureError, match="no report.json"):
        tables_from_run(folders, RUN, commit="abc1234")

    # a bench and corner run twice is refused, and so is one left out
    make_run(tmp_path / "sims" / "vco-tt-again", corners=("tt",), benches=("vco",), whole=False)
    with pytest.raises(FigureError, match="two runs"):
        tables_from_run(tmp_path / "sims", SIM, commit="abc1234")
    with pytest.raises(FigureError, match="model at ss_cold"):
        tables_from_run([folder for folder in folders if folder.name != "model-ss_cold"], SIM, commit="abc1234")


@pytest.mark.parametrize("command, words", [(SIM, "a report.json"), ("", "not a signoff run"),
                                            ("signoff run", "not a signoff run"),
                                            ("python3 -m model.vco_bench", "not a signoff run")])
def test_command_must_name_the_run(tmp_path, command, words):
    run = make_run(tmp_path / "run")
    with pytest.raises(FigureError, match=words):
        tables_from_run(run, command, commit="abc1234")


def test_command_and_commit_required(tmp_path):
    run = make_run(tmp_path / "run")
    with pytest.raises(SystemExit):
        main([str(run), "--commit", "abc1234", "--out", str(tmp_path / "tables")])
    with pytest.raises(FigureError, match="not a hash"):
        tables_from_run(run, RUN, commit="/work/runs/abc1234")
    # no provisional tables any more: the untrimmed loop printed no trim readings or thresholds
    with pytest.raises(SystemExit):
        main(["--provisional", "figures.toml", "--command", RUN])


def test_fault_runs_inside_a_run_are_not_read(tmp_path):
    run = make_run(tmp_path / "run")
    make_run(run / "faults" / "moved_row" / "run", model={**MODEL, "r_kohm": 99.0}, corners=("tt",))
    assert tables_from_run(tmp_path, RUN, commit="abc1234")["tt"]["figures"]["r_kohm"] == 27.0


@pytest.mark.parametrize("bench, old, garbled", [
    ("vco", "kvco_mhz_per_v = 230.0", "kvco_mhz_per_v = 2x30"),
    ("vco", "kvco_mhz_per_v = 230.0", "kvco_mhz_per_v = nan"),
    ("vco", "kvco_mhz_per_v = 230.0", "kvco_mhz_per_v = "),
    ("vco", "amp_a_v = 0.378", "amp_a_v = 0.37x8"),
    ("vco", "amp_b_v = 0.3885", "amp_b_v = inf"),
    ("vco", "amp_code_a = 16", "amp_code_a = sixteen"),
    ("vco", "amp_code_b = 17", "amp_code_b = 16.5"),
    ("vco", "trim_lock_code = 16", "trim_lock_code = 15.5"),
    ("window", "amp_hi_pct = 3.2", "amp_hi_pct = 3.2 %"),
    ("window", "amp_lo_pct = -3.07", "amp_lo_pct = -nan"),
    ("window", "amp_lo_pct = -3.07", "amp_lo_pct ="),
])
def test_garbled_figure_fails(tmp_path, bench, old, garbled):
    run = make_run(tmp_path / "run")
    edit_log(run, bench, "ff_hot", old, garbled)
    name = old.split()[0]
    with pytest.raises(FigureError, match=name):
        tables_from_run(run, RUN, commit="abc1234")


@pytest.mark.parametrize("bench, old, new, words", [
    ("vco", "window_hi_v = 0.925", "window_hi_v = 0.80", "straddle"),
    ("vco", "amp_b_v = 0.3885", "amp_b_v = 0.3675", "fall with the code"),      # amplitudes swapped
    ("vco", "amp_code_b = 17", "amp_code_b = 16", "no slope"),
    ("vco", "amp_code_a = 16", "amp_code_a = 32", "amp_code_a is not a code"),
    ("window", "amp_lo_pct = -3.07", "amp_lo_pct = 3.07", "straddle the target"),  # sign lost
])
def test_figure_out_of_range_fails(tmp_path, bench, old, new, words):
    run = make_run(tmp_path / "run")
    edit_log(run, bench, "ss", old, new)
    with pytest.raises(TableError, match=words):
        tables_from_run(run, RUN, commit="abc1234")
    assert main([str(run), "--command", RUN, "--commit", "abc1234", "--out", str(tmp_path / "tables")]) == 1
    assert not (tmp_path / "tables").exists()


# ============================================================================
# The fake sign-off run of tests/cases/logic_run
# ============================================================================

def test_fixture_run_gives_consistent_tables(tmp_path):
    # Written into a scratch folder; tb/tables is the sign-off run's.
    out = tmp_path / "tables"
    before = {path.name: path.read_bytes() for path in logic_tables.TABLES.glob("*.json")}
    assert main([str(FIXTURE), "--command", RUN, "--commit", "abc1234", "--out", str(out)]) == 0
    assert {path.name: path.read_bytes() for path in logic_tables.TABLES.glob("*.json")} == before
    for corner in CORNERS:
        model = load_table(out / f"{corner}.json")
        slope, offset = model.amp_law
        assert 5e-3 < slope < 20e-3 and 15 < offset < 30, corner
        # the model's own search and band choice end where the fake oscillator bench says
        assert model.trim_search(model.lock_band) == model.trim_lock_code == model.amp_code_a, corner
        assert model.band_search() == (model.lock_band, False), corner
        assert model.amp_lo_pct < 0 < model.amp_hi_pct
    assert load_table(out / "ff_hot.json").amp_lo_pct == -3.94


def test_fixture_run_garbled_copy_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(FIXTURE, run)
    edit_log(run, "window", "ss_cold", "amp_hi_pct = 3.3", "amp_hi_pct = 3..3")
    with pytest.raises(FigureError, match="amp_hi_pct"):
        tables_from_run(run, RUN, commit="abc1234")


# ============================================================================
# Committed tables
# ============================================================================

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_tables_load_and_name_their_run(corner):
    # Fails until tb/tables is generated again from a run that prints every
    # figure: a table without one never takes a default.
    path = logic_tables.TABLES / f"{corner}.json"
    committed = json.loads(path.read_text())
    load_table(path)
    assert committed["run"]["command"].startswith(("signoff run ", "signoff sim "))
    assert committed["run"]["commit"]
    assert not [word for word in strings(committed) if word.startswith("/") or "command.log" in word]
    figures = dict(committed["figures"])
    assert len(figures.pop("band_table_ghz")) == 32
    assert all(math.isfinite(value) for value in figures.values())


# ============================================================================
# Band table and comparator reads of the oscillator bench
# ============================================================================

def test_band_file_known_answer(tmp_path):
    # 50-step bands 0.5 % apart; the 200-step choice reads the lock band 0.13 % faster
    run = make_run(tmp_path / "run")
    figures = tables_from_run(run, RUN, commit="abc1234")["tt"]["figures"]
    model = load_table_from(figures)
    assert model.band_frequency(14) == pytest.approx(LOCK_BAND_HZ, rel=1e-12)
    assert model.band_frequency(15) == pytest.approx(LOCK_BAND_HZ / 1.005, rel=1e-12)
    assert model.band_frequency(16) == pytest.approx(3.96e9 * 1.0013, rel=1e-12)


def test_band_choice_of_one_run_at_vcen(tmp_path):
    # the band choice runs each candidate at VCEN alone, as the oscillator bench writes it now
    run = make_run(tmp_path / "run")
    path = run / "spec" / "vco" / "tt" / "logic_tables.json"
    data = json.loads(path.read_text())
    choice = data["bands"][-2]
    middle = len(choice["vctrl_v"]) // 2
    choice["vctrl_v"], choice["frequency_hz"] = [choice["vctrl_v"][middle]], [choice["frequency_hz"][middle]]
    path.write_text(json.dumps(data))
    figures = tables_from_run(run, RUN, commit="abc1234")["tt"]["figures"]
    assert figures["lock_band_ghz"] == pytest.approx(LOCK_BAND_HZ / 1e9, rel=1e-12)


def load_table_from(figures, name="tt"):
    from model.logic_model import Corner
    return Corner(name=name, **{**figures, "band_table_ghz": tuple(figures["band_table_ghz"])})


@pytest.mark.parametrize("change, words", [
    (lambda data: data["bands"].pop(3), "every band at both ends"),
    (lambda data: data["bands"].pop(-2), "no band choice run of the lock band"),
    (lambda data: data["bands"].pop(32), "no shape of the centre band"),
    (lambda data: data["bands"][5]["frequency_hz"].pop(), "garbled"),
    (lambda data: data["bands"][5]["frequency_hz"].__setitem__(0, "3.9e9"), "garbled"),
    (lambda data: data["bands"][-2].update(vctrl_v=[], frequency_hz=[]), "garbled"),
    (lambda data: data.update(lock_band=15), "not the same run"),
    (lambda data: data["bands"][-2]["frequency_hz"].__setitem__(1, 4.2e9), "in the band choice against"),
    (lambda data: data.pop("vcen_v"), "vcen_v"),
])
def test_band_file_garbled_fails(tmp_path, change, words):
    run = make_run(tmp_path / "run")
    path = run / "spec" / "vco" / "ss" / "logic_tables.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(FigureError, match=words):
        tables_from_run(run, RUN, commit="abc1234")


def test_band_file_missing_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "vco" / "ff" / "logic_tables.json").unlink()
    with pytest.raises(FigureError, match="logic_tables.json: no such file"):
        tables_from_run(run, RUN, commit="abc1234")


READS = [(14, 16, 1.04, 1, 0), (14, 8, 0.90, 0, 1), (14, 12, 1.00, 0, 0)]


def reads(*rows):
    return [(band, code, ratio * 0.378, high, low) for band, code, ratio, high, low in rows]


def test_reads_that_agree_keep_the_window_thresholds():
    assert logic_tables.in_situ_thresholds(reads(*READS), 0.378, 3.2, -3.07) == (3.2, -3.07, [])


@pytest.mark.parametrize("row, expected", [
    ((14, 10, 0.962, 0, 0), (3.2, -3.85)),          # inside at -3.8 %: the low threshold moves below it
    ((14, 10, 1.036, 0, 0), (3.65, -3.07)),         # inside at +3.6 %: the high threshold moves above it
    ((14, 10, 1.030, 1, 0), (2.95, -3.07)),         # high at +3.0 %
    ((14, 10, 0.975, 0, 1), (3.2, -2.45)),          # low at -2.5 %
])
def test_reads_move_a_threshold_past_them(row, expected):
    high, low, moved = logic_tables.in_situ_thresholds(reads(*READS, row), 0.378, 3.2, -3.07)
    assert (high, low) == (pytest.approx(expected[0], abs=1e-9), pytest.approx(expected[1], abs=1e-9))
    assert moved == [row[:2]]
    # in the other order the same thresholds
    assert logic_tables.in_situ_thresholds(reads(row, *READS), 0.378, 3.2, -3.07)[:2] == (high, low)


@pytest.mark.parametrize("rows, words", [
    ([(14, 10, 1.02, 1, 0), (14, 11, 1.025, 0, 0)], "disagree"),      # high below an inside read
    ([(14, 10, 0.95, 0, 0)], "more than 1.5 %"),                        # 5 % low read inside
])
def test_reads_that_contradict_fail(rows, words):
    with pytest.raises(FigureError, match=words):
        logic_tables.in_situ_thresholds(reads(*READS, *rows), 0.378, 3.2, -3.07)


@pytest.mark.parametrize("line", [
    "# trim band 14 code 16: 0.37x V, AMP_HI 0 AMP_LO 0, ideal thresholds 0 0",
    "# trim band 14 code 16: nan V, AMP_HI 0 AMP_LO 0, ideal thresholds 0 0",
    "# trim band 14 code 16: 0.378 V, AMP_HI 2 AMP_LO 0, ideal thresholds 0 0",
    "# trim band 14 code 16: 0.378 V, AMP_HI 1 AMP_LO 1, ideal thresholds 0 0",
])
def test_garbled_read_fails(tmp_path, line):
    run = make_run(tmp_path / "run", trials=TRIALS + [line])
    with pytest.raises(FigureError, match="garbled trim trial"):
        tables_from_run(run, RUN, commit="abc1234")


def test_no_reads_fails(tmp_path):
    run = make_run(tmp_path / "run", trials=[])
    with pytest.raises(FigureError, match="no trim trials"):
        tables_from_run(run, RUN, commit="abc1234")
