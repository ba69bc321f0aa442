#!/usr/bin/env python3
"""Wall time of each bench run in one CI run"""
# Prints the table of runs/cpu_time.md from a CI clone's build/signoff folder: for each
# configuration and bench, the runs' mean and longest wall time and the first start and last
# end, from the modification times of each run folder's run.sp (or its first file) and its
# last file, counted from the first run's start.
#   python3 runs/run_times.py /tmp/ciN/build/signoff

import pathlib
import statistics
import sys


def runs(root):
    for config in sorted(path for path in root.iterdir() if path.is_dir()):
        spec = config / "spec"
        if not spec.is_dir():
            continue
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                files = [path for path in run.rglob("*") if path.is_file()]
                if not files:
                    raise SystemExit(f"run_times: {run} holds no files")
                first = run / "run.sp"
                start = first.stat().st_mtime if first.exists() else min(f.stat().st_mtime for f in files)
                end = max(f.stat().st_mtime for f in files)
                yield config.name, bench.name, start, end


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: run_times.py BUILD_SIGNOFF_FOLDER")
    found = list(runs(pathlib.Path(argv[0])))
    if not found:
        raise SystemExit(f"run_times: no runs under {argv[0]}")
    origin = min(start for _, _, start, _ in found)

    # one row a configuration and bench, in order of first start
    groups = {}
    for config, bench, start, end in found:
        groups.setdefault((config, bench), []).append((start - origin, end - origin))
    print("| Configuration | Bench | Runs | Mean wall time | Longest | First start | Last end |")
    print("|---|---|---|---|---|---|---|")
    for (config, bench), spans in sorted(groups.items(), key=lambda item: min(s for s, _ in item[1])):
        lengths = [end - start for start, end in spans]
        print(f"| {config} | {bench} | {len(spans)} | {statistics.mean(lengths):.0f} s | {max(lengths):.0f} s "
              f"| {min(s for s, _ in spans):.0f} s | {max(e for _, e in spans):.0f} s |")


if __name__ == "__main__":
    main(sys.argv[1:])
