# ----------------------------------------------------------------------------
# ngspice.py    runs ngspice decks for the command benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURES = re.compile(r"(?i)(^error|\berror:|measure.*failed|failed!|timestep too small|singular matrix|no such vector|"
                      r"could not find a valid modelname|unknown subckt|doAnalyses: )")


MID_TRIM = 16


class SimulationError(RuntimeError):
    pass


def trim_sources(vdd, code=MID_TRIM):
    """Held trim bits T0 to T4, as the logic holds them."""
    return "\n".join(f"VT{bit} T{bit} 0 {vdd if code >> bit & 1 else 0.0}" for bit in range(5))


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


def deck(title, corner, body, includes=()):
    """A whole deck: title, the corner's models and cells, the project's levels, then the body."""
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def run(folder, text, wanted=()):
    """Run one deck in its own folder with one thread; return the figures it printed as name = value."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURES.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{folder}: ngspice exit {done.returncode}: " + "; ".join(bad[:5]))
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
