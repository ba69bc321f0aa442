# Attempts on the ripple row

The row asks for the 200 kHz output ripple with the ripple loop on to be at least 20 dB below the
same sample with the loop off, on 8 mismatch samples at each of the four corners. Each attempt
below was run with `signoff sim signoff/espalto.toml chop --corner CORNER` (8 samples) or the whole
`signoff run signoff/espalto.toml`, on the schematic, on 2026-12-23.

| Attempt | Design of the ripple loop | Run | Result |
|---|---|---|---|
| 1 | One fully differential integrating amplifier, its summing-node common mode set by a loop on the current-buffer sources; 2.5 uA buffers | chop at tt, before the first commit | 4 of 8 samples ran away: the summing nodes fell to 0.26 V, the integrator saturated and the loop-on ripple grew to 0.2 to 0.4 V |
| 2 | Two single-ended integrating amplifiers referred to sp and sn, an output common-mode loop on the buffer sources, 0.6 uA buffers (commit 6cf70fd) | whole sign-off | 26 of 32 samples met; worst -3.4 dB at ff_hot sample 3. Sample 3 turned out to have its outputs stuck at vss, because the CMFB sinks ran out of range (see the design notes) |
| 3 | As 2, with 16/4 integrator input pairs and smaller buffer devices | chop at tt | sample 3 -1.4 dB, the others 22 to 60 dB |
| 4 | As 3, with the CMFB sink range doubled and 0.3 uA buffers from W/L 2/16 sinks and 32/4 sources (commit ff2f160) | whole sign-off, `runs/signoff.md` | 30 of 32 samples met, 25 to 75 dB; sample 5 gave -3.4 dB at ff_hot and 13.5 dB at ss_cold |
| 5 | Gm3 of W/L 16/1 with 7 uA sinks (W/L 12/8) and 22 kOhm a side, Cint 15 pF; against the floor, self-cascoded buffers (W/L 4/0.5 on 1/2), the smallest CH3 switches and integrator inputs and mirrors of four times the area (commit 0edaabe, on the fold sources of 6fc5376) | `signoff sim signoff/espalto.toml chop --corner tt` and `--corner ss_cold,ss_hot,ff_hot`, 8 samples each, seed 1 | 31 of 32 samples gave 38.0 to 85.7 dB; ss_cold sample 7 gave no figure, because cint_on dropped for one period at 295 us and the integrator had not settled again by the end of the run. The loop-on floor is 2 to 52 uV, close to attempt 4's. The extra devices changed the mismatch draw, and no sample of the new draw has the near-zero offset of the old sample 5 (the least loop-off ripple is 2.7 mV), so the row is met by the draw, not by a lower floor |
| 6 | As 5, with Cs of 2 pF, Cint of 30 pF, and the integrator amplifiers and their common-mode pair referred to vref, a 2 x 1.8 MOhm divider with 5 pF opened in power-down, in place of sp and sn (commit bcedad6) | `signoff sim signoff/espalto.toml chop --corner tt,ss_cold,ss_hot,ff_hot -j 3`, 8 samples each, seed 1 | all 32 samples met, 46.5 to 90.7 dB, worst ff_hot sample 5. The loop-on floor is 1.7 to 21.6 uV at tt, 4.4 to 16.3 uV at ss_cold, 1.9 to 19.7 uV at ss_hot and 5.5 to 51.2 uV at ff_hot, about half of attempt 5's. The new devices changed the draw again, and its least loop-off ripple is 2.7 mV, so the floor is still above the 3 uV that a sample like the old sample 5 needs |
| 7 | As 6, on the three-flop wake counter, simulated with a charge tolerance of 1e-15 C in place of the default 1e-14 C, to test whether part of the floor is integration error (commit 5906762) | `signoff sim signoff/espalto.toml chop --corner ff_hot -j 2`, 8 samples, seed 1, once at each tolerance | all 8 samples met, 66.4 to 84.0 dB (65.5 to 83.0 dB at the default). The loop-on floor is 4.3 to 22.6 uV against 4.4 to 24.1 uV at the default, sample by sample within 1 uV except sample 1 (14.6 to 10.7 uV). The floor is therefore the circuit's, not the integrator's |

