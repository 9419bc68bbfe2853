# ----------------------------------------------------------------------------
# ngspice.py    runs ngspice decks for the command benches
# ----------------------------------------------------------------------------

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import time
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.tuning import RANGE_HI, RANGE_LO

VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURES = re.compile(r"(?i)(^error|\berror:|measure.*failed|failed!|timestep too small|singular matrix|no such vector|"
                      r"could not find a valid modelname|unknown subckt|doAnalyses: )")


MID_TRIM = 16


class SimulationError(RuntimeError):
    pass


def trim_sources(vdd, code=MID_TRIM):
    """Held trim bits T0 to T4 and the range bits RLO and RHI, as the logic holds them.

    code is the TRIM register's word: the five trim bits, then RLO and RHI.
    """
    lines = [f"VT{bit} T{bit} 0 {vdd if code >> bit & 1 else 0.0}" for bit in range(5)]
    lines += [f"VRLO RLO 0 {vdd if code & RANGE_LO else 0.0}", f"VRHI RHI 0 {vdd if code & RANGE_HI else 0.0}"]
    return "\n".join(lines)


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    header: Path
    netlist: Path
    folder: Path
    seed: str = ""
    extra: dict = field(default_factory=dict)


def corner():
    """The corner and files that signoff hands a command bench."""
    env = os.environ
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
               if not env.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing {path}")
    return Corner(name=env["SIGNOFF_CORNER"], process=env.get("SIGNOFF_PROCESS", ""), vdd=float(env["SIGNOFF_VDD"]),
                  temp=float(env.get("SIGNOFF_TEMP", "27")), res=env.get("SIGNOFF_RES", "typ"),
                  cap=env.get("SIGNOFF_CAP", "typ"), header=header, netlist=netlist,
                  folder=Path(env["SIGNOFF_DIR"]), seed=env.get("SIGNOFF_SEED", ""))


# KLU solves the same matrices as the default solver 10 to 15 % faster (a band
# run read the same frequency to eight digits); ngspice 45 refuses a noise
# analysis under it, so a deck with one keeps the default (Design Failures, section 13).
NOISE_ANALYSIS = re.compile(r"(?im)^\s*\.?noise\s")


def deck(title, corner, body, includes=()):
    """A whole deck: title, the corner's models and cells, the project's levels, then the body."""
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    if not NOISE_ANALYSIS.search(body):
        lines.append(".option klu")
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


# ============================================================================
# Cores
# ============================================================================

SLOT_WAIT_S = 0.2


def slot_folder(folder):
    """Folder of the core tokens shared by every bench of the sign-off run that holds folder.

    signoff starts a command bench on every core and each bench starts two or three ngspice runs,
    and at twice as many runs as cores every run took 40 % more CPU time. Each run therefore
    holds one of os.cpu_count() tokens, so the runs of all benches together never exceed the
    cores. Outside a sign-off run (no spec folder above) there are no tokens.
    """
    for parent in Path(folder).resolve().parents:
        if parent.name == "spec":
            return parent / "cores"
    return None


@contextmanager
def core(folder, count=None):
    """Hold one core token for the length of a run; waits while every token is held."""
    tokens = slot_folder(folder)
    if tokens is None:
        yield
        return
    count = count or os.cpu_count() or 1
    tokens.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(tokens / f"core{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_WAIT_S)


# ============================================================================
# Runs
# ============================================================================

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
INCLUDE = re.compile(r"(?i)^\s*\.include\s+(\S+)\s*$")
_digests = {}


def _file_digest(path):
    """Digest of a file's lines other than comments (the cells' title names its bench)."""
    path = Path(path).resolve()
    stat = path.stat()
    stamp = (str(path), stat.st_mtime_ns, stat.st_size)
    if stamp not in _digests:
        lines = [line for line in path.read_text(errors="replace").splitlines() if not line.startswith("*")]
        _digests[stamp] = hashlib.sha256("\n".join(lines).encode()).hexdigest()
    return _digests[stamp]


def deck_key(folder, text):
    """What a run depends on: the deck with each included file replaced by its content's digest.

    The deck's own files are written by ngspice in its folder under relative names, so two
    benches' copies of one deck differ only in the paths of the header and the cells.
    """
    digest = hashlib.sha256(SPICEINIT.encode())
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = Path(match.group(1))
            digest.update(_file_digest(path if path.is_absolute() else Path(folder) / path).encode())
        else:
            digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def share_folder(folder):
    """Store of the runs already made in this sign-off run, beside the core tokens."""
    tokens = slot_folder(folder)
    return None if tokens is None else tokens.parent / "shared_runs"


@contextmanager
def shared(folder, text):
    """Within one sign-off run, simulate each deck once.

    The oscillator, model and loop benches at one corner run the same window, band and trim
    decks (one band choice, for one operating point); the first bench to reach a deck runs it
    and keeps its output files, and any later one waits for it, holding no core token, and
    copies them into its own folder. Yields True where the output was copied (the copy's
    cpu_s.txt reads 0 and shared_from.txt names the run), False where this call must run it.
    """
    store = share_folder(folder)
    if store is None:
        yield False
        return
    store.mkdir(parents=True, exist_ok=True)
    key = deck_key(folder, text)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            kept = store / key
            if (kept / "done").is_file():
                for path in kept.iterdir():
                    if path.is_file() and path.name not in ("done", "cpu_s.txt"):
                        shutil.copyfile(path, folder / path.name)
                (folder / "cpu_s.txt").write_text("0.00\n")
                (folder / "shared_from.txt").write_text((kept / "done").read_text())
                yield True
                return
            yield False
            # reached only when the run succeeded: keep its files for the next bench
            scratch = store / f"{key}.partial"
            shutil.rmtree(scratch, ignore_errors=True)
            scratch.mkdir()
            for path in folder.iterdir():
                if path.is_file() and path.name not in ("deck.sp", "cpu_s.txt", "shared_from.txt"):
                    shutil.copyfile(path, scratch / path.name)
            (scratch / "done").write_text(f"{folder.resolve()}\n")
            os.replace(scratch, kept)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def _simulate(folder):
    with core(folder), open(folder / "deck.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
        returncode = os.waitstatus_to_exitcode(status)
    # each run's own CPU time, so that a bench's cost can be read run by run
    (folder / "cpu_s.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.2f}\n")
    log = (folder / "deck.log").read_text(errors="replace")
    bad = [line for line in log.splitlines() if FAILURES.search(line)]
    if returncode != 0 or bad:
        raise SimulationError(f"{folder}: ngspice exit {returncode}: " + "; ".join(bad[:5]))
    return log


def run(folder, text, wanted=()):
    """Run one deck in its own folder with one thread; return the figures it printed as name = value."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    with shared(folder, text) as copied:
        log = (folder / "deck.log").read_text(errors="replace") if copied else _simulate(folder)
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    absent = [name for name in wanted if name.lower() not in values]
    if absent:
        raise SimulationError(f"{folder}: deck printed no {', '.join(absent)}")
    return values


def run_all(jobs, workers=None):
    """Run (folder, text, wanted) jobs as parallel ngspice processes, one thread each."""
    workers = workers or max(1, min(len(jobs), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def read_table(path, columns):
    """A wrdata file as named columns; wrdata repeats the scale before every vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)}")
    table = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table
