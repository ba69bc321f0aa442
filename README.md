# Espalto

Espalto is a chopper-stabilized bridge amplifier IP on SKY130 for a duty-cycled pressure-sensor
chip. It amplifies the output of a 5 kOhm resistive Wheatstone bridge by 40 dB into a 10 pF
converter input, holds its input offset within 30 uV without trim, and wakes from power-down to
a settled reading within 150 us. It runs from 1.62 to 1.98 V and from -40 to 85 C.

The top level `espalto` holds the amplifier `espalto_core` and the test-mode sequencer
`espalto_seq`, which steps the amplifier through chopping off, ripple loop off and normal on a
tester's strobe and routes an integrator output to a test pin. A real-number SystemVerilog model
of `espalto_core` (`model/espalto_model.sv`) serves system simulation, and a Python procedure
(`espalto/production_test.py`) tests each part through the test mode. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

The amplifier is fully differential, in inverting resistive feedback. A chopped folded cascode
with an nfet_01v8_lvt pair drives a Miller-compensated second stage. An AC-coupled ripple-reduction
loop (RRL) senses the chopper ripple at the output through 1 pF capacitors, passes it through a
cascoded current buffer and a demodulating chopper into two integrators, and cancels the input
stage's offset current at the fold nodes with a correction transconductor (Gm3). A sample-and-hold
between each integrator and Gm3 (6 pF tracking in ph1, shared with 1 pF on Gm3's gate in ph2)
keeps the integrators' own 200 kHz triangle away from Gm3, so the loop adds no ripple of its own.

```
 bridge --Rin--+---------------------- Rf ----------------------------+
 (inp, inn)    | sp, sn                                               |
               v                                                      |
              CH1 -> LVT pair -> fold -> cascodes -> o1 -CH2-> m -> second stage (Cm) -+-> outp, outn -> 10 pF
                                  ^                                ^                   |
                                  |                                +------ CMFB <------+
                                 Gm3 <-- hold <-- integrators (Cint) <-CH3-- current buffer <-- Cs
                                 (hold and Cint isolated in power-down)
  clk -> gate on pd and chop_en -> non-overlapping ph1, ph2 for CH1, CH2, CH3; tick
  tick, rst_n, tm_strobe -> espalto_seq -> chop_en, rrl_en, atest_en
  ibias 5 uA -> bias mirrors -> gated bias voltages for every block
```

## Results

Every figure below is from `.ci/run` on a clean clone of commit 39bf83c, which signs off the five
configurations in `signoff/` side by side, recorded in [runs/signoff.md](runs/signoff.md) with
every corner and sample. In the whole circuit (`signoff/espalto.toml`) and the ripple-loop range
bench (`signoff/ripple_range.toml`) the input stage is the C-only extraction of its drawn layout,
the clock generator's and the sequencer's kit cells come from the kit's extracted layout, and the bias, second stage,
CMFB, ripple loop and feedback network are their xschem schematics with estimated wire loads;
the Source column says so. signoff's own table calls such a run "on the schematic" because some
cells are schematics. The worst value over the corners and samples that the row names is shown.
The model row compares the real-number model with that circuit, and the logic rows are from
Icarus and the OpenROAD flow. The rows of the four project configurations (sequencer on the
transistors, ripple-loop range, input stage alone, clock generator) follow the locked rows. The
offset and ripple rows are judged on CI's fixed draw of 8 samples a corner. Two draws of 30
samples on the same circuit, [runs/hold_draws.md](runs/hold_draws.md), at ss_cold and tt, met
both rows and the ripple row's 30 dB stretch on all 60 samples (offsets -8.95 to 9.33 uV, least
ripple reduction 38.85 dB), and so did two more with seeds 23 and 24,
[runs/floor_draws.md](runs/floor_draws.md) (offsets -9.18 to 4.87 uV, least 31.86 dB). The model row is missed at three corners and stands in
`signoff/pending`, so `signoff/espalto.toml` ends in SIGNOFF OPEN; the other four configurations
end in SIGNOFF PASS.

