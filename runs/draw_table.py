#!/usr/bin/env python3
"""Draw table of chop runs"""
# Writes the Markdown table of runs/second_draws.md from the run folders that
# `signoff sim signoff/espalto.toml chop --samples 30 --seed N --out DIR` leaves.
#   python3 runs/draw_table.py DIR [DIR ...]
#   python3 runs/draw_table.py --ripple DIR [DIR ...]
# With --ripple it prints the whole output ripple instead: the offset, the 200 kHz reduction,
# the 400 kHz component and the peak-to-peak loop off and on, and the move of the mean.

import pathlib
import re
import sys

FIGURES = ["tick_count", "cint_on_min_v", "output_cm_v", "offset_uv", "ripple_off_mv",
           "ripple_on_mv", "ripple_reduction_db", "rrl_settle_us", "rrl_overshoot_pct",
           "rrl_release_step_mv"]
RIPPLE_FIGURES = ["offset_uv", "ripple_reduction_db", "ripple_on_mv", "ripple_2f_off_uv", "ripple_2f_on_uv",
                  "ripple_pp_off_uv", "ripple_pp_on_uv", "loop_shift_uv", "rrl_overshoot_pct"]
PATTERN = re.compile(r"^([a-z][a-z_0-9]*)\s*=\s*([-+0-9.eE]+)")


def figures(folder, wanted):
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            raise SystemExit(f"draw_table: {path} is missing")
        for line in path.read_text().splitlines():
            match = PATTERN.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    missing = [name for name in wanted if name not in values]
    if missing:
        raise SystemExit(f"draw_table: {folder} lacks {', '.join(missing)}")
    return values


def table(out, wanted):
    runs = sorted((out / "spec" / "chop").glob("*_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise SystemExit(f"draw_table: no chop runs under {out}")

    # print one line a sample
    print(f"Runs under {out}, {len(runs)} samples")
    print()
    print("| Sample | " + " | ".join(wanted) + " |")
    print("|---" * (len(wanted) + 1) + "|")
    rows = []
    for run in runs:
        values = figures(run, wanted)
        rows.append(values)
        cells = [f"{values[name]:.4g}" if name != "tick_count" else f"{values[name]:.0f}" for name in wanted]
        print(f"| {run.name} | " + " | ".join(cells) + " |")

    # summarise the rows' figures
    print()
    summary = wanted if wanted is RIPPLE_FIGURES else (
        "offset_uv", "ripple_reduction_db", "ripple_on_mv", "tick_count", "cint_on_min_v",
        "rrl_settle_us", "rrl_overshoot_pct", "rrl_release_step_mv")
    for name in summary:
        column = [values[name] for values in rows]
        print(f"- {name}: {min(column):.4g} to {max(column):.4g}")
    print()


def main(argv):
    wanted = FIGURES
    if argv and argv[0] == "--ripple":
        wanted, argv = RIPPLE_FIGURES, argv[1:]
    if not argv:
        raise SystemExit("usage: draw_table.py [--ripple] DIR [DIR ...]")
    for out in argv:
        table(pathlib.Path(out), wanted)


if __name__ == "__main__":
    main(sys.argv[1:])
