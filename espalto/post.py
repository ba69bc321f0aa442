# Espalto bench post-processing

import argparse
import math
import os
import sys
from pathlib import Path

from espalto import measure
from espalto.measure import MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def load(args, scale="time"):
    path = run_folder() / args.file
    table = measure.read_table(path, scale)
    print(f"{args.bench}: read {len(table[scale])} points from {path}", file=sys.stderr)
    return table


# Benches

def gain_figures(args):
    table = load(args)
    time = table["time"]
    vout = measure.column(table, args.vout)
    vin = measure.column(table, args.vin)
    gain = measure.closed_loop_gain(time, vout, vin, args.fchop, args.periods, args.t_switch)
    return [("gain", gain), ("gain_db", 20 * math.log10(abs(gain)))]


def chop_figures(args):
    table = load(args)
    time = table["time"]
    vout = measure.column(table, args.vout)
    vint = measure.column(table, args.vint)

    # offset and ripple from the output
    offset = measure.input_offset(time, vout, args.fchop, args.periods, args.gain)
    off, on, reduction = measure.ripple_reduction(time, vout, args.fchop, args.periods, args.t_on)

    # whole output ripple, loop off and on
    # The component at twice the chopper frequency, the peak-to-peak and the move of the
    # output mean when the loop turns on, referred to the input.
    _, second_off, pp_off = measure.ripple_components(time, vout, args.fchop, args.periods, args.t_on)
    _, second_on, pp_on = measure.ripple_components(time, vout, args.fchop, args.periods, time[-1])
    shift = (measure.period_mean(time, vout, args.fchop, args.periods, time[-1])
             - measure.period_mean(time, vout, args.fchop, args.periods, args.t_on)) / args.gain

    # settling of the ripple-loop integrator
    # The integrator can settle near zero, so its band is 2% of its step, and at least
    # 1 mV, which is 20 nA of Gm3 current or 27 uV at the input.
    final = measure.period_mean(time, vint, args.fchop, args.periods, time[-1])
    initial = measure.period_mean(time, vint, args.fchop, 1, args.t_on)
    settle = measure.settling_time(time, vint, args.fchop, args.t_on, final, 0.02,
                                   step=final - initial, floor=1e-3)

    # Overshoot, the ripple loop's margin, taken from where the loop starts. While rrl_en is
    # low the reset switches hold each integrator at unity gain and an equalising switch ties
    # the two outputs together; at release each output steps to its own OTA's offset, within
    # a fraction of a period. So the loop's step runs from the mean of the first whole period
    # after t_on, and rrl_release_step_mv prints that change against the period before t_on:
    # the two OTAs' offset difference and whatever the loop moved within that period.
    period = 1.0 / args.fchop
    loop_start = measure.period_mean(time, vint, args.fchop, 1, args.t_on + period)
    overshoot = measure.step_overshoot(time, vint, args.fchop, args.t_on + period / 2, loop_start, final,
                                       floor=1e-3)

    return [("offset_uv", offset * 1e6), ("ripple_off_mv", off * 1e3), ("ripple_on_mv", on * 1e3),
            ("ripple_reduction_db", reduction), ("rrl_settle_us", settle * 1e6),
            ("rrl_overshoot_pct", overshoot), ("rrl_release_step_mv", (loop_start - initial) * 1e3),
            ("ripple_2f_off_uv", second_off * 1e6), ("ripple_2f_on_uv", second_on * 1e6),
            ("ripple_pp_off_uv", pp_off * 1e6), ("ripple_pp_on_uv", pp_on * 1e6),
            ("loop_shift_uv", shift * 1e6)]


def wake_figures(args):
    table = load(args)
    time = table["time"]
    vout = measure.column(table, args.vout)
    vcint = measure.column(table, args.vcint)
    vhold = measure.column(table, args.vhold)
    vhold_cm = measure.column(table, args.vhold_cm)
    if not args.t_ramp < args.t_pd < args.t_wake < time[-1]:
        raise MeasureError("times must satisfy t_ramp < t_pd < t_wake < end of run")

    # power-up against the output just before power-down
    before = measure.period_mean(time, vout, args.fchop, args.periods, args.t_pd)
    powerup = measure.settling_time(time, vout, args.fchop, args.t_ramp, before, 0.001, stop=args.t_pd)

    # wake against the output at the end of the run
    final = measure.period_mean(time, vout, args.fchop, args.periods, time[-1])
    wake = measure.settling_time(time, vout, args.fchop, args.t_wake, final, 0.001)
    wake_fine = measure.settling_time(time, vout, args.fchop, args.t_wake, final, 0.0005)

    # droop of Cint and of the hold nodes before Gm3 over the power-down
    # Gm3's sources fall as its sinks turn off and pull each gate through Cgs, a step that
    # reverses at wake, so the hold nodes are read from hold_settle after pd.
    droop = measure.droop(time, vcint, args.t_pd, args.t_wake)
    if not args.t_pd + args.hold_settle < args.t_wake:
        raise MeasureError("hold_settle reaches past the wake")
    hold_droop = measure.droop(time, vhold, args.t_pd + args.hold_settle, args.t_wake)
    hold_cm_droop = measure.droop(time, vhold_cm, args.t_pd + args.hold_settle, args.t_wake)
    return [("powerup_us", powerup * 1e6), ("wake_us", wake * 1e6), ("wake_fine_us", wake_fine * 1e6),
            ("cint_droop_mv", droop * 1e3), ("hold_droop_mv", hold_droop * 1e3),
            ("hold_cm_droop_mv", hold_cm_droop * 1e3)]


