# Drawn input stage

`layout/espalto_input_stage.tcl` draws espalto_input_stage in Magic 8.3.629 from the kit's
device generators, and `make layout` writes `build/layout/espalto_input_stage.gds`. The rows
run from top to bottom as follows: the fold sources MF1 and MF2, the PMOS cascodes, the PMOS
switches of CH2 and CH1, the native CH1 switches in one thick-oxide region, the two rows of
the input pair's common-centroid quad, the tail MT, the NMOS cascodes, the NMOS switches of
CH2, the power-down switches and the sinks MR and MS. Each row is centred on the vertical
centre line and has its own guard ring tied to its well or the substrate. Every port is
labelled on metal3 at the top edge. A plot is in `doc/input_stage_layout.png`
(`$PYTHON_EXE doc/plot_layout.py`).

| Figure | Value |
|---|---|
| Bounding box written by Magic | 61.73 x 134.82 um |
| Area (signoff's `espalto_input_stage.area_um2`) | 8307.6 um² |
| Wiring capacitance of the C-only extraction | 516.2 fF |
| Devices matched by LVS, ports | 33, 18 |

## Sign-off of the block

The runs below were made on 2026-12-23 at commit 9066550 with signoff 1.6c, ngspice-45 and
Netgen 1.5.321, one ngspice thread each.

    make netlists layout
    signoff run signoff/input_stage.toml -j 1

The last line was `SIGNOFF PASS input_stage: 5 passed; not applicable: lock, lef, rebuilt,
goals`. The lock check is not applicable in a worktree without `../shared/lock`.

| Check | Result |
|---|---|
| drc | no violation (the kit's KLayout deck and Magic's full rules) |
| lvs | 33 devices and 18 ports match |
| pex | 516.2 fF and 0 resistors of wiring |
| spec, offset row | met at tt, ss_cold and ff_hot |
| faults, `tests/faults/ch1_crossed.patch` | caught by lvs: unmatched nets where gp and gn should be |

| Corner | Systematic input offset (uV) | Pair transconductance (uS) |
|---|---|---|
| tt | -0.0149 | 742.9 |
| ss_cold | 0.0000038 | 419.1 |
| ff_hot | -0.0012 | 964.3 |

The offset row is a DC sweep with the choppers held in ph1. It sees the extracted devices
but no wiring capacitance, so it cannot show the clock coupling described below.

## Whole circuit on the extracted stage

Both benches were run at tt with the layout key of espalto_input_stage in
`signoff/espalto.toml`, so the input stage is its C-only extraction and the other leaves
are their schematics.

    signoff sim signoff/espalto.toml noise --corner tt -j 1 --out build/sim/noise_tt_v2
    signoff sim signoff/espalto.toml chop --corner tt -j 2 --out build/sim/chop_tt_v2

| Row | Limit | Worst on the extracted stage | Where | Status |
|---|---|---|---|---|
| Input noise at 10 Hz (estimate) | at most 35 nV/rtHz | 28.224 nV/rtHz | tt | met |
| Input offset without trim, every mismatch sample | at least -30, at most 30 uV | 11.394 uV | tt sample 6 | met |
| Output ripple at 200 kHz, loop off over loop on | at least 20 dB | 32.049 dB | tt sample 5 | met |
| Output ripple reduction, stretch goal | at least 30 dB | 32.049 dB | tt sample 5 | met (stretch) |

The eight samples read -7.09 to 11.39 uV of offset and 6.5 to 19.1 uV of loop-on ripple.
Sample 5 has only 0.26 mV of loop-off ripple, and its ripple-loop overshoot reads 17.0%
because the integrator's step is that small. The ripple-range bench, which also takes the extracted stage, was run once at tt.

    signoff sim signoff/ripple_range.toml ripple_range --corner tt -j 2 --out build/sim/ripple_range_tt

With 10 mV of emulated pair offset in either sign it read 81.79 dB of ripple reduction at
least and 0.98 uV of offset at most, so both of its rows were met at tt. The ss_cold, ss_hot
and ff_hot corners were not run on the extracted stage, neither for the whole circuit nor for
the ripple-range bench. Those corners were run later, on commit 6c5543e
(the clock generator's gated wake counter and the two-unit vbn reference added), by CI's
clean-clone run, which met every built row at all four corners on the extracted stage
(`runs/signoff.md`).

## Runs that led to the layout

The layouts of commits 81ea103 and e1c7e47 also passed DRC, LVS and the offset row.
The layout of commit e1c7e47 had one m3 trunk for each chopper phase next
to the centre line, and clock tracks next to one net of each signal pair. Its chop run at tt
(`build/sim/chop_tt`) read 2.75 to 21.51 uV of offset, 45 to 63 uV of loop-on ripple, and
missed the ripple row with 13.44 dB at sample 5. Its noise run read 28.224 nV/rtHz. For
comparison, the same chop bench was run at tt with the configuration of commit 6f43b66,
which simulates the input stage's schematic (`build/sim/chop_tt_stage_schematic`). It read
-7.67 to 9.69 uV of offset and at least 52.64 dB of ripple reduction. Its sample 3 reads
cint_on_min_v = -0.0017 V at 155 us, a drop of cint_on like the one of the ff_hot draw in
`signoff/pending`. The extracted runs do not show it.

Coupling capacitance from each phase to the nets of a pair, in fF, from the extraction:

| Phase | gp, gn before | gp, gn after | sp, sn before | sp, sn after | o1p, o1n before | o1p, o1n after |
|---|---|---|---|---|---|---|
| ph1 | 0.86, 0.44 | 0.84, 0.87 | 0.46, 0.72 | 0.61, 0.62 | 0.36, 0.20 | 0.41, 0.43 |
| ph2 | 0.43, 0.84 | 1.09, 1.12 | 0.40, 0.48 | 0.50, 0.49 | 0.09, 0.38 | 0.51, 0.49 |
| ph1_b | 0.09, 0.09 | 0.09, 0.09 | 0.09, 0.09 | 0.09, 0.09 | 0.43, 0.40 | 0.20, 0.19 |
| ph2_b | 0.09, 0.09 | 0.09, 0.09 | 0.09, 0.09 | 0.10, 0.09 | 0.04, 0.40 | 0.19, 0.19 |

The totals of the pairs still differ by up to 3.8 fF (o1p 34.9 fF, o1n 38.7 fF, sp 22.6 fF,
sn 24.4 fF), from the different neighbours of the first and last track of each channel.

An `.op` of the noise bench's deck at tt gives the bias voltages that the offset bench holds.
vcmfb is 0.7524 V with the extracted stage and 0.7333 V with its schematic, because each MR
is drawn as five parallel 1.6 um fingers where the schematic has one 8 um device. The
schematic with nf = 5 on MR1 and MR2 gives 0.7522 V, and the schematic has carried nf = 5 since
this record was written.
