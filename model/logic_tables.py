# ----------------------------------------------------------------------------
# logic_tables.py    analog figures per corner for the logic's bench
# ----------------------------------------------------------------------------
"""Writes tb/tables/CORNER.json from the command logs of a sign-off run: the
oscillator bench (vco), the model bench (model) and the window bench (window)
at each corner, and the band table that the oscillator bench leaves beside
its log. A folder may be a whole run, a signoff sim run, or a folder
holding several of them. Each table names its run by the command that made it
and the commit it ran at, and its figures by bench and corner; it holds no
folder of the machine that ran it.

    python3 -m model.logic_tables FOLDER [FOLDER ...] --command "signoff run signoff/pll.toml" [--commit HASH]
"""

import argparse
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from model.logic_model import AMP_TARGET, BANDS, CENTRE_BAND, CODES, FIGURES, Corner, TableError

ROOT      = Path(__file__).resolve().parents[1]
TABLES    = ROOT / "tb" / "tables"
LIMITS    = ROOT / "signoff" / "pll.limits.toml"
CORNERS   = ("tt", "ss", "ff", "ss_cold", "ff_hot")
BENCHES   = ("vco", "model", "window")
GENERATOR = "model/logic_tables.py"
LINE      = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S.*?)\s*$")
TRIAL     = re.compile(r"^# trim band\s+(\d+) code\s+(\d+): (\S+) V, AMP_HI (\S+) AMP_LO ([^\s,]+)")

# A threshold moved by a comparator read of the oscillator bench is placed
# this far beyond the read amplitude, % of the target.
READ_MARGIN_PCT = 0.05

# Largest move of a threshold by the reads, % of the target; a read further off
# than this is not a shift of the detector in the deck but a disagreement.
READ_MOVE_PCT = 1.5

# table entry: (bench, printed name). The trim readings and codes are taken
# under the logic's conditions (VCTRL preset to VCEN, divider in reset).
PRINTED = {
    "vcen_v":          ("vco",    "vcen_v"),
    "window_lo_v":     ("vco",    "window_lo_v"),
    "window_hi_v":     ("vco",    "window_hi_v"),
    "kvco_mhz_per_v":  ("vco",    "kvco_mhz_per_v"),
    "lock_band":       ("vco",    "lock_band"),
    "div_max_ghz":     ("vco",    "div_max_ghz"),
    "startup_time_ns":      ("vco",    "startup_time_ns"),
    "trim_lock_code":  ("vco",    "trim_lock_code"),
    "amp_code_a":      ("vco",    "amp_code_a"),
    "amp_a_v":         ("vco",    "amp_a_v"),
    "amp_code_b":      ("vco",    "amp_code_b"),
    "amp_b_v":         ("vco",    "amp_b_v"),
    "amp_hi_pct":      ("window", "amp_hi_pct"),
    "amp_lo_pct":      ("window", "amp_lo_pct"),
    "r_kohm":          ("model",  "r_kohm"),
    "c1_pf":           ("model",  "c1_pf"),
    "c2_pf":           ("model",  "c2_pf"),
    "icp_ua":          ("model",  "icp_small_ua"),
}
# The band frequencies come from the oscillator bench's own table file beside
# its log: every band's two ends at 50 steps a cycle, and the band choice's
# candidates at 200 steps.
BAND_FILE    = "logic_tables.json"
BAND_FIGURES = ("band_table_ghz", "lock_band_ghz")
assert set(PRINTED) | set(BAND_FIGURES) | {"vdd_v"} == set(FIGURES), "every figure of the table has its source"

# The commands that make a run, and whether they leave a report.json
COMMANDS = {("signoff", "run"): True, ("signoff", "sim"): False}


class FigureError(RuntimeError):
    pass


def supplies():
    """VDD of each corner, from the locked limits."""
    with LIMITS.open("rb") as handle:
        corners = {entry["name"]: float(entry["vdd"]) for entry in tomllib.load(handle)["corner"]}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise FigureError(f"{LIMITS}: no corner {', '.join(missing)}")
    return corners


# ============================================================================
# Figures printed by a run
# ============================================================================

