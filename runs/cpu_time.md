# CPU time of the benches

## Wake reading and rst_n at power-up

`.ci/run` on a clean clone of commit f805657 (`runs/signoff.md`), which changes documents only,
failed on an 8-core build machine (KVM, Intel Xeon family 6 model 85 at 2.0 GHz) with nothing
else running: 67 minutes 32 seconds of wall time and 29,936 s of user time (499 CPU minutes)
plus 144 s of system time, against 25 minutes 58 seconds and 11,593 s for the same benches on
089829f. So on this machine CI misses both the 30 minutes and the 200 CPU minutes; on 2 cores it
would take about 250 minutes at full use, past the 120 minutes in which a run lands. The four
wake runs hit signoff's 30-minute time-out of a run, which is why the run failed. Against
39bf83c's table below the mean wall time of each bench of more than 2 s rose 1.8 to 4.1 times: clockgen 813 s
(2.3x), gain 606 s (1.8x), chop 488 s (2.4x), ripple_range 960 s (2.1x), seq_cosim 1,507 s
(2.2x), supply 827 s (3.6x), model 787 s (4.1x) and the flow 179 s (2.4x). The wake bench at tt,
alone on the idle machine, took 1,405 s, three times its mean under full load before. Nothing
in these benches changed, so the rise is the machine's. The table is from
`python3 runs/run_times.py /tmp/ci_f805657/build/signoff`, without the later lone wake run; the
wake row's 2 s are the files written as its runs started, which were ended at the time-out and
wrote nothing after.

| Configuration | Bench | Runs | Mean wall time | Longest | First start | Last end |
|---|---|---|---|---|---|---|
| input_stage | offset | 3 | 1 s | 1 s | 0 s | 1 s |
| clockgen | clockgen | 4 | 813 s | 849 s | 9 s | 858 s |
| espalto | gain | 4 | 606 s | 658 s | 10 s | 668 s |
| espalto | chop | 32 | 488 s | 1039 s | 10 s | 2414 s |
| ripple_range | ripple_range | 8 | 960 s | 1031 s | 10 s | 1041 s |
| sequencer | seq_cosim | 4 | 1507 s | 1604 s | 13 s | 1616 s |
| espalto | noise | 4 | 11 s | 12 s | 2147 s | 2170 s |
| espalto | bw | 4 | 5 s | 6 s | 2161 s | 2172 s |
| espalto | wake | 4 | 2 s | 3 s | 2170 s | 2174 s |
| espalto | supply | 2 | 827 s | 843 s | 2346 s | 3188 s |
| espalto | stab | 4 | 16 s | 28 s | 2379 s | 2432 s |
| espalto | model | 4 | 787 s | 943 s | 2423 s | 3857 s |
| espalto | seq | 1 | 6 s | 6 s | 3293 s | 3299 s |
| espalto | seq_reset | 1 | 0 s | 0 s | 3299 s | 3299 s |
| espalto | flow | 1 | 179 s | 179 s | 3299 s | 3478 s |

The run on a clean clone of commit 5cea99b, the commit submitted with this record (the record of
f805657's run, the row `ci_time` of `signoff/pending` and a clause of the README's open list
changed), passed on the same machine, alone: 57 minutes 21 seconds of wall time and 25,633 s of
user time (427 CPU minutes) plus 136 s of system time, still past the 30 minutes and the 200 CPU
minutes, and about 214 minutes at full use of 2 cores. Its four wake runs took 1,066 to 1,149 s,
under the time-out that f805657's had run past; the supply and model runs took little more than
half as long as in f805657's run (488 and 444 s against 827 and 787 s), so this machine's speed
also varies from run to run by up to about 1.8 times. The table is from
`python3 runs/run_times.py /tmp/ci_A/build/signoff`.

| Configuration | Bench | Runs | Mean wall time | Longest | First start | Last end |
|---|---|---|---|---|---|---|
| input_stage | offset | 3 | 1 s | 1 s | 0 s | 1 s |
| clockgen | clockgen | 4 | 897 s | 914 s | 10 s | 924 s |
| ripple_range | ripple_range | 8 | 1007 s | 1072 s | 12 s | 1084 s |
| espalto | gain | 4 | 707 s | 763 s | 13 s | 776 s |
| espalto | chop | 32 | 478 s | 1073 s | 13 s | 2389 s |
| sequencer | seq_cosim | 4 | 1581 s | 1699 s | 15 s | 1715 s |
| espalto | noise | 4 | 9 s | 12 s | 2165 s | 2189 s |
| espalto | bw | 4 | 5 s | 6 s | 2183 s | 2198 s |
| espalto | wake | 4 | 1094 s | 1149 s | 2192 s | 3370 s |
| espalto | supply | 2 | 488 s | 490 s | 2320 s | 2823 s |
| espalto | stab | 4 | 10 s | 17 s | 2366 s | 2399 s |
| espalto | model | 4 | 444 s | 469 s | 2394 s | 3260 s |
| espalto | seq | 1 | 8 s | 8 s | 2836 s | 2844 s |
| espalto | seq_reset | 1 | 0 s | 0 s | 2844 s | 2844 s |
| espalto | flow | 1 | 170 s | 170 s | 2844 s | 3015 s |

