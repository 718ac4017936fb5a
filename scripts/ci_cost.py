#!/usr/bin/env python3
# ============================================================================
# ci_cost.py                   Time of each bench in a sign-off run
# ============================================================================
"""usage: ci_cost.py [SPEC_FOLDER]

SPEC_FOLDER is a sign-off run's spec folder (default build/signoff/lane/spec),
which holds BENCH/CORNER/ run folders, with a folder per mismatch sample
where a row has samples. A run's wall time is the span of its files'
modification times. The lane and model benches print their own CPU time
(cpu_minutes, every child process), which is used for them instead. A folder
that only wraps other run folders (a fault's own sign-off run) is not counted
on its own."""

import re
import sys
from pathlib import Path


def span_minutes(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        return 0.0
    return (max(times) - min(times)) / 60


def run_folders(bench):
    """Every folder that holds a run's log, one per corner or sample."""
    return sorted({path.parent for path in bench.rglob("*.log")})


def printed_cpu(folder):
    for log in folder.glob("*.log"):
        match = re.search(r"^cpu_minutes = ([0-9.]+)\s*$", log.read_text(errors="replace"), re.M)
        if match:
            return float(match.group(1))
    return None


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lane/spec")
    if not spec.is_dir():
        sys.exit(f"ci_cost: {spec} is not a folder")
    total = 0.0
    print("| Bench | Runs | Minutes |")
    print("|---|---|---|")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        folders = run_folders(bench)
        if not folders:
            continue
        minutes = 0.0
        counted = []
        wrappers = []
        for folder in folders:
            # decks run by the lane script sit below its own folder
            if any(owner in folder.parents for owner in counted):
                continue
            cpu = printed_cpu(folder)
            if cpu is not None:
                counted.append(folder)
            elif any(folder in other.parents for other in folders):
                wrappers.append(folder)
                continue
            minutes += cpu if cpu is not None else span_minutes(folder)
        total += minutes
        runs = len([folder for folder in folders
                    if folder not in wrappers and not any(owner in folder.parents for owner in counted)])
        print(f"| {bench.name} | {runs} | {minutes:.1f} |")
    print(f"| all benches | | {total:.1f} |")


if __name__ == "__main__":
    main()
