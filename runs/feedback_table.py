# Feedback-ratio tables

import re
import statistics
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent.parent / "build/work/fb"
CORNERS = ["tt", "ff_hot", "ss_cold"]
SAMPLES = range(1, 9)
BRIDGE_OHM = 2.5e3
NOMINAL_GAIN = 100.0


def figures(*paths):
    values = {}
    for path in paths:
        if not path.exists():
            raise SystemExit(f"missing {path}")
        for match in re.finditer(r"^(\S+)\s*=\s*([-+0-9.eE]+)", path.read_text(), flags=re.M):
            values[match.group(1)] = float(match.group(2))
    return values


def supply(folder):
    match = re.search(r"^\.param vdd=([0-9.]+)", (folder / "run.sp").read_text(), flags=re.M)
    return float(match.group(1))


def side_ratios(values):
    def ohms(device):
        return (values[f"r.xcore.xfeedback.{device}.rhead.hot"] + values[f"r.xcore.xfeedback.{device}.rbody.hot"])

    # Count the bridge's Thevenin resistance into each input arm
    rin_p = ohms("xri1") + BRIDGE_OHM
    rin_n = ohms("xri2") + BRIDGE_OHM
    rf_p = sum(ohms(f"xrf{n}") for n in range(1, 9))
    rf_n = sum(ohms(f"xrf{n}") for n in range(9, 17))
    return rin_p / (rin_p + rf_p), rin_n / (rin_n + rf_n), ohms("xri1"), ohms("xri2"), rf_p, rf_n


def others_moved(with_values, without_values):
    names = [name for name in with_values if not name.startswith("r.xcore.xfeedback.")]
    return max(abs(without_values[name] / with_values[name] - 1) for name in names)


def main():
    rows = []
    print("| Corner | Sample | Offset with (uV) | Offset without (uV) | Difference (uV) | "
          "output_cm_v - VDD/2 (mV) | d (%) | Predicted (uV) | ripple_off_mv with | ripple_off_mv without |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        for sample in SAMPLES:
            name = f"{corner}_sample_{sample}"
            signoff_run = HERE / f"with_{corner}" / "spec" / "chop" / name
            with_run = figures(signoff_run / "run.log", signoff_run / "post.log")
            without_folder = HERE / f"without_{corner}" / name
            without_run = figures(without_folder / "run.log", without_folder / "post.log")
            with_values = figures(HERE / f"values_with_{corner}" / name / "run.log")
            without_values = figures(HERE / f"values_without_{corner}" / name / "run.log")

            # Ratio mismatch of the drawn sample, and the nominal one with it removed
            beta_p, beta_n, rin_p, rin_n, rf_p, rf_n = side_ratios(with_values)
            nominal_p, nominal_n, *_ = side_ratios(without_values)
            beta = (beta_p + beta_n) / 2
            d = (beta_p - beta_n) / beta
            d_removed = (nominal_p - nominal_n) / ((nominal_p + nominal_n) / 2)

            # Predict the feedback term at the bridge input, through the nominal gain
            offset_cm = with_run["output_cm_v"] - supply(signoff_run) / 2
            predicted = (beta_p - beta_n) * offset_cm / (beta * NOMINAL_GAIN)
            difference = with_run["offset_uv"] - without_run["offset_uv"]
            rows.append(dict(corner=corner, sample=sample, with_offset=with_run["offset_uv"],
                             without_offset=without_run["offset_uv"], difference=difference,
                             offset_cm=offset_cm, d=d, d_removed=d_removed, predicted=predicted * 1e6,
                             rin_p=rin_p, rin_n=rin_n, rf_p=rf_p, rf_n=rf_n,
                             others=others_moved(with_values, without_values),
                             cm_move=without_run["output_cm_v"] - with_run["output_cm_v"]))
            print(f"| {corner} | {sample} | {with_run['offset_uv']:.3f} | {without_run['offset_uv']:.3f} | "
                  f"{difference:.3f} | {offset_cm * 1e3:.1f} | {d * 100:.3f} | {predicted * 1e6:.3f} | "
                  f"{with_run['ripple_off_mv']:.4f} | {without_run['ripple_off_mv']:.4f} |")

    # Resistor values and checks
    print()
    print("| Corner | Sample | Rin p (kOhm) | Rin n (kOhm) | Rf p (kOhm) | Rf n (kOhm) | "
          "d left without (%) | Largest move of another resistor | output_cm_v move (uV) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['corner']} | {row['sample']} | {row['rin_p'] / 1e3:.4f} | {row['rin_n'] / 1e3:.4f} | "
              f"{row['rf_p'] / 1e3:.2f} | {row['rf_n'] / 1e3:.2f} | {row['d_removed'] * 100:.1e} | "
              f"{row['others']:.1e} | {row['cm_move'] * 1e6:.2f} |")

    # Spread of each corner
    print()
    print("| Corner | Offset sigma with (uV) | Offset sigma without (uV) | Difference sigma (uV) | "
          "Largest difference (uV) | d sigma (%) | Predicted minus measured, largest (uV) |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        group = [row for row in rows if row["corner"] == corner]
        spread = {key: statistics.stdev(row[key] for row in group)
                  for key in ("with_offset", "without_offset", "difference", "d")}
        largest = max((row["difference"] for row in group), key=abs)
        error = max((row["predicted"] - row["difference"] for row in group), key=abs)
        print(f"| {corner} | {spread['with_offset']:.2f} | {spread['without_offset']:.2f} | "
              f"{spread['difference']:.2f} | {largest:.2f} | {spread['d'] * 100:.3f} | {error:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
