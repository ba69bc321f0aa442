# Espalto model bench

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from espalto import measure
from espalto.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FCHOP = 200e3
PERIOD = 1.0 / FCHOP
EDGE = 5e-9
IMBALANCE = 2.5e-3
WAKE_TOL = 0.001

# Wake timeline, shared by the transistors and the model
# The run starts in power-down instead of on the supply ramp. pd rises and falls on the
# wake bench's phase of clk, and the clock is held low through most of the power-down.
T_RELEASE = 5.1e-6
T_PD = 100e-6
T_WAKE = T_PD + 1000.1e-6
T_CLOCK_STOP = T_PD + 10e-6
T_CLOCK_RESTART = T_WAKE - 20.1e-6
T_END = T_WAKE + 69.9e-6

# Start-up timeline: power-down, chopping off, ripple loop off, normal
T_START_WAKE = 5.1e-6
T_START_CHOP = 30e-6
T_START_RRL = 60e-6
T_START_END = 70e-6

# RRL block timeline: reset, integrate, hold, 1 ms of power-down
T_RRL_RELEASE = 10e-6
T_RRL_STOP = 28.75e-6
T_RRL_ISOLATE = 30e-6
T_RRL_PD = 32.5e-6
T_RRL_END = T_RRL_PD + 1000e-6
RRL_TRIANGLE = 25e-3
HOLD_SETTLE = 10e-6

# Design values that the bench passes without a run
FIXED = {
    "feedback_resistance": 2.0e6,     # Rf of espalto_feedback
    "output_capacitance": 30e-12,     # 10 pF load and Cm to the grounded m node
    "offset_residual": 0.0,           # with both loops on it only shifts the final value that wake is read against
    "noise_density": 0.0,             # ngspice's transient is noiseless, so the model runs noiseless too
    "time_step": 10e-9,
    "hold_share": 6.0 / 7.0,          # Ct of 6 pF shared with Ch of 1 pF
}


class BenchError(Exception):
    """A simulation that failed or a setting that is missing."""


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# Corner and paths from signoff