The offset row improved with each attempt, from -29.3 to 14.5 uV in attempt 2 to -6.9 to 7.8 uV
in attempt 4, because the integrator ripple that Gm3 and CH2 turn into offset fell with the buffer
mismatch.

## Analysis

Sample 5 has almost no input offset: its loop-off ripple is 0.032 mV at ff_hot and 0.23 mV at
ss_cold, against 1.3 to 88 mV for the other samples. With the loop on, every sample keeps a floor
of 6 to 57 uV. The likely source is the mismatch current of the two current buffers, which CH3 chops
into a triangle on the integrator outputs. Gm3 passes that triangle to the fold nodes, and CH2
turns its asymmetry into a 200 kHz component. The evidence is that the floor at tt fell from 49 to 410 uV
(attempt 3 with the wider CMFB range) to 16 to 49 uV (attempt 4) when only the buffer current and
its mismatch were cut, while the peak-to-peak triangle on the integrator outputs fell from 9 to
11 mV (samples 5 to 7) to 0.5 to 2.5 mV (all eight samples). A nominal run without mismatch has 0.02 uV
of ripple, so the floor comes from mismatch, not from the main amplifier's switching.

For sample 5 at ff_hot to meet 20 dB, the loop-on floor would have to fall below 3.2 uV, about 15
times lower than now. Doubling Cs while halving gm3, or doubling Cint, would halve the floor each
time. The row stays open in `signoff/pending` with its best figure.

## Analysis of attempts 5 and 6

The buffer-mismatch explanation above was tested and does not hold. Experiments on copies of
the chop deck of tt samples 2 and 5 (commit 3a438dc) showed that the ripple left with the loop
on has a part along the loop-off triangle, which the loop sets through the DC error current at
the integrators, and a part in quadrature, which the loop cannot see. The in-phase part
follows the offset difference of the two integrator amplifiers, which CH3 switches through the
capacitance of the buffer outputs (Ie = 4 f Ceff dV, Ceff 13.5 fF a node). Skewing CH3 by up to
100 ns did not move it. The quadrature part came from CH3's edges reaching sp and sn through the
amplifiers' reference gates. The equations, the experiments and their figures are in
`doc/design_notes.rst`, section "Ripple-loop range and floor".

Attempt 5 cut Ceff to 7.6 fF, and attempt 6 doubled Cs and moved the reference gates off sp and
sn. The floor fell from 6 to 57 uV (attempt 4) to 1.7 to 51 uV (attempt 6). At tt, ss_cold and
ss_hot the worst sample has 16 to 22 uV, split between the two parts. At ff_hot the
quadrature part is still up to 50 uV (sample 7), and its path at 85 C was not found. The row is
met on all 32 samples of attempt 6, but only because the changed draw has no sample with a
near-zero offset. A sample like the first release's sample 5 (32 uV of loop-off ripple at
ff_hot) would still read under 20 dB. No third attempt was run in the time given.

## State at the end of attempt 6

The ripple row is no longer listed in `signoff/pending`, because the fixed draw of attempt 6 met it
on all 32 samples and signoff fails a pending row under which nothing fails. It is not counted as
met yet: no other draw of 30 samples has been run at its worst corner on the merged design, and the
floor of 1.7 to 51 uV means that a sample with under about 30 uV of loop-off ripple would read
under 20 dB. The chop runs of the merged design that finished before the stop, in an unfinished `signoff run
signoff/espalto.toml` at commit e47a135, read 52.1 to 85.8 dB and -9.0 to 10.2 uV at tt (all 8
samples) and 65.3 to 90.9 dB and -4.7 to -4.0 uV at ss_cold (samples 1 to 4), each with 48 ticks
and cint_on held high. The unfinished `signoff run signoff/ripple_range.toml` at commit e47a135
read 93.1 to 95.5 dB at tt and ss_cold for both signs of the emulated offset.

## Attempt 7

