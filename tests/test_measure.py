# Measurement function tests

import math
from pathlib import Path

import numpy as np
import pytest

from espalto import measure
from espalto.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
FCHOP = 200e3
PERIOD = 1.0 / FCHOP


def uneven_time(end, events=(), points_per_period=200, seed=3):
    """Jittered steps like ngspice's, from 0 to end, with each event as a breakpoint."""
    rng = np.random.default_rng(seed)
    step = PERIOD / points_per_period
    base = np.arange(0.0, end, step)
    base[1:] += rng.uniform(-0.3, 0.3, base.size - 1) * step
    return np.unique(np.concatenate((base, events, [end])))


def triangle(time, amplitude):
    phase = np.mod(time * FCHOP + 0.25, 1.0) - 0.25
    return amplitude * (1.0 - 4.0 * np.abs(phase - 0.25))


def centred_settling(tau, tol):
    """Settling time of 1 - exp(-t/tau) seen through a centred one-period average."""
    x = PERIOD / (2 * tau)
    return tau * math.log(math.sinh(x) / x / tol)


# Offset

@pytest.mark.parametrize("offset", [12e-6, -12e-6])
def test_offset_sign_and_scale(offset):
    time = uneven_time(100e-6)
    vout = 100 * offset + triangle(time, 20e-3) + 5e-3 * np.sin(2 * math.pi * FCHOP * time)
    vout = np.where(time < 40e-6, 0.3, vout)
    result = measure.input_offset(time, vout, FCHOP, 8)
    print(f"offset {offset * 1e6:+.1f} uV reads {result * 1e6:+.4f} uV")
    assert result == pytest.approx(offset, abs=0.01e-6)


def test_offset_under_gain_error():
    time = uneven_time(60e-6)
    vout = 1.025 * 100 * 12e-6 + triangle(time, 10e-3)
    result = measure.input_offset(time, vout, FCHOP, 8)
    assert abs(result - 12e-6) < 1e-6
    assert result == pytest.approx(12.3e-6, abs=0.01e-6)


def test_offset_uses_window_before_end():
    time = uneven_time(60e-6, [50e-6])
    vout = np.where(time <= 50e-6, 1e-3, 2e-3)
    assert measure.input_offset(time, vout, FCHOP, 2, end=50e-6) == pytest.approx(10e-6, rel=1e-9)
    assert measure.input_offset(time, vout, FCHOP, 2) == pytest.approx(20e-6, rel=1e-3)


# Windows

def test_window_outside_run():
    time = uneven_time(30e-6)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.period_mean(time, np.ones_like(time), FCHOP, 8, time[-1])


def test_window_needs_whole_periods():
    time = uneven_time(60e-6)
    with pytest.raises(MeasureError, match="whole number"):
        measure.period_mean(time, np.ones_like(time), FCHOP, 2.5, time[-1])


def test_window_mean_is_exact_for_linear_segments():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    values = np.array([0.0, 2.0, -1.0, 4.0])
    # areas 0.75 + 0.25 + 0.75 between 0.5 and 3
    expected = 1.75
    assert measure.window_mean(time, values, 0.5, 3.0) == pytest.approx(expected / 2.5, rel=1e-12)


# Ripple

def test_ripple_triangle_with_offset():
    time = uneven_time(60e-6)
    values = 0.9 + triangle(time, 30e-3)
    result = measure.ripple_amplitude(time, values, FCHOP, 8, time[-1])
    assert result == pytest.approx(8 * 30e-3 / math.pi ** 2, rel=1e-3)


def test_ripple_sine_any_phase_with_drift():
    time = uneven_time(60e-6)
    values = 0.2 + 4e-3 * np.cos(2 * math.pi * FCHOP * time + 1.1) + 50.0 * time
    result = measure.ripple_amplitude(time, values, FCHOP, 8, time[-1])
    assert result == pytest.approx(4e-3, rel=1e-3)


