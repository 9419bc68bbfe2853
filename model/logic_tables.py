# ----------------------------------------------------------------------------
# logic_tables.py    analog figures per corner for the logic's bench
# ----------------------------------------------------------------------------
"""Writes tb/tables/CORNER.json from the command logs of sign-off runs, or
from the typed figures of the untrimmed loop, which gives provisional tables.
A folder may be a whole run, a signoff sim run of one bench and corner, or a
folder holding several of them.

    python3 -m model.logic_tables FOLDER [FOLDER ...] [--commit HASH]
    python3 -m model.logic_tables --provisional tests/cases/logic_figures.toml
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

from model.logic_model import AMP_TARGET, FIXED_UNITS, MID_TRIM, N_DIVIDE, F_REF_HZ, Corner, TableError

ROOT      = Path(__file__).resolve().parents[1]
TABLES    = ROOT / "tb" / "tables"
LIMITS    = ROOT / "signoff" / "pll.limits.toml"
CORNERS   = ("tt", "ss", "ff", "ss_cold", "ff_hot")
GENERATOR = "model/logic_tables.py"
LINE      = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S.*?)\s*$")

# table entry: (bench, printed name)
PRINTED = {
    "vcen_v":          ("vco",   "vcen_v"),
    "window_lo_v":     ("vco",   "window_lo_v"),
    "window_hi_v":     ("vco",   "window_hi_v"),
    "kvco_mhz_per_v":  ("vco",   "kvco_mhz_per_v"),
    "band_step_pct":   ("vco",   "band_step_pct"),
    "f_centre_ghz":    ("vco",   "f_centre_ghz"),
    "lock_band":       ("vco",   "lock_band"),
    "amp_per_unit_mv": ("vco",   "amp_per_unit_mv"),
    "div_max_ghz":     ("vco",   "div_max_ghz"),
    "trim_lock_code":  ("vco",   "trim_lock_code"),
    "r_kohm":          ("model", "r_kohm"),
    "c1_pf":           ("model", "c1_pf"),
    "c2_pf":           ("model", "c2_pf"),
    "icp_ua":          ("model", "icp_small_ua"),
}
CODES = ("lock_band", "trim_lock_code")
TYPED = ("lock_band", "lock_vctrl_v", "vcen_v", "edge_low_v", "edge_high_v", "amplitude_v", "kvco_mhz_per_v",
         "step_mv", "f_max_ghz", "div_margin_pct", "r_kohm", "c1_pf", "c2_pf", "icp_ua")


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


def command_logs(folders):
    """Command log of each bench and corner that the tables need, from one or more folders."""
    logs = {}
    for folder in folders:
        runs = runs_in(folder)
        if not runs:
            raise FigureError(f"{folder}: no sign-off run in it")
        for run in runs:
            for bench in ("vco", "model"):
                for corner in CORNERS:
                    path = run / "spec" / bench / corner / "command.log"
                    if not path.is_file():
                        continue
                    if logs.get((bench, corner), path) != path:
                        raise FigureError(f"{bench} at {corner} is in two runs ({logs[bench, corner]} and {path}), "
                                          "so give the folders of one")
                    logs[bench, corner] = path
    missing = [f"{bench} at {corner}" for corner in CORNERS for bench in ("vco", "model")
               if (bench, corner) not in logs]
    if missing:
        raise FigureError(f"{' '.join(str(folder) for folder in folders)}: no run of {', '.join(missing)}")
    return logs


def from_run(logs, corner, vdd):
    """Table entries of one corner from the command logs of its benches."""
    figures, sources = {"vdd_v": vdd}, {"vdd_v": "locked limits, corner supply"}
    for bench in ("vco", "model"):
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
    return figures, sources


# ============================================================================
# Provisional figures of the untrimmed loop
# ============================================================================

def trim_search(corner, band):
    """Trim code that the successive approximation reaches on a band."""
    target = AMP_TARGET * corner.vdd_v
    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        amplitude = corner.amplitude(band, trial)
        if 0.965 * target <= amplitude <= 1.035 * target:
            return trial
        if amplitude < 1.035 * target:
            code = trial
    return code


def provisional(typed, corner, vdd, tt_amplitude):
    """Table entries from the figures of the untrimmed loop, with the law that maps each."""
    missing = [name for name in TYPED if name not in typed]
    if missing:
        raise FigureError(f"{corner}: no {', '.join(missing)}")
    for name in TYPED:
        value = typed[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FigureError(f"{corner}: {name} is not a number ({value!r})")
    where = typed.get("source", "typed figures")
    borrowed = typed.get("borrowed")

    step = typed["step_mv"] * 1e-3 * typed["kvco_mhz_per_v"] * 1e6 / (N_DIVIDE * F_REF_HZ)
    f_lock_band = N_DIVIDE * F_REF_HZ - typed["kvco_mhz_per_v"] * 1e6 * (typed["lock_vctrl_v"] - typed["vcen_v"])
    f_centre = f_lock_band / (1 + step) ** (MID_TRIM - typed["lock_band"])
    ratio = (f_lock_band / f_centre) ** 2
    unit_mv = AMP_TARGET * 1.80 * 1e3 / (FIXED_UNITS + MID_TRIM) * typed["amplitude_v"] / tt_amplitude / ratio

    figures = {
        "vdd_v":           vdd,
        "vcen_v":          typed["vcen_v"],
        "window_lo_v":     typed["edge_low_v"],
        "window_hi_v":     typed["edge_high_v"],
        "kvco_mhz_per_v":  typed["kvco_mhz_per_v"],
        "band_step_pct":   round(100 * step, 5),
        "f_centre_ghz":    round(f_centre / 1e9, 6),
        "lock_band":       int(typed["lock_band"]),
        "amp_per_unit_mv": round(unit_mv, 4),
        "div_max_ghz":     round(typed["f_max_ghz"] * (1 + typed["div_margin_pct"] / 100), 4),
        "trim_lock_code":  MID_TRIM,
        "r_kohm":          typed["r_kohm"],
        "c1_pf":           typed["c1_pf"],
        "c2_pf":           typed["c2_pf"],
        "icp_ua":          typed["icp_ua"],
    }
    loop = f"{where}" if not borrowed else f"{borrowed} in the datasheet section 4, none printed at {corner}"
    sources = {
        "vdd_v":           "locked limits, corner supply",
        "vcen_v":          f"vcen_v, {where}",
        "window_lo_v":     f"edge_low_v, {where}",
        "window_hi_v":     f"edge_high_v, {where}",
        "kvco_mhz_per_v":  f"kvco_mhz_per_v, {where}",
        "band_step_pct":   f"step_mv times kvco_mhz_per_v over 4 GHz, {where}",
        "f_centre_ghz":    f"lock band's frequency at VCEN (4 GHz less Kvco times lock VCTRL less VCEN), "
                           f"moved to band 16 by the band step, {where}",
        "lock_band":       f"lock_band, {where}",
        "amp_per_unit_mv": "untrimmed amplitude scaled so that code 16 gives the target at tt, other corners "
                           f"in the ratio of their untrimmed amplitude to tt's, referred to band 16, {where}",
        "div_max_ghz":     f"f_max_ghz times (1 + div_margin_pct / 100), {where}",
        "trim_lock_code":  "middle code, since the untrimmed loop had no trim",
        "r_kohm":          f"r_kohm, {loop}",
        "c1_pf":           f"c1_pf, {loop}",
        "c2_pf":           f"c2_pf, {loop}",
        "icp_ua":          f"large-signal pump current taken at the middle code, {where}",
    }
    model = Corner(name=corner, **figures)
    code = trim_search(model, model.best_band())
    figures["trim_lock_code"] = code
    figures["icp_ua"] = round(typed["icp_ua"] * (FIXED_UNITS + code) / (FIXED_UNITS + MID_TRIM), 3)
    sources["trim_lock_code"] = "trim search of the model at the band nearest VCEN, on the provisional amplitude law"
    sources["icp_ua"] += ", moved to trim_lock_code in the tail's ratio"
    return figures, sources


# ============================================================================
# Tables
# ============================================================================

def table(corner, figures, sources, run, provisional_table):
    Corner(name=corner, **figures)
    return {
        "corner":       corner,
        "generated_by": GENERATOR,
        "provisional":  provisional_table,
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


def tables_from_run(folders, commit=None):
    folders = [Path(folders)] if isinstance(folders, (str, Path)) else [Path(folder) for folder in folders]
    vdd = supplies()
    logs = command_logs(folders)
    tables = {}
    for corner in CORNERS:
        stamps = [logs[bench, corner].parents[2] / "values.csv" for bench in ("vco", "model")]
        date = max(datetime.datetime.fromtimestamp(stamp.stat().st_mtime, datetime.timezone.utc).date()
                   for stamp in stamps)
        about = {"folder": " ".join(str(folder) for folder in folders), "commit": commit or commit_of_project(),
                 "date": date.isoformat(), "logs": {bench: str(logs[bench, corner]) for bench in ("vco", "model")}}
        tables[corner] = table(corner, *from_run(logs, corner, vdd[corner]), about, False)
    return tables


def tables_from_cases(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            typed = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FigureError(f"{path}: {error}") from None
    missing = [corner for corner in CORNERS if corner not in typed]
    if missing:
        raise FigureError(f"{path}: no corner {', '.join(missing)}")
    if not isinstance(typed["tt"].get("amplitude_v"), (int, float)):
        raise FigureError(f"{path}: tt has no amplitude_v")
    vdd = supplies()
    tables = {}
    for corner in CORNERS:
        figures, sources = provisional(typed[corner], corner, vdd[corner], typed["tt"]["amplitude_v"])
        about = {"folder": None, "commit": typed[corner].get("commit"), "date": None,
                 "figures": f"typed into {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}"}
        tables[corner] = table(corner, figures, sources, about, True)
    return tables


def write(tables, folder=TABLES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner, entry in tables.items():
        (folder / f"{corner}.json").write_text(json.dumps(entry, indent=2) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the logic's bench")
    parser.add_argument("run", nargs="*", help="sign-off run folders (their --out), or folders that hold them")
    parser.add_argument("--commit", help="commit of the run, if not the project's HEAD")
    parser.add_argument("--provisional", metavar="CASES", help="typed figures of the untrimmed loop")
    parser.add_argument("--out", default=str(TABLES))
    args = parser.parse_args(argv)
    if bool(args.run) == (args.provisional is not None):
        parser.error("give a run folder or --provisional CASES")
    try:
        tables = tables_from_run(args.run, args.commit) if args.run else tables_from_cases(args.provisional)
        write(tables, args.out)
    except (FigureError, TableError) as error:
        print(f"logic tables: {error}", file=sys.stderr)
        return 1
    for corner, entry in tables.items():
        figures = entry["figures"]
        print(f"{corner:8s} lock band {figures['lock_band']:2.0f}  trim {figures['trim_lock_code']:2.0f}  "
              f"f_centre {figures['f_centre_ghz']:.4f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