Sample 21 of the ff_hot draw of seed 14 read 24 uV with the loop on at the default charge
tolerance and 6 uV at 1e-15 C (runs/convergence.md). That sample's cint_on had fallen at
135 us, so its integrators were reset during the window, and the lower figure came from the
counter, not from the floor. To see whether the floor itself depends on the time step, the
ff_hot chop run of seed 1 was made at both tolerances on the same design (run folders
build/signoff/a7_ff_hot and build/signoff/a7_ff_hot_default, not committed).

| Sample | Loop off (mV) | Loop on, default (uV) | Loop on, 1e-15 C (uV) |
|---|---|---|---|
| 1 | 54.12 | 14.59 | 10.70 |
| 2 | 64.25 | 18.72 | 19.35 |
| 3 | 55.17 | 9.06 | 9.15 |
| 4 | 54.00 | 5.05 | 5.41 |
| 5 | 47.08 | 4.41 | 4.30 |
| 6 | 54.06 | 24.14 | 22.64 |
| 7 | 76.24 | 5.41 | 4.79 |
| 8 | 21.71 | 11.60 | 10.36 |

The floor does not follow the tolerance, so it is set by the circuit as analysed under
"Analysis of attempts 5 and 6". This is the third recorded attempt since the second release
opened. The floor of 4.3 to 22.6 uV at ff_hot stays above the 3 uV aimed at, and its
quadrature part at 85 C has no path found yet, so `signoff/pending` lists it as `ripple_floor`
with this best figure. The ripple row of 20 dB and its 30 dB stretch are met on every sample
of the fixed draw, but a sample with under about 0.23 mV of loop-off ripple at ff_hot could read
under 20 dB.

## On the extracted stage

No attempt was made after attempt 7. With the drawn input stage's extraction in the whole
circuit, CI's run on commit 6c5543e (`runs/signoff.md`) read a loop-on ripple of 3.6 to 18 uV at
ss_cold, 12 to 31 uV at tt, 8.0 to 126 uV at ss_hot and 9.3 to 31 uV at ff_hot over its eight
samples a corner. At ff_hot that is above attempt 7's 4.3 to 22.6 uV on the schematic stage,
though the clock generator and the bias also changed in between, so the share of the layout
was not separated. ss_hot reads the highest floor. The ripple row was met on every sample (least 32.7 dB at tt sample 8), and on the 120
samples of the second draws (least 24.4 dB, `runs/second_draws.md`). The floor stays open as
`ripple_floor` in `signoff/pending`, with this record as its best figure and analysis.


## The floor after the hold: its parts

The hold before Gm3 (commit 3524a3d) left a loop-on floor of 8.4 to 26.5 uV at tt, 4.0 to 18.1
uV at ss_cold, 8.2 to 33.8 uV at ss_hot and 7.4 to 29.2 uV at ff_hot on CI's draw. The
experiments below were run on copies of the chop decks of that CI run (seed 1, 8 samples a
corner), each made by `runs/quadrature_variants.py` and run in the run's own folder settings so
that each copy keeps its sample's mismatch draw, and read by `runs/ripple_split.py`. Those
decks turn the loop on at 80 us, so they were read with `--t-on 80e-6`. In phase means along
the loop-off ripple, which is the only direction in which the loop can move the output;
quadrature means across it. Run folders are under `build/q/` and are not kept.

### The quadrature part does not come through the ripple loop

tt sample 8 has the least loop-off ripple of CI's draw (1.06 mV) and the largest quadrature
part (25.6 uV). Cutting every path from the ripple loop to the rest of the circuit but Gm3's
drains left it where it was:

| Copy of tt sample 8 | Loop on (uV) | In phase (uV) | Quadrature (uV) |
|---|---|---|---|
| as run | 26.51 | 6.93 | -25.58 |
| the loop sees vbn, vbp, vcn, vcp through ideal buffers | 26.75 | 7.06 | -25.80 |
| Cs sees outp and outn through ideal buffers | 26.41 | 6.96 | -25.47 |
| the loop's switches see sp and sn through ideal buffers | 25.90 | 6.70 | -25.02 |
| the loop sees its phases, int_rst and cint_on through ideal buffers | 25.92 | 6.67 | -25.04 |
| bias, outputs and sp, sn all through ideal buffers | 26.30 | 6.77 | -25.41 |
| Gm3's gates held on ideal 1 nF from 150 us | 28.72 | 12.74 | -25.74 |
| the input chopper CH1 as ideal switches | 14.46 | 1.60 | -14.37 |
| the output chopper CH2 as ideal switches | 25.08 | 5.92 | -24.37 |

