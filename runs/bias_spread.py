#!/usr/bin/env python3
"""Spread of the fold-branch current over mismatch, from operating points of the chop deck"""
# Takes one chop run folder that signoff left (its run.sp and cells.spice), replaces the
# deck's control block by an operating point that prints the current of the PMOS cascodes
# of each half (the fold-branch current), and runs it for seeds FIRST to FIRST+COUNT-1 with
# each bias variant below. Prints the lowest four, the mean and the standard deviation of
# the smaller half's current, the outputs and the supply current. Writes only under WORK.
#   python3 runs/bias_spread.py RUN_FOLDER SPICE_FOLDER WORK FIRST COUNT [VARIANT ...]
# RUN_FOLDER is e.g. build/draws/ss_cold_seed12/spec/chop/ss_cold_sample_120001 and
# SPICE_FOLDER the out folder's spice/ (its .spiceinit).

import concurrent.futures
import os
import pathlib
import re
import statistics
import subprocess
import sys

# the bias lines of espalto_bias in the run's cells.spice, and the sizes of each variant
MP2 = "XMP2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 "
MN2 = "XMN2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 "
VARIANTS = {
    "one_unit": {MP2: "l=2 w=4 nf=1", MN2: "l=1 w=2 nf=1"},   # before the fix
    "two_units": {MP2: "l=2 w=8 nf=2", MN2: "l=1 w=4 nf=2"},  # the fix
    "four_units": {MP2: "l=2 w=16 nf=4", MN2: "l=1 w=8 nf=4"},
    "one_wide": {MP2: "l=2 w=8 nf=1", MN2: "l=1 w=4 nf=1"},   # one wider device, another bin
}

CONTROL = """.control
set num_threads=1
op
let cp = @m.xcore.xinput.x41.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xinput.x50.msky130_fd_pr__pfet_01v8_lvt[id]
let cn = @m.xcore.xinput.x26.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xinput.x71.msky130_fd_pr__pfet_01v8_lvt[id]
echo "RESULT $&cp $&cn $&v(outp) $&v(outn) $&@vdd[i]"
.endc
.end
"""
SIZES = re.compile(r"l=[0-9.]+ w=[0-9.]+ nf=[0-9]+")


def cells_for(cells, variant):
    out = []
    found = set()
    for line in cells.splitlines():
        for prefix, sizes in VARIANTS[variant].items():
            if line.startswith(prefix):
                line, count = SIZES.subn(sizes, line, count=1)
                if count != 1:
                    raise SystemExit(f"bias_spread: no sizes on {prefix.strip()}")
                found.add(prefix)
        out.append(line)
    if found != set(VARIANTS[variant]):
        raise SystemExit(f"bias_spread: the cells lack {set(VARIANTS[variant]) - found}")
    return "\n".join(out) + "\n"


def run(deck, env):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, env=env,
                            capture_output=True, text=True, timeout=900)
    for line in result.stdout.splitlines():
        if line.startswith("RESULT"):
            return [float(x) for x in line.split()[1:]]
    raise SystemExit(f"bias_spread: {deck} printed no RESULT (exit {result.returncode})")


def main(argv):
    if len(argv) < 5:
        raise SystemExit(__doc__ + "\nusage: bias_spread.py RUN_FOLDER SPICE_FOLDER WORK FIRST COUNT [VARIANT ...]")
    folder, spice, work = (pathlib.Path(a).resolve() for a in argv[:3])
    first, count = int(argv[3]), int(argv[4])
    variants = argv[5:] or list(VARIANTS)
    deck = (folder / "run.sp").read_text()
    cells = (folder / "cells.spice").read_text()
    if ".control" not in deck or ".include cells.spice" not in deck:
        raise SystemExit("bias_spread: the run deck has no control block or cells include")
    seed = re.search(r"\.option seed=(\d+)", deck)
    if not seed:
        raise SystemExit("bias_spread: the run deck sets no seed")
    head = deck[:deck.index(".control")]
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice))
    work.mkdir(parents=True, exist_ok=True)

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "2"))) as pool:
        for variant in variants:
            (work / f"cells_{variant}.spice").write_text(cells_for(cells, variant))
            for s in range(first, first + count):
                path = work / f"op_{variant}_{s}.sp"
                text = head.replace(seed.group(0), f".option seed={s}", 1)
                text = text.replace(".include cells.spice", f".include cells_{variant}.spice", 1)
                path.write_text(text + CONTROL)
                jobs[(variant, s)] = pool.submit(run, path, env)

    print(f"Operating points of {folder}, seeds {first} to {first + count - 1}")
    print()
    print("| Bias variant | Lowest four (uA) | Mean (uA) | Standard deviation (uA) | Samples with an output above 1.5 V | Mean supply (uA) |")
    print("|---|---|---|---|---|---|")
    for variant in variants:
        rows = [jobs[(variant, s)].result() for s in range(first, first + count)]
        smaller = sorted(min(cp, cn) * 1e6 for cp, cn, *_ in rows)
        high = sum(1 for _, _, outp, outn, _ in rows if max(outp, outn) > 1.5)
        supply = statistics.mean(-i * 1e6 for *_, i in rows)
        print(f"| {variant} | {', '.join(f'{x:.2f}' for x in smaller[:4])} | {statistics.mean(smaller):.2f} | "
              f"{statistics.pstdev(smaller):.2f} | {high} | {supply:.1f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
