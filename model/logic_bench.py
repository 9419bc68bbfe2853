# ----------------------------------------------------------------------------
# logic_bench.py    cocotb bench and reset test of pll_ctrl
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
UNKNOWN = re.compile(r"^\s*unknown_outputs\s*=\s*(\S+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


# ============================================================================
# Results
# ============================================================================

def cocotb_failures(path, patterns=()):
    """(failing cases, cases) of a cocotb results file, or of its cases that
    patterns find. A skipped or errored case could not run and counts as a
    failure."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    try:
        cases = list(ElementTree.parse(path).iter("testcase"))
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from None
    if patterns:
        cases = [case for case in cases if any(re.search(pattern, case.get("name") or "") for pattern in patterns)]
    if not cases:
        raise BenchError(f"{path}: no cases" + f" that {', '.join(patterns)} find" * bool(patterns))
    failed = [case.get("name") for case in cases
              if any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))]
    if any(name is None for name in failed) or any(case.get("name") is None for case in cases):
        raise BenchError(f"{path}: a case has no name")
    return failed, len(cases)


def unknown_outputs(text):
    """The count that the reset test prints as unknown_outputs = N."""
    found = UNKNOWN.findall(text)
    if not found:
        raise BenchError("the reset test printed no unknown_outputs")
    if len(set(found)) != 1:
        raise BenchError(f"the reset test printed unknown_outputs {len(found)} times, differently")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"unknown_outputs is not a count ({found[0]!r})")
    return int(found[0])


# ============================================================================
# Runs
# ============================================================================

def run_cocotb(folder, patterns=(), tables=None):
    out = folder / "cocotb"
    command = [sys.executable, str(ROOT / "tb" / "cocotb" / "run.py"), "--out", str(out)]
    command += [word for pattern in patterns for word in ("--case", pattern)]
    command += ["--tables", str(Path(tables).resolve())] if tables else []
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "cocotb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or [""])[-1]
        raise BenchError(f"cocotb bench exited with {result.returncode}" + f" ({last})" * bool(last)
                         + f", see {folder / 'cocotb.log'}")
    return cocotb_failures(out / "results.xml", patterns)


def run_reset_test(folder):
    result = subprocess.run(["make", "--no-print-directory", "reset-test"], cwd=ROOT, capture_output=True, text=True)
    (folder / "reset_test.log").write_text(result.stdout + result.stderr)
    try:
        return unknown_outputs(result.stdout)
    except BenchError as error:
        raise BenchError(f"{error} (make reset-test exited with {result.returncode}, "
                         f"see {folder / 'reset_test.log'})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="cocotb bench and reset test of pll_ctrl")
    parser.add_argument("--case", action="append", default=[],
                        help="run only the cases that this pattern finds, and no reset test")
    parser.add_argument("--tables", help="the corner tables of the analog model, if not tb/tables")
    args = parser.parse_args(argv)

    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failed, cases = run_cocotb(folder, args.case, args.tables)
        unknown = None if args.case else run_reset_test(folder)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"# failing case {name}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases = {cases}")
    print(f"failures = {len(failed)}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
