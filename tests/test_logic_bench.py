# ----------------------------------------------------------------------------
# test_logic_bench.py    result parsing of the logic bench
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from model import logic_bench, logic_tables
from model.logic_bench import BenchError, cocotb_failures, unknown_outputs

CASES = Path(__file__).resolve().parent / "cases" / "logic_results"


def test_all_pass():
    assert cocotb_failures(CASES / "all_pass.xml") == ([], 3)


def test_failure_error_and_skip_all_count():
    failed, cases = cocotb_failures(CASES / "three_missed.xml")
    assert cases == 5
    assert failed == ["calibration_and_lock/name=ss", "divider_limit_first_trial", "registers"]


def test_short_run_counts_only_its_cases():
    assert cocotb_failures(CASES / "three_missed.xml", ["calibration"]) == (["calibration_and_lock/name=ss"], 2)
    # a case that the pattern finds and that did not run still counts
    assert cocotb_failures(CASES / "three_missed.xml", ["registers"]) == (["registers"], 1)
    with pytest.raises(BenchError, match="no cases that frequency_error"):
        cocotb_failures(CASES / "three_missed.xml", ["frequency_error"])


@pytest.mark.parametrize("name, words", [("garbled.xml", "line"), ("no_cases.xml", "no cases"),
                                         ("missing.xml", "no such file")])
def test_unreadable_results_fail(name, words):
    with pytest.raises(BenchError, match=words):
        cocotb_failures(CASES / name)


@pytest.mark.parametrize("text, count", [("vvp build/reset/tb\nunknown_outputs = 0\n", 0),
                                         ("reset test\n  unknown_outputs = 3\nFAIL\n", 3),
                                         ("unknown_outputs = 12\nunknown_outputs = 12\n", 12)])
def test_unknown_outputs(text, count):
    assert unknown_outputs(text) == count


@pytest.mark.parametrize("text", ["", "reset test passed\n", "unknown_outputs = x\n", "unknown_outputs = -1\n",
                                  "unknown_outputs = 1.5\n", "unknown_outputs = 0\nunknown_outputs = 2\n"])
def test_unknown_outputs_unparsed_fails(text):
    with pytest.raises(BenchError):
        unknown_outputs(text)


# ============================================================================
# Tables that lack a figure stop the bench before the simulator starts
# ============================================================================

def scratch_tables(folder):
    """Tables of the fake sign-off run in tests/cases/logic_run, in folder."""
    run = Path(__file__).resolve().parent / "cases" / "logic_run"
    logic_tables.write(logic_tables.tables_from_run(run, "signoff run signoff/pll.toml", "abc1234"), folder)
    return folder


@pytest.mark.parametrize("name", ["amp_hi_pct", "amp_code_b", "trim_lock_code"])
def test_table_without_a_figure_stops_the_bench(tmp_path, monkeypatch, capsys, name):
    tables = scratch_tables(tmp_path / "tables")
    path = tables / "ss_cold.json"
    entry = json.loads(path.read_text())
    del entry["figures"][name]
    path.write_text(json.dumps(entry))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    assert logic_bench.main(["--tables", str(tables)]) == 1
    error = capsys.readouterr().err
    assert "exited with 2" in error and "ss_cold.json" in error and name in error
    assert not (tmp_path / "bench" / "cocotb" / "results.xml").exists()