With Gm3's gates frozen the loop is only a set of DC currents at the fold nodes, and the
quadrature part stays at -25.7 uV: it is the main amplifier's own ripple, across the only
direction that a DC current at the fold nodes can move. (A copy that stopped CH3 at 150 us broke
the loop, 17 mV, and says nothing.) CH1 as ideal switches took 11 uV of it, so part of it is the
input switches' charge.

### Its systematic part is the drawn input stage's unequal capacitance

Without any mismatch (`MC_MM_SWITCH=0`, tt sample 8's deck), the whole circuit still keeps
9.9 uV of 200 kHz ripple with the loop off and 11.27 uV with it on (4.72 uV in phase, -10.23 uV
in quadrature, on the axis of tt sample 8). Every change below is to the extracted input stage
of that run; the last column is the 400 kHz component with the loop on.

| Input stage in the copy, no mismatch | Loop on (uV) | In phase (uV) | Quadrature (uV) | 400 kHz (uV) |
|---|---|---|---|---|
| extracted, as run | 11.27 | 4.72 | -10.23 | 20.03 |
| the schematic | 0.00 | 0.00 | 0.00 | 0.00 |
| the extraction without its capacitors | 0.00 | 0.00 | 0.00 | 0.00 |
| CH1 as ideal switches | 10.64 | 4.67 | -9.56 | |
| CH2 as ideal switches | 12.37 | 5.23 | -11.21 | |
| the phase lines' couplings to sp and sn made equal | 4.83 | 1.76 | -4.50 | 23.87 |
| the same to gp and gn | 17.86 | 7.66 | -16.14 | |
| the same to foldp and foldn | 8.51 | 3.50 | -7.75 | |
| the same to o1p and o1n | 11.50 | 4.82 | -10.44 | |
| the same to mp and mn | 12.45 | 5.25 | -11.29 | |
| the phase lines' couplings to all six pairs made equal | 10.15 | 4.16 | -9.27 | |
| every capacitor touching sp or sn made equal to its mirror | 1.23 | 0.50 | -1.13 | |
| every capacitor touching gp or gn, foldp or foldn, o1p or o1n, mp or mn, kp or kn, each pair alone | 9.17 to 13.17 | | | |
| every capacitor made equal to its mirror | 0.00 | 0.00 | 0.00 | 0.00 |

A first version of the last row split only capacitors that had a mirror and halved the six
that had none; it read 1.54 uV at 200 kHz and 4.00 uV at 400 kHz. The mirror of each
capacitor is the same capacitor with every p net and its n net swapped, and "made equal"
sets both to their mean (a capacitor without a mirror is split between the two).

So the drawn stage's unequal capacitance sets the whole of the floor that a circuit without
mismatch keeps, and most of it is on sp and sn, the amplifier's summing junctions. The largest
difference there was 2.36 fF from sp to vcn against none from sn, and as much from sn to pd
against none from sp: vcn and pd each had one m3 trunk, on opposite sides of the centre line.
It also sets the 400 kHz component of `ripple_2f` (20.0 uV without mismatch, none with equal
capacitors; 19.4 against 1.4 uV on tt sample 8 with its mismatch).

### How much charge the floor is

An alternating charge q on a summing node at every chopper edge is a current whose 200 kHz
component has a peak of 4 f q; the summing node is held by the loop, so it flows through Rf
(eight res_high_po of 0.35 x 250 um, about 1.86 MOhm a side) and reaches the output through the
closed loop's response at 200 kHz, |H| of about 0.28 for one pole at the closed loop's 59 kHz
bandwidth:

    V1 = 4 f q Rf |H(f)|,  0.42 mV per fC

A copy of tt sample 8's deck without mismatch (`MC_MM_SWITCH=0`, decks of commit 3796d12, read
with `--t-on 60e-6`) with 1 fF added from ph1 to sp, 1.8 fC at each edge of ph1 (variants
`nominal inject=1f` against `nominal` of `runs/quadrature_variants.py`), moved the
200 kHz output phasor by 0.324 mV with the loop off and 0.363 mV with it on: 0.18 and 0.20 mV
per fC, half of the equation's figure (the difference was not separated). The loop-on ripple of
that copy went from 10.03 to 353 uV, mostly in quadrature, so the loop does not remove a charge
injected at the edges. At 0.18 mV per fC the aim of 1.5 uV is 8 aC an edge, 4.6 aF of unequal
coupling from a 1.8 V phase line to one summing node, or the equivalent from any other net that
moves at the edges.