@pytest.mark.parametrize("before, after", [(10e-3, 1e-3), (1e-3, 10e-3)])
def test_ripple_reduction_windows(before, after):
    t_on = 50e-6
    time = uneven_time(100e-6, [t_on])
    values = 0.05 + np.where(time <= t_on, before, after) * np.sin(2 * math.pi * FCHOP * time)
    off, on, reduction = measure.ripple_reduction(time, values, FCHOP, 8, t_on)
    print(f"off {off * 1e3:.3f} mV, on {on * 1e3:.3f} mV, {reduction:+.2f} dB")
    assert off == pytest.approx(before, rel=1e-3)
    assert on == pytest.approx(after, rel=1e-3)
    assert reduction == pytest.approx(20 * math.log10(before / after), abs=0.02)


def test_components_of_two_sines():
    time = uneven_time(60e-6)
    values = (0.8 + 30e-6 * np.sin(2 * math.pi * FCHOP * time + 0.4)
              + 50e-6 * np.cos(4 * math.pi * FCHOP * time - 1.3) + 20.0 * time)
    first, second, peak = measure.ripple_components(time, values, FCHOP, 8, time[-1])
    print(f"fchop {first * 1e6:.3f} uV, 2 fchop {second * 1e6:.3f} uV, pp {peak * 1e6:.3f} uV")
    assert first == pytest.approx(30e-6, rel=2e-3)
    assert second == pytest.approx(50e-6, rel=2e-3)
    # peak-to-peak of the sum, found on a fine grid of one period
    phase = np.linspace(0.0, 1.0, 200001)
    wave = 30e-6 * np.sin(2 * math.pi * phase + 0.4) + 50e-6 * np.cos(4 * math.pi * phase - 1.3)
    assert peak == pytest.approx(np.ptp(wave), rel=2e-3)


def test_components_of_a_triangle():
    time = uneven_time(60e-6)
    values = triangle(time, 1e-3)
    first, second, peak = measure.ripple_components(time, values, FCHOP, 4, time[-1])
    # an even-symmetric triangle has odd harmonics only
    assert first == pytest.approx(8e-3 / math.pi ** 2, rel=1e-3)
    assert second < 1e-3 * first
    # the run's own points are 1/200 of a period apart, so a vertex may be cut by 1%
    assert peak == pytest.approx(2e-3, rel=1e-2)
    assert peak <= 2e-3


def test_components_swapped_windows():
    t_on = 50e-6
    time = uneven_time(100e-6, [t_on])
    small = 5e-6 * np.sin(4 * math.pi * FCHOP * time)
    large = 80e-6 * np.sin(4 * math.pi * FCHOP * time)
    values = np.where(time <= t_on, small, large)
    before = measure.ripple_components(time, values, FCHOP, 8, t_on)
    after = measure.ripple_components(time, values, FCHOP, 8, time[-1])
    assert before[1] == pytest.approx(5e-6, rel=2e-3)
    assert after[1] == pytest.approx(80e-6, rel=2e-3)
    swapped = np.where(time <= t_on, large, small)
    assert measure.ripple_components(time, swapped, FCHOP, 8, t_on)[1] == pytest.approx(80e-6, rel=2e-3)
    assert measure.ripple_components(time, swapped, FCHOP, 8, time[-1])[1] == pytest.approx(5e-6, rel=2e-3)


