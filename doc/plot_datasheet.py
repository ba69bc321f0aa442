"""Datasheet curves of Espalto.

Generates doc/datasheet_*.png from the run folders of one `signoff run signoff/espalto.toml`
(or of signoff sim runs in one out folder), for example

    python3 doc/plot_datasheet.py build/signoff/espalto --run "CI on a clean clone of commit abc1234"

Each plot names the run it was made from in its footer.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from espalto import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SOURCE = "extracted input stage, other leaves schematic"


def footer(figure, run):
    figure.text(0.01, 0.01, f"{run}; {SOURCE}", fontsize=6, color="0.35")


def save(figure, name):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = ROOT / "doc" / f"datasheet_{name}.png"
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path.relative_to(ROOT)}")


def bench_file(spec, bench, corner, name):
    path = spec / bench / corner / name
    if not path.is_file():
        sys.exit(f"plot_datasheet: no {path}")
    return path


# closed-loop response at each corner
def plot_response(spec, run):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for corner in CORNERS:
        table = measure.read_table(bench_file(spec, "bw", corner, "bw.txt"), "frequency")
        magnitude.semilogx(table["frequency"], table["gain"], label=corner)
        phase.semilogx(table["frequency"], table["phase"], label=corner)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_ylim(0, 45)
    magnitude.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    figure.suptitle("Closed-loop response, choppers held", fontsize=10)
    footer(figure, run)
    save(figure, "response")


# input noise with the choppers held
def plot_noise(spec, run):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        table = measure.read_table(bench_file(spec, "noise", corner, "noise.txt"), "frequency")
        axes.loglog(table["frequency"], table["inoise"] * 1e9, label=corner)
    axes.axvline(200e3, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Input-referred noise, choppers held (estimate, before folding)", fontsize=10)
    footer(figure, run)
    save(figure, "noise")


# wake from power-down
def plot_wake(spec, run, t_wake=1200.1e-6):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        table = measure.read_table(bench_file(spec, "wake", corner, "wake.txt"))
        time = table["time"]
        window = (time > t_wake - 20e-6) & (time < t_wake + 150e-6)
        axes.plot((time[window] - t_wake) * 1e6, table["vout"][window], label=corner, linewidth=0.8)
    axes.axvline(0, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("time after pd falls (us)")
    axes.set_ylabel("output (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Wake after 1 ms of power-down, 5 mV bridge signal", fontsize=10)
    footer(figure, run)
    save(figure, "wake")


# output ripple before and after the ripple loop starts
def plot_ripple(spec, run, corner="tt", t_on=80e-6):
    folders = sorted(path for path in (spec / "chop").glob(f"{corner}*") if (path / "chop.txt").is_file())
    if not folders:
        sys.exit(f"plot_datasheet: no chop run at {corner} under {spec / 'chop'}")
    table = measure.read_table(folders[0] / "chop.txt")
    time = table["time"]
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.plot(time * 1e6, table["vout"] * 1e3, linewidth=0.6)
    axes.axvline(t_on * 1e6, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlim(40, time[-1] * 1e6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output (mV)")
    axes.grid(True, alpha=0.3)
    axes.set_title(f"Output ripple, loop off then on at {t_on * 1e6:g} us ({folders[0].name})", fontsize=10)
    footer(figure, run)
    save(figure, "ripple")


# offset of every mismatch sample
def plot_offset(spec, run):
    values = spec / "values.csv"
    if not values.is_file():
        sys.exit(f"plot_datasheet: no {values}")
    offsets = {corner: [] for corner in CORNERS}
    with values.open() as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "offset":
                continue
            corner = row["where"].split()[0]
            offsets.setdefault(corner, []).append(float(row["value"]))
    if not any(offsets.values()):
        sys.exit(f"plot_datasheet: no offset row in {values}")
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for position, corner in enumerate(CORNERS):
        points = offsets[corner]
        axes.plot([position] * len(points), points, "o", markersize=4, alpha=0.7)
    axes.axhline(30, color="r", linewidth=0.8)
    axes.axhline(-30, color="r", linewidth=0.8)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("input offset (uV)")
    axes.grid(True, axis="y", alpha=0.3)
    axes.set_title("Input offset of each mismatch sample, limit +/-30 uV", fontsize=10)
    footer(figure, run)
    save(figure, "offset")


def main():
    parser = argparse.ArgumentParser(description="Plot the datasheet curves from one signoff out folder.")
    parser.add_argument("out", help="signoff out folder, for example build/signoff/espalto")
    parser.add_argument("--run", required=True, help="name of the run, printed under each plot")
    args = parser.parse_args()
    spec = Path(args.out) / "spec"
    if not spec.is_dir():
        sys.exit(f"plot_datasheet: no {spec}")
    plot_response(spec, args.run)
    plot_noise(spec, args.run)
    plot_wake(spec, args.run)
    plot_ripple(spec, args.run)
    plot_offset(spec, args.run)


if __name__ == "__main__":
    main()