### Attempt 8: dV cut to zero

Before a slow loop on sum_p - sum_n is built, its best case was run: the reference gate of the
sum_n amplifier was set to vref plus the sample's own mean sum_p - sum_n (read from a copy that
saved it, 180 to 200 us), a constant, so that dV is zero with no loop dynamics at all. dV read
-1.62 to +1.89 mV, nearly the same at every corner in a sample, and the copies left under
7.5 uV of it.

| Corner | As run: loop on (uV) | dV = 0: loop on (uV) | As run: in phase (uV) | dV = 0: in phase (uV) |
|---|---|---|---|---|
| tt | 8.36 to 26.51 | 5.16 to 28.65 | -8.99 to 15.98 | -2.42 to 12.53 |
| ss_cold | 4.04 to 18.07 | 1.07 to 13.50 | -14.19 to 11.21 | -7.48 to 5.06 |
| ss_hot | 8.20 to 33.81 | 4.04 to 30.80 | -30.02 to 32.21 | -22.21 to 29.32 |

Cutting dV moved the in-phase part by 4.4 uV per mV of dV at tt, 4.6 at ss_cold and 7.1 at ss_hot
(straight-line fits over the 8 samples of each corner, each within 0.2 uV of zero at dV = 0), and
took 2 to 10 uV off most samples. 4 f Ceff dV alone gives 3.1 uV per mV with Ceff of 7.6 fF; the
rest, larger at 85 C, was not separated. The worst sample of a corner moves from 26.5 to 28.7 uV
at tt, 18.1 to 13.5 uV at ss_cold and 33.8 to 30.8 uV at ss_hot: sample 8 is quadrature at every
corner, and at ss_hot samples 3 to 7 keep an in-phase part of 15 to 29 uV that has the sign of the sample's loop-off
ripple and does not follow dV. A first version of this attempt ran an ideal slow loop (1 uS into
10 pF on the sum_n reference, 16 kHz): it read up to 92.4 uV at ss_hot, because it integrated
the summing nodes' +/-0.27 mV square at 200 kHz (the buffers' mismatch current over the
amplifiers' gm) into a triangle on the reference, so a real loop must read the two phases
alike. No slow loop was built into the circuit: its best case leaves the worst samples within
5 uV of where they are, and the aim of 1.5 uV is 9 to 21 times lower.

### Attempts 9 and 10: the input stage's trunks drawn on both sides

Since most of the systematic part is unequal capacitance on sp and sn, attempts 9 and 10
redrew the input stage's m3 trunks. Each was a scratch copy of `layout/espalto_input_stage.tcl`
that passed `signoff run` of a copy of `signoff/input_stage.toml` (DRC, LVS, PEX and the offset
row; SIGNOFF PASS), and each was run with the chop bench of a copy of `signoff/espalto.toml` whose
layout key named the scratch GDS:

    signoff sim COPY_OF_espalto.toml chop --corner tt,ss_cold -j 4 --out RUN_FOLDER

These decks turn the loop on at 60 us (commit 3796d12), so they were read with
`--t-on 60e-6`. The committed layout, run the same way on commit 3796d12
(`--out build/l0/chop`), is the reference. The capacitance difference is the sum over every
other net of |C(sp, net) - C(sn, mirror of net)| in the extraction.

