# ----------------------------------------------------------------------------
# test_bench_check.py    comparison of derived and full bench figures
# ----------------------------------------------------------------------------
import math

import pytest

from model import bench_check


def row(derived, full, tolerance=0.1):
    return {"quantity": "vcen_v", "derived": derived, "full": full, "unit": "V", "tolerance": tolerance}


def test_agreeing_and_differing_rows():
    judged = bench_check.compare("window", [row(1.0, 1.05), row(1.0, 1.2)])
    assert [entry["agrees"] for entry in judged] == [True, False]
    assert judged[1]["difference"] == pytest.approx(-0.2)
    assert judged[0]["part"] == "window"


def test_row_without_a_key_raises():
    broken = row(1.0, 1.0)
    del broken["tolerance"]
    with pytest.raises(bench_check.CheckError):
        bench_check.compare("window", [broken])


@pytest.mark.parametrize("values", [(math.nan, 1.0, 0.1), (1.0, math.inf, 0.1), (1.0, 1.0, -0.1)])
def test_unjudgeable_row_raises(values):
    with pytest.raises(bench_check.CheckError):
        bench_check.compare("trim", [row(*values)])


def test_no_rows_raises():
    with pytest.raises(bench_check.CheckError):
        bench_check.compare("bands", [])


def test_every_part_names_its_function():
    assert {part for part, _, _ in bench_check.PARTS} == {"window", "trim", "bands", "vcorest", "calibration", "loop",
                                                          "model"}
    with pytest.raises(bench_check.CheckError):
        bench_check.function("model.vco_bench", "check_nothing")


def test_an_infinite_tolerance_is_printed_and_not_judged():
    judged = bench_check.compare("model", [row(600.0, 900.0, math.inf)])
    assert judged[0]["judged"] is False and judged[0]["agrees"] is True


def test_a_part_reports_its_rows_or_its_error(tmp_path, capsys):
    rows = bench_check.guarded("window", lambda corner, folder: [row(1.0, 1.3)], None, tmp_path / "window")
    assert rows[0]["agrees"] is False and (tmp_path / "window" / "rows.json").is_file()

    def broken(corner, folder):
        raise RuntimeError("no deck")

    assert isinstance(bench_check.guarded("trim", broken, None, tmp_path / "trim"), RuntimeError)
    printed = capsys.readouterr().out
    assert "DIFFERS" in printed and "trim     failed: no deck" in printed


def test_parts_by_name():
    assert bench_check.chosen_parts("") == bench_check.PARTS
    assert [part for part, _, _ in bench_check.chosen_parts("vcorest, window")] == ["window", "vcorest"]
    with pytest.raises(bench_check.CheckError):
        bench_check.chosen_parts("vcorest,nopart")
