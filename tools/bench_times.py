#!/usr/bin/env python3
"""Type out the run time of every bench from the run folders of a signoff run.

Usage: bench_times.py SPEC_FOLDER

SPEC_FOLDER is build/signoff/NAME/spec as `signoff run` left it: one folder a bench, one folder a
run below it. A run's time is from the deck (run.sp, or command.log.cmd for a command bench) to
the last line of its log (run.log or command.log). Every run is one ngspice thread, so on a
machine with a core a run this is its CPU time.
"""

import sys
from pathlib import Path

STARTS = ("run.sp", "command.log.cmd")
ENDS = ("run.log", "command.log")


class TimesError(ValueError):
    pass


def run_seconds(folder):
    folder = Path(folder)
    start = next((folder / name for name in STARTS if (folder / name).is_file()), None)
    end = next((folder / name for name in ENDS if (folder / name).is_file()), None)
    if start is None or end is None:
        raise TimesError(f"{folder} holds no deck and log of a run")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise TimesError(f"{folder}: the log is older than the deck")
    return seconds


def bench_times(spec_folder):
    """per bench: the number of runs, their sum and the longest, with its run"""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise TimesError(f"no folder {spec_folder}")
    times = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = {run.name: run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()}
        if not runs:
            raise TimesError(f"bench {bench.name} has no run")
        longest = max(runs, key=runs.get)
        times[bench.name] = {"runs": len(runs), "total": sum(runs.values()), "longest": runs[longest],
                             "where": longest}
    if not times:
        raise TimesError(f"{spec_folder} holds no bench")
    return times


def table(times):
    lines = ["| Bench | Runs | Sum of runs (s) | Longest run (s) | Where |", "|---|---|---|---|---|"]
    for name, row in sorted(times.items(), key=lambda item: -item[1]["total"]):
        lines.append(f"| {name} | {row['runs']} | {row['total']:.0f} | {row['longest']:.0f} | {row['where']} |")
    total = sum(row["total"] for row in times.values())
    lines.append(f"| all | {sum(row['runs'] for row in times.values())} | {total:.0f} | | |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        print(table(bench_times(argv[1])))
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
