#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py    builds pll_ctrl in Icarus and runs the cocotb cases
# ----------------------------------------------------------------------------
"""python3 tb/cocotb/run.py [--out FOLDER] [--case NAME ...] [--tables FOLDER]"""

import argparse
import os
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
BENCH   = Path(__file__).resolve().parent
TABLES  = ROOT / "tb" / "tables"
CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")
SOURCES = ["pll_sync.sv", "pll_lock_detect.sv", "pll_band_search.sv", "pll_trim_search.sv", "pll_regs.sv",
           "pll_sequencer.sv", "pll_ctrl.sv"]


def results(path):
    """(name, passed, message) of each case in a cocotb results file."""
    tree = ElementTree.parse(path)
    cases = []
    for case in tree.iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        skipped = case.find("skipped") is not None
        message = "" if problem is None else (problem.get("error_msg") or problem.get("message") or "").strip()
        state = "skip" if skipped else "pass" if problem is None else "FAIL"
        cases.append((case.get("name"), state, message.splitlines()[0] if message else ""))
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description="cocotb bench of pll_ctrl")
    parser.add_argument("--out", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--case", action="append", help="run only the cases that this pattern finds")
    parser.add_argument("--tables", default=str(TABLES), help="the five corner tables (default tb/tables)")
    args = parser.parse_args(argv)

    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    sys.path[:0] = [str(ROOT), str(BENCH)]

    # Every case reads the tables, so one that lacks a figure stops the bench here.
    from model.logic_model import TableError, load_table
    tables = Path(args.tables).resolve()
    try:
        for name in CORNERS:
            load_table(tables / f"{name}.json")
    except TableError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2

    from cocotb_tools.runner import get_runner

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    started = time.time()
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel="pll_ctrl",
                 build_dir=out / "sim_build", always=True, build_args=["-g2012"], timescale=("1ns", "1fs"),
                 log_file=out / "build.log")
    path = Path(os.path.dirname(out / "results.xml")) / "results.xml"
    if path.exists():
        path.unlink()

    runner.test(test_module="test_pll_ctrl", hdl_toplevel="pll_ctrl", build_dir=out / "sim_build",
                test_dir=out, results_xml=str(path), log_file=out / "sim.log", seed=1,
                extra_env={"LOGIC_TABLES": str(tables)}, test_filter="|".join(args.case) if args.case else None)

    try:
        cases = results(path)
    except (OSError, ElementTree.ParseError) as error:
        print(f"logic bench: no results from the simulator ({error}), see {out / 'sim.log'}", file=sys.stderr)
        return 2
    if not cases:
        print(f"logic bench: no cases in {path}", file=sys.stderr)
        return 2
    width = max(len(name) for name, _, _ in cases)
    for name, state, message in cases:
        if state != "skip" or not args.case:
            print(f"{name:{width}s}  {state}  {message}")

    # A case that was skipped in a whole run could not run, which counts as a failure.
    failed = sum(state == "FAIL" or (state == "skip" and not args.case) for _, state, _ in cases)
    print(f"cases = {sum(state != 'skip' or not args.case for _, state, _ in cases)}")
    print(f"failures = {failed}")
    print(f"run_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