| Layout | sp against sn (fF) | tt loop on (uV) | ss_cold loop on (uV) | Least reduction tt / ss_cold (dB) | Offset (uV) | 400 kHz, loop on (uV) |
|---|---|---|---|---|---|---|
| committed (commit 3796d12) | 4.34 | 7.48 to 26.51 | 4.03 to 17.84 | 32.07 / 34.49 | -1.58 to 6.11 | 12.2 to 83.4 |
| attempt 9 | 2.96 | 2.01 to 18.22 | 3.38 to 24.79 | 35.32 / 42.67 | -1.39 to 6.17 | 12 to 88 |
| attempt 10 | 1.01 | 11.12 to 29.00 | 18.36 to 41.82 | 31.29 / 24.92 | -2.19 to 5.37 | 0.77 to 69.2 |

- Attempt 9 gave every net but the pairs a trunk on both sides of the centre line (vbn, vcmfb,
  vbp, vcp, vcn, pd, vdd and vss, as the phases already had). The largest difference on sp fell
  from 2.36 fF (to vcn) to 1.10 fF (to vdd). Without mismatch (tt sample 8's deck with
  `MC_MM_SWITCH=0`) the floor fell from 11.27 to 3.86 uV at tt and rose from 0.46 to 9.52 uV
  at ss_cold. On the draw, tt improved and ss_cold's worst sample got worse. Its scratch script
  was lost with its build folder before it was committed; the columns of attempt 10 repeat its
  change as listed here.
- Attempt 10 kept the both-side trunks (tail 0; ph1, ph2, ph1_b, ph2_b, vbn, vcmfb, vbp, vcp,
  vcn and pd on columns +-1 to +-10; the pairs on +-11 to +-16; vdd +-17, vss +-18) and put sp and
  sn between gp and gn in the two channels of CH1 (`{gp sp sn gn vdd}` above the ph1 and ph2
  tracks, `{gp sp sn gn vss}` below them), so that no track of one summing node lies next to a
  clock or supply track that its mirror does not have. sp against sn fell to 1.01 fF, gp against gn
  from 9.19 to 3.86 fF, and yet the quadrature part grew at every sample, to -17.7 to -37.6 uV at
  ss_cold (-12.5 to 10.1 uV on the committed layout). The pd trunks now pass 2.3 fF to each of sp
  and sn and 2.8 to 2.9 fF to each of gp and gn, and the tail couples 0.5 fF more to gp than to gn
  in both layouts; which difference sets the new quadrature was not separated.

Neither attempt is kept: attempt 9 moves the worst sample from one corner to the other, and
attempt 10 is worse at both. The sum of the differences does not rank the layouts, so a
redraw must be judged by the chop bench, not by the extraction alone.

### What the three levers leave together

Copies of CI's draw (seed 1, 8 samples) with every capacitor of the
extracted stage made equal to its mirror read 2.62 to 15.80 uV at tt and 3.54 to 15.67 uV at
ss_cold. With dV also cut to zero as in attempt 8, and CH1 as ideal switches, they read 0.41 to
6.30 uV at tt and 0.22 to 4.86 uV at ss_cold: the aim of 1.5 uV is missed on 5 of the 8 samples
at each corner even with a perfectly mirrored stage, no voltage between the summing nodes and no
charge from the input switches. What is left then comes with the devices' mismatch: the same
mirrored copy without mismatch reads 0.00 uV (the table of the systematic part above), so the
rest is the random difference between the two sides' devices, which no drawing removes.

### Where the floor stands

Three attempts (8 to 10) have not reached the aim of 1.5 uV, and the bound above shows that the
levers named for it (dV, the drawn stage's symmetry, CH1's charge) cannot reach it on every
sample even together. `ripple_floor` stays in `signoff/pending` with the committed design's
figures as its best: 7.48 to 26.51 uV at tt and 4.03 to 17.84 uV at ss_cold on CI's draw, and the
draws of 30 in `runs/floor_draws.md`. The ripple row itself is met on every sample of CI's draw.