def printed(path, wanted):
    """Figures named in wanted from one command log; the last print of a name counts."""
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    found = {}
    for number, text in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LINE.match(text)
        if not match or match.group(1) not in wanted:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FigureError(f"{path}:{number}: {match.group(1)} is not a number ({match.group(2)!r})") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {match.group(1)} is {value}")
        found[match.group(1)] = value
    return found


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def band_figures(path, printed_figures):
    """(band_table_ghz, lock_band_ghz) from the oscillator bench's table file.

    band_table_ghz is every band at VCEN as the bench scales it from the
    centre band's shape at 50 steps a cycle. lock_band_ghz is the lock band
    at VCEN as the band choice ran it at 200 steps."""
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
        vcen, lock_band, centre_code = data["vcen_v"], data["lock_band"], data["trim_centre_code"]
        entries = data["bands"]
        if not all(_number(value) for value in (vcen, lock_band, centre_code)) or not isinstance(entries, list):
            raise TypeError("vcen_v, lock_band or trim_centre_code is not a number")
        for name in ("vcen_v", "lock_band"):
            if abs(data[name] - printed_figures[name]) > 1e-6:
                raise ValueError(f"{name} {data[name]} against {printed_figures[name]} in the log, "
                                 "so not the same run")
        curves = []
        for entry in entries:
            points, frequencies = entry["vctrl_v"], entry["frequency_hz"]
            if (len(points) != len(frequencies) or not points
                    or not all(_number(value) for value in [entry["band"], entry["trim"], *points, *frequencies])):
                raise ValueError(f"band entry {entry.get('band')!r} is garbled")
            curves.append((int(entry["band"]), entry["trim"], points, frequencies))
    except (ValueError, KeyError, TypeError) as error:
        raise FigureError(f"{path}: {error}") from None

    # every band's ends, then the centre band's shape
    ends = curves[:BANDS]
    if [band for band, *_ in ends] != list(range(BANDS)) or any(points[:2] != ends[0][2][:2]
                                                                 for _, _, points, _ in ends):
        raise FigureError(f"{path}: the first {BANDS} entries are not every band at both ends")
    shapes = [curve for curve in curves[BANDS:] if curve[0] == CENTRE_BAND and len(curve[2]) == 5]
    if not shapes:
        raise FigureError(f"{path}: no shape of the centre band")
    _, _, shape_v, shape_f = shapes[0]
    level = (float(np.interp(vcen, shape_v, shape_f)) - shape_f[0]) / (shape_f[-1] - shape_f[0])
    table = [(bottom + level * (top - bottom)) / 1e9 for _, _, _, (bottom, top, *_) in ends]

    # The band choice runs its bands at the centre code on VCEN alone (the
    # present choice at VCEN and 0.1 V either side), where the lock-point run
    # sits on the window edges.
    around = [[0.0], [-0.1, 0.0, 0.1]]
    chosen = [frequencies[len(points) // 2] / 1e9 for band, trim, points, frequencies in curves[BANDS:]
              if band == lock_band and trim == centre_code
              and any(len(points) == len(offsets) and all(abs(point - (vcen + offset)) < 1e-5
                                                          for point, offset in zip(points, offsets))
                      for offsets in around)]
    if not chosen:
        raise FigureError(f"{path}: no band choice run of the lock band {lock_band}")

    # The two must agree to well under a band step, or they are not one run's.
    if not 0.99 < chosen[-1] / table[lock_band] < 1.01:
        raise FigureError(f"{path}: band {lock_band} at {chosen[-1]:g} GHz in the band choice against "
                          f"{table[lock_band]:g} GHz in the band table")
    return table, chosen[-1]


def comparator_reads(path):
    """(band, code, amplitude in V, amp_hi, amp_lo) of every trim trial that the
    oscillator bench prints, as pll_window's comparators decided them in its deck."""
    reads = []
    for number, text in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = TRIAL.match(text)
        if not match:
            continue
        band, code, amplitude, high, low = match.groups()
        try:
            amplitude = float(amplitude)
        except ValueError:
            amplitude = float("nan")
        if not math.isfinite(amplitude) or amplitude <= 0 or high not in "01" or low not in "01" or high == low == "1":
            raise FigureError(f"{path}:{number}: garbled trim trial ({text.strip()!r})")
        reads.append((int(band), int(code), amplitude, int(high), int(low)))
    return reads


def in_situ_thresholds(reads, target, high_pct, low_pct):
    """AMP thresholds, % over the target, that agree with every comparator read.

    The window bench's thresholds are kept where the reads agree with them. A
    read that disagrees moves its threshold to READ_MARGIN_PCT beyond the read
    amplitude. Returns (high_pct, low_pct, reads that moved one)."""
    if not low_pct < 0 < high_pct:
        raise TableError(f"amplitude thresholds {low_pct:+g} % and {high_pct:+g} % do not straddle the target")
    high, low, moved = high_pct, low_pct, []
    for band, code, amplitude, amp_hi, amp_lo in reads:
        level = 100.0 * (amplitude / target - 1.0)
        if amp_hi and level <= high:
            high = level - READ_MARGIN_PCT
        elif amp_lo and level >= low:
            low = level + READ_MARGIN_PCT
        elif not (amp_hi or amp_lo) and level >= high:
            high = level + READ_MARGIN_PCT
        elif not (amp_hi or amp_lo) and level <= low:
            low = level - READ_MARGIN_PCT
        else:
            continue
        moved.append((band, code))
    if max(abs(high - high_pct), abs(low - low_pct)) > READ_MOVE_PCT:
        raise FigureError(f"comparator reads move the thresholds {low_pct:+.2f} / {high_pct:+.2f} % to "
                          f"{low:+.2f} / {high:+.2f} %, more than {READ_MOVE_PCT} % of the target")
    for band, code, amplitude, amp_hi, amp_lo in reads:
        level = 100.0 * (amplitude / target - 1.0)
        if (level > high, level < low) != (bool(amp_hi), bool(amp_lo)):
            raise FigureError(f"comparator reads disagree with each other: band {band} code {code} at "
                              f"{level:+.2f} % reads AMP_HI {amp_hi} AMP_LO {amp_lo} against thresholds "
                              f"{low:+.2f} / {high:+.2f} %")
    return high, low, moved


def runs_in(folder):
    """Sign-off run folders at or under folder, whole runs and signoff sim runs
    alike. A run's own fault runs inside it are not searched."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FigureError(f"{folder}: no such folder")
    if (folder / "spec").is_dir():
        if not (folder / "spec" / "values.csv").is_file():
            raise FigureError(f"{folder}: no spec/values.csv, so not a finished sign-off run")
        return [folder]
    runs = []
    for child in sorted(folder.iterdir()):
        if child.is_dir() and not child.is_symlink():
            runs += runs_in(child)
    return runs


def command_logs(runs):
    """Command log of each bench and corner that the tables need, from the runs found."""
    logs = {}
    for run in runs:
        for bench in BENCHES:
            for corner in CORNERS:
                path = run / "spec" / bench / corner / "command.log"
                if not path.is_file():
                    continue
                if logs.get((bench, corner), path) != path:
                    raise FigureError(f"{bench} at {corner} is in two runs ({logs[bench, corner]} and {path}), "
                                      "so give the folders of one")
                logs[bench, corner] = path
    missing = [f"{bench} at {corner}" for corner in CORNERS for bench in BENCHES if (bench, corner) not in logs]
    if missing:
        raise FigureError(f"{' '.join(str(run) for run in runs)}: no run of {', '.join(missing)}")
    return logs


def from_run(logs, corner, vdd):
    """Table entries of one corner from the command logs of its benches, each
    named by bench and corner."""
    figures, sources = {"vdd_v": vdd}, {"vdd_v": "locked limits, corner supply"}
    for bench in BENCHES:
        path = logs[bench, corner]
        wanted = {printed_name: entry for entry, (owner, printed_name) in PRINTED.items() if owner == bench}
        found = printed(path, wanted)
        missing = sorted(f"{bench}.{name}" for name in wanted if name not in found)
        if missing:
            raise FigureError(f"{path}: no {', '.join(missing)}")
        for name, entry in wanted.items():
            figures[entry] = found[name]
            sources[entry] = f"{bench}.{name} at {corner}"

    # Codes are printed as numbers, and the logic takes them as integers.
    for entry in CODES:
        if figures[entry] != int(figures[entry]):
            raise FigureError(f"{entry} at {corner} is {figures[entry]}, not a code")
        figures[entry] = int(figures[entry])

    # The window bench drives the detector from an ideal source. In the
    # oscillator bench's deck its thresholds sit up to 0.7 % of the target
    # off those, which moved the model's trim search by two codes at ff, so
    # the comparator reads of the deck take precedence.
    reads = comparator_reads(logs["vco", corner])
    if not reads:
        raise FigureError(f"{logs['vco', corner]}: no trim trials")
    high, low, moved = in_situ_thresholds(reads, AMP_TARGET * vdd, figures["amp_hi_pct"], figures["amp_lo_pct"])
    for entry, value in (("amp_hi_pct", high), ("amp_lo_pct", low)):
        if value != figures[entry]:
            where = ", ".join(f"band {band} code {code}" for band, code in moved)
            sources[entry] += f", moved from {figures[entry]:+.3f} % by the vco bench's comparator reads ({where})"
            figures[entry] = round(value, 4)

    # band frequencies from the oscillator bench's table file
    table, chosen = band_figures(logs["vco", corner].parent / BAND_FILE, figures)
    figures.update(band_table_ghz=table, lock_band_ghz=chosen)
    sources.update(band_table_ghz=f"vco band table at {corner}, every band at VCEN at 50 steps a cycle",
                   lock_band_ghz=f"vco band choice at {corner}, band {figures['lock_band']} at VCEN "
                                 "at 200 steps a cycle")
    return {name: figures[name] for name in FIGURES}, {name: sources[name] for name in FIGURES}


# ============================================================================
# Tables
# ============================================================================

def table(corner, figures, sources, run):
    Corner(name=corner, **figures)
    return {
        "corner":       corner,
        "generated_by": GENERATOR,
        "run":          run,
        "figures":      figures,
        "sources":      sources,
    }


def commit_of_project():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise FigureError(f"no commit for the run: {error}") from None
    return result.stdout.strip()


def checked_command(command, runs):
    """The command that made the runs, as one line; signoff run leaves a
    report.json beside spec/ and signoff sim does not."""
    words = str(command or "").split()
    if tuple(words[:2]) not in COMMANDS or len(words) < 3:
        raise FigureError(f"command {command!r} is not a signoff run or signoff sim with its configuration")
    whole = COMMANDS[tuple(words[:2])]
    wrong = [run for run in runs if (run / "report.json").is_file() != whole]
    if wrong:
        raise FigureError(f"{wrong[0]}: {'no report.json, so not' if whole else 'a report.json, so'} "
                          f"a signoff run, against the command {command!r}")
    return " ".join(words)


def tables_from_run(folders, command, commit=None):
    """Tables of the five corners from run folders, naming the run by command and commit."""
    folders = [Path(folders)] if isinstance(folders, (str, Path)) else [Path(folder) for folder in folders]
    if not folders:
        raise FigureError("no run folder")
    runs = []
    for folder in folders:
        found = runs_in(folder)
        if not found:
            raise FigureError(f"{folder}: no sign-off run in it")
        runs += [run for run in found if run not in runs]
    logs = command_logs(runs)
    used = sorted({logs[key].parents[3] for key in logs})
    command = checked_command(command, used)
    commit = commit or commit_of_project()
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise FigureError(f"commit {commit!r} is not a hash")
    vdd = supplies()
    stamps = [run / "spec" / "values.csv" for run in used]
    date = max(datetime.datetime.fromtimestamp(stamp.stat().st_mtime, datetime.timezone.utc).date()
               for stamp in stamps)
    about = {"command": command, "commit": commit, "date": date.isoformat()}
    return {corner: table(corner, *from_run(logs, corner, vdd[corner]), dict(about)) for corner in CORNERS}


def write(tables, folder=TABLES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner, entry in tables.items():
        (folder / f"{corner}.json").write_text(json.dumps(entry, indent=2) + "\n")


def summary(corner, entry):
    """One line of the amplitude law and the codes that a table gives."""
    figures = entry["figures"]
    model = Corner(name=corner, **figures)
    slope, offset = model.amp_law
    found = model.trim_search(model.lock_band)
    band, _ = model.band_search()
    return (f"{corner:8s} lock band {model.lock_band:2d} (model {band:2d})  "
            f"trim {model.trim_lock_code:2d} (model {found:2d})  "
            f"amplitude {1e3 * slope:.3f} mV x (code + {offset:.2f})  "
            f"AMP {model.amp_lo_pct:+.2f} / {model.amp_hi_pct:+.2f} %")


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the logic's bench")
    parser.add_argument("run", nargs="+", help="sign-off run folders (their --out), or folders that hold them")
    parser.add_argument("--command", required=True,
                        help="the command that made the run, e.g. 'signoff run signoff/pll.toml'")
    parser.add_argument("--commit", help="commit of the run, if not the project's HEAD")
    parser.add_argument("--out", default=str(TABLES))
    args = parser.parse_args(argv)
    try:
        tables = tables_from_run(args.run, args.command, args.commit)
        lines = [summary(corner, entry) for corner, entry in tables.items()]
        write(tables, args.out)
    except (FigureError, TableError) as error:
        print(f"logic tables: {error}", file=sys.stderr)
        return 1
    run = next(iter(tables.values()))["run"]
    print(f"tables of {run['command']} at commit {run['commit']} ({run['date']})")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
