# ----------------------------------------------------------------------------
# test_cores.py    core tokens shared by the benches of a run
# ----------------------------------------------------------------------------

import threading
import time

import pytest

from model import ngspice


def bench_folder(tmp_path, bench, corner="tt"):
    folder = tmp_path / "spec" / bench / corner / "run"
    folder.mkdir(parents=True)
    return folder


def busiest(folders, count, hold_s=0.05):
    """Largest number of holders at once when every folder takes a token together."""
    lock, state = threading.Lock(), {"now": 0, "most": 0}

    def hold(folder):
        with ngspice.core(folder, count):
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
            time.sleep(hold_s)
            with lock:
                state["now"] -= 1

    threads = [threading.Thread(target=hold, args=(folder,)) for folder in folders]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return state["most"]


def test_runs_of_every_bench_share_the_tokens(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SLOT_WAIT_S", 0.005)
    folders = [bench_folder(tmp_path, bench, corner) for bench in ("vco", "model", "loop")
               for corner in ("tt", "ss")]
    assert busiest(folders, 2) == 2
    assert ngspice.slot_folder(folders[0]) == tmp_path / "spec" / "cores"


def test_one_token_runs_one_at_a_time(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SLOT_WAIT_S", 0.005)
    folders = [bench_folder(tmp_path, "vco", corner) for corner in ("tt", "ss", "ff")]
    assert busiest(folders, 1) == 1


def test_no_tokens_outside_a_run(tmp_path):
    folders = []
    for name in ("a", "b", "c"):
        folder = tmp_path / name
        folder.mkdir()
        folders.append(folder)
    assert ngspice.slot_folder(folders[0]) is None
    assert busiest(folders, 1, hold_s=0.1) == 3


def test_token_is_given_back_after_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SLOT_WAIT_S", 0.005)
    folder = bench_folder(tmp_path, "vco")
    with pytest.raises(RuntimeError):
        with ngspice.core(folder, 1):
            raise RuntimeError("deck failed")
    done = threading.Event()

    def take():
        with ngspice.core(folder, 1):
            done.set()

    thread = threading.Thread(target=take)
    thread.start()
    thread.join(timeout=2)
    assert done.is_set()