## The 200 kHz floor

`.ci/run` on a clean clone of commit 39bf83c (`runs/signoff.md`) took 25 minutes 4 seconds of
wall time and 11,168 s of user time (186 CPU minutes) plus 92 s of system time on the 8-core
build machine with nothing else running, within the 30 minutes and 200 CPU minutes that CI must
stay under; on 2 cores the same work would take about 94 minutes at full use. Against commit
3524a3d's 11,702 s it saves 534 s: commit 3796d12 cut the chop bench's run from 200 to 180 us
(loop on from 60 us instead of 80) and the ripple-range bench's from 220 to 160 us. The 32 chop runs' mean wall time fell from 237 to 206 s and the ripple-range runs'
from 641 to 466 s, while the wake, supply and model runs, which start after the chop runs,
took longer (464 against 390 s, 228 against 192 s, 194 against 161 s) with more runs beside
them. The floor's attempts added no bench to CI. The table is from
`python3 runs/run_times.py /tmp/ci14/build/signoff`.

The run on a clean clone of commit 089829f, the commit submitted with this record (records,
documents, an experiment script and two reasons of `signoff/pending` changed), took 25 minutes
58 seconds of wall time and 11,593 s of user time (193 CPU minutes) plus 93 s of system time,
alone on the machine; about 97 minutes at full use of 2 cores. Its runs took 2 to 10% longer
than 39bf83c's (chop mean 211 s, wake 470 s, model 210 s) with the same figures, so 425 s of the
difference is run-to-run spread on this machine, and the margin to 200 CPU minutes is 7 minutes.

| Configuration | Bench | Runs | Mean wall time | Longest | First start | Last end |
|---|---|---|---|---|---|---|
| input_stage | offset | 3 | 1 s | 1 s | 0 s | 1 s |
| clockgen | clockgen | 4 | 353 s | 358 s | 7 s | 365 s |
| espalto | chop | 32 | 206 s | 512 s | 8 s | 1055 s |
| espalto | gain | 4 | 335 s | 360 s | 8 s | 368 s |
| ripple_range | ripple_range | 8 | 466 s | 493 s | 9 s | 502 s |
| sequencer | seq_cosim | 4 | 700 s | 737 s | 10 s | 747 s |
| espalto | noise | 4 | 5 s | 5 s | 949 s | 968 s |
| espalto | bw | 4 | 2 s | 3 s | 968 s | 973 s |
| espalto | wake | 4 | 464 s | 496 s | 973 s | 1469 s |
| espalto | supply | 2 | 228 s | 233 s | 1000 s | 1244 s |
| espalto | stab | 4 | 4 s | 7 s | 1035 s | 1053 s |
| espalto | model | 4 | 194 s | 201 s | 1053 s | 1435 s |
| espalto | seq | 1 | 2 s | 2 s | 1244 s | 1246 s |
| espalto | seq_reset | 1 | 0 s | 0 s | 1246 s | 1246 s |
| espalto | flow | 1 | 76 s | 76 s | 1246 s | 1322 s |


## Hold before Gm3

`.ci/run` on a clean clone of commit 3524a3d (`runs/signoff.md`) took 25 minutes 43 seconds of
wall time and 11,702 s of user time (195 CPU minutes) on the 8-core build machine with nothing
else running, within the 30 minutes and just within the 200 CPU minutes that CI must stay
under; on 2 cores the same work would take about 98 minutes at full use. That is 2,560 s more
than the third release's 9,139 s. The hold adds no CPU time to a chop run on its own (98 to
107 s a sample against 88 to 128 s in runs made side by side), but every bench ran longer in
this CI run (the 32 chop runs' mean rose from 180 to 237 s of wall time, the sequencer bench's
from about 200 to 825 s), and where that time goes was not traced; the margin of 5 CPU minutes
must be recovered before the next release adds benches. The table is from
`python3 runs/run_times.py /tmp/ci13/build/signoff`.

