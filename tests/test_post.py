# Post script tests

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from espalto import post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

GAIN = ["gain", "--file", "gain.txt", "--fchop", "200e3", "--t-switch", "40e-6", "--periods", "4"]
CHOP = ["chop", "--file", "chop.txt", "--fchop", "200e3", "--t-on", "50e-6", "--periods", "4"]
WAKE = ["wake", "--file", "wake.txt", "--fchop", "200e3", "--t-ramp", "0", "--t-pd", "80e-6",
        "--t-wake", "120e-6", "--periods", "4"]
NOISE = ["noise", "--file", "noise.txt", "--fchop", "200e3", "--f", "10"]


def run(argv, capsys):
    code = post.main(argv)
    out, err = capsys.readouterr()
    print(f"{argv[0]}: exit {code}\n{out}{err}")
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, err


@pytest.fixture
def run_folder(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))


# Figures from the generated cases (make_cases.py)

def test_gain(run_folder, capsys):
    code, figures, _ = run(GAIN, capsys)
    assert code == 0
    assert figures["gain"] == pytest.approx(100.5, rel=1e-6)
    assert figures["gain_db"] == pytest.approx(40.0433, abs=1e-3)


def test_chop(run_folder, capsys):
    code, figures, _ = run(CHOP, capsys)
    assert code == 0
    assert list(figures) == ["offset_uv", "ripple_off_mv", "ripple_on_mv", "ripple_reduction_db", "rrl_settle_us",
                             "rrl_overshoot_pct", "rrl_release_step_mv", "ripple_2f_off_uv", "ripple_2f_on_uv",
                             "ripple_pp_off_uv", "ripple_pp_on_uv", "loop_shift_uv"]
    # 12 uV, and 5 uV more once the loop is on
    assert figures["offset_uv"] == pytest.approx(17.0, abs=0.01)
    assert figures["loop_shift_uv"] == pytest.approx(5.0, abs=0.01)

    # 30 mV triangle before t_on, 3 mV sine after it
    assert figures["ripple_off_mv"] == pytest.approx(24.317, rel=1e-3)
    assert figures["ripple_on_mv"] == pytest.approx(3.0, rel=5e-3)
    assert figures["ripple_reduction_db"] == pytest.approx(18.176, abs=0.05)

    # The triangle has no even harmonic; the loop-on window holds 0.4 mV at 400 kHz, read
    # within 1% from the case's 40 points a period. Peak-to-peak: 60 mV for the triangle,
    # 6.008 mV for the two sines.
    assert figures["ripple_2f_off_uv"] < 0.1
    assert figures["ripple_2f_on_uv"] == pytest.approx(400.0, rel=0.02)
    assert figures["ripple_pp_off_uv"] == pytest.approx(60000.0, rel=1e-3)
    assert figures["ripple_pp_on_uv"] == pytest.approx(6008.4, rel=0.01)

    # tau 2 us to 2%, centred one-period average
    assert figures["rrl_settle_us"] == pytest.approx(8.320, abs=0.01)

    # a first-order rise has no overshoot
    assert figures["rrl_overshoot_pct"] == pytest.approx(0.0, abs=0.01)

    # first period's mean of 50 mV * (1 - exp(-t / 2 us)): 50 mV * (1 - 0.4 * (1 - exp(-2.5)))
    assert figures["rrl_release_step_mv"] == pytest.approx(31.635, abs=0.01)


def test_chop_release_step(run_folder, capsys):
    # The integrator steps from 0.1 mV to -2 mV at its release, past its final value of -0.2 mV,
    # then settles with tau 5 us. The loop's overshoot is taken from where it starts, so it
    # reads none; the release step is the first period's mean against the period before t_on,
    # where the mean of 1 - exp(-t / 5 us) over 5 us is exp(-1), so -2.1 mV + 1.8 mV * exp(-1) =
    # -1.438 mV.
    argv = CHOP.copy()
    argv[argv.index("chop.txt")] = "chop_release.txt"
    code, figures, _ = run(argv, capsys)
    assert code == 0
    assert figures["rrl_overshoot_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["rrl_release_step_mv"] == pytest.approx((-2.1 + 1.8 * math.exp(-1)), abs=0.005)


def test_wake(run_folder, capsys):
    code, figures, _ = run(WAKE, capsys)
    assert code == 0
    assert figures["powerup_us"] == pytest.approx(27.888, abs=0.01)
    assert figures["wake_us"] == pytest.approx(34.745, abs=0.01)
    assert figures["wake_fine_us"] == pytest.approx(38.211, abs=0.01)
    assert figures["cint_droop_mv"] == pytest.approx(-1.5, abs=1e-4)
    # read from 10 us after pd, a quarter of the way into the 40 us power-down
    assert figures["hold_droop_mv"] == pytest.approx(-0.15, abs=1e-4)
    assert figures["hold_cm_droop_mv"] == pytest.approx(-22.5, abs=1e-3)


def test_noise(run_folder, capsys):
    code, figures, _ = run(NOISE, capsys)
    assert code == 0
    assert figures["noise_10hz_nv"] == pytest.approx(20 * 1.35474, rel=1e-3)
    assert figures["noise_harmonics"] == 12


# Failures

@pytest.mark.parametrize("argv, message", [
    (["chop", "--file", "absent.txt"] + CHOP[3:], "no such file"),
    (["chop", "--file", "bad_missing_column.txt"] + CHOP[3:], "no column 'vint'"),
    (["chop", "--file", "bad_text_row.txt"] + CHOP[3:], "non-numeric"),
    (["chop", "--file", "bad_nan.txt"] + CHOP[3:], "not finite"),
    (["chop", "--file", "empty.txt"] + CHOP[3:], "empty"),
    (["chop", "--file", "bad_backwards.txt"] + CHOP[3:], "goes backwards"),
    (CHOP + ["--vout", "v(outp)"], "no column 'v\\(outp\\)'"),
    (CHOP[:5] + ["--t-on", "10e-6", "--periods", "4"], "outside the run"),
    (["noise", "--file", "noise_short.txt", "--fchop", "200e3"], "before the fold converged"),
    (["noise", "--file", "chop.txt", "--fchop", "200e3"], "expected 'frequency'"),
    (WAKE[:7] + ["--t-pd", "130e-6", "--t-wake", "120e-6"], "t_pd < t_wake"),
])
def test_bad_input_fails(run_folder, capsys, argv, message):
    code, figures, err = run(argv, capsys)
    assert code == 1
    assert figures == {}
    assert "error:" in err
    assert re.search(message, err)


def test_signoff_dir_unset(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, err = run(CHOP, capsys)
    assert code == 1 and figures == {}
    assert "SIGNOFF_DIR is not set" in err


def test_signoff_dir_missing(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    code, figures, err = run(CHOP, capsys)
    assert code == 1 and figures == {}
    assert "not a folder" in err


def test_missing_argument():
    with pytest.raises(SystemExit) as exit_info:
        post.main(["chop", "--file", "chop.txt", "--fchop", "200e3"])
    assert exit_info.value.code != 0


# Command line as signoff runs it

def command(argv, folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "espalto.post"] + argv, cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_command_line_success():
    result = command(CHOP, "tests/cases")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "offset_uv = 17" in result.stdout


def test_command_line_failure():
    result = command(CHOP, None)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
