# ----------------------------------------------------------------------------
# test_shared_runs.py    one deck simulated once in a sign-off run
# ----------------------------------------------------------------------------

import os
import stat
import threading

import pytest

from model import ngspice

# A stand-in for ngspice: counts its calls, prints a figure and writes a data file.
FAKE = """#!/bin/sh
echo run >> "{count}"
echo "x = 1.5"
echo data > tank.txt
{extra}
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    def install(extra=""):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        script.write_text(FAKE.format(count=tmp_path / "calls", extra=extra))
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        return tmp_path / "calls"
    return install


def calls(path):
    return len(path.read_text().splitlines()) if path.exists() else 0


def cells(folder, title):
    path = folder / "cells.spice"
    path.write_text(f"* The cells of bench {title}\n.subckt a 1 2\nR1 1 2 1k\n.ends\n")
    return path


def test_second_bench_copies_the_first_run(tmp_path, fake_ngspice):
    counter = fake_ngspice()
    first = tmp_path / "spec" / "vco" / "tt" / "window"
    second = tmp_path / "spec" / "loop" / "tt" / "trim" / "band"
    for folder, bench in ((first, "vco"), (second, "loop")):
        folder.mkdir(parents=True)
    text_a = f"* deck\n.include {cells(first.parent, 'vco')}\n.tran 1n 10n\n.end\n"
    text_b = f"* deck\n.include {cells(second.parent, 'loop')}\n.tran 1n 10n\n.end\n"
    assert ngspice.run(first, text_a, ["x"]) == {"x": 1.5}
    assert ngspice.run(second, text_b, ["x"]) == {"x": 1.5}
    assert calls(counter) == 1
    assert (second / "tank.txt").read_text() == "data\n"
    assert (second / "cpu_s.txt").read_text() == "0.00\n"
    assert (second / "shared_from.txt").read_text().strip() == str(first.resolve())


def test_a_changed_cell_is_simulated_again(tmp_path, fake_ngspice):
    counter = fake_ngspice()
    first = tmp_path / "spec" / "vco" / "tt" / "run"
    second = tmp_path / "spec" / "loop" / "tt" / "run"
    first.mkdir(parents=True)
    second.mkdir(parents=True)
    path_a = cells(first.parent, "vco")
    path_b = cells(second.parent, "loop")
    path_b.write_text(path_b.read_text().replace("1k", "2k"))
    ngspice.run(first, f"* deck\n.include {path_a}\n.end\n")
    ngspice.run(second, f"* deck\n.include {path_b}\n.end\n")
    assert calls(counter) == 2


def test_a_failed_run_is_not_kept(tmp_path, fake_ngspice):
    counter = fake_ngspice(extra="echo 'Error: no such vector'")
    folders = [tmp_path / "spec" / bench / "tt" / "run" for bench in ("vco", "model")]
    for folder in folders:
        folder.mkdir(parents=True)
        with pytest.raises(ngspice.SimulationError):
            ngspice.run(folder, "* deck\n.tran 1n 10n\n.end\n")
    assert calls(counter) == 2


def test_benches_asking_together_run_it_once(tmp_path, fake_ngspice):
    counter = fake_ngspice(extra="sleep 0.2")
    folders = [tmp_path / "spec" / bench / "tt" / "run" for bench in ("vco", "model", "loop")]
    results = []
    for folder in folders:
        folder.mkdir(parents=True)
    threads = [threading.Thread(target=lambda f=folder: results.append(ngspice.run(f, "* deck\n.end\n", ["x"])))
               for folder in folders]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert results == [{"x": 1.5}] * 3
    assert calls(counter) == 1


def test_outside_a_run_nothing_is_shared(tmp_path, fake_ngspice):
    counter = fake_ngspice()
    for name in ("a", "b"):
        folder = tmp_path / name
        folder.mkdir()
        ngspice.run(folder, "* deck\n.end\n")
    assert calls(counter) == 2