def test_components_garbled_input():
    time = uneven_time(60e-6)
    values = 1e-3 * np.sin(4 * math.pi * FCHOP * time)
    broken = values.copy()
    broken[len(broken) - 100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.ripple_components(time, broken, FCHOP, 8, time[-1])
    with pytest.raises(MeasureError, match="outside the run"):
        measure.ripple_components(time, values, FCHOP, 8, 30e-6)
    with pytest.raises(MeasureError, match="whole number"):
        measure.ripple_components(time, values, FCHOP, 1.5, time[-1])


# Settling

@pytest.mark.parametrize("final, tau, tol", [(0.5, 10e-6, 1e-3), (-0.3, 20e-6, 5e-4), (0.05, 2e-6, 0.02)])
def test_settling_exponential_with_ripple(final, tau, tol):
    start = 20e-6
    end = start + 25 * tau + 10 * PERIOD
    time = uneven_time(end)
    elapsed = np.clip(time - start, 0, None)
    values = 0.1 + (final - 0.1) * -np.expm1(-elapsed / tau) + triangle(time, 10e-3)
    settled = measure.period_mean(time, values, FCHOP, 8, time[-1])
    result = measure.settling_time(time, values, FCHOP, start, settled, tol)
    band = tol * abs(final) / abs(final - 0.1)
    expected = centred_settling(tau, band)
    print(f"tau {tau * 1e6:g} us: {result * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert result == pytest.approx(expected, abs=5e-9)
    assert result == pytest.approx(tau * math.log(1 / band), abs=PERIOD ** 2 / (12 * tau))


@pytest.mark.parametrize("initial, final", [(0.0, -2e-3), (-2e-3, 0.0)])
def test_settling_band_from_step(initial, final):
    tau, start = 10e-6, 20e-6
    time = uneven_time(start + 25 * tau + 10 * PERIOD)
    elapsed = np.clip(time - start, 0, None)
    values = initial + (final - initial) * -np.expm1(-elapsed / tau) + triangle(time, 1e-3)
    result = measure.settling_time(time, values, FCHOP, start, final, 0.02, step=final - initial)
    print(f"step {initial * 1e3:+.1f} to {final * 1e3:+.1f} mV: {result * 1e6:.4f} us")
    assert result == pytest.approx(centred_settling(tau, 0.02), abs=5e-9)


def test_settling_band_floor():
    tau, start = 10e-6, 20e-6
    time = uneven_time(start + 25 * tau + 10 * PERIOD)
    elapsed = np.clip(time - start, 0, None)
    values = 1e-3 * np.exp(-elapsed / tau) + triangle(time, 1e-3)
    wide = measure.settling_time(time, values, FCHOP, start, 0.0, 0.02, step=-1e-3, floor=0.1e-3)
    narrow = measure.settling_time(time, values, FCHOP, start, 0.0, 0.02, step=-1e-3)
    print(f"floor 0.1 mV: {wide * 1e6:.3f} us, no floor: {narrow * 1e6:.3f} us")
    assert wide == pytest.approx(centred_settling(tau, 0.1), abs=5e-9)
    assert narrow == pytest.approx(centred_settling(tau, 0.02), abs=5e-9)


def test_settling_inside_from_start():
    time = uneven_time(60e-6)
    values = 1.0 + triangle(time, 10e-3)
    assert measure.settling_time(time, values, FCHOP, 10e-6, 1.0, 1e-3) == 0.0


def test_settling_never_enters_band():
    time = uneven_time(60e-6)
    values = time * 1e3
    with pytest.raises(MeasureError, match="never settles"):
        measure.settling_time(time, values, FCHOP, 0.0, 1.0, 1e-3)


def test_settling_zero_final():
    time = uneven_time(30e-6)
    with pytest.raises(MeasureError, match="zero"):
        measure.settling_time(time, np.zeros_like(time), FCHOP, 0.0, 0.0, 1e-3)


def test_settling_stops_before_power_down():
    tau, t_pd = 4e-6, 80e-6
    time = uneven_time(100e-6, [t_pd])
    values = np.where(time <= t_pd, -np.expm1(-time / tau), 0.0)
    before = measure.period_mean(time, values, FCHOP, 8, t_pd)
    result = measure.settling_time(time, values, FCHOP, 0.0, before, 1e-3, stop=t_pd)

    # The output is still 4.5 ppm short of 1 in the final window, which moves the band edge.
    assert result == pytest.approx(centred_settling(tau, 1 - before * (1 - 1e-3)), abs=5e-9)
    assert result == pytest.approx(centred_settling(tau, 1e-3), abs=0.05e-6)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settling_time(time, values, FCHOP, 0.0, before, 1e-3)


# Overshoot after a step

def second_order_step(time, start, initial, final, zeta, f_natural):
    """Underdamped second-order step from initial to final at start."""
    omega = 2 * math.pi * f_natural
    damped = omega * math.sqrt(1 - zeta ** 2)
    elapsed = np.clip(time - start, 0, None)
    envelope = np.exp(-zeta * omega * elapsed)
    shape = 1 - envelope * (np.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed))
    return initial + (final - initial) * shape


@pytest.mark.parametrize("initial, final", [(0.0, 40e-3), (30e-3, -10e-3)])
@pytest.mark.parametrize("zeta", [0.5, 0.7])
def test_overshoot_second_order(initial, final, zeta):
    start = 20e-6
    time = uneven_time(400e-6, [start])
    values = second_order_step(time, start, initial, final, zeta, 5e3) + triangle(time, 2e-3)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    result = measure.step_overshoot(time, values, FCHOP, start, initial, final)
    print(f"zeta {zeta}, step {initial * 1e3:+.0f} to {final * 1e3:+.0f} mV: {result:.3f} %, expected {expected:.3f} %")

    # The one-period average rounds the peak of a 5 kHz ring by about 0.3% of its height.
    assert result == pytest.approx(expected, rel=0.01)


def test_overshoot_of_first_order_step_is_zero():
    start = 20e-6
    time = uneven_time(300e-6, [start])
    elapsed = np.clip(time - start, 0, None)
    values = -25e-3 * -np.expm1(-elapsed / 20e-6) + triangle(time, 2e-3)
    assert measure.step_overshoot(time, values, FCHOP, start, 0.0, -25e-3) == pytest.approx(0.0, abs=0.01)


def test_overshoot_against_the_step_does_not_count():
    start = 20e-6
    time = uneven_time(300e-6, [start])
    elapsed = np.clip(time - start, 0, None)

    # A step down that rings below its final value overshoots.
    values = second_order_step(time, start, 10e-3, 0.0, 0.5, 5e3)
    down = measure.step_overshoot(time, values, FCHOP, start, 10e-3, 0.0)
    assert down == pytest.approx(16.3, abs=0.3)

    # A step up that first dips by 5 mV and then rises smoothly has no overshoot.
    dip = 5e-3 * (elapsed / 5e-6) * np.exp(1 - elapsed / 5e-6)
    values = 20e-3 * -np.expm1(-elapsed / 20e-6) - dip
    up = measure.step_overshoot(time, values, FCHOP, start, 0.0, 20e-3)
    print(f"down {down:.3f} %, up after a dip {up:.3f} %")
    assert up == pytest.approx(0.0, abs=1e-9)


def test_overshoot_floor_on_small_steps():
    start = 20e-6
    time = uneven_time(300e-6, [start])
    values = second_order_step(time, start, 0.0, 0.5e-3, 0.5, 5e3)
    result = measure.step_overshoot(time, values, FCHOP, start, 0.0, 0.5e-3, floor=1e-3)
    assert result == pytest.approx(16.3 / 2, abs=0.2)


def test_overshoot_garbled_input():
    start = 20e-6
    time = uneven_time(100e-6, [start])
    values = second_order_step(time, start, 0.0, 1e-3, 0.5, 5e3)
    with pytest.raises(MeasureError, match="step is zero"):
        measure.step_overshoot(time, values, FCHOP, start, 1e-3, 1e-3)
    broken = values.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.step_overshoot(time, broken, FCHOP, start, 0.0, 1e-3)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.step_overshoot(time, values, FCHOP, 150e-6, 0.0, 1e-3)
    with pytest.raises(MeasureError, match="less than one period"):
        measure.step_overshoot(time, values, FCHOP, time[-1] - PERIOD / 4, 0.0, 1e-3)


# Gain and droop

@pytest.mark.parametrize("gain", [100.0, 97.5, -101.0])
def test_gain_two_levels(gain):
    t_switch = 60e-6
    time = uneven_time(120e-6, [t_switch])
    vin = np.where(time <= t_switch, 2e-3, -1e-3)
    vout = gain * vin + 4e-3 + triangle(time, 15e-3)
    result = measure.closed_loop_gain(time, vout, vin, FCHOP, 8, t_switch)
    assert result == pytest.approx(gain, rel=1e-6)


def test_gain_without_input_step():
    time = uneven_time(120e-6)
    vin = np.full_like(time, 1e-3)
    with pytest.raises(MeasureError, match="does not change"):
        measure.closed_loop_gain(time, 100 * vin, vin, FCHOP, 8, 60e-6)


def test_droop_sign():
    time = uneven_time(100e-6, [20e-6, 70e-6])
    values = 40e-3 - 2e-3 * np.clip((time - 20e-6) / 50e-6, 0, 1)
    assert measure.droop(time, values, 20e-6, 70e-6) == pytest.approx(-2e-3, rel=1e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.droop(time, values, 20e-6, 200e-6)


# Folded noise

def test_white_noise_folds_to_itself():
    frequency = np.logspace(0, 8, 81)
    density, count = measure.folded_noise(frequency, np.full_like(frequency, 20e-9), FCHOP)
    # The fold stops at n = 41 (21 terms), where the odd weights sum to 0.99035.
    assert count == 21
    assert density == pytest.approx(20e-9 * math.sqrt(0.9903521854565471), rel=1e-9)
    assert density == pytest.approx(20e-9, rel=0.005)


def test_corner_noise_hand_value():
    # S = Sw (1 + fc/f) with fc = fchop, so term n is 8/(n^2 pi^2) Sw (1 + 1/n)
    frequency = np.logspace(0, 8, 161)
    white = 20e-9
    density, count = measure.folded_noise(frequency, white * np.sqrt(1 + FCHOP / frequency), FCHOP)

    # sum by hand up to n = 23, where the tail at the last density falls below 1%
    odd = np.arange(1, 24, 2)
    expected = white * math.sqrt(np.sum(8 / (odd ** 2 * math.pi ** 2) * (1 + 1 / odd)))
    assert count == 12
    assert density == pytest.approx(expected, rel=1e-3)

    # infinite sum: 1 + 7 zeta(3) / pi^2
    assert density == pytest.approx(white * math.sqrt(1 + 7 * 1.2020569031595942 / math.pi ** 2), rel=0.01)


def test_noise_spectrum_too_short():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="before the fold converged"):
        measure.folded_noise(frequency, np.full_like(frequency, 20e-9), FCHOP)


def test_noise_rejects_zero_density():
    frequency = np.logspace(0, 8, 81)
    density = np.full_like(frequency, 20e-9)
    density[5] = 0.0
    with pytest.raises(MeasureError, match="positive"):
        measure.folded_noise(frequency, density, FCHOP)


# Reading wrdata files

def test_read_good_file():
    table = measure.read_table(CASES / "chop.txt")
    assert list(table) == ["time", "vout", "vint"]
    assert len(table["time"]) == len(table["vint"]) > 100


def test_read_noise_file():
    table = measure.read_table(CASES / "noise.txt", scale="frequency")
    assert list(table) == ["frequency", "inoise"]


@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "no such file"),
    ("empty.txt", "empty"),
    ("bad_text_row.txt", "non-numeric"),
    ("bad_nan.txt", "not finite"),
    ("bad_backwards.txt", "goes backwards"),
    ("bad_no_header.txt", "not a header"),
    ("bad_short_row.txt", "fields"),
    ("bad_two_scales.txt", "wr_singlescale"),
])
def test_read_bad_file(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_table(CASES / name)


def test_read_wrong_scale():
    with pytest.raises(MeasureError, match="expected 'frequency'"):
        measure.read_table(CASES / "chop.txt", scale="frequency")


def test_missing_column():
    table = measure.read_table(CASES / "bad_missing_column.txt")
    with pytest.raises(MeasureError, match="no column 'vint'"):
        measure.column(table, "vint")
