# Model bench tests

import math
import shutil
import subprocess

import numpy as np
import pytest

from espalto import measure, model_bench
from espalto.measure import MeasureError, Table
from espalto.model_bench import BenchError, FCHOP, PERIOD, ROOT

PARAMETERS = {
    "gain": 100.0,
    "bandwidth": 60e3,
    "output_cm": 0.9,
    "offset_raw": 3e-3,
    "offset_fed_back": 0.0,
    "rrl_sense": 0.2,
    "integrator_gain": -25.0,
    "integrator_cm": 0.9,
    "cint_droop": 0.0,
    "wake_delay": 0.5e-6,
    "reconnect_ticks": 1.0,
    "idd_active": 210e-6,
    "idd_chop_off": 209e-6,
    "idd_rrl_off": 208e-6,
    "idd_pd": 30e-9,
}


def first_order(frequency, gain, bandwidth):
    response = gain / (1 + 1j * frequency / bandwidth)
    return np.abs(response), np.degrees(np.angle(response))


def ac_tables(gain, bandwidth, capacitance=20e-12):
    frequency = np.logspace(1, 7, 241)
    magnitude, phase = first_order(frequency, gain, bandwidth)
    response = Table({"frequency": frequency, "gain_mag": magnitude, "gain_phase": phase})
    probe = np.array([0.5e6, 1.25e6, 2e6])
    miller = Table({"frequency": probe, "miller_susceptance": -2 * math.pi * probe * capacitance})
    return response, miller


# Stimulus

def test_clock_restarts_in_phase():
    points = model_bench.clock_pwl(40e-6, stop=10e-6, restart=30e-6)
    rises = [time for (time, level), (_, last) in zip(points[1:], points[:-1]) if level and not last]
    print("rising edges at", [round(t * 1e6, 3) for t in rises])
    assert [round(t / PERIOD, 6) for t in rises] == pytest.approx([0.001, 1.001, 6.001, 7.001], abs=1e-6)
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


# Gain, bandwidth and Miller capacitance

def test_ac_first_order():
    gain, bandwidth, capacitance = model_bench.ac_figures(*ac_tables(100.0, 60e3))
    print(f"gain {gain:.4f}, bandwidth {bandwidth:.1f} Hz, Cm {capacitance * 1e12:.3f} pF")
    assert gain == pytest.approx(100.0, rel=1e-5)
    assert bandwidth == pytest.approx(60e3, rel=2e-3)
    assert capacitance == pytest.approx(20e-12, rel=1e-9)


def test_ac_inverted_gain_is_negative():
    gain, _, _ = model_bench.ac_figures(*ac_tables(-100.0, 60e3))
    assert gain == pytest.approx(-100.0, rel=1e-5)


def test_ac_without_a_corner_fails():
    response, miller = ac_tables(100.0, 60e3)
    response["gain_mag"] = np.full_like(response["frequency"], 100.0)
    response["gain_phase"] = np.zeros_like(response["frequency"])
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        model_bench.ac_figures(response, miller)


def test_ac_with_a_scattered_probe_fails():
    response, miller = ac_tables(100.0, 60e3)
    miller["miller_susceptance"] = miller["miller_susceptance"] * np.array([1.0, 1.2, 0.6])
    with pytest.raises(MeasureError, match="Miller capacitance"):
        model_bench.ac_figures(response, miller)


# Wake delay and ticks

def test_settle_delay_of_a_delayed_exponential():
    time = np.linspace(0, 40e-6, 40001)
    tau, delay, start = 2.7e-6, 0.6e-6, 5e-6
    vout = np.where(time < start + delay, -1e-3, 0.5 - 0.501 * np.exp(-(time - start - delay) / tau))
    found = model_bench.settle_delay(time, vout, start, 40e-6, 0.5, tau)
    print(f"delay {found * 1e6:.4f} us")
    assert found == pytest.approx(delay, abs=5e-9)


def test_settle_delay_needs_a_step():
    time = np.linspace(0, 40e-6, 401)
    with pytest.raises(MeasureError, match="steps by only"):
        model_bench.settle_delay(time, np.full_like(time, 0.25), 5e-6, 40e-6, 0.25, 2e-6)