def noise_figures(args):
    table = load(args, scale="frequency")
    frequency = table["frequency"]
    density = measure.column(table, args.inoise)
    folded, harmonics = measure.folded_noise(frequency, density, args.fchop, args.f)
    return [(f"noise_{args.f:g}hz_nv", folded * 1e9),
            ("noise_harmonics", harmonics)]


# Command line

def parser():
    top = argparse.ArgumentParser(prog="python3 -m espalto.post",
                                  description="Print Espalto bench figures from ngspice wrdata files.")
    benches = top.add_subparsers(dest="bench", required=True)

    def bench(name, figures, help_text):
        sub = benches.add_parser(name, help=help_text)
        sub.set_defaults(figures=figures)
        sub.add_argument("--file", required=True, help="wrdata file, relative to SIGNOFF_DIR")
        sub.add_argument("--fchop", type=float, required=True, help="chopper frequency in Hz")
        return sub

    sub = bench("gain", gain_figures, "closed-loop gain from a two-level input")
    sub.add_argument("--t-switch", type=float, required=True, help="time of the level change in s")
    sub.add_argument("--periods", type=int, default=8)
    sub.add_argument("--vout", default="vout", help="differential output column")
    sub.add_argument("--vin", default="vin", help="differential input column")

    sub = bench("chop", chop_figures, "offset, ripple and ripple-loop settling")
    sub.add_argument("--t-on", type=float, required=True, help="time rrl_en rises in s")
    sub.add_argument("--periods", type=int, default=8)
    sub.add_argument("--gain", type=float, default=100.0, help="nominal gain")
    sub.add_argument("--vout", default="vout", help="differential output column")
    sub.add_argument("--vint", default="vint", help="integrator differential output column")

    sub = bench("wake", wake_figures, "power-up, wake-up and Cint droop")
    sub.add_argument("--t-ramp", type=float, default=0.0, help="start of the supply ramp in s")
    sub.add_argument("--t-pd", type=float, required=True, help="start of power-down in s")
    sub.add_argument("--t-wake", type=float, required=True, help="release of power-down in s")
    sub.add_argument("--periods", type=int, default=8)
    sub.add_argument("--vout", default="vout", help="differential output column")
    sub.add_argument("--vcint", default="vcint", help="Cint differential voltage column")
    sub.add_argument("--vhold", default="vhold", help="hold nodes' differential voltage column")
    sub.add_argument("--vhold-cm", default="vhold_cm", help="hold nodes' mean voltage column")
    sub.add_argument("--hold-settle", type=float, default=10e-6,
                     help="time after pd from which the hold nodes' droop is read, s")

    sub = bench("noise", noise_figures, "chopped input noise folded from a held-chopper spectrum")
    sub.add_argument("--f", type=float, default=10.0, help="frequency of the figure in Hz")
    sub.add_argument("--inoise", default="inoise", help="input-referred density column in V/rtHz")

    sequence_arguments(bench)

    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.figures(args)
    except (MeasureError, OSError) as error:
        print(f"{args.bench}: error: {error}", file=sys.stderr)
        return 1

    # print only once every figure is known
    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


# Test-mode sequence

SEQUENCE_NORMAL = (1, 1, 0)
SEQUENCE_STATES = (("chop_off", (0, 0, 1)), ("rrl_off", (1, 0, 1)), ("loop_on", (1, 1, 1)))


