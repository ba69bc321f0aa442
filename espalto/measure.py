# Espalto waveform measurements

import math
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid


class MeasureError(Exception):
    """A waveform or spectrum that cannot give a trustworthy figure."""


class Table(dict):
    """Columns by vector name, plus the names that the header repeats."""

    def __init__(self, columns, repeated=()):
        super().__init__(columns)
        self.repeated = set(repeated)


# Reading ngspice wrdata files

def read_table(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array, in file order, with the scale first.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    # split the header from the rows
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")
    names = lines[0].split()
    if _is_number(names[0]):
        raise MeasureError(f"{path}: first line is not a header of vector names (set wr_vecnames)")
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is '{names[0]}', expected '{scale}'")
    if names.count(scale) > 1:
        raise MeasureError(f"{path}: '{scale}' appears more than once (set wr_singlescale)")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    # parse every row strictly
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in '{line.strip()}'") from None
    data = np.array(rows)

    # reject NaN, infinities and a scale that runs backwards
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise MeasureError(f"{path}:{row + 2}: '{names[col]}' is not finite")
    steps = np.diff(data[:, 0])
    if scale == "frequency":
        if data[0, 0] <= 0 or (steps <= 0).any():
            raise MeasureError(f"{path}: frequency must be positive and strictly increasing")
    else:
        if (steps < 0).any():
            row = int(np.argmax(steps < 0)) + 3
            raise MeasureError(f"{path}:{row}: {scale} goes backwards")
        if data[-1, 0] <= data[0, 0]:
            raise MeasureError(f"{path}: {scale} does not advance")

    # keep repeated names (complex vectors write two columns) out of reach
    repeated = {name for name in names if names.count(name) > 1}
    return Table({name: data[:, i] for i, name in enumerate(names) if name not in repeated}, repeated)


def column(table, name):
    """Return one named column of a table, refusing a missing or repeated name."""
    if name in getattr(table, "repeated", ()):
        raise MeasureError(f"column '{name}' appears more than once (complex or repeated vector)")
    if name not in table:
        raise MeasureError(f"no column '{name}' (columns: {' '.join(table)})")
    return table[name]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Windows of whole chopper periods

def period_window(time, fchop, periods, end):
    """Return (start, end) of `periods` whole chopper periods ending at `end`."""
    if fchop <= 0:
        raise MeasureError(f"chopper frequency must be positive, got {fchop}")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"window must be a whole number of periods, got {periods}")
    period = 1.0 / fchop
    start = end - periods * period
    slack = 1e-6 * period
    if start < time[0] - slack or end > time[-1] + slack:
        raise MeasureError(
            f"window {start:.6g} s to {end:.6g} s lies outside the run ({time[0]:.6g} s to {time[-1]:.6g} s)")
    return max(start, time[0]), min(end, time[-1])


def integral_at(time, values, points):
    """Exact integral from time[0] of the piecewise-linear waveform, at each point."""
    cumulative = cumulative_trapezoid(values, time, initial=0.0)
    points = np.asarray(points, dtype=float)
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    inside = np.interp(points, time, values)
    return cumulative[index] + (points - time[index]) * (values[index] + inside) / 2


def window_mean(time, values, start, end):
    """Mean of the piecewise-linear waveform between start and end."""
    low, high = integral_at(time, values, [start, end])
    return (high - low) / (end - start)


def period_mean(time, values, fchop, periods, end):
    """Mean over `periods` whole chopper periods ending at `end`."""
    start, end = period_window(time, fchop, periods, end)
    return window_mean(time, values, start, end)


# Offset and gain

def input_offset(time, vout, fchop, periods, gain=100.0, end=None):
    """Input-referred offset in volts: period-averaged output over the nominal gain."""
    end = time[-1] if end is None else end
    return period_mean(time, vout, fchop, periods, end) / gain


def closed_loop_gain(time, vout, vin, fchop, periods, t_switch):
    """Gain from a two-level input: level A up to t_switch, level B to the end of the run."""
    out_step = period_mean(time, vout, fchop, periods, t_switch) - period_mean(time, vout, fchop, periods, time[-1])
    in_first = period_mean(time, vin, fchop, periods, t_switch)
    in_step = in_first - period_mean(time, vin, fchop, periods, time[-1])
    if abs(in_step) <= 1e-9 * abs(in_first):
        raise MeasureError("input does not change between the two levels")
    return out_step / in_step


