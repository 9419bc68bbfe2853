# ----------------------------------------------------------------------------
# ngspice.py    runs ngspice decks for the command benches
# ----------------------------------------------------------------------------

import fcntl
import os
import re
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
# Plain decks
# ============================================================================

BENCHES    = Path(__file__).resolve().parents[1] / "benches"
KIT_LINE   = re.compile(r"(?i)^\s*\.lib\s+\S+\s+\S+\s*$")
CELL_LINE  = re.compile(r"(?i)^\s*\.include\s+\.\./build/pll_\w+\.spice\s*$")
LOCAL_LINE = re.compile(r"(?i)^(\s*\.include\s+)(\.\./\S+)\s*$")
PARAM_LINE = re.compile(r"(?i)^\s*\.param\s+([a-z_][a-z0-9_]*)\s*=")


def plain_deck(name, corner, parameters=None):
    """A deck of benches/ at the corner: the kit's .lib line becomes the corner's header, the
    first ../build cell line its netlist (the others go), other ../ includes are made absolute,
    and each named parameter's own .param line is set. A parameter without exactly one line of
    its own raises, so a renamed parameter cannot be left at its default."""
    path = BENCHES / name
    lines, kit, cells = path.read_text().splitlines(), 0, 0
    values = {key.lower(): value for key, value in (parameters or {}).items()}
    found = {key: 0 for key in values}
    for index, line in enumerate(lines):
        param = PARAM_LINE.match(line)
        if KIT_LINE.match(line):
            lines[index], kit = f".include {corner.header}", kit + 1
        elif CELL_LINE.match(line):
            lines[index], cells = (f".include {corner.netlist}" if not cells else "*"), cells + 1
        elif LOCAL_LINE.match(line):
            head, relative = LOCAL_LINE.match(line).groups()
            lines[index] = head + str((BENCHES / relative).resolve())
        elif param and param.group(1).lower() in values:
            key = param.group(1).lower()
            lines[index] = f".param {key} = {values[key]:.9g}" if isinstance(values[key], float) else \
                f".param {key} = {values[key]}"
            found[key] += 1
    if kit != 1 or cells < 1:
        raise SimulationError(f"{path}: {kit} kit lines and {cells} cell lines, expected one and one or more")
    wrong = [key for key, count in found.items() if count != 1]
    if wrong:
        raise SimulationError(f"{path}: no single .param line for " + ", ".join(wrong))
    text = "\n".join(lines) + "\n"
    if not NOISE_ANALYSIS.search(text):
        text = text.replace("\n", "\n.option klu\n", 1)
    return text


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
    log = _simulate(folder)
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