| Configuration | Bench | Runs | Mean wall time | Longest | First start | Last end |
|---|---|---|---|---|---|---|
| input_stage | offset | 3 | 1 s | 1 s | 0 s | 1 s |
| clockgen | clockgen | 4 | 386 s | 396 s | 6 s | 402 s |
| espalto | gain | 4 | 352 s | 373 s | 7 s | 381 s |
| espalto | chop | 32 | 237 s | 640 s | 7 s | 1185 s |
| ripple_range | ripple_range | 8 | 641 s | 681 s | 8 s | 689 s |
| sequencer | seq_cosim | 4 | 825 s | 870 s | 9 s | 879 s |
| espalto | noise | 4 | 5 s | 7 s | 1092 s | 1105 s |
| espalto | bw | 4 | 2 s | 3 s | 1101 s | 1105 s |
| espalto | wake | 4 | 390 s | 404 s | 1105 s | 1509 s |
| espalto | supply | 2 | 192 s | 204 s | 1153 s | 1357 s |
| espalto | stab | 4 | 4 s | 6 s | 1172 s | 1187 s |
| espalto | model | 4 | 161 s | 171 s | 1185 s | 1505 s |
| espalto | seq | 1 | 2 s | 2 s | 1357 s | 1359 s |
| espalto | seq_reset | 1 | 0 s | 0 s | 1358 s | 1358 s |
| espalto | flow | 1 | 64 s | 64 s | 1359 s | 1423 s |


## Third release

`.ci/run` on a clean clone of commit 999254d (`runs/signoff.md`) took 20 minutes 2 seconds of
wall time and 9,071 s of user time (151 CPU minutes) on the 8-core build machine with nothing
else running, within the 30 minutes and 200 CPU minutes that CI must stay under. On a machine of
2 cores the same work would take about 76 minutes at full use, under the 120 minutes allowed.
The third release's benches added about 2,000 CPU seconds: the sequencer on the transistors,
the model bench, the flow and the heavier supply bench. The gain bench's window was cut from
160 to 100 us (two levels of 50 us; 81 CPU seconds against 106 s at tt, the same 39.9916 dB) and
the supply bench's from 300 to 160 us (`doc/design_notes.rst`, "Supply bench slowed by the
sequencer's cells"). The run on a clean clone of commit 0acfd76, with the production test in
the sequencer bench's post script, took 20 minutes 13 seconds and 9,139 s of user time (152 CPU
minutes). The commits after 0acfd76 change records and documents only
(README.md, doc/datasheet.rst, runs/), none of which CI reads. The model bench runs the transistors' wake with the bench clock stopped
through most of the power-down (106 to 153 CPU seconds against 410 s for the wake bench at tt).

Wall time of each run in that CI run, from the modification times of each run folder's
`run.sp` and its last file, with the five configurations side by side. Start and end are
counted from the first run's start.

| Configuration | Bench | Runs | Mean wall time | Longest | First start | Last end |
|---|---|---|---|---|---|---|
| espalto | chop | 32 | 180 s | 472 s | 5 s | 885 s |
| espalto | gain | 4 | 247 s | 257 s | 5 s | 263 s |
| espalto | noise | 4 | 3 s | 4 s | 823 s | 828 s |
| espalto | bw | 4 | 2 s | 2 s | 827 s | 830 s |
| espalto | wake | 4 | 334 s | 346 s | 828 s | 1175 s |
| espalto | supply | 2 | 161 s | 162 s | 867 s | 1034 s |
| espalto | stab | 4 | 2 s | 3 s | 876 s | 885 s |
| espalto | model | 4 | 139 s | 143 s | 885 s | 1169 s |
| espalto | seq | 1 | 2 s | 2 s | 1029 s | 1031 s |
| espalto | seq_reset | 1 | 0 s | 0 s | 1031 s | 1031 s |
| espalto | flow | 1 | 65 s | 65 s | 1031 s | 1096 s |
| sequencer | seq_cosim | 4 | 617 s | 647 s | 6 s | 653 s |
| clockgen | clockgen | 4 | 290 s | 300 s | 4 s | 304 s |
| ripple_range | ripple_range | 8 | 503 s | 521 s | 5 s | 527 s |
| input_stage | offset | 3 | 0 s | 0 s | 0 s | 0 s |

The three faults of `signoff/espalto.toml` took 16 s after the rows. signoff starts the runs of
`signoff/espalto.toml` in the order of the locked rows, so the wake and model runs start once
the 32 chop runs have ended, 14 minutes in, and set the end of the run. CPU time of single runs
on a quiet machine, from `/usr/bin/time` around `signoff sim`:

