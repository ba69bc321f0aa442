# Test-mode sequence checks

import math

import numpy as np
import pytest

from espalto import measure, post
from espalto.measure import MeasureError

FCHOP = 200e3
PERIOD = 1.0 / FCHOP
SUPPLY = 1.8
NORMAL = (1, 1, 0)
STATES = [("chop_off", (0, 0, 1), 8), ("rrl_off", (1, 0, 1), 8), ("loop_on", (1, 1, 1), 24)]
GATE_DELAY = 30e-9
TAU = 100e-6


def waveforms(lengths=(8, 8, 24), first=6, end=236e-6, step=20e-9):
    """Tick, enables and pins of one strobed sequence whose first state starts on tick `first`.

    Each change follows its tick edge by a gate delay, like the buffers behind the RTL. The
    delay spans more than one sample, so no change falls inside a period that ends on a tick.
    """
    time = np.arange(0.0, end + step / 2, step)
    tick = np.where(np.mod(time, PERIOD) < PERIOD / 2, SUPPLY, 0.0)

    # enable codes from tick to tick
    changes = [(0.0, NORMAL)]
    edge = first
    for (_, code, _), length in zip(STATES, lengths):
        changes.append((edge * PERIOD + GATE_DELAY, code))
        edge += length
    changes.append((edge * PERIOD + GATE_DELAY, NORMAL))
    enables = np.zeros((3, time.size))
    for start, code in changes:
        enables[:, time >= start] = np.array(code)[:, None] * SUPPLY

    # output, integrator and pin
    integrator = 0.9 - 0.06 * (enables[1] > 0) * (enables[0] > 0)
    atest = np.where(enables[2] > 0, integrator - 0.2e-3, 0.0)
    released = changes[-1][0]
    after = time >= released
    if after.any():
        atest[after] = (integrator[after][0] - 0.2e-3) * np.exp(-(time[after] - released) / TAU)
    vout = np.where(enables[0] > 0, 0.1 * np.sign(np.sin(2 * math.pi * FCHOP * time + 0.1)), 0.3)
    vout = np.where((enables[0] > 0) & (enables[1] > 0), 0.0, vout)
    return time, tick, enables, vout, atest, integrator


def write_case(folder, name, time, tick, enables, vout, atest, integrator):
    columns = [time, np.full_like(time, SUPPLY), tick, *enables, vout, atest, integrator]
    header = "time supply tick chop_en rrl_en atest_en vout vatest int_outp"
    np.savetxt(folder / name, np.column_stack(columns), header=header, comments="", fmt="%.12e")


def run(argv, capsys):
    code = post.main(argv)
    out, err = capsys.readouterr()
    print(f"{argv[0]}: exit {code}\n{out}{err}")
    figures = dict((name, float(value)) for name, value in (line.split(" = ") for line in out.splitlines()))
    return code, figures, err


SEQ = ["seq", "--file", "seq.txt", "--fchop", "200e3", "--start", "3e-6"]


# Spans of the enables

def test_spans_group_one_state_change():
    time = np.linspace(0.0, 1e-6, 1001)
    first = np.where(time >= 0.5e-6, SUPPLY, 0.0)
    second = np.where(time >= 0.505e-6, SUPPLY, 0.0)
    spans, glitches = measure.enable_spans(time, [first, second], SUPPLY / 2)
    print(spans)
    assert [code for code, _, _ in spans] == [(0, 0), (1, 1)]
    assert spans[0][2] == pytest.approx(0.5e-6)
    assert glitches == 0


def test_spans_count_a_glitch():
    time = np.linspace(0.0, 1e-6, 1001)
    enable = np.where((time >= 0.5e-6) & (time < 0.51e-6), 0.0, SUPPLY)
    spans, glitches = measure.enable_spans(time, [enable], SUPPLY / 2)
    assert [code for code, _, _ in spans] == [(1,)]
    assert glitches == 1


# Sequence against its counts

def check(lengths, **options):
    time, tick, enables, *_ = waveforms(lengths, **options)
    ticks = measure.rising_edges(time, tick, SUPPLY / 2)
    spans, glitches = measure.enable_spans(time, enables, SUPPLY / 2)
    errors, excess, found = measure.check_sequence(spans, ticks, NORMAL, STATES, start=3e-6)
    print(f"lengths {lengths}: errors {errors}, excess {excess}, found {found}")
    return errors + glitches, excess, found