| Row | Limit | Worst figure | Where | Status | Source | Run |
|---|---|---|---|---|---|---|
| Closed-loop gain, bridge to output, at typical | at least 39.8, at most 40.2 dB | 39.999 dB | tt | met | extracted input stage, other leaves schematic | runs/signoff.md, signoff/espalto.toml |
| Closed-loop gain, bridge to output, every corner | at least 39.5, at most 40.5 dB | 39.71 dB | ss_cold | met | extracted input stage, other leaves schematic | runs/signoff.md, signoff/espalto.toml |
| Input offset without trim, every mismatch sample | at least -30, at most 30 uV | 6.1127 uV (CI); 9.33 uV (draws of 30) | ss_cold sample 8; tt sample 29 of seed 22 | met | extracted input stage, other leaves schematic | runs/signoff.md, signoff/espalto.toml; runs/hold_draws.md, runs/floor_draws.md |
| Output ripple at 200 kHz, loop off over loop on, same sample | at least 20 dB | 32.067 dB (CI); 31.86 dB (draws of 30) | tt sample 8; tt sample 8 of seed 24 | met | extracted input stage, other leaves schematic | runs/signoff.md, signoff/espalto.toml; runs/floor_draws.md |
| Output ripple reduction, stretch goal | at least 30 dB | 32.067 dB (CI); 31.86 dB (draws of 30) | tt sample 8; tt sample 8 of seed 24 | met (stretch) | extracted input stage, other leaves schematic | runs/signoff.md, signoff/espalto.toml; runs/floor_draws.md |
| Input noise at 10 Hz at the bridge output, bridge included (estimate) | at most 35 nV/rtHz | 33.012 nV/rtHz | ss_hot | met | extracted input stage, other leaves schematic | runs/signoff.md, signoff/espalto.toml |
| Closed-loop -3 dB bandwidth | at least 20 kHz | 44.648 kHz | ss_hot | met | extracted input stage, other leaves schematic | runs/signoff.md, signoff/espalto.toml |
| Wake-up after 1 ms power-down, 2.5 mV bridge signal, output averaged over one clk period, to 0.1% of the final output | at most 150 us | 38.998 us | ss_hot | met | extracted input stage, other leaves schematic | runs/signoff.md, signoff/espalto.toml |
| Wake-up after 1 ms power-down, 2.5 mV bridge signal, output averaged over one clk period, to 0.05% of the final output | at most 150 us | 42.393 us | ss_hot | met (stretch) | extracted input stage, other leaves schematic | runs/signoff.md, signoff/espalto.toml |
| Active supply current | at most 240 uA | 211.48 uA | tt | met | extracted input stage, other leaves schematic, sequencer of kit cells | runs/signoff.md, signoff/espalto.toml |
| Power-down supply current | at most 500 nA | 127.44 nA | ff_hot | met | extracted input stage, other leaves schematic, sequencer of kit cells | runs/signoff.md, signoff/espalto.toml |
| Phase margin of the differential feedback loop | at least 45 deg | 87.926 deg | ss_cold | met | extracted input stage, other leaves schematic | runs/signoff.md, signoff/espalto.toml |
| Phase margin of the common-mode feedback loop | at least 45 deg | 62.344 deg | tt | met | extracted input stage, other leaves schematic | runs/signoff.md, signoff/espalto.toml |
| Phase margin of the ripple-loop integrator, differential and common mode | at least 45 deg | 80.728 deg | ff_hot | met | extracted input stage, other leaves schematic | runs/signoff.md, signoff/espalto.toml |
| Start-up from the supply ramp to 0.1% of the final output, sequencer held in reset during the ramp | at most 1000 us | 87.728 us | ss_hot | met | extracted input stage, other leaves schematic | runs/signoff.md, signoff/espalto.toml |
| Output ripple at 200 kHz, loop off over loop on, with 10 mV of input-pair offset in either sign | at least 20 dB | 79.49 dB | ss_hot offset_mv=10 | met | extracted input stage, other leaves schematic | runs/signoff.md, signoff/ripple_range.toml |
| Input offset left by the ripple loop, with 10 mV of input-pair offset in either sign | at least -30, at most 30 uV | 5.3657 uV | ss_hot offset_mv=-10 | met | extracted input stage, other leaves schematic | runs/signoff.md, signoff/ripple_range.toml |
| Systematic input offset of the drawn stage, choppers held in ph1, against the specification's input offset limit | at least -30, at most 30 uV | -0.01494 uV | tt | met | drawn stage, extracted | runs/signoff.md, signoff/input_stage.toml |
| Chopper phase pulses shorter than 2 us, over stops, starts and power-down | at most 0 | 0 | tt | met | netlist of extracted kit cells | runs/signoff.md, signoff/clockgen.toml |
| Non-overlap of ph1 and ph2 at half swing, both gaps, every edge | at least 1 ns | 1.5 ns | ff_hot | met | netlist of extracted kit cells | runs/signoff.md, signoff/clockgen.toml |
| Non-overlap of ph1 and ph2 from 10% to 10% of the swing | at least 0 ns | 0.9 ns | ff_hot | met | netlist of extracted kit cells | runs/signoff.md, signoff/clockgen.toml |
| Falling phase edges measured, exactly the 30 that the bench's modes allow | at least 30, at most 30 | 30 | tt | met | netlist of extracted kit cells | runs/signoff.md, signoff/clockgen.toml |
| Phases not held straight (ph1 high, ph2 low) while chopping is off or in power-down | at most 0 | 0 | tt | met | netlist of extracted kit cells | runs/signoff.md, signoff/clockgen.toml |
| tick pulses in power-down | at most 0 | 0 | tt | met | netlist of extracted kit cells | runs/signoff.md, signoff/clockgen.toml |
| tick pulses while chopping is off, one for each of the 4 clk periods | at least 4, at most 4 | 4 | tt | met | netlist of extracted kit cells | runs/signoff.md, signoff/clockgen.toml |
| Latest rise of cint_on after wake, in ticks, -1 for a rise off a tick edge | at least 2, at most 2 | 2 | tt | met | netlist of extracted kit cells | runs/signoff.md, signoff/clockgen.toml |
| Earliest rise of cint_on after wake, in ticks | at least 2 | 2 | tt | met | netlist of extracted kit cells | runs/signoff.md, signoff/clockgen.toml |
| Wrong static levels of int_rst, cint_on and pd_b in each mode | at most 0 | 0 | tt | met | netlist of extracted kit cells | runs/signoff.md, signoff/clockgen.toml |
| Clock generator current in power-down, clk running | at most 100 nA | 46.004 nA | ff_hot | met | netlist of extracted kit cells | runs/signoff.md, signoff/clockgen.toml |
| Model against transistors, wake-up time | at most 15 % | 42.851 % | ss_hot | missed (pending) | model against extracted input stage, other leaves schematic | runs/signoff.md, signoff/espalto.toml |
| Sequencer bench failures | at most 0 | 0 | tt (Icarus) | met | RTL and model | runs/signoff.md, signoff/espalto.toml |
| Sequencer outputs unknown after reset | at most 0 | 0 | tt (Icarus) | met | RTL | runs/signoff.md, signoff/espalto.toml |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 2497.1 ns | slow and fast Liberty | met | routed sequencer | runs/signoff.md, signoff/espalto.toml |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.217 ns | fast Liberty | met | routed sequencer | runs/signoff.md, signoff/espalto.toml |
| Routing violations after detailed routing | at most 0 | 0 | | met | routed sequencer | runs/signoff.md, signoff/espalto.toml |
| Test-mode states missing, out of order, with wrong enables or a wrong tick count | at most 0 | 0 | every corner | met | RTL in d_cosim, extracted input stage, other leaves schematic | runs/signoff.md, signoff/sequencer.toml |
| Ticks by which the longest test-mode state outlasts its count | at most 0 | 0 | every corner | met | RTL in d_cosim, extracted input stage, other leaves schematic | runs/signoff.md, signoff/sequencer.toml |
| atest against the integrator output, 10 pF and 10 MOhm tester load | at most 1 mV | 0.748 mV | ss_cold | met | RTL in d_cosim, extracted input stage, other leaves schematic | runs/signoff.md, signoff/sequencer.toml |
| atest in normal, released | at most 10 mV | 0.288 mV | ff_hot | met | RTL in d_cosim, extracted input stage, other leaves schematic | runs/signoff.md, signoff/sequencer.toml |
| Fall of atest after a sequence against the tester load's own decay | 90 to 110 % | 99.757 % | ss_cold | met | RTL in d_cosim, extracted input stage, other leaves schematic | runs/signoff.md, signoff/sequencer.toml |
| Limits missed by the production test on the sequencer bench's record | at most 0 | 0 | every corner | met | RTL in d_cosim, extracted input stage, other leaves schematic | runs/signoff.md, signoff/sequencer.toml |
| Raw offset read by the production test, 3 mV emulated | 2.7 to 3.3 mV | 3.1157 mV | ss_hot | met | RTL in d_cosim, extracted input stage, other leaves schematic | runs/signoff.md, signoff/sequencer.toml |
| Ripple reduction read by the production test from the ripple-loop-off state, 3 mV emulated | at least 20 dB | 75.065 dB | ss_hot | met | RTL in d_cosim, extracted input stage, other leaves schematic | runs/signoff.md, signoff/sequencer.toml |