| Bench | Corner | CPU time, one run |
|---|---|---|
| seq_cosim | tt, ss_cold, ss_hot, ff_hot | 203, 227, 197, 181 s |
| model | tt, ss_cold, ss_hot, ff_hot | 146, 163, 172, 149 s |
| supply, 300 us with the sequencer (before the cut) | tt and ff_hot | 884 s for both |
| supply, 200 us with pd at 60 us | tt and ff_hot | 601 s for both |
| flow | none | 87 s |
| gain, 100 us | tt | 81 s |

## Clean-clone CI with the extracted input stage

`.ci/run` on a clean clone of commit 6c5543e (`runs/signoff.md`) took 21 minutes 34 seconds of
wall time and 8,994 s of user time (150 CPU minutes) on the 8-core build machine with nothing
else running, against the 25 minutes that CI must stay under. The same run at commit 874c8e1
took 48 minutes while other runs shared the machine, and `make signoff` at 7ec508b took 41
minutes and 271 CPU minutes. The extracted input stage adds no time that shows: the gated wake
counter and four-cell chain cut each chop run by about a quarter (below), and the second
release's shorter windows hold.

The same `.ci/run` on a clean clone of commit eb8feac (records and documents changed only)
took 17 minutes 28 seconds of wall time and 7,188 s of user time (120 CPU minutes), also with
nothing else running, and on commit da73c7f 21 minutes 35 seconds and 8,951 s (149 CPU
minutes). The per-run times below are those of the run on 6c5543e.

Wall time of each run in that CI run, from the modification times of each run folder's
`run.sp` (written when the run starts) and its last log, with the four configurations side
by side and up to about 20 runs sharing the 8 cores. Start and end are counted from the first
run's start.

| Configuration | Bench | Runs | Mean wall time | Longest | First start | Last end |
|---|---|---|---|---|---|---|
| espalto | chop | 32 | 170 s | 466 s | 7 s | 946 s |
| espalto | gain | 4 | 379 s | 401 s | 7 s | 408 s |
| espalto | noise | 4 | 5 s | 5 s | 827 s | 838 s |
| espalto | bw | 4 | 3 s | 3 s | 834 s | 840 s |
| espalto | wake | 4 | 429 s | 439 s | 839 s | 1286 s |
| espalto | supply | 2 | 137 s | 144 s | 902 s | 1053 s |
| espalto | stab | 4 | 2 s | 3 s | 926 s | 936 s |
| clockgen | clockgen | 4 | 283 s | 308 s | 6 s | 314 s |
| ripple_range | ripple_range | 8 | 476 s | 505 s | 7 s | 512 s |
| input_stage | offset | 3 | 1 s | 1 s | 0 s | 1 s |

The four wake runs still start last, 14 minutes in, and set the end of the run. CPU time of
single runs on a quiet machine was not measured again on this commit; the figures below are
from the commits they name.

## Gated wake counter and four-cell chain

The wake counter's clock is held high once cint_on is high, and the non-overlap chain has four
clkdlybuf4s50 cells instead of six (`doc/design_notes.rst`). Both cut the nodes that switch at
each chopper edge. Each deck below ran by hand in a copy of signoff's run folder, with
`SPICE_USERINIT_DIR` set to the run's `spice/` folder and `rusage all` added after the `tran`
line, two runs at a time while other jobs shared the 8-core machine. The chop deck is tt sample
1 (seed 1) of `signoff sim signoff/espalto.toml chop --corner tt` on commit 03ab49d, and its
earlier form is the same deck with the clock generator of commit 5906762 put back. The clock
generator deck is that of `signoff sim signoff/clockgen.toml clockgen --corner tt` on each
commit. Both configurations keep their tolerances (`method=gear`, chgtol 1e-15 for the whole
circuit and 1e-16 in the clock generator bench).

| Bench | Commit | CPU time | Accepted time points | Rejected time points | Newton iterations |
|---|---|---|---|---|---|
| chop, 200 us, tt sample 1 | 5906762 | 115.6 s | 16,915 | 6,590 | 93,599 |
| chop, 200 us, tt sample 1 | 03ab49d | 88.4 s | 13,985 | 5,218 | 76,777 |
| clockgen, 155 us, tt | 5906762 | 92.8 s | 43,999 | 6,227 | 127,828 |
| clockgen, 155 us, tt | 03ab49d | 77.8 s | 41,915 | 5,124 | 116,802 |