def settings(environ=None):
    environ = os.environ if environ is None else environ
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        temp = float(environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {error}") from None
    if not 1.0 < vdd < 2.5:
        raise BenchError(f"SIGNOFF_VDD of {vdd} V is outside the IP's range")
    folder = Path(environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environ[name]).is_file():
            raise BenchError(f"{name} {environ[name]} is not a file")
    return {"corner": environ["SIGNOFF_CORNER"], "vdd": vdd, "temp": temp, "folder": folder,
            "header": Path(environ["SIGNOFF_HEADER"]), "netlist": Path(environ["SIGNOFF_NETLIST"])}


# Stimulus

def clock_pwl(end, stop=None, restart=None, period=PERIOD, edge=EDGE):
    """PWL points of the bench clock, high for the first half of each period.

    Periods that start at or after stop and before restart are left out, so the clock
    is held low there and runs again in phase with the periods before.
    """
    points = [(0.0, 0)]
    count = int(math.ceil(end / period - 1e-9))
    for k in range(count):
        start = k * period
        if stop is not None and stop - 1e-12 <= start < restart - 1e-12:
            continue
        rise = [(start, 0), (start + edge, 1), (start + period / 2, 1), (start + period / 2 + edge, 0)]
        for time, level in rise:
            if time > points[-1][0] + 1e-15:
                points.append((time, level))
    return points


def pwl_text(points, high="{vdd}"):
    return " ".join(f"{time * 1e6:.6f}u {high if level else 0}" for time, level in points)


def step_pwl(steps, high="{vdd}", edge=EDGE):
    """PWL text of a logic level from (time, level) pairs, the first at time zero."""
    points = []
    for time, level in steps:
        if points:
            points.append((time, points[-1][1]))
            points.append((time + edge, level))
        else:
            points.append((time, level))
    return pwl_text(points, high)


# Decks

def deck_head(title, config):
    return (f"{title}\n"
            f".include {config['header']}\n"
            f".include {config['netlist']}\n"
            f".include {ROOT}/spice/espalto_core.spice\n")


def ac_deck(config):
    return deck_head("espalto model bench, closed-loop response with the choppers held", config) + f"""\
.include {ROOT}/benches/harness.spice

vdd vdd 0 {{vdd}}
vexc vexc 0 {{vdd}}
vpd pd 0 0
vchop chop_en 0 0
vrrl rrl_en 0 0
vatest atest_en 0 0
vimb_p inp bridge_p dc 0 ac 0.5
vimb_n inn bridge_n dc 0 ac -0.5

* Miller capacitance probe, a second stage of its own on the core's bias and gate levels
xprobe vdd 0 probe_mp probe_mn xcore.vbp probe_outp probe_outn espalto_second_stage
vprobe_mp probe_mp xcore.mp dc 0 ac 0
vprobe_mn probe_mn xcore.mn dc 0
vprobe_outp probe_outp 0 {{vdd/2}}
vprobe_outn probe_outn 0 {{vdd/2}}

* start the integrator connected, as it is after any wake
.nodeset v(xcore.cint_on)={{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* closed-loop response
ac dec 40 10 10meg
let h = v(outp) - v(outn)
let gain_mag = mag(h)
let gain_phase = 180 / pi * cph(h)
wrdata ac.txt gain_mag gain_phase

* Miller capacitance from the probe's output current per gate volt
alter @vimb_p[acmag] = 0
alter @vimb_n[acmag] = 0
alter @vprobe_mp[acmag] = 1
ac lin 3 0.5meg 2meg
let miller_susceptance = imag(i(vprobe_outp) / v(probe_mp))
wrdata miller.txt miller_susceptance
.endc
.end
"""


def rrl_deck(config):
    vdd = config["vdd"]
    mid = vdd / 2

    # phases with a 25 ns gap, then ph1 held high
    ph1, ph2 = [(0.0, 1)], [(0.0, 0)]
    for k in range(int(round(T_RRL_ISOLATE / PERIOD))):
        start = k * PERIOD
        ph1 += [(start + PERIOD / 2 - 25e-9, 0), (start + PERIOD - 25e-9, 1)]
        ph2 += [(start + PERIOD / 2, 1), (start + PERIOD - 50e-9, 0)]
    inverse = lambda steps: [(time, 1 - level) for time, level in steps]

    # output triangle, rising through ph1, stopped at its centre
    triangle = []
    time = 0.0
    while time < T_RRL_STOP - 1e-12:
        phase = (time % PERIOD) / PERIOD
        level = 4 * phase - 1 if phase <= 0.5 else 3 - 4 * phase
        triangle.append((time, level))
        time += PERIOD / 4
    triangle.append((T_RRL_STOP, 0.0))
    triangle.append((T_RRL_END, 0.0))
    outp = " ".join(f"{t * 1e6:.6f}u {mid + RRL_TRIANGLE * x:.6f}" for t, x in triangle)
    outn = " ".join(f"{t * 1e6:.6f}u {mid - RRL_TRIANGLE * x:.6f}" for t, x in triangle)

    controls = {
        "pd": [(0.0, 0), (T_RRL_PD, 1)],
        "int_rst": [(0.0, 1), (T_RRL_RELEASE, 0)],
        "cint_on": [(0.0, 1), (T_RRL_ISOLATE, 0)],
    }
    lines = []
    for name, steps in controls.items():
        lines.append(f"v{name} {name} 0 pwl({step_pwl(steps)})")
        lines.append(f"v{name}_b {name}_b 0 pwl({step_pwl(inverse(steps))})")
    lines.append(f"vph1 ph1 0 pwl({step_pwl(ph1)})")
    lines.append(f"vph1_b ph1_b 0 pwl({step_pwl(inverse(ph1))})")
    lines.append(f"vph2 ph2 0 pwl({step_pwl(ph2)})")
    lines.append(f"vph2_b ph2_b 0 pwl({step_pwl(inverse(ph2))})")
    control_lines = "\n".join(lines)

    return (f"espalto model bench, ripple-loop block: Gm3 rate, integrator rate, Cint droop\n"
            f".include {config['header']}\n"
            f".include {config['netlist']}\n") + f"""\
vdd vdd 0 {{vdd}}
vsp sp 0 {{vdd/2}}
vsn sn 0 {{vdd/2}}
vfp foldp 0 {{vdd-0.25}}
vfn foldn 0 {{vdd-0.25}}
vatest_en atest_en 0 0
ibias 0 ibias 5u
xbias vdd 0 ibias pd pd_b vbn vbp vcn vcp espalto_bias

* controls and phases, held straight in power-down
{control_lines}

* output triangle of {RRL_TRIANGLE * 1e3:g} mV a side through 1 kOhm
vop outp_source 0 pwl({outp})
von outn_source 0 pwl({outn})
rop outp_source outp 1k
ron outn_source outn 1k
cop outp 0 10p
con outn 0 10p
cat atest 0 10p
rat atest 0 10meg

xrrl vdd 0 outp outn foldp foldn sp sn vbn vbp vcn vcp pd pd_b ph1 ph1_b ph2 ph2_b int_rst int_rst_b
+ cint_on cint_on_b atest_en atest sum_p sum_n sum_p sum_n int_cm int_cm espalto_rrl
.nodeset v(sum_p)={{vdd/2}} v(sum_n)={{vdd/2}} v(xrrl.int_outp)={{vdd/2}} v(xrrl.int_outn)={{vdd/2}}

.control
set num_threads=1
save i(vfp) i(vfn) v(outp) v(outn) v(xrrl.int_outp) v(xrrl.int_outn)
+ v(xrrl.cint_outp) v(xrrl.cint_inp) v(xrrl.cint_outn) v(xrrl.cint_inn) v(xrrl.hold_p) v(xrrl.hold_n)
tran 10n {T_RRL_END * 1e6:.3f}u 0 100n
let gm3_current = i(vfp) - i(vfn)
let vint = v(xrrl.int_outp) - v(xrrl.int_outn)
let vint_cm = (v(xrrl.int_outp) + v(xrrl.int_outn)) / 2
let vcint = v(xrrl.cint_outp) - v(xrrl.cint_inp) - v(xrrl.cint_outn) + v(xrrl.cint_inn)
let vhold = v(xrrl.hold_p) - v(xrrl.hold_n)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata rrl.txt gm3_current vint vint_cm vcint vhold vout
.endc
.end
"""


def startup_deck(config):
    pd = step_pwl([(0.0, 1), (T_START_WAKE, 0)])
    chop = step_pwl([(0.0, 0), (T_START_CHOP, 1)])
    rrl = step_pwl([(0.0, 0), (T_START_RRL, 1)])
    return deck_head("espalto model bench, start-up from power-down through each mode", config) + f"""\
.include {ROOT}/benches/harness.spice

vdd vdd 0 {{vdd}}
vexc vexc 0 {{vdd}}
vatest atest_en 0 0
vimb_p inp bridge_p 1.25m
vimb_n inn bridge_n -1.25m

* power-down, then chopping off, ripple loop off and normal
vpd pd 0 pwl({pd})
vchop chop_en 0 pwl({chop})
vrrl rrl_en 0 pwl({rrl})

* the wake bench's 3 mV pair offset
roffset xcore.foldp 0 620k

.control
set num_threads=1
save v(outp) v(outn) i(vdd) v(xcore.xrrl.int_outp) v(xcore.xrrl.int_outn) v(xcore.cint_on) v(clk)
tran 10n {T_START_END * 1e6:.3f}u 0 100n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vint = v(xcore.xrrl.int_outp) - v(xcore.xrrl.int_outn)
let idd = -i(vdd)
let cint_on = v(xcore.cint_on)
let clock = v(clk)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vout vcm vint idd cint_on clock
.endc
.end
"""


def wake_deck(config):
    clock = pwl_text(clock_pwl(T_END, T_CLOCK_STOP, T_CLOCK_RESTART))
    pd = step_pwl([(0.0, 1), (T_RELEASE, 0), (T_PD, 1), (T_WAKE, 0)])
    return deck_head("espalto model bench, transistor wake after 1 ms of power-down", config) + f"""\
.include {ROOT}/benches/bridge.spice

* the wake bench's harness, with the clock held low through most of the power-down
ibias 0 ibias 5u
vclock clock_source 0 pwl({clock})
rclock clock_source clk 1k
cload_p outp 0 10p
cload_n outn 0 10p
ctest atest 0 10p
rtest atest 0 10meg
xcore vdd 0 inp inn outp outn ibias clk pd chop_en rrl_en atest_en atest tick espalto_core
ctick tick 0 10f

vdd vdd 0 {{vdd}}
vexc vexc 0 {{vdd}}
vchop chop_en 0 {{vdd}}
vrrl rrl_en 0 {{vdd}}
vatest atest_en 0 0
vimb_p inp bridge_p 1.25m
vimb_n inn bridge_n -1.25m

* start in power-down, run until the ripple loop holds its correction, then 1 ms of power-down
vpd pd 0 pwl({pd})

* Draw about 2.2 uA from one fold node to stand for a 3 mV offset of the input pair.
roffset xcore.foldp 0 620k

.control
set num_threads=1
save v(outp) v(outn) v(xcore.xrrl.cint_outp) v(xcore.xrrl.cint_inp) v(xcore.xrrl.cint_outn)
+ v(xcore.xrrl.cint_inn) v(xcore.cint_on) v(clk)
tran 10n {T_END * 1e6:.3f}u 0 100n
let vout = v(outp) - v(outn)
let vcint = v(xcore.xrrl.cint_outp) - v(xcore.xrrl.cint_inp) - v(xcore.xrrl.cint_outn) + v(xcore.xrrl.cint_inn)
let cint_on = v(xcore.cint_on)
let clock = v(clk)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vout vcint cint_on clock
.endc
.end
"""


# Running the simulators

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log_name, environ=None):
    """Run one simulator command in the run folder and return its CPU seconds."""
    before = child_cpu()
    with open(folder / log_name, "w") as output:
        try:
            result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=environ)
        except OSError as error:
            raise BenchError(f"{command[0]}: {error}") from None
    seconds = child_cpu() - before
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode} (see {log_name})")
    return seconds


