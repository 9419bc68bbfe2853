# ----------------------------------------------------------------------------
# bench_check.py    derived bench figures against their full runs
# ----------------------------------------------------------------------------
"""Each cheaper measurement of the sign-off benches beside the full run it
replaces, at one corner (make bench_check). Prints one line a quantity and
writes check.json; exits 1 when a quantity differs by more than its tolerance or a part
fails to run."""

import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from model import ngspice

# (part, module, function), each function(corner, folder) returning rows of
# quantity, derived, full, unit and tolerance
PARTS = (
    ("window",  "model.vco_bench",  "check_window"),
    ("trim",    "model.vco_bench",  "check_trim"),
    ("bands",   "model.vco_bench",  "check_bands"),
    ("vcorest", "model.vco_bench",  "check_vcorest"),
    ("calibration", "model.loop_bench", "check_calibration"),
    ("loop",    "model.loop_bench", "check_loop"),
    ("model",   "model.loop_bench", "check_model"),
)

KEYS = ("quantity", "derived", "full", "unit", "tolerance")


class CheckError(RuntimeError):
    pass


def compare(part, rows):
    """Rows with their difference and verdict; a row that cannot be judged raises."""
    judged = []
    if not rows:
        raise CheckError(f"{part}: no rows")
    for row in rows:
        absent = [key for key in KEYS if key not in row]
        if absent:
            raise CheckError(f"{part}: row without " + ", ".join(absent))
        derived, full, tolerance = (float(row[key]) for key in ("derived", "full", "tolerance"))
        # an infinite tolerance marks a figure that is printed beside the others and not judged (CPU time)
        if not (np.isfinite(derived) and np.isfinite(full) and tolerance >= 0 and not np.isnan(tolerance)):
            raise CheckError(f"{part} {row['quantity']}: derived {derived}, full {full}, tolerance {tolerance}")
        difference = derived - full
        judged.append({**row, "part": part, "derived": derived, "full": full, "tolerance": tolerance,
                       "difference": difference, "judged": bool(np.isfinite(tolerance)),
                       "agrees": bool(abs(difference) <= tolerance + 1e-12)})
    return judged


def show(row):
    if not row["judged"]:
        verdict = "not judged"
    else:
        verdict = f"within {row['tolerance']:.3g}: " + ("agrees" if row["agrees"] else "DIFFERS")
    print(f"# {row['part']:8s} {row['quantity']:28s} derived {row['derived']:.6g} full {row['full']:.6g} "
          f"{row['unit']}, difference {row['difference']:+.3g} {verdict}", flush=True)


def function(module_name, name):
    module = __import__(module_name, fromlist=[name])
    found = getattr(module, name, None)
    if not callable(found):
        raise CheckError(f"{module_name} has no {name}")
    return found


def guarded(part, check, corner, folder):
    """A part's judged rows, printed as soon as the part ends, or the exception that stopped it, so
    that the other parts still report."""
    try:
        rows = compare(part, check(corner, folder))
    except Exception as error:
        print(f"# {part:8s} failed: {error}", flush=True)
        return error
    for row in rows:
        show(row)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "rows.json").write_text(json.dumps(rows, indent=1, default=float))
    return rows


def chosen_parts(names):
    """The parts named in BENCH_CHECK_PARTS (comma separated), or every part; an unknown name raises."""
    if not names:
        return PARTS
    wanted = [name.strip() for name in names.split(",") if name.strip()]
    unknown = sorted(set(wanted) - {part for part, _, _ in PARTS})
    if unknown:
        raise CheckError("no part " + ", ".join(unknown))
    return tuple(entry for entry in PARTS if entry[0] in wanted)


def main():
    from model.loop_bench import run_parallel

    corner = ngspice.corner()
    folder = Path(corner.folder) / "bench_check"
    parts = chosen_parts(os.environ.get("BENCH_CHECK_PARTS", ""))
    calls = [(guarded, (part, function(module, name), corner, folder / part)) for part, module, name in parts]
    results = run_parallel(calls)
    failed = [(part, result) for (part, _, _), result in zip(parts, results) if isinstance(result, Exception)]
    rows = [row for result in results if not isinstance(result, Exception) for row in result]
    misses = [row for row in rows if row["judged"] and not row["agrees"]]
    (Path(corner.folder) / "check.json").write_text(json.dumps(
        {"corner": corner.name, "rows": rows, "failed": {part: str(error) for part, error in failed}}, indent=1,
        default=float))
    print(f"quantities = {len(rows)}")
    print(f"misses = {len(misses)}")
    print(f"failed_parts = {len(failed)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 1 if misses or failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"bench check failed: {error}", file=sys.stderr)
        sys.exit(1)
