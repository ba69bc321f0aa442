"""Split the ripple at the chopper frequency into its in-phase and quadrature parts.

The ripple loop can only move the output along the triangle that a DC current at the fold
nodes makes, which is the direction of the loop-off ripple. For each chop bench output
(chop.txt: time, vout, vint) this reads the 200 kHz phasor of the output over the same 4 whole
periods that the chop post reads, loop off (periods ending at --t-on) and loop on (periods
ending at the end of the run). The axis is the loop-off phasor, turned by 180 degrees when it
points into the left half-plane, so that its angle stays within 90 degrees of zero and the
signs of the parts mean the same in every sample of a corner; --axis gives a fixed axis
instead, for a run without mismatch, whose loop-off ripple has no direction of its own. It prints the loop-off ripple
along that axis (signed, mV) and the loop-on ripple split along it (in phase) and across it
(quadrature), with its magnitude, all as peak amplitudes in uV.

    python3 runs/ripple_split.py [--t-on 60e-6] RUN_FOLDER...      (each holds a chop.txt)
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from espalto import measure  # noqa: E402

FCHOP = 200e3
PERIODS = 4


def phasor(time, values, end):
    grid, samples, start = measure._period_samples(time, values, FCHOP, PERIODS, end, 2048)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * FCHOP * (grid - start)))


def split(path, t_on, angle=None):
    table = measure.read_table(path)
    time = table["time"]
    vout = measure.column(table, "vout")
    off = phasor(time, vout, t_on)
    on = phasor(time, vout, time[-1])
    axis = off / abs(off) if angle is None else np.exp(1j * np.radians(angle))
    if axis.real < 0:
        axis = -axis
    return (off / axis).real, on / axis, np.degrees(np.angle(axis))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--t-on", type=float, default=60e-6, help="time rrl_en rises in s")
    parser.add_argument("--axis", type=float, help="a fixed axis in degrees, for runs whose loop-off ripple is too small to give one")
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)
    print("| Run | Axis (deg) | Loop off (mV) | Loop on (uV) | In phase (uV) | Quadrature (uV) |")
    print("|---|---|---|---|---|---|")
    for folder in args.folders:
        off, on, angle = split(Path(folder) / "chop.txt", args.t_on, args.axis)
        print(f"| {Path(folder).name} | {angle:.1f} | {off * 1e3:.3f} | {abs(on) * 1e6:.2f} | "
              f"{on.real * 1e6:.2f} | {on.imag * 1e6:.2f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