def run_ngspice(name, text, config):
    folder = config["folder"]
    (folder / f"{name}.sp").write_text(text)
    environ = dict(os.environ, ROOT=str(ROOT))
    log(f"ngspice {name}.sp at {config['corner']}")
    seconds = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log", environ)

    # ngspice can end a transient early and still exit 0
    text = (folder / f"{name}.log").read_text(errors="replace")
    for marker in ("Error", "error:", "Timestep too small", "doAnalyses", "simulation(s) aborted"):
        if marker in text:
            raise BenchError(f"{name}.log reports '{marker}'")
    log(f"{name}.sp took {seconds:.1f} CPU s")
    return seconds


def complete(table, end, name):
    time = table["time"]
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"{name} stops at {time[-1]:.6g} s, before {end:.6g} s")
    return time


# Figures of each block run

def ac_figures(response, miller):
    """Gain (signed) at 100 Hz, -3 dB bandwidth and Miller capacitance."""
    frequency = response["frequency"]
    magnitude = measure.column(response, "gain_mag")
    phase = measure.column(response, "gain_phase")
    if frequency[0] > 100 or frequency[-1] < 1e6:
        raise MeasureError("the response must run from 100 Hz or lower to 1 MHz or higher")
    level = np.interp(100.0, frequency, magnitude)
    angle = np.interp(100.0, frequency, phase) % 360
    if 5 < angle < 355 and not 175 < angle < 185:
        raise MeasureError(f"phase at 100 Hz is {angle:.1f} deg, neither in phase nor inverted")
    gain = -level if 90 < angle < 270 else level

    # first fall through -3 dB, interpolated on log axes
    below = np.nonzero(magnitude < level / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the response never falls 3 dB below its low-frequency gain")
    k = below[0]
    points = np.log(magnitude[k - 1:k + 1])
    bandwidth = math.exp(np.interp(math.log(level / math.sqrt(2)), points[::-1],
                                   np.log(frequency[k - 1:k + 1])[::-1]))

    # capacitance from the probe's susceptance
    probe_frequency = miller["frequency"]
    current = measure.column(miller, "miller_susceptance")
    capacitance = np.abs(current) / (2 * math.pi * probe_frequency)
    if not (capacitance > 1e-12).all() or capacitance.max() > 1.05 * capacitance.min():
        raise MeasureError(f"Miller capacitance {capacitance} is not one value of a few pF")
    return gain, bandwidth, float(capacitance[0])


def rrl_figures(table):
    """Gm3 rate per output slope, Gm3 transconductance, integrator common mode, Cint droop rate."""
    time = complete(table, T_RRL_END, "rrl.txt")
    current = measure.column(table, "gm3_current")
    vint = measure.column(table, "vint")
    vcint = measure.column(table, "vcint")

    # rates from two whole periods of integration, one period after release
    first = T_RRL_RELEASE + 2 * PERIOD
    second = first + PERIOD
    rate_current = (measure.period_mean(time, current, FCHOP, 1, second)
                    - measure.period_mean(time, current, FCHOP, 1, first)) / PERIOD
    rate_vint = (measure.period_mean(time, vint, FCHOP, 1, second)
                 - measure.period_mean(time, vint, FCHOP, 1, first)) / PERIOD
    if rate_current == 0 or rate_vint == 0:
        raise MeasureError("the integrator or Gm3 does not move while the triangle runs")
    output_slope = 4 * RRL_TRIANGLE / (PERIOD / 2)
    sense = abs(rate_current) / output_slope
    gm3 = abs(rate_current / rate_vint)
    int_cm = measure.period_mean(time, measure.column(table, "vint_cm"), FCHOP, 1, second)

    # relative droop of the isolated Cint over 1 ms of power-down
    start = measure.value_at(time, vcint, T_RRL_PD)
    end = measure.value_at(time, vcint, T_RRL_END)
    if abs(start) < 1e-3:
        raise MeasureError(f"Cint holds only {start * 1e3:.3g} mV, too little to read its droop")
    if end / start <= 0:
        raise MeasureError("Cint changes sign in power-down")
    droop = -math.log(end / start) / (T_RRL_END - T_RRL_PD)

    # relative droop of the isolated hold nodes over the same power-down
    # Gm3's sources fall as pd turns their sinks off and step each gate through Cgs, a step
    # that reverses at wake, so the droop is read from HOLD_SETTLE after pd.
    vhold = measure.column(table, "vhold")
    hold_start = measure.value_at(time, vhold, T_RRL_PD + HOLD_SETTLE)
    hold_end = measure.value_at(time, vhold, T_RRL_END)
    if abs(hold_start) < 1e-3:
        raise MeasureError(f"the hold nodes hold only {hold_start * 1e3:.3g} mV, too little to read their droop")
    if hold_end / hold_start <= 0:
        raise MeasureError("the hold nodes change sign in power-down")
    hold_droop = -math.log(hold_end / hold_start) / (T_RRL_END - T_RRL_PD - HOLD_SETTLE)
    return {"sense": sense, "gm3": gm3, "int_cm": int_cm, "cint_droop": droop,
            "cint_stored": start, "cint_droop_v": abs(start) - abs(end), "hold_droop": hold_droop,
            "hold_stored": hold_start, "hold_droop_v": abs(hold_start) - abs(hold_end)}


def edge_kick(table, bandwidth):
    """Output step at each chopper edge, from the 2 fchop component of the settled output.

    A step J every half period Th, decaying with the closed loop's tau, has a component at
    1/Th of 2 J / (Th sqrt(1/tau^2 + w^2)).
    """
    time = table["time"]
    vout = measure.column(table, "vout")
    _, second, _ = measure.ripple_components(time, vout, FCHOP, 4, time[-1])
    half = PERIOD / 2
    tau = 1 / (2 * math.pi * bandwidth)
    omega = 2 * math.pi * 2 * FCHOP
    return second * half * math.sqrt(1 / tau ** 2 + omega ** 2) / 2, second


def settle_delay(time, vout, start, stop, final, tau, level=0.01):
    """Dead time before a first-order settling of time constant tau, read where the
    residual last leaves `level` of the step between start and stop."""
    initial = measure.value_at(time, vout, start)
    step = final - initial
    if abs(step) < 1e-3:
        raise MeasureError(f"the output steps by only {step * 1e3:.3g} mV")
    residual = np.abs(final - vout) / abs(step) - level
    inside = (time >= start) & (time <= stop)
    outside = np.nonzero((residual > 0) & inside)[0]
    if outside.size == 0:
        raise MeasureError("the output is within the level from the start")
    k = outside[-1]
    if not inside[k + 1]:
        raise MeasureError("the output does not settle within the level before the window ends")
    crossing = time[k] + residual[k] / (residual[k] - residual[k + 1]) * (time[k + 1] - time[k])
    return crossing - start - tau * math.log(1 / level)


def count_rises(time, values, threshold, start, end):
    level = values > threshold
    rises = np.nonzero(level[1:] & ~level[:-1])[0] + 1
    return int(np.sum((time[rises] > start) & (time[rises] <= end)))


def reconnect_ticks(time, cint_on, clock, wake, vdd):
    """Rising clk edges from wake to the rise of cint_on, that edge included.

    clk is counted instead of tick, because at ff_hot tick passes a pulse of about 2 ns
    at the first clk fall after wake, and the wake counter takes it as a tick.
    """
    high = cint_on > vdd / 2
    after = np.nonzero(high & (time > wake))[0]
    if after.size == 0 or high[np.searchsorted(time, wake)]:
        raise MeasureError("cint_on does not rise after wake")
    rise = time[after[0]]
    return count_rises(time, clock, vdd / 2, wake, rise + 20e-9)


def startup_figures(table, gain, bandwidth, vdd):
    time = complete(table, T_START_END, "startup.txt")
    vout = measure.column(table, "vout")
    idd = measure.column(table, "idd")
    tau = 1 / (2 * math.pi * bandwidth)

    # raw offset and wake delay with the choppers held
    held = measure.period_mean(time, vout, FCHOP, 1, T_START_CHOP)
    offset_raw = held / gain - IMBALANCE
    delay = settle_delay(time, vout, T_START_WAKE, T_START_CHOP, held, tau)

    # offset that chopping leaves with the loop off
    loop_off = measure.period_mean(time, vout, FCHOP, 2, T_START_RRL)
    fed_back = (loop_off / gain - IMBALANCE) / offset_raw
    ripple_off = measure.ripple_amplitude(time, vout, FCHOP, 2, T_START_RRL)

    # integrator sign from its first move with both loops on
    vint = measure.column(table, "vint")
    moved = (measure.period_mean(time, vint, FCHOP, 1, T_START_END)
             - measure.period_mean(time, vint, FCHOP, 1, T_START_RRL))
    if moved == 0:
        raise MeasureError("the integrator does not move once the ripple loop is on")

    ticks = reconnect_ticks(time, measure.column(table, "cint_on"), measure.column(table, "clock"),
                            T_START_WAKE, vdd)
    return {
        "offset_raw": offset_raw,
        "offset_fed_back": fed_back,
        "wake_delay": delay,
        "reconnect_ticks": ticks,
        "output_cm": measure.period_mean(time, measure.column(table, "vcm"), FCHOP, 1, T_START_END),
        "idd_pd": measure.period_mean(time, idd, FCHOP, 1, T_START_WAKE - 0.1e-6),
        "idd_chop_off": measure.period_mean(time, idd, FCHOP, 2, T_START_CHOP),
        "idd_rrl_off": measure.period_mean(time, idd, FCHOP, 2, T_START_RRL),
        "idd_active": measure.period_mean(time, idd, FCHOP, 1, T_START_END),
        "ripple_off": ripple_off,
        "integrator_sign": math.copysign(1.0, moved * offset_raw),
    }


def wake_time(table, end, wake=T_WAKE):
    """Wake to 0.1% of the final output, read as espalto.post's wake figures are."""
    time = complete(table, end, "waveform")
    vout = measure.column(table, "vout")
    final = measure.period_mean(time, vout, FCHOP, 4, time[-1])
    return measure.settling_time(time, vout, FCHOP, wake, final, WAKE_TOL)


# The model

def model_parameters(gain, bandwidth, miller, rrl, startup):
    gm1 = 2 * math.pi * bandwidth * (1 + abs(gain)) * miller
    parameters = {
        "gain": gain,
        "bandwidth": bandwidth,
        "output_cm": startup["output_cm"],
        "offset_raw": startup["offset_raw"],
        "offset_fed_back": startup["offset_fed_back"],
        "rrl_sense": rrl["sense"] * abs(gain) / gm1,
        "integrator_gain": startup["integrator_sign"] * gm1 / rrl["gm3"],
        "integrator_cm": rrl["int_cm"],
        "cint_droop": rrl["cint_droop"],
        "hold_droop": rrl["hold_droop"],
        "wake_delay": startup["wake_delay"],
        "reconnect_ticks": float(startup["reconnect_ticks"]),
        "idd_active": startup["idd_active"],
        "idd_chop_off": startup["idd_chop_off"],
        "idd_rrl_off": startup["idd_rrl_off"],
        "idd_pd": startup["idd_pd"],
    }
    parameters.update(FIXED)
    return parameters


def sv_real(value):
    return f"{float(value):.12e}"


def defparams(parameters):
    lines = ["module model_parameters;"]
    lines += [f"    defparam espalto_model_wake_tb.dut.{name} = {sv_real(value)};" for name, value in parameters.items()]
    return "\n".join(lines + ["endmodule"]) + "\n"


def run_model(parameters, config):
    folder = config["folder"]
    (folder / "model_parameters.sv").write_text(defparams(parameters))

    timeline = {"supply": config["vdd"], "imbalance": IMBALANCE, "period": PERIOD, "t_release": T_RELEASE,
                "t_pd": T_PD, "t_wake": T_WAKE, "t_clock_stop": T_CLOCK_STOP,
                "t_clock_restart": T_CLOCK_RESTART, "t_end": T_END}
    command = ["iverilog", "-g2012", "-o", "model_wake.vvp", "-s", "espalto_model_wake_tb", "-s", "model_parameters"]
    command += [f"-Pespalto_model_wake_tb.{name}={sv_real(value)}" for name, value in timeline.items()]
    command += [str(ROOT / "model" / "espalto_model.sv"), str(ROOT / "model" / "espalto_model_wake_tb.sv"),
                "model_parameters.sv"]
    log("compiling the model")
    seconds = run(command, folder, "iverilog.log")
    log("running the model")
    seconds += run(["vvp", "-n", "model_wake.vvp", "-none"], folder, "vvp.log")
    return seconds


# Bench

def figures(config):
    folder = config["folder"]
    cpu = {}

    # block runs for the model's parameters
    cpu["ac"] = run_ngspice("ac", ac_deck(config), config)
    gain, bandwidth, miller = ac_figures(measure.read_table(folder / "ac.txt", "frequency"),
                                         measure.read_table(folder / "miller.txt", "frequency"))
    cpu["rrl"] = run_ngspice("rrl", rrl_deck(config), config)
    rrl = rrl_figures(measure.read_table(folder / "rrl.txt"))
    cpu["startup"] = run_ngspice("startup", startup_deck(config), config)
    startup = startup_figures(measure.read_table(folder / "startup.txt"), gain, bandwidth, config["vdd"])
    parameters = model_parameters(gain, bandwidth, miller, rrl, startup)

    # the transistors' wake
    cpu["wake"] = run_ngspice("wake", wake_deck(config), config)
    transistor_table = measure.read_table(folder / "wake.txt")
    transistor = wake_time(transistor_table, T_END)
    transistor_ticks = reconnect_ticks(transistor_table["time"], measure.column(transistor_table, "cint_on"),
                                       measure.column(transistor_table, "clock"), T_WAKE, config["vdd"])

    # the chopper edges' kick, read from the transistors' settled output
    parameters["edge_kick"], ripple_2f = edge_kick(transistor_table, bandwidth)

    # the model's wake
    cpu["model"] = run_model(parameters, config)
    model = wake_time(measure.read_table(folder / "model_wake.txt"), T_END)
    if transistor <= 0:
        raise MeasureError("the transistors' wake reads zero, so the error is undefined")

    return [
        ("gain", gain),
        ("bandwidth_khz", bandwidth / 1e3),
        ("miller_pf", miller * 1e12),
        ("output_cm_v", parameters["output_cm"]),
        ("offset_raw_mv", parameters["offset_raw"] * 1e3),
        ("offset_fed_back", parameters["offset_fed_back"]),
        ("ripple_off_mv", startup["ripple_off"] * 1e3),
        ("gm3_sense_us", rrl["sense"] * 1e6),
        ("gm3_us", rrl["gm3"] * 1e6),
        ("rrl_sense", parameters["rrl_sense"]),
        ("rrl_time_constant_us", miller / rrl["sense"] * 1e6),
        ("integrator_gain", parameters["integrator_gain"]),
        ("integrator_cm_v", parameters["integrator_cm"]),
        ("cint_stored_mv", rrl["cint_stored"] * 1e3),
        ("cint_droop_mv", rrl["cint_droop_v"] * 1e3),
        ("cint_droop_per_s", parameters["cint_droop"]),
        ("hold_stored_mv", rrl["hold_stored"] * 1e3),
        ("hold_droop_mv", rrl["hold_droop_v"] * 1e3),
        ("hold_droop_per_s", parameters["hold_droop"]),
        ("transistor_ripple_2f_uv", ripple_2f * 1e6),
        ("edge_kick_uv", parameters["edge_kick"] * 1e6),
        ("wake_delay_us", parameters["wake_delay"] * 1e6),
        ("reconnect_ticks", startup["reconnect_ticks"]),
        ("transistor_reconnect_ticks", transistor_ticks),
        ("idd_active_ua", parameters["idd_active"] * 1e6),
        ("idd_chop_off_ua", parameters["idd_chop_off"] * 1e6),
        ("idd_rrl_off_ua", parameters["idd_rrl_off"] * 1e6),
        ("idd_pd_na", parameters["idd_pd"] * 1e9),
        ("model_wake_us", model * 1e6),
        ("transistor_wake_us", transistor * 1e6),
        ("wake_error_pct", 100 * abs(model - transistor) / transistor),
        ("cpu_blocks_s", cpu["ac"] + cpu["rrl"] + cpu["startup"]),
        ("cpu_transistor_wake_s", cpu["wake"]),
        ("cpu_model_s", cpu["model"]),
    ]


def main():
    try:
        config = settings()
        log(f"corner {config['corner']}, {config['vdd']} V, {config['temp']} C, in {config['folder']}")
        results = figures(config)
    except (BenchError, MeasureError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # print only once every figure is known
    for name, value in results:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0
