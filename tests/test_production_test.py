# Tests of the production test

import math

import numpy as np
import pytest

from espalto import production_test as pt
from espalto.measure import MeasureError

FCHOP = 200e3
PERIOD = 1 / FCHOP
SUPPLY = 1.8


def record(raw_mv=3.0, offset_uv=5.0, ripple_off_mv=40.0, ripple_on_mv=0.2, reset_v=0.9, correction_mv=-60.0,
           t_strobe=52.5e-6, lag=2e-9, end=None, atest_rises=True):
    """A part's response to one strobe, with every figure known."""
    plan = pt.Plan(fchop=FCHOP, t_strobe=t_strobe)
    start = plan.start() + lag
    chop_off, rrl_off, loop_on = (t + lag for t in plan.ends())
    end = loop_on + 10 * PERIOD if end is None else end
    time = np.arange(0, end, PERIOD / 200)

    # output in normal, chopping off, ripple loop off, loop on and normal again
    vout = offset_uv * 1e-6 * 100 + ripple_on_mv * 1e-3 * np.sin(2 * math.pi * FCHOP * time)
    chopping_off = (time >= start) & (time < chop_off)
    loop_off = (time >= chop_off) & (time < rrl_off)
    vout[chopping_off] = raw_mv * 1e-3 * 100
    vout[loop_off] = ripple_off_mv * 1e-3 * np.sin(2 * math.pi * FCHOP * time[loop_off])

    # atest: released, then the integrator at reset and with its correction
    atest = np.zeros_like(time)
    if atest_rises:
        atest[(time >= start) & (time < rrl_off)] = reset_v
        atest[(time >= rrl_off) & (time < loop_on)] = reset_v + correction_mv * 1e-3
    return time, vout, atest, plan


def test_known_part_passes():
    time, vout, atest, plan = record()
    result = pt.evaluate(time, vout, atest, plan, SUPPLY)
    print(result)
    assert result.raw_offset_mv == pytest.approx(3.0, rel=1e-3)
    assert result.offset_uv == pytest.approx(5.0, abs=0.05)
    assert result.ripple_off_mv == pytest.approx(40.0, rel=1e-3)
    assert result.ripple_on_mv == pytest.approx(0.2, rel=1e-2)
    assert result.ripple_reduction_db == pytest.approx(46.02, abs=0.1)
    assert result.correction_mv == pytest.approx(-60.0, rel=1e-3)
    assert result.sequence_lag_us == pytest.approx(0.002, abs=0.025)
    assert result.passed


def test_strobe_latency_is_three_edges():
    plan = pt.Plan(fchop=FCHOP, t_strobe=52.5e-6)
    assert plan.start() == pytest.approx(65e-6)
    assert plan.ends() == pytest.approx((105e-6, 145e-6, 265e-6))


def test_offset_outside_limit_fails_in_either_sign():
    for offset, sign in ((31.0, 1), (-31.0, -1)):
        time, vout, atest, plan = record(offset_uv=offset)
        result = pt.evaluate(time, vout, atest, plan, SUPPLY)
        assert math.copysign(1, result.offset_uv) == sign
        assert not result.passed
        assert "offset" in result.failures[0]


def test_ripple_windows_not_swapped():
    # more ripple with the loop on than off must fail, not pass as 46 dB
    time, vout, atest, plan = record(ripple_off_mv=0.2, ripple_on_mv=40.0)
    result = pt.evaluate(time, vout, atest, plan, SUPPLY)
    assert result.ripple_reduction_db == pytest.approx(-46.02, abs=0.1)
    assert not result.passed


def test_small_reduction_fails():
    time, vout, atest, plan = record(ripple_off_mv=1.0, ripple_on_mv=0.2)
    result = pt.evaluate(time, vout, atest, plan, SUPPLY)
    assert result.ripple_reduction_db == pytest.approx(13.98, abs=0.1)
    assert not result.passed


def test_no_test_mode_is_an_error():
    time, vout, atest, plan = record(atest_rises=False)
    with pytest.raises(MeasureError, match="no test mode"):
        pt.evaluate(time, vout, atest, plan, SUPPLY)


def test_short_record_is_an_error():
    time, vout, atest, plan = record(end=200e-6)
    with pytest.raises(MeasureError, match="before the sequence ends"):
        pt.evaluate(time, vout, atest, plan, SUPPLY)


def test_strobe_on_a_clock_edge_is_an_error():
    with pytest.raises(MeasureError, match="too close"):
        pt.Plan(fchop=FCHOP, t_strobe=50e-6).start()


def write_record(path, time, vout, atest):
    rows = "\n".join(f"{t:.9e} {v:.9e} {a:.9e}" for t, v, a in zip(time, vout, atest))
    path.write_text(" time vout atest\n" + rows + "\n")


def test_command_prints_figures(tmp_path, capsys):
    time, vout, atest, plan = record()
    path = tmp_path / "part.txt"
    write_record(path, time, vout, atest)
    assert pt.main(["--file", str(path), "--t-strobe", "52.5e-6", "--supply", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "offset_uv = 5" in out
    assert "test_failures = 0" in out


def test_command_fails_on_missing_or_garbled_record(tmp_path):
    assert pt.main(["--file", str(tmp_path / "none.txt"), "--t-strobe", "52.5e-6", "--supply", "1.8"]) == 2
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time vout atest\n0 0 0\n1e-6 0.1 oops\n")
    assert pt.main(["--file", str(garbled), "--t-strobe", "52.5e-6", "--supply", "1.8"]) == 2
    no_atest = tmp_path / "no_atest.txt"
    no_atest.write_text(" time vout\n0 0\n1e-6 0.1\n2e-6 0.1\n")
    assert pt.main(["--file", str(no_atest), "--t-strobe", "0.5e-6", "--supply", "1.8"]) == 2


# The production test on the model, whose part has known offsets

def test_model_part_gives_its_own_offsets(tmp_path):
    import shutil
    import subprocess
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    sources = [root / "model" / "espalto_model.sv", root / "rtl" / "espalto_seq.sv",
               root / "model" / "espalto_model_test_tb.sv"]
    print("compiling the model in test mode")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "test.vvp"), *map(str, sources)], check=True)
    print("running the model in test mode")
    subprocess.run(["vvp", "-n", str(tmp_path / "test.vvp")], cwd=tmp_path, check=True, capture_output=True)

    table = pt.measure.read_table(tmp_path / "model_test.txt")
    plan = pt.Plan(fchop=FCHOP, t_strobe=52.5e-6)
    result = pt.evaluate(table["time"], table["vout"], table["atest"], plan, SUPPLY)
    print(result)

    # The testbench sets 3 mV of raw offset and 4 uV of residual offset. The loop (tau 20 us)
    # still settles at the end of loop on, and the hold moves Gm3 once a period, so the last
    # periods hold half a step of the remaining correction at DC, 0.41 uV.
    assert result.raw_offset_mv == pytest.approx(3.0, abs=0.01)
    assert result.offset_uv == pytest.approx(4.0, abs=0.5)

    # the model's integrator shows gain/2 times the correction, 20 / 2 x 3 mV at the default
    assert result.correction_mv == pytest.approx(30.0, rel=0.01)
    assert result.ripple_reduction_db > 40
    assert result.passed