def test_reconnect_ticks_counts_clock_edges():
    time = np.arange(0, 30e-6, 10e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    for rise, expected in ((15.001e-6, 2), (10.001e-6, 1)):
        cint_on = np.where(time >= rise, 1.8, 0.0)
        count = model_bench.reconnect_ticks(time, cint_on, clock, 5.1e-6, 1.8)
        print(f"cint_on at {rise * 1e6:.3f} us: {count} ticks")
        assert count == expected


def test_reconnect_ticks_without_a_rise_fails():
    time = np.arange(0, 30e-6, 10e-9)
    with pytest.raises(MeasureError, match="does not rise"):
        model_bench.reconnect_ticks(time, np.zeros_like(time), np.zeros_like(time), 5.1e-6, 1.8)


# Ripple-loop block

def rrl_table(stored=-0.04, droop=2e-6, held=7e-3, hold_droop=0.1e-3):
    time = np.arange(0, model_bench.T_RRL_END + 1e-9, 50e-9)
    integrate = np.clip(time - model_bench.T_RRL_RELEASE, 0, None)
    vint = -2e3 * integrate
    current = 28e-6 * 2e3 * integrate
    vcint = np.where(time < model_bench.T_RRL_PD, stored,
                     stored - np.sign(stored) * droop * (time - model_bench.T_RRL_PD) / 1e-3)
    vhold = np.where(time < model_bench.T_RRL_PD, held,
                     held - np.sign(held) * hold_droop * (time - model_bench.T_RRL_PD) / 1e-3)
    return Table({"time": time, "gm3_current": current, "vint": vint, "vint_cm": np.full_like(time, 0.88),
                  "vcint": vcint, "vhold": vhold, "vout": np.zeros_like(time)})


def test_rrl_rates_and_droop():
    figures = model_bench.rrl_figures(rrl_table())
    print(figures)
    assert figures["gm3"] == pytest.approx(28e-6, rel=1e-6)
    assert figures["sense"] == pytest.approx(28e-6 * 2e3 / 40e3, rel=1e-6)
    assert figures["int_cm"] == pytest.approx(0.88)
    assert figures["cint_droop"] == pytest.approx(-math.log(1 - 2e-6 / 0.04) / 1e-3, rel=1e-6)
    # the hold nodes are read from 10 us into the power-down
    start = 7e-3 - 0.1e-3 * 0.01
    assert figures["hold_droop"] == pytest.approx(-math.log((7e-3 - 0.1e-3) / start) / 0.99e-3, rel=1e-6)
    assert figures["hold_droop_v"] == pytest.approx(0.099e-3, rel=1e-6)


def test_rrl_run_that_stops_early_fails():
    table = rrl_table()
    keep = table["time"] < 500e-6
    short = Table({name: values[keep] for name, values in table.items()})
    with pytest.raises(MeasureError, match="stops at"):
        model_bench.rrl_figures(short)


def test_rrl_with_an_empty_cint_fails():
    with pytest.raises(MeasureError, match="too little"):
        model_bench.rrl_figures(rrl_table(stored=1e-5))


def test_rrl_with_empty_hold_nodes_fails():
    with pytest.raises(MeasureError, match="hold nodes hold only"):
        model_bench.rrl_figures(rrl_table(held=1e-5))


def test_edge_kick_from_a_sawtooth():
    # steps of 250 uV at every chopper edge, decaying with the closed loop's tau
    bandwidth = 58e3
    tau = 1 / (2 * math.pi * bandwidth)
    half = model_bench.PERIOD / 2
    time = np.arange(0, 40e-6, 2e-9)
    since = np.mod(time, half)
    vout = 0.1 + 250e-6 * np.exp(-since / tau) / (1 - math.exp(-half / tau))
    kick, second = model_bench.edge_kick(Table({"time": time, "vout": vout}), bandwidth)
    print(f"kick {kick * 1e6:.2f} uV from {second * 1e6:.2f} uV at 2 fchop")
    assert kick == pytest.approx(250e-6, rel=0.01)


# Settings and the command

def test_settings_missing_fail(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="not set"):
        model_bench.settings()


def test_settings_garbled_supply_fail(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8V", "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header)}
    with pytest.raises(BenchError, match="not a number"):
        model_bench.settings(environ)


def test_bench_without_signoff_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = model_bench.main()
    out, err = capsys.readouterr()
    print(f"exit {code}: {err.strip()}")
    assert code == 1
    assert out == ""


# The model in Icarus