Noise is an estimate: a `.noise` run with the choppers held, folded at the odd harmonics of
200 kHz (ngspice has no periodic noise analysis, and its devices are silent in a transient).

## Ports of espalto

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | bridge outputs, common mode VDD/2 |
| outp, outn | output | to the converter, common mode VDD/2 |
| ibias | input | 5 uA bias current, sunk to vss in every mode |
| clk | input | 200 kHz chopper clock, may run in power-down |
| pd | input | power-down, high active |
| rst_n | input | clears the sequencer to normal, low active; hold it low, or pd high, until the supply is up, because the sequencer has no power-on reset |
| tm_strobe | input | a rising edge starts one test-mode sequence |
| atest | analog | one ripple-loop integrator output during a sequence, released otherwise |
| tick | output | one pulse a chopper cycle, stopped by pd, never by chop_en |

`espalto_core` has the same ports, with chop_en, rrl_en and atest_en in place of rst_n and
tm_strobe: chop_en low holds every chopper straight and resets the integrators, rrl_en low resets
the integrators while Gm3 keeps its bias, and atest_en closes the test switch.

A strobe passes two flops on tick, and the sequence starts on the third tick after it. It runs
chopping off (chop_en and rrl_en low) for 8 ticks, ripple loop off (rrl_en low) for 8 and loop on
for 24, each with atest_en high, and then returns to normal. A strobe in power-down or during a
sequence is ignored, pd during a sequence returns the sequencer to normal, and rst_n clears it.