# Ripple at the chopper frequency

def _period_samples(time, values, fchop, periods, end, points_per_period):
    """Uniform samples over whole periods ending at `end`, with the drift removed.

    Returns (grid, samples, start). A ramp leaks into every harmonic and into the
    peak-to-peak, while a periodic signal has equal end periods and is left alone.
    """
    start, end = period_window(time, fchop, periods, end)
    period = 1.0 / fchop
    count = int(periods) * points_per_period
    grid = start + np.arange(count) * (period / points_per_period)
    samples = np.interp(grid, time, values)
    if not np.all(np.isfinite(samples)):
        raise MeasureError("waveform is not finite in the ripple window")
    if periods > 1:
        first = window_mean(time, values, start, start + period)
        last = window_mean(time, values, end - period, end)
        centre = (start + end) / 2
        samples = samples - (last - first) * (grid - centre) / (end - start - period)
    return grid, samples, start


def _harmonic(grid, samples, start, frequency):
    phase = np.exp(-2j * np.pi * frequency * (grid - start))
    return 2.0 * abs(np.mean(samples * phase))


def ripple_amplitude(time, values, fchop, periods, end, points_per_period=2048):
    """Peak amplitude of the Fourier component at fchop over whole periods ending at `end`."""
    grid, samples, start = _period_samples(time, values, fchop, periods, end, points_per_period)
    return _harmonic(grid, samples, start, fchop)


def ripple_components(time, values, fchop, periods, end, points_per_period=2048):
    """Components at fchop and 2 fchop (peak amplitudes) and the peak-to-peak.

    All three are read over whole periods ending at `end`, after the drift between the
    first and last period is removed. The peak-to-peak is that of the samples on a grid of
    points_per_period a period, so a spike narrower than a grid step can be missed.
    """
    grid, samples, start = _period_samples(time, values, fchop, periods, end, points_per_period)
    first = _harmonic(grid, samples, start, fchop)
    second = _harmonic(grid, samples, start, 2 * fchop)
    return first, second, float(np.max(samples) - np.min(samples))


def ripple_reduction(time, vout, fchop, periods, t_on, points_per_period=2048):
    """Ripple with the loop off (periods ending at t_on) and on (periods ending at the end)."""
    off = ripple_amplitude(time, vout, fchop, periods, t_on, points_per_period)
    on = ripple_amplitude(time, vout, fchop, periods, time[-1], points_per_period)
    if on == 0 or off == 0:
        raise MeasureError("ripple amplitude is exactly zero, reduction is undefined")
    return off, on, 20.0 * math.log10(off / on)


# Settling through a one-period sliding average

def sliding_average(time, values, fchop, start, stop, points_per_period=256):
    """One-period moving average on a uniform grid, each value stamped at its window centre.

    Windows use data from half a period before start (or the first sample) up to stop.
    """
    period = 1.0 / fchop
    low = max(time[0], start - period / 2)
    high = min(time[-1], stop)
    first = max(start, low + period / 2)
    last = high - period / 2
    if last <= first:
        raise MeasureError(f"less than one period of data between {start:.6g} s and {stop:.6g} s")
    step = period / points_per_period
    centres = first + np.arange(int(math.floor((last - first) / step + 1e-9)) + 1) * step
    averages = (integral_at(time, values, centres + period / 2)
                - integral_at(time, values, centres - period / 2)) / period
    return centres, averages


def settling_time(time, values, fchop, start, final, tol, stop=None, points_per_period=256, step=None, floor=0.0):
    """Time after start when the sliding average last leaves |avg - final| <= tol*|final|.

    With step given, the band is tol*|step| instead, for a signal that settles near zero,
    and never narrower than floor.
    """
    scale = abs(final) if step is None else abs(step)
    band = max(tol * scale, floor)
    if band == 0:
        raise MeasureError("the band is zero: final value or step is zero")
    stop = time[-1] if stop is None else stop
    centres, averages = sliding_average(time, values, fchop, start, stop, points_per_period)
    excess = np.abs(averages - final) - band

    # find the last sample outside the band
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == len(centres) - 1:
        raise MeasureError(f"signal never settles within {tol:.3g} of {final:.6g} before {stop:.6g} s")

    # interpolate the crossing into the band
    fraction = excess[k] / (excess[k] - excess[k + 1])
    crossing = centres[k] + fraction * (centres[k + 1] - centres[k])
    return max(crossing - start, 0.0)


