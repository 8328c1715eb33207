"""The README's table of bench run times, from a sign-off run's spec/ folder.

usage: python3 scripts/bench_minutes.py RUN_FOLDER

Each run is timed from the first to the last file written in its own folder (links are not followed), so a run's
time is its wall time on a core it may have shared.
"""

import sys
from pathlib import Path


def run_minutes(folder):
    stamps = [path.lstat().st_mtime for path in Path(folder).rglob("*") if path.is_file() or path.is_symlink()]
    if not stamps:
        raise SystemExit(f"{folder} holds no files")
    return (max(stamps) - min(stamps)) / 60


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    spec = Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec} is not a sign-off run's spec folder")
    rows = []
    for bench in sorted(each for each in spec.iterdir() if each.is_dir()):
        runs = sorted(each for each in bench.iterdir() if each.is_dir())
        if not runs:
            raise SystemExit(f"{bench} holds no runs")
        minutes = [run_minutes(run) for run in runs]
        rows.append((sum(minutes), bench.name, len(runs), max(minutes)))
    print("| bench | runs | longest run, minutes | minutes, summed over runs |")
    print("|---|---|---|---|")
    for total, name, count, longest in sorted(rows, reverse=True):
        print(f"| {name} | {count} | {longest:.1f} | {total:.1f} |")


if __name__ == "__main__":
    main()
