# Sign-off runs

## Wake reading and rst_n at power-up

`.ci/run` on a clean clone of commit f805657 (`git clone` into /tmp, empty HOME), 2026-12-25,
alone on an 8-core build machine (KVM, Intel Xeon family 6 model 85 at 2.0 GHz): exit 2 after
67 minutes 32 seconds of wall time and 29,936 s of user time (`/usr/bin/time -v` around it,
`runs/cpu_time.md`). The commit changes only README.md, doc/datasheet.rst and
doc/design_review.rst against fe972fd, whose circuits, benches and configurations are those of
089829f's passing run above. 123 tests passed, and the last lines were

    SIGNOFF PASS clockgen: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
    SIGNOFF FAIL espalto (not signed off): 1 passed; failed: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS input_stage: 5 passed; not applicable: lock, lef, rebuilt, goals
    SIGNOFF PASS ripple_range: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
    SIGNOFF PASS sequencer: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults

`signoff/espalto.toml` failed because the four wake runs had not finished after signoff's
30-minute time-out of a run, so the wake, wake stretch and start-up rows were not measured;
`make check` stopped there and did not print `signoff/pending`. Every other row of every
table is identical to 39bf83c's below, compared line by line with each run's
`build/signoff/NAME/spec/table.md`, the model row missed as before and the three planted faults
caught. The machine is slower: every bench of more than 2 s took 1.8 to 4.1 times its wall time in 39bf83c's run
(`runs/cpu_time.md`). The wake bench at tt, run alone afterwards on the idle machine with
`signoff sim signoff/espalto.toml wake --corner tt`, took 1,405 s of wall time against a mean
of 464 s under full load in 39bf83c's run, and printed wake 31.487 us, wake to 0.05% 37.648 us and
start-up 57.705 us, which the datasheet gives at tt as 31.5, 37.6 and 57.7 us. The other three corners were not run again, and
CI was not run again on f805657. The README and the datasheet keep citing 39bf83c's run.

`.ci/run` ran again on a clean clone of commit 5cea99b, which adds this record, the row
`ci_time` of `signoff/pending` and a clause of the README's open list, on the same machine,
alone: exit 0 after 57 minutes 21 seconds of wall time and 25,633 s of user time, 123 tests
passed, the same five last lines as 39bf83c's below, and every table identical to 39bf83c's,
compared line by line. Its four wake runs took 1,066 to 1,149 s, within the 30-minute time-out
that f805657's had run past. The commit that records it changes runs/ only.

## The 200 kHz floor

