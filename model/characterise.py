import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from fit import FitError, corner_table, development_corner, fit_corner, write_parameters  # noqa: E402

OUTPUT = ROOT / "model" / "parameters.toml"
RECORDED = "runs/clock_path_{corner}.csv"


class CharacteriseError(Exception):
    pass


# RECORDED CLOCK PATH TABLES
def clock_path_table(path):
    """'#' lines naming the run, then code,half,delay_ps for 64 codes and both halves."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharacteriseError(f"{path} is missing: {error}")
    comments = [line.lstrip("# ").strip() for line in lines if line.startswith("#")]
    rows = [line.split(",") for line in lines if line.strip() and not line.startswith("#")]
    if rows and rows[0][0].strip() == "code":
        rows = rows[1:]
    table = np.full((2, 64), np.nan)
    for row in rows:
        try:
            code, half, delay = int(row[0]), int(row[1]), float(row[2])
        except (ValueError, IndexError):
            raise CharacteriseError(f"{path}: bad row {','.join(row)}")
        if not (0 <= code < 64 and half in (0, 1)):
            raise CharacteriseError(f"{path}: code {code} or half {half} out of range")
        table[half, code] = delay
    if np.isnan(table).any() or len(rows) != 128 or not comments:
        raise CharacteriseError(f"{path}: needs a '#' line naming its run and 128 rows of code,half,delay_ps")
    return table, "; ".join(comments)


def recorded_error(path_ps, recorded):
    """Largest difference in ps between a fitted clock path table and a recorded one, over both halves."""
    fitted = np.asarray(path_ps, dtype=float)
    if fitted.shape != recorded.shape:
        raise CharacteriseError(f"a fitted table of shape {fitted.shape} against a recorded one of {recorded.shape}")
    return float(np.abs(fitted - recorded).max())


# PARAMETER FILE
def source_commit():
    """The commit the fit ran on, and whether the work tree differed from it, for the file's first line."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    try:
        commit, changes = git("rev-parse", "--short=12", "HEAD"), git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as error:
        raise CharacteriseError(f"git can't name the commit the fit runs on: {error}")
    return commit + (" with uncommitted changes" if changes else "")


def main():
    parser = argparse.ArgumentParser(description="Fit the model's parameters at each corner and write "
                                                 "model/parameters.toml. Corners left out keep their groups.")
    parser.add_argument("--corner", action="append", help="fit only these corners (default all)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    arguments = parser.parse_args()
    names = list(corner_table())
    chosen = arguments.corner or names
    try:
        commit = source_commit()
        kept = tomllib.loads(OUTPUT.read_text()) if set(chosen) != set(names) else {}
        missing = [name for name in names if name not in chosen and name not in kept]
        if missing:
            raise CharacteriseError(f"{OUTPUT.relative_to(ROOT)} has no corner {', '.join(missing)} to keep")
        fitted = {}
        for name in chosen:
            groups = fit_corner(development_corner(name), arguments.jobs)
            recorded_path = RECORDED.format(corner=name)
            worst = recorded_error(groups["clock"]["path_ps"], clock_path_table(ROOT / recorded_path)[0])
            groups["clock"]["run"] += (f"; {worst:.2f} ps at most from the delay bench's full table in "
                                       f"{recorded_path} over both halves")
            print(f"{name}: clock path fit within {worst:.2f} ps of {recorded_path}", flush=True)
            fitted[name] = groups
        write_parameters(OUTPUT, {name: fitted.get(name, kept.get(name)) for name in names},
                         generator=f"model/characterise.py at commit {commit}")
    except (FitError, CharacteriseError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
