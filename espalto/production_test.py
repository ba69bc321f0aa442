# Espalto production test

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from espalto import measure
from espalto.measure import MeasureError

# test-mode states of espalto_seq, in ticks of the chopper clock
CHOP_OFF_TICKS = 8
RRL_OFF_TICKS = 8
LOOP_ON_TICKS = 24

# the strobe passes two flops and an edge register, so the first state starts on the
# third rising tick edge after the strobe
STROBE_LATENCY_TICKS = 3

# limits of the specification
OFFSET_LIMIT_UV = 30.0
RIPPLE_REDUCTION_MIN_DB = 20.0


@dataclass
class Plan:
    """When each test state runs, from the tester's own strobe and clock."""

    fchop: float
    t_strobe: float
    t_clock: float = 0.0
    periods: int = 4

    @property
    def period(self):
        return 1.0 / self.fchop

    def start(self):
        """Time of the rising clock edge that enters chopping off."""
        if self.fchop <= 0:
            raise MeasureError(f"chopper frequency must be positive, got {self.fchop}")
        if self.t_strobe < self.t_clock:
            raise MeasureError("the strobe comes before the first clock edge")

        # A strobe within 1% of a period of an edge may or may not make that edge.
        edges = (self.t_strobe - self.t_clock) / self.period
        if abs(edges - round(edges)) < 0.01:
            raise MeasureError(f"strobe at {self.t_strobe:.6g} s is too close to a clock edge")
        first = math.floor(edges) + 1
        return self.t_clock + (first + STROBE_LATENCY_TICKS - 1) * self.period

    def ends(self):
        """End of chopping off, ripple loop off and loop on."""
        start = self.start()
        chop_off = start + CHOP_OFF_TICKS * self.period
        rrl_off = chop_off + RRL_OFF_TICKS * self.period
        loop_on = rrl_off + LOOP_ON_TICKS * self.period
        return chop_off, rrl_off, loop_on


@dataclass
class Result:
    raw_offset_mv: float
    offset_uv: float
    ripple_off_mv: float
    ripple_on_mv: float
    ripple_reduction_db: float
    correction_mv: float
    sequence_lag_us: float
    failures: list

    @property
    def passed(self):
        return not self.failures


def sequence_lag(time, atest, start, period, supply):
    """Time from the expected start to atest's first crossing of a quarter supply."""
    level = supply / 4
    search = (time >= start - period) & (time <= start + period)
    if not search.any():
        raise MeasureError("the record holds no samples around the expected start")
    index = np.nonzero(search & (atest > level))[0]
    if index.size == 0:
        raise MeasureError("atest did not rise within a period of the expected start: no test mode")
    k = index[0]
    if k == 0 or atest[k - 1] > level:
        return time[k] - start
    fraction = (level - atest[k - 1]) / (atest[k] - atest[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1]) - start


def evaluate(time, vout, atest, plan, supply, gain=100.0):
    """Figures and verdict of one part from its recorded test-mode sequence."""
    if supply <= 0:
        raise MeasureError(f"supply must be positive, got {supply}")
    if gain <= 0:
        raise MeasureError(f"gain must be positive, got {gain}")
    start = plan.start()
    chop_off, rrl_off, loop_on = plan.ends()
    if loop_on > time[-1] + 1e-6 * plan.period:
        raise MeasureError(f"record ends at {time[-1]:.6g} s, before the sequence ends at {loop_on:.6g} s")
    lag = sequence_lag(time, atest, start, plan.period, supply)

    # read each state over its last whole periods
    raw = measure.period_mean(time, vout, plan.fchop, plan.periods, chop_off) / gain
    reset_level = measure.period_mean(time, atest, plan.fchop, plan.periods, rrl_off)
    ripple_off = measure.ripple_amplitude(time, vout, plan.fchop, plan.periods, rrl_off)
    ripple_on = measure.ripple_amplitude(time, vout, plan.fchop, plan.periods, loop_on)
    offset = measure.period_mean(time, vout, plan.fchop, plan.periods, loop_on) / gain
    corrected = measure.period_mean(time, atest, plan.fchop, plan.periods, loop_on)
    if ripple_on == 0 or ripple_off == 0:
        raise MeasureError("ripple amplitude is exactly zero, reduction is undefined")
    reduction = 20.0 * math.log10(ripple_off / ripple_on)

    # judge against the specification
    failures = []
    if abs(offset) * 1e6 > OFFSET_LIMIT_UV:
        failures.append(f"offset {offset * 1e6:.3g} uV outside +/-{OFFSET_LIMIT_UV:g} uV")
    if reduction < RIPPLE_REDUCTION_MIN_DB:
        failures.append(f"ripple reduction {reduction:.3g} dB under {RIPPLE_REDUCTION_MIN_DB:g} dB")
    return Result(raw_offset_mv=raw * 1e3, offset_uv=offset * 1e6, ripple_off_mv=ripple_off * 1e3,
                  ripple_on_mv=ripple_on * 1e3, ripple_reduction_db=reduction,
                  correction_mv=(corrected - reset_level) * 1e3, sequence_lag_us=lag * 1e6,
                  failures=failures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m espalto.production_test",
                                     description="Judge one part from a record of its test-mode sequence.")
    parser.add_argument("--file", required=True, help="wrdata file with time, the output and atest")
    parser.add_argument("--fchop", type=float, default=200e3, help="chopper clock in Hz")
    parser.add_argument("--t-strobe", type=float, required=True, help="time tm_strobe rose in s")
    parser.add_argument("--t-clock", type=float, default=0.0, help="time of a rising clk edge in s")
    parser.add_argument("--supply", type=float, required=True, help="supply voltage in V")
    parser.add_argument("--gain", type=float, default=100.0, help="nominal gain")
    parser.add_argument("--vout", default="vout", help="differential output column")
    parser.add_argument("--atest", default="atest", help="atest column")
    args = parser.parse_args(argv)

    try:
        print(f"production test: reading {args.file}", file=sys.stderr)
        table = measure.read_table(args.file)
        time = table["time"]
        plan = Plan(fchop=args.fchop, t_strobe=args.t_strobe, t_clock=args.t_clock)
        print(f"production test: sequence expected from {plan.start() * 1e6:.3f} us", file=sys.stderr)
        result = evaluate(time, measure.column(table, args.vout), measure.column(table, args.atest),
                          plan, args.supply, args.gain)
    except (MeasureError, OSError) as error:
        print(f"production test: error: {error}", file=sys.stderr)
        return 2

    for name in ("raw_offset_mv", "offset_uv", "ripple_off_mv", "ripple_on_mv", "ripple_reduction_db",
                 "correction_mv", "sequence_lag_us"):
        print(f"{name} = {getattr(result, name):.6g}")
    print(f"test_failures = {len(result.failures)}")
    for failure in result.failures:
        print(f"production test: fail: {failure}", file=sys.stderr)
    # A judged part exits 0 either way, so that a bench's post script prints its figures.
    print("production test: " + ("PASS" if result.passed else "FAIL"), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