def sequence_figures(args):
    table = load(args)
    time = table["time"]
    supply = measure.column(table, args.supply)
    tick = measure.column(table, args.tick)
    enables = [measure.column(table, name) for name in (args.chop_en, args.rrl_en, args.atest_en)]
    vout = measure.column(table, args.vout)
    atest = measure.column(table, args.atest)
    integrator = measure.column(table, args.integrator)
    period = 1.0 / args.fchop

    # read the states from the enables at half the supply
    level = float(supply.mean()) / 2
    if level <= 0:
        raise MeasureError("supply column is not positive")
    ticks = measure.rising_edges(time, tick, level)
    spans, glitches = measure.enable_spans(time, enables, level)
    states = [(name, code, count) for (name, code), count in zip(SEQUENCE_STATES, args.ticks)]
    errors, excess, found = measure.check_sequence(spans, ticks, SEQUENCE_NORMAL, states, start=args.start)
    print(f"{args.bench}: {len(ticks)} ticks, spans "
          + ", ".join(f"{code} {begin * 1e6:.3f}-{end * 1e6:.3f} us" for code, begin, end in spans),
          file=sys.stderr)
    figures = [("state_errors", errors + glitches), ("longest_state_excess_ticks", excess)]
    for name, _ in SEQUENCE_STATES:
        if name in found:
            figures.append((f"{name}_ticks", found[name]["ticks"]))

    # output in normal before the strobe and at the end of each state
    if "chop_off" in found:
        before = measure.period_mean(time, vout, args.fchop, args.periods, found["chop_off"]["start_edge"])
        figures.append(("output_mean_normal_mv", before * 1e3))
    for name, _ in SEQUENCE_STATES:
        if name in found:
            mean = measure.period_mean(time, vout, args.fchop, args.periods, found[name]["end_edge"])
            figures.append((f"output_mean_{name}_mv", mean * 1e3))
    for name in ("rrl_off", "loop_on"):
        if name in found:
            ripple = measure.ripple_amplitude(time, vout, args.fchop, args.periods, found[name]["end_edge"])
            figures.append((f"output_ripple_{name}_mv", ripple * 1e3))

    # atest against the integrator output over every period of the test states
    # The first test state starts by charging the tester's 10 pF from the integrator, so its
    # first periods are left out.
    if all(name in found for name, _ in SEQUENCE_STATES):
        difference = atest - integrator
        worst = 0.0
        for index, (name, _) in enumerate(SEQUENCE_STATES):
            begin, end = found[name]["start_edge"], found[name]["end_edge"]
            if index == 0:
                begin += args.skip * period
            means = measure.tick_means(time, difference, args.fchop, begin, end)
            worst = max(worst, float(abs(means).max()))
        figures.append(("atest_error_mv", worst * 1e3))

        # correction read at the pin, loop on against ripple loop off
        reset = measure.period_mean(time, atest, args.fchop, args.periods, found["rrl_off"]["end_edge"])
        corrected = measure.period_mean(time, atest, args.fchop, args.periods, found["loop_on"]["end_edge"])
        figures.append(("atest_correction_mv", (corrected - reset) * 1e3))

    # atest released before and after the sequence
    if "chop_off" in found:
        idle = measure.peak_in_window(time, atest, args.start, found["chop_off"]["start"])
        figures.append(("atest_idle_mv", idle * 1e3))
    if errors == 0:
        release = found["loop_on"]["end"] + args.release_delay
        drop = measure.release_drop(time, atest, release, time[-1], args.tau)
        figures.append(("atest_release_pct", drop))
    return figures


def sequence_arguments(bench):
    sub = bench("seq", sequence_figures, "test-mode states, atest and the output in each state")
    sub.add_argument("--ticks", type=int, nargs=3, default=[8, 8, 24], metavar=("CHOP_OFF", "RRL_OFF", "LOOP_ON"),
                     help="ticks of each test state")
    sub.add_argument("--start", type=float, required=True, help="start of the check, after reset, in s")
    sub.add_argument("--periods", type=int, default=2, help="periods of each state's mean and ripple")
    sub.add_argument("--skip", type=int, default=2, help="periods left out of atest after atest_en rises")
    sub.add_argument("--tau", type=float, default=100e-6, help="time constant of the tester load on atest in s")
    sub.add_argument("--release-delay", type=float, default=1e-6,
                     help="time from the end of the sequence to the start of the release window in s")
    sub.add_argument("--supply", default="supply", help="supply column")
    sub.add_argument("--tick", default="tick", help="tick column")
    sub.add_argument("--chop-en", default="chop_en", help="chop_en column")
    sub.add_argument("--rrl-en", default="rrl_en", help="rrl_en column")
    sub.add_argument("--atest-en", default="atest_en", help="atest_en column")
    sub.add_argument("--vout", default="vout", help="differential output column")
    sub.add_argument("--atest", default="vatest", help="atest pin column")
    sub.add_argument("--integrator", default="int_outp", help="column of the integrator output that reaches atest")


if __name__ == "__main__":
    sys.exit(main())