Leaving power-down, the chopper clock restarts on a whole phase and the integrating capacitors
are reconnected on the second tick, once their amplifiers are biased. In power-down the bias is
off, the CMFB reference divider is open, o1 and m are pulled to vss so that the outputs float at
the bridge common mode through Rf, and each Cint is isolated by T-switches whose middle nodes are
held at sp and sn.

## Using this repository

You need the tools that the project's checks run on: `signoff` (the project's sign-off command,
installed on the build machine), ngspice, xschem, Magic, Icarus Verilog, Yosys with its built-in
read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3 with numpy,
scipy and pytest, and the SKY130 PDK under `$PDK_ROOT`. The datasheet's plots also need
matplotlib, and the schematic pictures xvfb and ImageMagick; CI makes neither. `signoff` is the
sign-off: its last line says SIGNOFF PASS, OPEN, PARTIAL or FAIL, and only SIGNOFF PASS is signed
off. Every row that is not met yet, and every part of the specification not yet built, is listed
in `signoff/pending`, which CI prints.

On a fresh machine, run the whole circuit at typical and print its figures with

    make typical

and run the tests (unit tests, the whole sign-off on every configuration in `signoff/`, and the
list of open items) with

    make check

`.ci/run` installs Icarus and Yosys where they are missing and the Python packages, and calls
`make check`. While you design, run one bench at one corner, for example
`make sim BENCH=chop CORNER=ss_cold`.

To judge a part with the production test, record its differential output and atest through one
test-mode sequence and run

    python3 -m espalto.production_test --file RECORD --t-strobe T --t-clock T0 --supply VDD

