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