def step_overshoot(time, values, fchop, start, initial, final, floor=0.0, points_per_period=256):
    """Overshoot of the one-period sliding average past final after start, in percent of the step.

    The step is final - initial, never taken as smaller than floor, and only an excursion
    beyond final in the direction of the step counts.
    """
    if not all(math.isfinite(x) for x in (start, initial, final, floor)):
        raise MeasureError("start, initial, final and floor must be finite")
    if not np.isfinite(values).all():
        raise MeasureError("waveform holds a value that is not finite")
    step = final - initial
    scale = max(abs(step), floor)
    if scale == 0:
        raise MeasureError("the step is zero, so its overshoot is undefined")
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"start {start:.6g} s lies outside the run ({time[0]:.6g} s to {time[-1]:.6g} s)")

    # average out the chopper ripple, then take the peak past final
    centres, averages = sliding_average(time, values, fchop, start, time[-1], points_per_period)
    direction = 1.0 if step >= 0 else -1.0
    excess = np.max(direction * (averages - final))
    return 100.0 * max(excess, 0.0) / scale


# Integrator capacitor droop

def value_at(time, values, t):
    if t < time[0] or t > time[-1]:
        raise MeasureError(f"time {t:.6g} s lies outside the run ({time[0]:.6g} s to {time[-1]:.6g} s)")
    return float(np.interp(t, time, values))


def droop(time, values, start, end):
    """Change of a waveform from start to end (end value minus start value)."""
    return value_at(time, values, end) - value_at(time, values, start)


# Chopped noise folded from a held-chopper spectrum

def folded_noise(frequency, density, fchop, f=10.0, coverage=0.01):
    """Chopped input density at f from the held-chopper density, folded at odd harmonics.

    Returns (density, harmonics summed). Each odd harmonic n adds 8/(n^2 pi^2) S(n fchop),
    read at n fchop because f is far below fchop. Summing stops once the tail, with the
    density held at its last summed value, is below `coverage` of the sum.
    """
    if not 0 < f < fchop / 2:
        raise MeasureError(f"f = {f:.6g} Hz must lie between 0 and fchop/2")
    if (density <= 0).any():
        raise MeasureError("noise density must be positive for log-log interpolation")
    log_frequency = np.log(frequency)
    log_density = np.log(density)
    if fchop < frequency[0]:
        raise MeasureError(f"spectrum starts at {frequency[0]:.6g} Hz, above fchop")

    # add odd harmonics until the bounded tail is small
    total = 0.0
    weight = 0.0
    count = 0
    n = 1
    while True:
        harmonic = n * fchop
        if harmonic > frequency[-1] * (1 + 1e-9):
            raise MeasureError(
                f"spectrum ends at {frequency[-1]:.6g} Hz before the fold converged "
                f"({count} harmonics, tail above {coverage:.0%})")
        power = math.exp(2 * np.interp(math.log(harmonic), log_frequency, log_density))
        term = 8.0 / (n * n * math.pi ** 2)
        total += term * power
        weight += term
        count += 1

        # The odd-harmonic weights sum to exactly 1, so the tail weight is 1 - weight.
        if power * (1.0 - weight) < coverage * total:
            return math.sqrt(total), count
        n += 2


# Test-mode sequence

def rising_edges(time, values, level):
    """Times at which values rise through level, interpolated between samples."""
    values = np.asarray(values, dtype=float)
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    low, high = values[index], values[index + 1]
    fraction = (level - low) / (high - low)
    return time[index] + fraction * (time[index + 1] - time[index])


