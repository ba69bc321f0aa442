# Generator of the synthetic bench waveforms
#
# This script wrote gain.txt, chop.txt, chop_release.txt, wake.txt and noise.txt in this folder.
# Run it from anywhere to write them again; the seed is fixed, so the files
# do not change. The figures each file must give are in tests/test_post.py.

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FCHOP = 200e3
PERIOD = 1.0 / FCHOP


def time_grid(end, events, points_per_period=20, seed=1):
    """Jittered time steps like ngspice's, with every event and ripple corner included."""
    rng = np.random.default_rng(seed)
    step = PERIOD / points_per_period
    base = np.arange(0.0, end, step)
    jitter = rng.uniform(-0.3, 0.3, base.size) * step
    jitter[0] = 0.0
    corners = np.arange(0.0, end, PERIOD / 2) + PERIOD / 4
    return np.unique(np.concatenate((base + jitter, corners, events, [end])))


def triangle(time, amplitude):
    """Zero-mean triangle at FCHOP, in phase with a sine, corners at T/4 and 3T/4."""
    phase = np.mod(time * FCHOP + 0.25, 1.0) - 0.25
    return amplitude * (1.0 - 4.0 * np.abs(phase - 0.25))


def write(name, columns):
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    with open(HERE / name, "w") as out:
        out.write(" " + "".join(f"{n:<16s}" for n in names) + "\n")
        for row in data:
            out.write(" " + " ".join(f"{v: .8e}" for v in row) + " \n")
    print(f"wrote {name}: {len(data)} rows")


def step_response(time, start, tau):
    """Zero before start, then 1 - exp(-(t - start)/tau)."""
    elapsed = np.clip(time - start, 0.0, None)
    return np.where(time > start, -np.expm1(-elapsed / tau), 0.0)


def make_gain():
    # +1 mV then -0.5 mV at the input, gain 100.5, 3 mV output offset, triangle ripple
    t_switch, end = 40e-6, 80e-6
    time = time_grid(end, [t_switch])
    vin = np.where(time < t_switch, 1e-3, -0.5e-3)
    vin[np.searchsorted(time, t_switch)] = 1e-3
    vout = 100.5 * vin + 3e-3 + triangle(time, 20e-3)
    write("gain.txt", {"time": time, "vout": vout, "vin": vin})


def make_chop():
    # +12 uV offset, triangle ripple of 30 mV peak before t_on; after it a 3 mV sine, a
    # 0.4 mV sine at twice the chopper frequency and a 0.5 mV move of the mean (5 uV at the input)
    t_on, end = 50e-6, 100e-6
    time = time_grid(end, [t_on], points_per_period=40)
    loop_off = np.where(time <= t_on, 1.0, np.exp(-(time - t_on) / 1e-6))
    vout = 100 * 12e-6 + loop_off * triangle(time, 30e-3) \
        + (1 - loop_off) * (3e-3 * np.sin(2 * math.pi * FCHOP * time + 0.7)
                            + 0.4e-3 * np.sin(4 * math.pi * FCHOP * time) + 0.5e-3)

    # integrator rising to 50 mV with tau 2 us, chopper ripple on top
    vint = 50e-3 * step_response(time, t_on, 2e-6) + triangle(time, 5e-3)
    write("chop.txt", {"time": time, "vout": vout, "vint": vint})


def make_chop_release():
    # The ripple loop's integrator at a small step: 0.1 mV before t_on, a step to -2 mV at the
    # release of its reset, then a first-order settling (tau 5 us) to -0.2 mV, ripple on top.
    # The release step lies past the final value in the direction of the whole step.
    t_on, end = 50e-6, 120e-6
    time = time_grid(end, [t_on, t_on + 1e-9], points_per_period=40)
    released = np.where(time > t_on, 1.0, 0.0)
    vint = 0.1e-3 + released * (-2.1e-3 + 1.8e-3 * step_response(time, t_on, 5e-6)) \
        + triangle(time, 0.5e-3)
    vout = 100 * 12e-6 + triangle(time, 3e-3) * np.where(time <= t_on, 1.0, 0.1)
    write("chop_release.txt", {"time": time, "vout": vout, "vint": vint})


def make_wake():
    # power-up with tau 4 us, power-down at 80 us, wake at 120 us with tau 5 us
    t_pd, t_wake, end = 80e-6, 120e-6, 220e-6
    time = time_grid(end, [t_pd, t_wake])
    level = 0.5
    vout = np.where(time <= t_pd, level * step_response(time, 0.0, 4e-6), 0.0)
    collapse = level * np.exp(-np.clip(time - t_pd, 0, None) / 1e-6)
    vout = np.where((time > t_pd) & (time <= t_wake), collapse, vout)
    vout = np.where(time > t_wake, level * step_response(time, t_wake, 5e-6), vout)
    running = (time <= t_pd) | (time > t_wake)
    vout = vout + np.where(running, triangle(time, 2e-3), 0.0)

    # Cint holds 40 mV and droops linearly by 1.5 mV while powered down
    powered_down = np.clip((time - t_pd) / (t_wake - t_pd), 0.0, 1.0)
    vcint = 40e-3 - 1.5e-3 * powered_down

    # the hold nodes keep 7 mV between them and lose 0.2 mV, and their mean falls by 30 mV
    vhold = 7e-3 - 0.2e-3 * powered_down
    vhold_cm = 0.9 - 30e-3 * powered_down
    write("wake.txt", {"time": time, "vout": vout, "vcint": vcint, "vhold": vhold, "vhold_cm": vhold_cm})


def make_noise():
    # 20 nV/rtHz white with a 1/f corner at 200 kHz, 1 Hz to 100 MHz
    frequency = np.logspace(0, 8, 81)
    inoise = 20e-9 * np.sqrt(1 + 200e3 / frequency)
    write("noise.txt", {"frequency": frequency, "inoise": inoise})


if __name__ == "__main__":
    make_gain()
    make_chop()
    make_chop_release()
    make_wake()
    make_noise()