`.ci/run` on a clean clone of commit 39bf83c (`git clone` into /tmp, empty HOME), 2026-12-24,
alone on the 8-core build machine: exit 0 after 25 minutes 4 seconds of wall time and 11,168 s
of user time (`/usr/bin/time -v` around it, `runs/cpu_time.md`). The circuit is that of commit
c82a551; commit 3796d12 cut the chop bench's window to 180 us with the loop on from 60 us and the
ripple-range bench's to 160 us, and the commits after it add records and documents and change
the reasons of two rows of `signoff/pending`. The last lines were

    SIGNOFF PASS clockgen: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
    SIGNOFF OPEN espalto (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS input_stage: 5 passed; not applicable: lock, lef, rebuilt, goals
    SIGNOFF PASS ripple_range: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
    SIGNOFF PASS sequencer: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults

`signoff/espalto.toml` is OPEN for the model row alone, as before, and the three planted faults
were caught. Against c82a551's run (tables compared row by row) only four figures moved, all
with the shorter windows: the offset's extremes by under 0.001 uV, the ripple reduction's least
from 32.068 to 32.067 dB, the ripple-range bench's least reduction from 74.959 to 79.49 dB and
its offset from 5.4422 to 5.3657 uV. The loop-on ripple at 200 kHz, which the floor concerns, is
7.48 to 26.51 uV at tt, 4.03 to 17.84 uV at ss_cold, 8.20 to 30.10 uV at ss_hot and 7.37 to
27.78 uV at ff_hot, and the 400 kHz component with the loop on 9.3 to 89.0 uV
(`python3 runs/draw_table.py --ripple` on the run folder). The tables are copied unchanged from
each run's `build/signoff/NAME/spec/table.md`. `.ci/run` ran again, alone on the machine, on a clean clone of commit 089829f, which adds an
experiment variant to `runs/quadrature_variants.py`, the reasons of two rows of `signoff/pending`,
records and documents: exit 0 after 25 minutes 58 seconds of wall time and 11,593 s of user time,
the same five last lines, 123 tests passed, and every table identical to 39bf83c's, compared file
by file. The commit that records it changes runs/ only.

### signoff/espalto.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop gain, bridge to output, at typical | at least 39.8, at most 40.2 | 39.999 | dB | tt | 39.999 | 39.999 | met on the schematic |
| Closed-loop gain, bridge to output, every corner | at least 39.5, at most 40.5 | 39.71 | dB | ss_cold | 39.71 | 40.14 | met on the schematic |
| Input offset without trim, every mismatch sample | at least -30, at most 30 | 6.1127 | uV | ss_cold sample 8 | -2.2899 | 6.1127 | met on the schematic |
| Output ripple at 200 kHz, loop off over loop on, same sample | at least 20 | 32.067 | dB | tt sample 8 | 32.067 | 86.088 | met on the schematic |
| Output ripple reduction, stretch goal | at least 30 | 32.067 | dB | tt sample 8 | 32.067 | 86.088 | met on the schematic (stretch) |
| Input noise at 10 Hz at the bridge output, bridge included (estimate) | at most 35 | 33.012 | nV/rtHz | ss_hot | 22.604 | 33.012 | met on the schematic |
| Closed-loop -3 dB bandwidth | at least 20 | 44.648 | kHz | ss_hot | 44.648 | 74.04 | met on the schematic |
| Wake-up after 1 ms power-down, to 0.1% of the final output | at most 150 | 38.998 | us | ss_hot | 14.794 | 38.998 | met on the schematic |
| Wake-up after 1 ms power-down, to 0.05% of the final output | at most 150 | 42.393 | us | ss_hot | 18.036 | 42.393 | met on the schematic (stretch) |
| Active supply current | at most 240 | 211.48 | uA | tt | 211.48 | 211.48 | met on the schematic |
| Power-down supply current | at most 500 | 127.44 | nA | ff_hot | 127.44 | 127.44 | met on the schematic |
| Phase margin of the differential feedback loop | at least 45 | 87.926 | deg | ss_cold | 87.926 | 88.064 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 45 | 62.344 | deg | tt | 62.344 | 65.858 | met on the schematic |
| Phase margin of the ripple-loop integrator, differential and common mode | at least 45 | 80.728 | deg | ff_hot | 80.728 | 83.402 | met on the schematic |
| Start-up from the supply ramp to 0.1% of the final output | at most 1000 | 87.728 | us | ss_hot | 52.122 | 87.728 | met on the schematic |
| Model against transistors, wake-up time | at most 15 | 42.851 | % | ss_hot | 7.5072 | 42.851 | missed on the schematic |
| Sequencer bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 2497.1 | ns | tt | 2497.1 | 2497.1 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.217 | ns | tt | 0.217 | 0.217 | met |
| Routing violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |

### signoff/sequencer.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Test-mode states missing, out of order, with wrong enables or with a wrong tick count, one strobed sequence with the RTL in d_cosim | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Ticks by which the longest test-mode state outlasts its count | at most 0 | 0 | ticks | tt | 0 | 0 | met on the schematic |
| atest against the ripple-loop integrator output, worst one-period mean in the three test states, 10 pF and 10 MOhm tester load | at most 1 | 0.74838 | mV | ss_cold | 0.02621 | 0.74838 | met on the schematic |
| atest in normal before the strobe, released to the tester load | at most 10 | 0.28793 | mV | ff_hot | 0.11293 | 0.28793 | met on the schematic |
| Fall of atest after the sequence, against the 100 us decay of the tester load alone | at least 90, at most 110 | 99.757 | % | ss_cold | 99.757 | 99.817 | met on the schematic |
| Limits missed by the production test on the sequence, offset and ripple reduction | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Raw offset read by the production test in the chopping-off state, 3 mV emulated | at least 2.7, at most 3.3 | 3.1157 | mV | ss_hot | 2.9374 | 3.1157 | met on the schematic |
| Ripple reduction read by the production test, ripple-loop-off state against loop on, 3 mV emulated | at least 20 | 75.065 | dB | ss_hot | 75.065 | 87.502 | met on the schematic |

### signoff/ripple_range.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output ripple at 200 kHz, loop off over loop on, with 10 mV of input-pair offset in either sign | at least 20 | 79.49 | dB | ss_hot offset_mv=10 | 79.49 | 97.407 | met on the schematic |
| Input offset left by the ripple loop, with 10 mV of input-pair offset in either sign | at least -30, at most 30 | 5.3657 | uV | ss_hot offset_mv=-10 | -4.4327 | 5.3657 | met on the schematic |

### signoff/input_stage.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Systematic input offset of the drawn stage, choppers held in ph1, against the specification's input offset limit | at least -30, at most 30 | -0.01494 | uV | tt | -0.01494 | 3.7603e-06 | met |

### signoff/clockgen.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chopper phase pulses shorter than 2 us, over stops, starts and power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| Non-overlap of ph1 and ph2 at half swing, both gaps, every edge | at least 1 | 1.5 | ns | ff_hot | 1.5 | 3.7 | met |
| Non-overlap of ph1 and ph2 from 10% to 10% of the swing | at least 0 | 0.9 | ns | ff_hot | 0.9 | 2.5 | met |
| Falling phase edges measured, exactly the 30 that the bench's modes allow | at least 30, at most 30 | 30 |  | tt | 30 | 30 | met |
| Phases not held straight (ph1 high, ph2 low) while chopping is off or in power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| tick pulses in power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| tick pulses while chopping is off, one for each of the 4 clk periods | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met |
| Latest rise of cint_on after wake, in ticks, -1 for a rise off a tick edge | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met |
| Earliest rise of cint_on after wake, in ticks | at least 2 | 2 |  | tt | 2 | 2 | met |
| Wrong static levels of int_rst, cint_on and pd_b in each mode | at most 0 | 0 |  | tt | 0 | 0 | met |
| Clock generator current in power-down, clk running | at most 100 | 46.004 | nA | ff_hot | 24.133 | 46.004 | met |


## Hold before Gm3

`.ci/run` on a clean clone of commit c82a551 (`git clone` into /tmp, empty HOME), 2026-12-24,
on the 8-core build machine. It exited 0. Its time is not a clean figure, because two draws of
30 chop samples (`runs/hold_draws.md`) ran beside it for its first 25 minutes: 35 minutes 49
seconds of wall time and 13,352 s of user time (`/usr/bin/time -v` around it). The circuit is the
third release's with the sample-and-hold before Gm3 in the ripple loop; the input stage is the
C-only extraction of its drawn layout and the kit cells come from the kit's extracted layout, as
before. The last lines were

    SIGNOFF PASS clockgen: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
    SIGNOFF OPEN espalto (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS input_stage: 5 passed; not applicable: lock, lef, rebuilt, goals
    SIGNOFF PASS ripple_range: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
    SIGNOFF PASS sequencer: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults

`signoff/espalto.toml` is OPEN because the model row (model against transistors, wake-up time)
is missed at tt, ss_hot and ff_hot and stands in `signoff/pending` as `espalto:spec:model_wake`;
every other row is met, and the three planted faults were caught (`PASS faults 3 of 3 items
passed`). Against the third release, the offsets narrowed (-2.29 to 6.11 uV from -8.95 to 14.13),
the ripple-range bench's offset at 10 mV of pair offset rose from 1.54 to 5.44 uV (the hold
switch's charge, R31), the wake at tt and ss_hot slowed (31.5 and 39.0 us from 21.7 and 30.8),
the start-up at ss_hot took 87.7 us instead of 59.0, and the differential loop's phase margin
reads 88 deg at every corner instead of 101 to 103. The tables are copied unchanged from each
run's `build/signoff/NAME/spec/table.md`.

`.ci/run` ran again, alone on the machine, on a clean clone of commit 3524a3d, which adds the
`feedback_ratio` row to `signoff/pending`, records and documents: exit 0 after 25 minutes 43
seconds of wall time and 11,702 s of user time, the same five last lines, and every table
identical to c82a551's, compared file by file (`runs/cpu_time.md`).

### signoff/espalto.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop gain, bridge to output, at typical | at least 39.8, at most 40.2 | 39.999 | dB | tt | 39.999 | 39.999 | met on the schematic |
| Closed-loop gain, bridge to output, every corner | at least 39.5, at most 40.5 | 39.71 | dB | ss_cold | 39.71 | 40.14 | met on the schematic |
| Input offset without trim, every mismatch sample | at least -30, at most 30 | 6.1118 | uV | ss_cold sample 8 | -2.2901 | 6.1118 | met on the schematic |
| Output ripple at 200 kHz, loop off over loop on, same sample | at least 20 | 32.068 | dB | tt sample 8 | 32.068 | 86.066 | met on the schematic |
| Output ripple reduction, stretch goal | at least 30 | 32.068 | dB | tt sample 8 | 32.068 | 86.066 | met on the schematic (stretch) |
| Input noise at 10 Hz at the bridge output, bridge included (estimate) | at most 35 | 33.012 | nV/rtHz | ss_hot | 22.604 | 33.012 | met on the schematic |
| Closed-loop -3 dB bandwidth | at least 20 | 44.648 | kHz | ss_hot | 44.648 | 74.04 | met on the schematic |
| Wake-up after 1 ms power-down, to 0.1% of the final output | at most 150 | 38.998 | us | ss_hot | 14.794 | 38.998 | met on the schematic |
| Wake-up after 1 ms power-down, to 0.05% of the final output | at most 150 | 42.393 | us | ss_hot | 18.036 | 42.393 | met on the schematic (stretch) |
| Active supply current | at most 240 | 211.48 | uA | tt | 211.48 | 211.48 | met on the schematic |
| Power-down supply current | at most 500 | 127.44 | nA | ff_hot | 127.44 | 127.44 | met on the schematic |
| Phase margin of the differential feedback loop | at least 45 | 87.926 | deg | ss_cold | 87.926 | 88.064 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 45 | 62.344 | deg | tt | 62.344 | 65.858 | met on the schematic |
| Phase margin of the ripple-loop integrator, differential and common mode | at least 45 | 80.728 | deg | ff_hot | 80.728 | 83.402 | met on the schematic |
| Start-up from the supply ramp to 0.1% of the final output | at most 1000 | 87.728 | us | ss_hot | 52.122 | 87.728 | met on the schematic |
| Model against transistors, wake-up time | at most 15 | 42.851 | % | ss_hot | 7.5072 | 42.851 | missed on the schematic |
| Sequencer bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 2497.1 | ns | tt | 2497.1 | 2497.1 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.217 | ns | tt | 0.217 | 0.217 | met |
| Routing violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |

### signoff/sequencer.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Test-mode states missing, out of order, with wrong enables or with a wrong tick count, one strobed sequence with the RTL in d_cosim | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Ticks by which the longest test-mode state outlasts its count | at most 0 | 0 | ticks | tt | 0 | 0 | met on the schematic |
| atest against the ripple-loop integrator output, worst one-period mean in the three test states, 10 pF and 10 MOhm tester load | at most 1 | 0.74838 | mV | ss_cold | 0.02621 | 0.74838 | met on the schematic |
| atest in normal before the strobe, released to the tester load | at most 10 | 0.28793 | mV | ff_hot | 0.11293 | 0.28793 | met on the schematic |
| Fall of atest after the sequence, against the 100 us decay of the tester load alone | at least 90, at most 110 | 99.757 | % | ss_cold | 99.757 | 99.817 | met on the schematic |
| Limits missed by the production test on the sequence, offset and ripple reduction | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Raw offset read by the production test in the chopping-off state, 3 mV emulated | at least 2.7, at most 3.3 | 3.1157 | mV | ss_hot | 2.9374 | 3.1157 | met on the schematic |
| Ripple reduction read by the production test, ripple-loop-off state against loop on, 3 mV emulated | at least 20 | 75.065 | dB | ss_hot | 75.065 | 87.502 | met on the schematic |

### signoff/ripple_range.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output ripple at 200 kHz, loop off over loop on, with 10 mV of input-pair offset in either sign | at least 20 | 74.959 | dB | ss_hot offset_mv=10 | 74.959 | 94.636 | met on the schematic |
| Input offset left by the ripple loop, with 10 mV of input-pair offset in either sign | at least -30, at most 30 | 5.4422 | uV | ss_hot offset_mv=-10 | -4.4302 | 5.4422 | met on the schematic |

### signoff/input_stage.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Systematic input offset of the drawn stage, choppers held in ph1, against the specification's input offset limit | at least -30, at most 30 | -0.01494 | uV | tt | -0.01494 | 3.7603e-06 | met |

### signoff/clockgen.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chopper phase pulses shorter than 2 us, over stops, starts and power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| Non-overlap of ph1 and ph2 at half swing, both gaps, every edge | at least 1 | 1.5 | ns | ff_hot | 1.5 | 3.7 | met |
| Non-overlap of ph1 and ph2 from 10% to 10% of the swing | at least 0 | 0.9 | ns | ff_hot | 0.9 | 2.5 | met |
| Falling phase edges measured, exactly the 30 that the bench's modes allow | at least 30, at most 30 | 30 |  | tt | 30 | 30 | met |
| Phases not held straight (ph1 high, ph2 low) while chopping is off or in power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| tick pulses in power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| tick pulses while chopping is off, one for each of the 4 clk periods | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met |
| Latest rise of cint_on after wake, in ticks, -1 for a rise off a tick edge | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met |
| Earliest rise of cint_on after wake, in ticks | at least 2 | 2 |  | tt | 2 | 2 | met |
| Wrong static levels of int_rst, cint_on and pd_b in each mode | at most 0 | 0 |  | tt | 0 | 0 | met |
| Clock generator current in power-down, clk running | at most 100 | 46.004 | nA | ff_hot | 24.133 | 46.004 | met |


## Third release

`.ci/run` on a clean clone of commit 999254d (`git clone` into /tmp, empty HOME), 2026-12-24,
on the 8-core build machine with nothing else running. It calls `make check`, which runs the
unit tests and then `signoff run` on `signoff/espalto.toml`, `signoff/sequencer.toml`,
`signoff/clockgen.toml`, `signoff/input_stage.toml` and `signoff/ripple_range.toml` side by
side. It exited 0 after 20 minutes 2 seconds of wall time and 9,071 s of user time
(`/usr/bin/time -v` around it). The sources are as in the second release: the input stage is
the C-only extraction of its drawn layout, the clock generator's kit cells and the sequencer's
kit cells (supply bench) come from the kit's extracted layout, and the other leaf cells are
xschem schematics with estimated wire loads. The model rows compare the real-number model with
the same circuit. The last lines were

    SIGNOFF PASS clockgen: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
    SIGNOFF PASS espalto: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS input_stage: 5 passed; not applicable: lock, lef, rebuilt, goals
    SIGNOFF PASS ripple_range: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
    SIGNOFF PASS sequencer: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults

`signoff/espalto.toml` caught its three planted faults (`PASS faults 3 of 3 items passed`):
the Miller capacitor of the outn side on mp (pm_main), an input resistor drawn 36.6 um long
(noise) and a ripple-loop-off state one tick short (seq_bench). Every row of the second
release reads the same as in its runs below, but for the supply rows, whose bench now holds
the sequencer's cells and enters power-down at 40 us. The tables below are copied unchanged
from each run's `build/signoff/NAME/spec/table.md`.

`.ci/run` ran again on a clean clone of commit 0acfd76, which runs the production test on the
sequencer bench's record and adds its two rows to `signoff/sequencer.toml`, and otherwise
changes records, documents and a unit test: exit 0 after 20 minutes 13 seconds of wall time
and 9,139 s of user time, the same five last lines, and every table line the same as on
999254d. The table of `signoff/sequencer.toml` below is from that run, with the two
production-test rows; the other tables are from 999254d and 0acfd76 alike.

### signoff/espalto.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop gain, bridge to output, at typical | at least 39.8, at most 40.2 | 39.992 | dB | tt | 39.992 | 39.992 | met on the schematic |
| Closed-loop gain, bridge to output, every corner | at least 39.5, at most 40.5 | 39.707 | dB | ss_cold | 39.707 | 40.132 | met on the schematic |
| Input offset without trim, every mismatch sample | at least -30, at most 30 | 14.13 | uV | ss_cold sample 1 | -8.9536 | 14.13 | met on the schematic |
| Output ripple at 200 kHz, loop off over loop on, same sample | at least 20 | 32.739 | dB | tt sample 8 | 32.739 | 87.059 | met on the schematic |
| Output ripple reduction, stretch goal | at least 30 | 32.739 | dB | tt sample 8 | 32.739 | 87.059 | met on the schematic (stretch) |
| Input noise at 10 Hz at the bridge output, bridge included (estimate) | at most 35 | 33.012 | nV/rtHz | ss_hot | 22.603 | 33.012 | met on the schematic |
| Closed-loop -3 dB bandwidth | at least 20 | 44.826 | kHz | ss_hot | 44.826 | 74.302 | met on the schematic |
| Wake-up after 1 ms power-down, to 0.1% of the final output | at most 150 | 30.77 | us | ss_hot | 21.741 | 30.77 | met on the schematic |
| Wake-up after 1 ms power-down, to 0.05% of the final output | at most 150 | 32.923 | us | ss_hot | 24.602 | 32.923 | met on the schematic (stretch) |
| Active supply current | at most 240 | 211.48 | uA | tt | 211.48 | 211.48 | met on the schematic |
| Power-down supply current | at most 500 | 127.42 | nA | ff_hot | 127.42 | 127.42 | met on the schematic |
| Phase margin of the differential feedback loop | at least 45 | 101.42 | deg | tt | 101.42 | 103.37 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 45 | 62.338 | deg | tt | 62.338 | 65.968 | met on the schematic |
| Phase margin of the ripple-loop integrator, differential and common mode | at least 45 | 82.507 | deg | ff_hot | 82.507 | 84.711 | met on the schematic |
| Start-up from the supply ramp to 0.1% of the final output | at most 1000 | 58.998 | us | ss_hot | 48.764 | 58.998 | met on the schematic |
| Model against transistors, wake-up time | at most 15 | 3.6054 | % | tt | 1.4672 | 3.6054 | met on the schematic |
| Sequencer bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 2497.1 | ns | tt | 2497.1 | 2497.1 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.217 | ns | tt | 0.217 | 0.217 | met |
| Routing violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |

### signoff/sequencer.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Test-mode states missing, out of order, with wrong enables or with a wrong tick count, one strobed sequence with the RTL in d_cosim | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Ticks by which the longest test-mode state outlasts its count | at most 0 | 0 | ticks | tt | 0 | 0 | met on the schematic |
| atest against the ripple-loop integrator output, worst one-period mean in the three test states, 10 pF and 10 MOhm tester load | at most 1 | 0.78496 | mV | ss_cold | 0.026222 | 0.78496 | met on the schematic |
| atest in normal before the strobe, released to the tester load | at most 10 | 0.28552 | mV | ff_hot | 0.11402 | 0.28552 | met on the schematic |
| Fall of atest after the sequence, against the 100 us decay of the tester load alone | at least 90, at most 110 | 99.757 | % | ss_cold | 99.757 | 99.817 | met on the schematic |
| Limits missed by the production test on the sequence, offset and ripple reduction | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Raw offset read by the production test in the chopping-off state, 3 mV emulated | at least 2.7, at most 3.3 | 3.1107 | mV | ss_hot | 2.9332 | 3.1107 | met on the schematic |

### signoff/ripple_range.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output ripple at 200 kHz, loop off over loop on, with 10 mV of input-pair offset in either sign | at least 20 | 70.12 | dB | ss_hot offset_mv=10 | 70.12 | 95.341 | met on the schematic |
| Input offset left by the ripple loop, with 10 mV of input-pair offset in either sign | at least -30, at most 30 | 1.5414 | uV | ss_hot offset_mv=-10 | -0.45842 | 1.5414 | met on the schematic |

### signoff/input_stage.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Systematic input offset of the drawn stage, choppers held in ph1, against the specification's input offset limit | at least -30, at most 30 | -0.01494 | uV | tt | -0.01494 | 3.7603e-06 | met |

### signoff/clockgen.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chopper phase pulses shorter than 2 us, over stops, starts and power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| Non-overlap of ph1 and ph2 at half swing, both gaps, every edge | at least 1 | 1.5 | ns | ff_hot | 1.5 | 3.7 | met |
| Non-overlap of ph1 and ph2 from 10% to 10% of the swing | at least 0 | 0.9 | ns | ff_hot | 0.9 | 2.5 | met |
| Falling phase edges measured, exactly the 30 that the bench's modes allow | at least 30, at most 30 | 30 |  | tt | 30 | 30 | met |
| Phases not held straight (ph1 high, ph2 low) while chopping is off or in power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| tick pulses in power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| tick pulses while chopping is off, one for each of the 4 clk periods | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met |
| Latest rise of cint_on after wake, in ticks, -1 for a rise off a tick edge | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met |
| Earliest rise of cint_on after wake, in ticks | at least 2 | 2 |  | tt | 2 | 2 | met |
| Wrong static levels of int_rst, cint_on and pd_b in each mode | at most 0 | 0 |  | tt | 0 | 0 | met |
| Clock generator current in power-down, clk running | at most 100 | 46.004 | nA | ff_hot | 24.133 | 46.004 | met |

## Second release, extracted input stage

`.ci/run` on a clean clone of commit 6c5543e (`git clone` into /tmp, empty HOME), 2026-12-24,
on the 8-core build machine with nothing else running. It calls `make check`, which runs the
unit tests and then `signoff run` on `signoff/espalto.toml`, `signoff/clockgen.toml`,
`signoff/input_stage.toml` and `signoff/ripple_range.toml` side by side. It exited 0 after
21 minutes 34 seconds of wall time and 8,994 s of user time (`/usr/bin/time -v` around it).

In `signoff/espalto.toml` and `signoff/ripple_range.toml` the input stage is the C-only
extraction of its drawn layout (`make layout`), the clock generator's kit cells come from the
kit's extracted layout, and the other leaf cells (bias, second stage, CMFB, ripple loop,
feedback) are their xschem schematics with estimated wire loads. signoff prints "met on the
schematic" for any run in which some cell is a schematic. The last lines were

    SIGNOFF PASS clockgen: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
    SIGNOFF OPEN espalto (not signed off): 0 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
    SIGNOFF PASS input_stage: 5 passed; not applicable: lock, lef, rebuilt, goals
    SIGNOFF PASS ripple_range: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults

`.ci/run` ran again on a clean clone of commit eb8feac, which changed only records and
documents after 6c5543e, on 2026-12-24 with nothing else running: it exited 0 after 17 minutes
28 seconds of wall time and 7,188 s of user time, with the same four last lines. Every table
line of its four `table.md` files is the same as in the tables below, compared line by line.

It ran once more on a clean clone of commit da73c7f, whose chop bench takes the ripple loop's
overshoot from where the loop starts (design notes, "Overshoot figure and the clock
generator"): exit 0 after 21 minutes 35 seconds of wall time and 8,951 s of user time, the
same four last lines, and again every table line the same as below. Its 32 chop samples read
an overshoot of 0.11% at most.

The open items of `espalto` are the six rows of the third release, which have no bench yet and
stand in `signoff/pending`. The lock check reads N/A in a clean clone because no
`../shared/lock` lies beside it; `signoff lock` in the working checkout, beside the lock,
printed `LOCK PASS` (0 of 1 locked files missing or changed) on the same commit. The tables
below are copied unchanged from each run's `build/signoff/NAME/spec/table.md`, which signoff
writes.

### signoff/espalto.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop gain, bridge to output, at typical | at least 39.8, at most 40.2 | 39.992 | dB | tt | 39.992 | 39.992 | met on the schematic |
| Closed-loop gain, bridge to output, every corner | at least 39.5, at most 40.5 | 39.707 | dB | ss_cold | 39.707 | 40.132 | met on the schematic |
| Input offset without trim, every mismatch sample | at least -30, at most 30 | 14.13 | uV | ss_cold sample 1 | -8.9536 | 14.13 | met on the schematic |
| Output ripple at 200 kHz, loop off over loop on, same sample | at least 20 | 32.739 | dB | tt sample 8 | 32.739 | 87.059 | met on the schematic |
| Output ripple reduction, stretch goal | at least 30 | 32.739 | dB | tt sample 8 | 32.739 | 87.059 | met on the schematic (stretch) |
| Input noise at 10 Hz at the bridge output, bridge included (estimate) | at most 35 | 33.012 | nV/rtHz | ss_hot | 22.603 | 33.012 | met on the schematic |
| Closed-loop -3 dB bandwidth | at least 20 | 44.826 | kHz | ss_hot | 44.826 | 74.302 | met on the schematic |
| Wake-up after 1 ms power-down, to 0.1% of the final output | at most 150 | 30.77 | us | ss_hot | 21.741 | 30.77 | met on the schematic |
| Wake-up after 1 ms power-down, to 0.05% of the final output | at most 150 | 32.923 | us | ss_hot | 24.602 | 32.923 | met on the schematic (stretch) |
| Active supply current | at most 240 | 211.41 | uA | tt | 211.41 | 211.41 | met on the schematic |
| Power-down supply current | at most 500 | 120.36 | nA | ff_hot | 120.36 | 120.36 | met on the schematic |
| Phase margin of the differential feedback loop | at least 45 | 101.42 | deg | tt | 101.42 | 103.37 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 45 | 62.338 | deg | tt | 62.338 | 65.968 | met on the schematic |
| Phase margin of the ripple-loop integrator, differential and common mode | at least 45 | 82.507 | deg | ff_hot | 82.507 | 84.711 | met on the schematic |
| Start-up from the supply ramp to 0.1% of the final output | at most 1000 | 58.998 | us | ss_hot | 48.764 | 58.998 | met on the schematic |
| Model against transistors, wake-up time | at most 15 |  | % |  |  |  | not measured |
| Sequencer bench failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations after detailed routing | at most 0 |  |  |  |  |  | not measured |

The chop bench's other figures over its 32 runs (`python3 runs/draw_table.py` on the run's
folder): every sample counted its 28 ticks and held cint_on at VDD, the loop-on ripple was
3.6 to 126 uV, the integrator settled in 7.7 to 68.4 us and its overshoot read 0.0001 to
0.19%. The wake bench read a Cint droop of 0.010 to 0.045 mV over 1 ms of power-down at the
four corners, and the noise bench a CH1 on-resistance of 331 Ohm at ss_cold and 538 Ohm at
ss_hot.

### signoff/clockgen.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chopper phase pulses shorter than 2 us, over stops, starts and power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| Non-overlap of ph1 and ph2 at half swing, both gaps, every edge | at least 1 | 1.5 | ns | ff_hot | 1.5 | 3.7 | met |
| Non-overlap of ph1 and ph2 from 10% to 10% of the swing | at least 0 | 0.9 | ns | ff_hot | 0.9 | 2.5 | met |
| Falling phase edges measured, exactly the 30 that the bench's modes allow | at least 30, at most 30 | 30 |  | tt | 30 | 30 | met |
| Phases not held straight (ph1 high, ph2 low) while chopping is off or in power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| tick pulses in power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| tick pulses while chopping is off, one for each of the 4 clk periods | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met |
| Latest rise of cint_on after wake, in ticks, -1 for a rise off a tick edge | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met |
| Earliest rise of cint_on after wake, in ticks | at least 2 | 2 |  | tt | 2 | 2 | met |
| Wrong static levels of int_rst, cint_on and pd_b in each mode | at most 0 | 0 |  | tt | 0 | 0 | met |
| Clock generator current in power-down, clk running | at most 100 | 46.004 | nA | ff_hot | 24.133 | 46.004 | met |

### signoff/input_stage.toml

DRC, LVS, the extraction and the planted layout fault (`tests/faults/ch1_crossed.patch`, which
LVS caught) passed. The drawn stage's area is 8307.6 um2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Systematic input offset of the drawn stage, choppers held in ph1, against the specification's input offset limit | at least -30, at most 30 | -0.01494 | uV | tt | -0.01494 | 3.7603e-06 | met |

### signoff/ripple_range.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output ripple at 200 kHz, loop off over loop on, with 10 mV of input-pair offset in either sign | at least 20 | 70.12 | dB | ss_hot offset_mv=10 | 70.12 | 95.341 | met on the schematic |
| Input offset left by the ripple loop, with 10 mV of input-pair offset in either sign | at least -30, at most 30 | 1.5414 | uV | ss_hot offset_mv=-10 | -0.45842 | 1.5414 | met on the schematic |

## Second release, schematic

`make signoff` on commit 7ec508b, 2026-12-23, on the 8-core build machine, which runs `signoff run`
on `signoff/espalto.toml`, `signoff/clockgen.toml` and `signoff/ripple_range.toml` side by side.
Every figure is from the schematic with the clock generator's kit cells from the kit's extracted
layout; the input stage is not drawn yet. The tables below are copied unchanged from each run's
`build/signoff/NAME/spec/table.md`, which signoff writes. The last lines were

    SIGNOFF OPEN espalto (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
    SIGNOFF PASS clockgen: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
    SIGNOFF PASS ripple_range: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

The open items of `espalto` are the six rows of the third release, which have no bench yet and
stand in `signoff/pending`.

### signoff/espalto.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop gain, bridge to output, at typical | at least 39.8, at most 40.2 | 39.992 | dB | tt | 39.992 | 39.992 | met on the schematic |
| Closed-loop gain, bridge to output, every corner | at least 39.5, at most 40.5 | 39.707 | dB | ss_cold | 39.707 | 40.133 | met on the schematic |
| Input offset without trim, every mismatch sample | at least -30, at most 30 | 15.778 | uV | ff_hot sample 6 | -11.178 | 15.778 | met on the schematic |
| Output ripple at 200 kHz, loop off over loop on, same sample | at least 20 | 49.984 | dB | ss_hot sample 6 | 49.984 | 82.981 | met on the schematic |
| Output ripple reduction, stretch goal | at least 30 | 49.984 | dB | ss_hot sample 6 | 49.984 | 82.981 | met on the schematic (stretch) |
| Input noise at 10 Hz at the bridge output, bridge included (estimate) | at most 35 | 32.975 | nV/rtHz | ss_hot | 22.569 | 32.975 | met on the schematic |
| Closed-loop -3 dB bandwidth | at least 20 | 45.29 | kHz | ss_hot | 45.29 | 74.995 | met on the schematic |
| Wake-up after 1 ms power-down, to 0.1% of the final output | at most 150 | 30.41 | us | ss_hot | 23.012 | 30.41 | met on the schematic |
| Wake-up after 1 ms power-down, to 0.05% of the final output | at most 150 | 32.727 | us | ss_hot | 24.62 | 32.727 | met on the schematic (stretch) |
| Active supply current | at most 240 | 205.34 | uA | tt | 205.34 | 205.34 | met on the schematic |
| Power-down supply current | at most 500 | 119.6 | nA | ff_hot | 119.6 | 119.6 | met on the schematic |
| Phase margin of the differential feedback loop | at least 45 | 101.47 | deg | tt | 101.47 | 103.69 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 45 | 57.706 | deg | tt | 57.706 | 60.379 | met on the schematic |
| Phase margin of the ripple-loop integrator, differential and common mode | at least 45 | 82.501 | deg | ff_hot | 82.501 | 84.7 | met on the schematic |
| Start-up from the supply ramp to 0.1% of the final output | at most 1000 | 56.474 | us | ss_hot | 48.756 | 56.474 | met on the schematic |
| Model against transistors, wake-up time | at most 15 |  | % |  |  |  | not measured |
| Sequencer bench failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations after detailed routing | at most 0 |  |  |  |  |  | not measured |

### signoff/clockgen.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chopper phase pulses shorter than 2 us, over stops, starts and power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| Non-overlap of ph1 and ph2 at half swing, both gaps, every edge | at least 1 | 2.3 | ns | ff_hot | 2.3 | 5.5 | met |
| Non-overlap of ph1 and ph2 from 10% to 10% of the swing | at least 0 | 1.7 | ns | ff_hot | 1.7 | 4.36 | met |
| Falling phase edges measured, exactly the 30 that the bench's modes allow | at least 30, at most 30 | 30 |  | tt | 30 | 30 | met |
| Phases not held straight (ph1 high, ph2 low) while chopping is off or in power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| tick pulses in power-down | at most 0 | 0 |  | tt | 0 | 0 | met |
| tick pulses while chopping is off, one for each of the 4 clk periods | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met |
| Latest rise of cint_on after wake, in ticks, -1 for a rise off a tick edge | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met |
| Earliest rise of cint_on after wake, in ticks | at least 2 | 2 |  | tt | 2 | 2 | met |
| Wrong static levels of int_rst, cint_on and pd_b in each mode | at most 0 | 0 |  | tt | 0 | 0 | met |
| Clock generator current in power-down, clk running | at most 100 | 46.095 | nA | ff_hot | 24.136 | 46.095 | met |

### signoff/ripple_range.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output ripple at 200 kHz, loop off over loop on, with 10 mV of input-pair offset in either sign | at least 20 | 70.912 | dB | ss_hot offset_mv=-10 | 70.912 | 95.58 | met on the schematic |
| Input offset left by the ripple loop, with 10 mV of input-pair offset in either sign | at least -30, at most 30 | -0.6479 | uV | ss_hot offset_mv=10 | -0.6479 | 0.64784 | met on the schematic |

## First release

`signoff run signoff/espalto.toml` on commit ff2f160, 2026-12-23, on the 8-core build machine.
Every figure is from the schematic. The table below is copied unchanged from the run's
`build/signoff/espalto/spec/table.md`, which signoff writes. Its last line was

    SIGNOFF OPEN espalto (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

because every failed row is in `signoff/pending`. The spec check took about 8 minutes of wall time.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop gain, bridge to output, at typical | at least 39.8, at most 40.2 | 39.991 | dB | tt | 39.991 | 39.991 | met on the schematic |
| Closed-loop gain, bridge to output, every corner | at least 39.5, at most 40.5 | 39.706 | dB | ss_cold | 39.706 | 40.132 | met on the schematic |
| Input offset without trim, every mismatch sample | at least -30, at most 30 | 7.7735 | uV | ss_cold sample 8 | -6.9083 | 7.7735 | met on the schematic |
| Output ripple at 200 kHz, loop off over loop on, same sample | at least 20 | -3.4101 | dB | ff_hot sample 5 | -3.4101 | 75.019 | missed on the schematic |
| Output ripple reduction, stretch goal | at least 30 | -3.4101 | dB | ff_hot sample 5 | -3.4101 | 75.019 | missed on the schematic (stretch) |
| Input noise at 10 Hz at the bridge output, bridge included (estimate) | at most 35 | 34.553 | nV/rtHz | ss_hot | 23.981 | 34.553 | met on the schematic |
| Closed-loop -3 dB bandwidth | at least 20 | 45.46 | kHz | ss_hot | 45.46 | 75.913 | met on the schematic |
| Wake-up after 1 ms power-down, to 0.1% of the final output | at most 150 | 27.568 | us | ss_hot | 19.575 | 27.568 | met on the schematic |
| Wake-up after 1 ms power-down, to 0.05% of the final output | at most 150 | 30.076 | us | ss_hot | 23.84 | 30.076 | met on the schematic (stretch) |
| Active supply current | at most 240 | 195.19 | uA | tt | 195.19 | 195.19 | met on the schematic |
| Power-down supply current | at most 500 | 97.158 | nA | ff_hot | 97.158 | 97.158 | met on the schematic |
| Phase margin of the differential feedback loop | at least 45 | 102.68 | deg | ss_cold | 102.68 | 107.76 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 45 | 61.638 | deg | tt | 61.638 | 62.872 | met on the schematic |
| Phase margin of the ripple-loop integrator, differential and common mode | at least 45 | 81.624 | deg | ff_hot | 81.624 | 84.025 | met on the schematic |
| Start-up from the supply ramp to 0.1% of the final output | at most 1000 | 51.486 | us | ss_hot | 44.256 | 51.486 | met on the schematic |
| Model against transistors, wake-up time | at most 15 |  | % |  |  |  | not measured |
| Sequencer bench failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations after detailed routing | at most 0 |  |  |  |  |  | not measured |

The two ripple samples under 20 dB are sample 5 at ff_hot (-3.4 dB, 0.032 mV loop-off ripple and
0.048 mV loop-on ripple) and sample 5 at ss_cold (13.5 dB, 0.229 mV and 0.048 mV). Sample 5 has
almost no input offset, so its loop-off ripple is at the loop's own floor. Every other sample
reaches 25 to 75 dB. The attempts on this row are recorded in `runs/ripple_attempts.md`.