def enable_spans(time, enables, level, settle=20e-9):
    """Spans of constant logic levels of the enables, as (code, start, end), and a glitch count.

    code is a tuple of 0 and 1 in the order of enables. Changes within settle of the first
    one form a single change, because the enables of one state change come from separate
    buffers. A group of changes that ends on the code it started from is counted as a glitch.
    """
    if settle < 0:
        raise MeasureError(f"settle must not be negative, got {settle}")
    levels = np.column_stack([np.asarray(values, dtype=float) > level for values in enables]).astype(int)
    changes = np.nonzero((levels[1:] != levels[:-1]).any(axis=1))[0] + 1

    # group the changes of one state change
    spans, glitches = [], 0
    code, start = tuple(int(x) for x in levels[0]), float(time[0])
    k = 0
    while k < len(changes):
        first = changes[k]
        while k + 1 < len(changes) and time[changes[k + 1]] - time[first] <= settle:
            k += 1
        after = tuple(int(x) for x in levels[changes[k]])
        k += 1
        if after == code:
            glitches += 1
            continue
        spans.append((code, start, float(time[first])))
        code, start = after, float(time[first])
    spans.append((code, start, float(time[-1])))
    return spans, glitches


def check_sequence(spans, ticks, normal, states, start=None):
    """Compare enable spans from start on with one run of a test sequence.

    normal is the code outside the sequence, and states lists (name, code, ticks) in order,
    so the spans must read normal, each state, then normal to the end of the run. A state's
    ticks are the tick rising edges inside its span, because every change follows a tick
    edge by a gate delay. Returns (errors, excess, found): one error for each span with the
    wrong code, missing or extra, each state with the wrong count, and each leading or
    trailing span that is not normal; excess is the most ticks by which a state outlasts its
    count (0 when no state was seen); found maps each state seen in its place to a dict of
    its span (start, end), its ticks, and the tick edges that started and ended it
    (start_edge, end_edge), between which its waveforms hold whole periods of the state.
    """
    if start is not None:
        spans = [(code, max(begin, start), end) for code, begin, end in spans if end > start]
    if not spans:
        raise MeasureError("no enable span after the start of the check")
    ticks = np.asarray(ticks, dtype=float)
    expected = [(None, normal, None)] + list(states) + [(None, normal, None)]

    # walk the spans and the expected sequence side by side
    errors = abs(len(spans) - len(expected))
    excess = 0
    found = {}
    for (code, begin, end), (name, want, count) in zip(spans, expected):
        if code != want:
            errors += 1
            continue
        if name is None:
            continue
        inside = ticks[(ticks > begin) & (ticks < end)]
        before = ticks[ticks <= begin]
        if inside.size != count:
            errors += 1
        excess = max(excess, inside.size - count)
        found[name] = {"start": begin, "end": end, "ticks": int(inside.size),
                       "start_edge": float(before[-1]) if before.size else begin,
                       "end_edge": float(inside[-1]) if inside.size else end}
    return errors, excess, found


def tick_means(time, values, fchop, start, end):
    """Means over each whole chopper period from start up to end."""
    period = 1.0 / fchop
    count = int(math.floor((end - start) / period + 1e-6))
    if count < 1:
        raise MeasureError(f"no whole period between {start:.6g} s and {end:.6g} s")
    edges = start + np.arange(count + 1) * period
    totals = integral_at(time, values, edges)
    return np.diff(totals) / period


def release_drop(time, values, start, end, tau):
    """Fall of a released pin from start to end, in percent of the fall that its RC load alone gives."""
    first = value_at(time, values, start)
    last = value_at(time, values, end)
    if end <= start or tau <= 0:
        raise MeasureError("release window and load time constant must be positive")
    if abs(first) < 1e-3:
        raise MeasureError(f"pin is at {first * 1e3:.3g} mV when released, so its decay cannot be read")
    expected = first * (1.0 - math.exp(-(end - start) / tau))
    return 100.0 * (first - last) / expected


def peak_in_window(time, values, start, end):
    """Largest magnitude of the samples from start up to end."""
    inside = (time >= start) & (time < end)
    if not inside.any():
        raise MeasureError(f"no sample between {start:.6g} s and {end:.6g} s")
    return float(np.max(np.abs(values[inside])))