def run_model(folder, parameters, **timeline):
    """Compile and run the wake testbench with the given parameters, return its table."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    (folder / "parameters.sv").write_text(model_bench.defparams(parameters))
    command = ["iverilog", "-g2012", "-o", "model.vvp", "-s", "espalto_model_wake_tb", "-s", "model_parameters"]
    command += [f"-Pespalto_model_wake_tb.{name}={model_bench.sv_real(value)}" for name, value in timeline.items()]
    command += [str(ROOT / "model" / "espalto_model.sv"), str(ROOT / "model" / "espalto_model_wake_tb.sv"),
                "parameters.sv"]
    subprocess.run(command, cwd=folder, check=True)
    subprocess.run(["vvp", "-n", "model.vvp", "-none"], cwd=folder, check=True, stdout=subprocess.DEVNULL)
    return measure.read_table(folder / "model_wake.txt")


def test_model_wake_matches_first_order(tmp_path):
    # The ripple loop is off, since Cint otherwise takes a kick from the settling output.
    parameters = dict(PARAMETERS, offset_raw=0.0, rrl_sense=0.0)
    table = run_model(tmp_path, parameters)
    found = model_bench.wake_time(table, model_bench.T_END)

    # the same settling, written out, read by the same function
    time = table["time"]
    tau = 1 / (2 * math.pi * parameters["bandwidth"])
    start = model_bench.T_WAKE + parameters["wake_delay"]
    final = parameters["gain"] * model_bench.IMBALANCE
    expected = np.where(time < start, -model_bench.IMBALANCE,
                        final - (final + model_bench.IMBALANCE) * np.exp(-(time - start) / tau))
    reference = measure.settling_time(time, expected, FCHOP, model_bench.T_WAKE, final, 0.001)
    print(f"model wake {found * 1e6:.3f} us, written out {reference * 1e6:.3f} us")
    assert found == pytest.approx(reference, abs=0.05e-6)


def test_model_modes(tmp_path):
    table = run_model(tmp_path, PARAMETERS)
    time, vout, idd = table["time"], table["vout"], table["idd"]

    # corrected offset before power-down, held through it
    before = measure.period_mean(time, vout, FCHOP, 4, model_bench.T_PD)
    print(f"output before power-down {before:.5f} V")
    assert before == pytest.approx(PARAMETERS["gain"] * model_bench.IMBALANCE, abs=1e-3)
    held = measure.value_at(time, table["vint"], model_bench.T_WAKE)
    assert held == pytest.approx(PARAMETERS["integrator_gain"] * PARAMETERS["offset_raw"], rel=1e-3)

    # power-down current and Cint reconnected on the first tick after wake
    assert measure.value_at(time, idd, model_bench.T_PD + 500e-6) == pytest.approx(30e-9)
    assert measure.value_at(time, idd, model_bench.T_END) == pytest.approx(210e-6)
    cint_on = table["cint_on"]
    rise = time[np.nonzero((cint_on > 0.5) & (time > model_bench.T_WAKE))[0][0]]
    print(f"cint_on rises {(rise - model_bench.T_WAKE) * 1e6:.2f} us after wake")
    assert rise - model_bench.T_WAKE == pytest.approx(4.9e-6, abs=0.05e-6)


def test_model_chopping_off_shows_the_raw_offset(tmp_path):
    # Hold chop_en low from the start: the raw offset times the gain, at DC.
    (tmp_path / "hold.sv").write_text(
        "module hold_chopping;\n    initial force espalto_model_wake_tb.chop_en = 1'b0;\nendmodule\n")
    (tmp_path / "parameters.sv").write_text(model_bench.defparams(PARAMETERS))
    subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", "-s", "espalto_model_wake_tb", "-s", "model_parameters",
                    "-s", "hold_chopping", "-Pespalto_model_wake_tb.t_end=9e-05",
                    str(ROOT / "model" / "espalto_model.sv"), str(ROOT / "model" / "espalto_model_wake_tb.sv"),
                    "parameters.sv", "hold.sv"], cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "model.vvp", "-none"], cwd=tmp_path, check=True, stdout=subprocess.DEVNULL)
    table = measure.read_table(tmp_path / "model_wake.txt")
    time, vout = table["time"], table["vout"]
    level = measure.period_mean(time, vout, FCHOP, 2, 90e-6)
    ripple = np.ptp(vout[time > 80e-6])
    print(f"chopping off: {level:.5f} V, {ripple * 1e6:.2f} uV peak to peak")
    assert level == pytest.approx(PARAMETERS["gain"] * (model_bench.IMBALANCE + PARAMETERS["offset_raw"]), rel=1e-4)
    assert ripple < 1e-6
    assert np.all(table["vint"] == 0)
    assert measure.value_at(time, table["idd"], 80e-6) == pytest.approx(209e-6)


def test_model_waveform_that_stops_early_fails(tmp_path):
    table = run_model(tmp_path, PARAMETERS, t_end=1.15e-3)
    with pytest.raises(MeasureError):
        model_bench.wake_time(table, model_bench.T_END)