where T is the time the strobe rose and T0 the time of any rising clk edge (doc/datasheet.rst,
"Production test").

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and their symbols |
| spice/ | the clock generator (kit standard cells, simulated from their extracted layout), the top level `espalto_core`, which includes it, the top level `espalto` with the sequencer, and the sequencer's d_cosim view |
| rtl/ | the test-mode sequencer `espalto_seq` and its wrapper for d_cosim |
| model/ | the real-number model `espalto_model` and its testbenches for wake and test mode |
| flow/ | the sequencer's OpenROAD flow script with its settings and constraints, and the script that turns its synthesised netlist into SPICE |
| layout/ | the Magic script that draws the input stage with the kit's device generators |
| benches/ | ngspice testbenches, the sequencer's Icarus benches and the model bench; `clockgen.sp` is the clock generator's bench in `signoff/clockgen.toml`, and `rrl_unit.sp` is a block bench, run outside CI with `signoff sim benches/blocks.toml rrl_unit --corner CORNER` |
| espalto/ | measurement code that the benches' post scripts run, the model bench and the production test |
| tests/ | pytest tests of the measurement code, the model bench and the production test, inputs in tests/cases/; `tests/faults/` holds the planted faults that the configurations apply to a copy |
| signoff/ | the locked limits, the sign-off configurations (`espalto.toml` for the whole circuit, the model and the sequencer's logic, `sequencer.toml` for the sequencer on the transistors, `ripple_range.toml` for the ripple loop's correction range, `input_stage.toml` for the drawn input stage alone, `clockgen.toml` for the clock generator) and the open items |
| runs/ | recorded runs, and the scripts that made their tables (`draw_table.py`, `bias_spread.py`) |
| doc/ | datasheet, design review, design notes, the plots with the scripts that make them (`plot_datasheet.py`, `plot_schematics.sh`, `plot_layout.py`) |

## Status

This is the third release. It adds the real-number model with its bench, which takes the model's
parameters from block runs at each corner and compares its wake with the transistors'; the
test-mode sequencer with its self-checking Icarus bench, reset test, synthesised netlist of kit
cells (in the supply bench, for its leakage) and OpenROAD flow; the sequencer run through d_cosim
in the whole circuit at every corner (`signoff/sequencer.toml`), on whose record the production
test is also run; the datasheet; the four remaining leaf schematics redrawn with wires, each
netlist byte-identical (`runs/*_redraw.md`); and three planted faults, two in circuits and one in
the logic. The clock generator, the ripple loop's correction range, the drawn input stage and
the crossing corners are as in the second release (`signoff/clockgen.toml`,
`signoff/ripple_range.toml`, `signoff/input_stage.toml`, `runs/crossings.md`), and the new
benches met their rows at the crossing corners too (`runs/crossings_third_release.md`).

Since the third release, a sample-and-hold stands between each ripple-loop integrator and Gm3,
so the integrators' own 200 kHz triangle no longer reaches the output. On CI's draw the loop no
longer adds to the output's 400 kHz component, the move of the output mean when the loop turns on
fell from up to 14 uV to about 1 uV at most corners, and the offsets' span from -9.0 to 14.1 uV
to -2.3 to 6.1 uV (`runs/ripple_hold.md`). The chop bench now prints the 400 kHz component and
the peak-to-peak with the loop off and on, the wake bench the hold nodes' droop, and the sequencer
bench on the transistors holds the loop-off ripple as a row. The offset from the two sides'
feedback-ratio mismatch was measured (`runs/feedback_ratio.md`).

The 200 kHz ripple left with the loop on, 4.0 to 30.1 uV at the output on CI's draw, was taken
apart on copies of the chop decks (`runs/ripple_attempts.md`, doc/design_notes.rst "The 200 kHz
floor after the hold"). Its quadrature part does not come through the ripple loop; without
mismatch the whole floor, and the 400 kHz step, come from the drawn input stage's unequal
capacitance, most of it on the summing nodes, and vanish when every capacitor equals its mirror.
Three attempts did not reach the 1.5 uV aim: the summing nodes' voltage difference set to zero
(attempt 8) and two redraws of the stage's trunks (attempts 9 and 10), none of them kept. A
mirrored stage with that voltage at zero and ideal input switches still leaves 0.2 to 6.3 uV
from the devices' mismatch, so the floor stays in `signoff/pending` with its best figure.

Still open, as listed in `signoff/pending`: the ripple loop's floor (1.5 uV wanted, 4.0 to 30.1 uV
on CI's draw, though the ripple row itself is met on every sample), the sequencer's
power-down and reset cases on the transistors (run on the model only), the wake counter, which
reconnects Cint on the first tick instead of the second at tt and ff_hot in whole-core runs,
the model's wake, which no longer follows the transistors' within 15% at tt, ss_hot and ff_hot
since the hold, the 400 kHz aim of 20 uV (9.3 to 89 uV, a step at every chopper edge from the
drawn input stage's unequal capacitance on the summing nodes, there with the loop off too), a
wider Rin or a tighter output common mode against the feedback-ratio term, and CI's time on
a slower build machine, where the same benches took 67 minutes and 499 CPU minutes and the wake
runs ran past signoff's 30-minute time-out (`runs/cpu_time.md`).