def test_sequence_passes():
    errors, excess, found = check((8, 8, 24))
    assert errors == 0 and excess == 0
    assert [found[name]["ticks"] for name, _, _ in STATES] == [8, 8, 24]
    assert found["chop_off"]["start"] == pytest.approx(6 * PERIOD + GATE_DELAY, abs=20e-9)
    assert found["chop_off"]["start_edge"] == pytest.approx(6 * PERIOD, abs=20e-9)
    assert found["loop_on"]["end_edge"] == pytest.approx(46 * PERIOD, abs=20e-9)


def test_state_one_tick_long_fails():
    errors, excess, _ = check((8, 9, 24), end=240e-6)
    assert errors == 1 and excess == 1


def test_state_one_tick_short_fails():
    errors, excess, _ = check((8, 7, 24))
    assert errors == 1 and excess == 0


def test_last_state_past_the_run_fails():
    errors, excess, found = check((8, 8, 40))
    assert errors == 2
    assert excess == found["loop_on"]["ticks"] - 24 > 0


def test_stuck_state_fails():
    errors, excess, _ = check((8, 60, 24))
    assert errors >= 2 and excess > 20


def test_missing_strobe_fails():
    time = np.arange(0.0, 100e-6, 20e-9)
    tick = np.where(np.mod(time, PERIOD) < PERIOD / 2, SUPPLY, 0.0)
    enables = [np.full_like(time, SUPPLY), np.full_like(time, SUPPLY), np.zeros_like(time)]
    ticks = measure.rising_edges(time, tick, SUPPLY / 2)
    spans, _ = measure.enable_spans(time, enables, SUPPLY / 2)
    errors, excess, found = measure.check_sequence(spans, ticks, NORMAL, STATES)
    assert errors == 4 and excess == 0 and found == {}


def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    assert measure.rising_edges(time, values, 0.75) == pytest.approx([0.75, 3.25])


# Period means and release

def test_tick_means_are_exact():
    time = np.linspace(0.0, 20e-6, 2001)
    values = time / 20e-6
    means = measure.tick_means(time, values, FCHOP, 0.0, 20e-6)
    assert means == pytest.approx([0.125, 0.375, 0.625, 0.875])


def test_tick_means_need_a_period():
    time = np.linspace(0.0, 20e-6, 2001)
    with pytest.raises(MeasureError, match="no whole period"):
        measure.tick_means(time, time, FCHOP, 0.0, 4e-6)


def test_release_drop_of_the_load_alone():
    time = np.linspace(0.0, 10e-6, 1001)
    assert measure.release_drop(time, 0.8 * np.exp(-time / TAU), 1e-6, 10e-6, TAU) == pytest.approx(100.0)
    assert measure.release_drop(time, np.full_like(time, 0.8), 1e-6, 10e-6, TAU) == pytest.approx(0.0)


def test_release_drop_of_an_idle_pin_fails():
    time = np.linspace(0.0, 10e-6, 1001)
    with pytest.raises(MeasureError, match="cannot be read"):
        measure.release_drop(time, np.zeros_like(time), 1e-6, 10e-6, TAU)


# Figures through the post script

def test_post_figures(tmp_path, monkeypatch, capsys):
    write_case(tmp_path, "seq.txt", *waveforms())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, _ = run(SEQ, capsys)
    assert code == 0
    assert figures["state_errors"] == 0
    assert figures["longest_state_excess_ticks"] == 0
    assert figures["loop_on_ticks"] == 24
    assert figures["output_mean_normal_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["output_mean_chop_off_mv"] == pytest.approx(300.0, abs=0.01)
    assert figures["output_mean_loop_on_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["output_ripple_rrl_off_mv"] == pytest.approx(400 / math.pi, rel=0.01)
    assert figures["atest_error_mv"] == pytest.approx(0.2, abs=1e-3)
    assert figures["atest_correction_mv"] == pytest.approx(-60.0, abs=1e-3)
    assert figures["atest_idle_mv"] == 0
    assert figures["atest_release_pct"] == pytest.approx(100.0, abs=0.5)


def test_post_short_state(tmp_path, monkeypatch, capsys):
    write_case(tmp_path, "seq.txt", *waveforms((8, 7, 24)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, _ = run(SEQ, capsys)
    assert code == 0
    assert figures["state_errors"] == 1
    assert figures["rrl_off_ticks"] == 7
    assert "atest_release_pct" not in figures


def test_post_missing_column(tmp_path, monkeypatch, capsys):
    time, tick, enables, vout, atest, integrator = waveforms()
    write_case(tmp_path, "seq.txt", time, tick, enables, vout, atest, integrator)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, err = run(SEQ + ["--integrator", "int_outn"], capsys)
    assert code == 1 and figures == {}
    assert "no column 'int_outn'" in err