The chop run takes 24% less CPU time and 17% fewer accepted steps, and the clock generator bench
16% less CPU time and 5% fewer steps. The whole chop bench at tt (8 samples, `-j 2`) took 770 s
of user time on commit 03ab49d, about 96 s a sample with signoff's own work, and `signoff sim
signoff/clockgen.toml clockgen --corner tt -j 1` took 93 s on commit 5906762. The ff_hot chop
deck of seed 140021 took 77 s at chgtol 1e-15 with 13,033 accepted steps on commit 14765ab,
against 105 s and 16,323 steps with the clock generator of commit 5fbd09e
(`runs/convergence.md`).

## Second release

The clock generator is now simulated from the kit's extracted cells with Gear integration, and
this made every transient run of the whole circuit about three times slower than in the first
release. A profile of one chop run at ss_cold (commit 94998e0, the 300 us run of that commit,
`rusage all` added to a copy of its deck) gave 20,334 time points, 5,076 of them rejected, and
96,533 Newton iterations in 221 s, of which 166 s were device loads. The same run with chop_en
low took 7,909 time points and 78 s, so each chopper edge costs about 100 time points. A larger
maximum step (200 ns) saved under 2%.

The windows were therefore shortened, as the plan allows, without touching tolerances or samples:
four chopper periods in every measurement window, the ripple loop enabled at 80 us, the chop run
cut from 300 to 200 us, the ripple-range run from 300 to 220 us, the gain run from 200 to 160 us,
and the wake run from 1550 to 1400 us (power-down from 200 us). At tt, samples 1 and 2 of the chop
bench gave the same offset to within 1 nV and the gain and wake benches the same figures to the printed
digits as the longer runs. The loop-on ripple reads higher in the shorter run where the ripple
loop is slow (114 to 162 uV at ff_hot_rc against 1.75 and 25.5 uV, `runs/crossings.md`), because
its window starts 100 us after the loop is enabled instead of 160 us. The ripple row is then
judged on the less settled, higher reading.

CPU time of one run on a quiet machine, from `/usr/bin/time` around `signoff sim`, with the plan's
budget:

| Bench | Run | Corner | Commit | CPU time, one run | Budget |
|---|---|---|---|---|---|
| chop | 300 us | ss_cold | 94998e0 | 259 s (518 s for 2 samples) | 150 s |
| chop | 300 us profile (ngspice's own count) | ss_cold | 94998e0 | 221 s | 150 s |
| wake | 1550 us | tt | 94998e0 | 608 s | 300 s |
| clockgen | 155 us | tt | 94998e0 | 184 s | 60 s |
| ripple_range | 300 us | tt | 94998e0 | 273 s (545 s for 2 points) | 60 s |

The whole sign-off, `make signoff` with the three configurations side by side at commit 7ec508b
(shorter windows, three-flop wake counter), took 16,268 s of user time (271 CPU minutes) and 41
minutes of wall time on the 8-core build machine, while another job used two cores. Wall time of
each run in that sign-off, with up to 20 runs sharing the 8 cores:

| Bench | Runs | Mean wall time | Longest |
|---|---|---|---|
| chop | 32 | 374 s | 731 s |
| wake | 4 | 758 s | 775 s |
| gain | 4 | 611 s | 646 s |
| supply | 2 | 181 s | 187 s |
| noise, bw, stab | 12 | 4 to 12 s | 13 s |
| clockgen | 4 | 858 s | 869 s |
| ripple_range | 8 | 800 s | 831 s |

signoff starts the runs in the order of the rows, so the four wake runs started only after the
32 chop runs, 28 minutes into the run, and finished 13 minutes later, most of that time with
half of the cores idle. CI is over its 25-minute
target, and the item stays in `signoff/pending`.

## First release

Measured on 2026-12-23 at commit 6cf70fd with `/usr/bin/time` around `signoff sim signoff/espalto.toml BENCH --corner tt`,
on the schematic of the first release, with the sign-off options (`method=gear`). User time
includes about 1 s of signoff's own start-up. The chop bench runs its 8 mismatch samples at
tt, so its figure is the total divided by 8.

| Bench | Analysis | CPU time, one run | Budget |
|---|---|---|---|
| gain | transient, 200 us | 56 s | 60 s |
| chop | transient, 300 us, one sample | 81 s (649 s for 8) | 150 s |
| noise | .noise, 1 Hz to 100 MHz, and two .op | 3 s | 60 s |
| bw | .ac, 10 Hz to 10 MHz | 2 s | 60 s |
| stab | four .ac runs | 3 s | 60 s |
| wake | transient, 1.55 ms | 193 s | 300 s |
| supply | transient, 300 us | 51 s | 60 s |

At that commit the spec check took 486 s of wall time, and the whole `.ci/run` took 11 minutes
at commit 0184d41.
