# Second draws of the chop bench

CI judges the offset and ripple rows on a fixed draw of 8 samples at each corner. The draws
below, of 30 samples each, were run outside CI on commit df7dd81, the design that CI signs off
(extracted input stage, the clock generator's kit cells from their extracted layout with the
gated wake counter, the vbn reference of two units):

    signoff sim signoff/espalto.toml chop --corner ss_cold --samples 30 --seed 11 -j 2 --out build/draws2/ss_cold_seed11
    signoff sim signoff/espalto.toml chop --corner ss_cold --samples 30 --seed 12 -j 2 --out build/draws2/ss_cold_seed12
    signoff sim signoff/espalto.toml chop --corner ss_hot --samples 30 --seed 13 -j 2 --out build/draws2/ss_hot_seed13
    signoff sim signoff/espalto.toml chop --corner ff_hot --samples 30 --seed 14 -j 2 --out build/draws2/ff_hot_seed14

CI's run on commit 6c5543e (`runs/signoff.md`) put the least ripple reduction at tt (sample 8,
32.74 dB), so a fifth draw of 30 ran at tt on commit 30d781a (the same circuit; only the bias
schematic's drawing changed, with a byte-identical netlist), alone on the machine:

    signoff sim signoff/espalto.toml chop --corner tt --samples 30 --seed 15 -j 8 --out build/draws3/tt_seed15

The same four commands ran again on commit 173cc90, with `--out build/draws3/...`, after the
chop bench's post script began to take the ripple loop's overshoot from where the loop starts
and to print the integrator's step at release as rrl_release_step_mv (design notes, "Overshoot
figure and the clock generator"). The circuit is the same as at df7dd81. In all 120 samples
the first eight columns of the tables (tick_count to rrl_settle_us) are the same in both runs,
compared line by line; only rrl_overshoot_pct differs, and rrl_release_step_mv is new. The
tables below are those of commit 173cc90.

The four ran side by side on the 8-core machine. ss_cold is where the clock generator is
slowest, and the two ss_cold draws are the clock generator's check under mismatch. ss_hot
and ff_hot hold the least ripple reduction and the worst offset of CI's draws.

In the 200 us run, tick_count must be 28 (rising ticks from 57.5 to 197.5 us) and
cint_on_min_v (lowest cint_on from 60 us) must stay above 90% of VDD. The rows ask for an
offset within 30 uV and a ripple reduction of at least 20 dB; rrl_overshoot_pct should be
under 10%, and output_cm_v shows a sample whose outputs sit at a rail. The tables were
written by `python3 runs/draw_table.py DIR` for each out folder, from each run's `run.log`
and `post.log`. A sample's name ends in the seed and the sample number (120007 is sample 7
of seed 12).

## Findings

The tt draw of seed 15 met the offset row (-11.68 to 13.24 uV), the ripple row and its 30 dB
stretch (least 40.29 dB, sample 1), counted 28 ticks and held cint_on at 1.799 V in all 30
samples, with an overshoot of 0.013 to 0.037%. The findings below are for the other four draws.

- Offset: every one of the 120 samples is within 30 uV. The worst is -22.64 uV (ss_cold,
  seed 11).
- Ripple: every sample reduces the ripple by at least 20 dB. The least is 24.38 dB, at
  ss_cold sample 25 of seed 12, whose loop-off ripple is only 0.11 mV. That sample misses
  the 30 dB stretch row; the other 119 meet it, the least with 31.19 dB (ss_cold sample 10
  of seed 12, 0.22 mV of loop-off ripple) and the next with 42.81 dB (ss_hot sample 11 of seed 13).
- Ticks and cint_on: every sample counts its 28 ticks and holds cint_on at VDD from 60 us
  on (1.619 V at ss_cold and ss_hot, 1.979 V at ff_hot), in both ss_cold draws too, so the
  clock generator keeps the ripple loop on every sample.
- Output common mode: 0.78 to 0.90 V at ss_cold, 0.73 to 0.81 V at ss_hot and 0.91 to 0.99
  V at ff_hot, so no sample sits at a rail.
- Overshoot: on commit 173cc90 every one of the 120 samples reads under 0.13% (0.0003 to
  0.038% at ss_cold, 0.057 to 0.122% at ss_hot, 0.0016 to 0.0075% at ff_hot), against under
  10% wanted. On commit df7dd81, where the figure took the loop's step from the period before
  rrl_en rose, ss_cold sample 25 of seed 12 read 156.5%: its integrator step is under the
  figure's 1 mV floor, and the step of the integrator output at the release of its reset,
  -1.63 mV, read against that floor. That step is the two integrator OTAs' offset difference
  (design notes, "Overshoot figure and the clock generator"). rrl_release_step_mv reads -14.5
  to +13.3 mV over the 120 samples; in samples with a large loop step it holds the loop's own
  movement in the first period as well.

The offset and ripple rows therefore hold on a second draw of 30 at the worst corners of
CI's draws (ss_cold for the offset, tt for the ripple), and at ss_cold on two draws. The
ripple row's 30 dB stretch does not: ss_cold sample 25 of seed 12 reads 24.38 dB, so the
stretch goal is not counted as met (`ripple_floor` in `signoff/pending`).

## Earlier draws

- Commit 874c8e1 (schematic input stage, three-flop wake counter): the same four draws were
  stopped after 24 samples each so that a CI run could finish. All 96 samples met the offset
  (worst 22.3 uV) and ripple (least 28.7 dB) rows, but ff_hot sample 21 of seed 14 dropped
  cint_on once at 137.5 us, which a time step of 2.15 ns across a tick edge caused
  (`runs/convergence.md`).
- Commit 19f8895 (extracted input stage, gated wake counter, one-unit vbn reference): all
  120 samples ran. Every sample counted its 28 ticks and held cint_on, including ff_hot
  sample 21 of seed 14. ss_cold sample 1 of seed 12 settled with both outputs at 1.618 V and
  read -1.18 dB of ripple reduction, which led to the vbn reference of two units (design
  notes, "Outputs at the supply in one ss_cold sample", and `runs/bias_spread.md`). Its
  samples 10 and 25 read 101% and 157% of overshoot. The other 119 samples met the offset
  (worst 24.8 uV) and ripple (least 22.6 dB) rows. The first four samples at ff_hot and the
  first three at ss_hot ran before scipy was installed on the rebuilt machine, so their post
  script failed inside `signoff sim`; it was run again by hand in each run folder on the same
  waveform.

## ss_cold, seed 11

Runs under build/draws3/ss_cold_seed11, 30 samples

| Sample | tick_count | cint_on_min_v | output_cm_v | offset_uv | ripple_off_mv | ripple_on_mv | ripple_reduction_db | rrl_settle_us | rrl_overshoot_pct | rrl_release_step_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_sample_110001 | 28 | 1.619 | 0.8334 | -6.611 | 9.277 | 0.007949 | 61.34 | 14.13 | 0.001006 | 1.917 |
| ss_cold_sample_110002 | 28 | 1.619 | 0.8104 | -0.07084 | 94.71 | 0.006775 | 82.91 | 37.01 | 0.0006979 | 11.25 |
| ss_cold_sample_110003 | 28 | 1.619 | 0.8294 | -4.081 | 55.98 | 0.01079 | 74.3 | 33.22 | 0.0007817 | -5.82 |
| ss_cold_sample_110004 | 28 | 1.619 | 0.8207 | -3.527 | 54.78 | 0.006037 | 79.16 | 32.96 | 0.001033 | -7.113 |
| ss_cold_sample_110005 | 28 | 1.619 | 0.8223 | 10.82 | 11.06 | 0.01122 | 59.88 | 14.62 | 0.001562 | -3.264 |
| ss_cold_sample_110006 | 28 | 1.619 | 0.8295 | 6.214 | 33.33 | 0.0102 | 70.29 | 29.71 | 0.0008915 | -1.585 |
| ss_cold_sample_110007 | 28 | 1.619 | 0.8302 | -1.228 | 92.83 | 0.008342 | 80.93 | 36.85 | 0.0006523 | -9.652 |
| ss_cold_sample_110008 | 28 | 1.619 | 0.786 | -4.805 | 92.65 | 0.007624 | 81.69 | 37.12 | 0.0003368 | -11 |
| ss_cold_sample_110009 | 28 | 1.619 | 0.8041 | 3.761 | 10.14 | 0.008268 | 61.77 | 19.39 | 0.0005372 | -0.3468 |
| ss_cold_sample_110010 | 28 | 1.619 | 0.8009 | -1.532 | 101.1 | 0.005163 | 85.84 | 36.9 | 0.0008837 | 11.2 |
| ss_cold_sample_110011 | 28 | 1.619 | 0.8095 | -6.025 | 87.22 | 0.01205 | 77.19 | 37.26 | 0.0007109 | 8.144 |
| ss_cold_sample_110012 | 28 | 1.619 | 0.7917 | 4.107 | 97.06 | 0.0163 | 75.49 | 37.59 | 0.0007135 | 8.354 |
| ss_cold_sample_110013 | 28 | 1.619 | 0.7853 | -14.83 | 3.81 | 0.008567 | 52.96 | 9.607 | 0.009363 | -0.3506 |
| ss_cold_sample_110014 | 28 | 1.619 | 0.8054 | -22.64 | 15.57 | 0.008539 | 65.22 | 21 | 0.003816 | 2.431 |
| ss_cold_sample_110015 | 28 | 1.619 | 0.8452 | 5.829 | 73.46 | 0.01049 | 76.91 | 36.4 | 0.0009242 | -9.103 |
| ss_cold_sample_110016 | 28 | 1.619 | 0.7808 | 4.699 | 116 | 0.01292 | 79.06 | 36.44 | 0.0004744 | -12.16 |
| ss_cold_sample_110017 | 28 | 1.619 | 0.8055 | -2.276 | 92.29 | 0.01079 | 78.65 | 36.92 | 0.0009442 | 10.29 |
| ss_cold_sample_110018 | 28 | 1.619 | 0.8514 | -4.765 | 45.33 | 0.002483 | 85.23 | 32.02 | 0.0009845 | -5.205 |
| ss_cold_sample_110019 | 28 | 1.619 | 0.8375 | -3.219 | 31.92 | 0.01416 | 67.06 | 29.23 | 0.000892 | 2.021 |
| ss_cold_sample_110020 | 28 | 1.619 | 0.8091 | 4.758 | 20.18 | 0.009586 | 66.47 | 22.46 | 0.001634 | -2.971 |
| ss_cold_sample_110021 | 28 | 1.619 | 0.816 | -0.6411 | 65.41 | 0.004432 | 83.38 | 33.93 | 0.0007625 | -8.069 |
| ss_cold_sample_110022 | 28 | 1.619 | 0.8459 | -3.542 | 24.33 | 0.006668 | 71.24 | 25.28 | 0.001044 | -3.141 |
| ss_cold_sample_110023 | 28 | 1.619 | 0.8437 | 4.564 | 15.84 | 0.01235 | 62.16 | 23.1 | 0.0009623 | 0.3019 |
| ss_cold_sample_110024 | 28 | 1.619 | 0.8075 | -3.07 | 95.61 | 0.01378 | 76.83 | 37.52 | 0.0007795 | 10.24 |
| ss_cold_sample_110025 | 28 | 1.619 | 0.8414 | -11.89 | 48.65 | 0.01157 | 72.48 | 32.53 | 0.000815 | 4.653 |
| ss_cold_sample_110026 | 28 | 1.619 | 0.8191 | -0.4065 | 23.68 | 0.001076 | 86.85 | 24.91 | 0.001033 | 2.637 |
| ss_cold_sample_110027 | 28 | 1.619 | 0.8055 | 0.6194 | 49.24 | 0.003884 | 82.06 | 31.3 | 0.0006638 | -5.354 |
| ss_cold_sample_110028 | 28 | 1.619 | 0.7866 | -1.238 | 22.97 | 0.01046 | 66.83 | 23.04 | 0.001393 | 3.962 |
| ss_cold_sample_110029 | 28 | 1.619 | 0.8419 | 4.25 | 57.85 | 0.01634 | 70.98 | 35.19 | 0.000978 | 4.678 |
| ss_cold_sample_110030 | 28 | 1.619 | 0.811 | -2.317 | 41.68 | 0.007738 | 74.63 | 30.14 | 0.000736 | -4.033 |

- offset_uv: -22.64 to 10.82
- ripple_reduction_db: 52.96 to 86.85
- ripple_on_mv: 0.001076 to 0.01634
- tick_count: 28 to 28
- cint_on_min_v: 1.619 to 1.619
- rrl_settle_us: 9.607 to 37.59
- rrl_overshoot_pct: 0.0003368 to 0.009363
- rrl_release_step_mv: -12.16 to 11.25

## ss_cold, seed 12

Runs under build/draws3/ss_cold_seed12, 30 samples

| Sample | tick_count | cint_on_min_v | output_cm_v | offset_uv | ripple_off_mv | ripple_on_mv | ripple_reduction_db | rrl_settle_us | rrl_overshoot_pct | rrl_release_step_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_sample_120001 | 28 | 1.619 | 0.8979 | 0.06966 | 18.88 | 0.003927 | 73.64 | 25.59 | 0.001741 | -1.458 |
| ss_cold_sample_120002 | 28 | 1.619 | 0.8335 | -6.78 | 11.41 | 0.005349 | 66.58 | 20.88 | 0.03782 | 0.0892 |
| ss_cold_sample_120003 | 28 | 1.619 | 0.8174 | -6.322 | 2.387 | 0.006582 | 51.19 | 12.05 | 0.002862 | -1.463 |
| ss_cold_sample_120004 | 28 | 1.619 | 0.8379 | 15.37 | 46.22 | 0.008956 | 74.25 | 31.31 | 0.0009093 | -5.86 |
| ss_cold_sample_120005 | 28 | 1.619 | 0.8003 | -6.947 | 27.25 | 0.00999 | 68.72 | 26.28 | 0.001161 | 2.813 |
| ss_cold_sample_120006 | 28 | 1.619 | 0.7965 | -7.059 | 40.08 | 0.01109 | 71.16 | 29.51 | 0.0006832 | 3.921 |
| ss_cold_sample_120007 | 28 | 1.619 | 0.8285 | -6.368 | 73.25 | 0.007409 | 79.9 | 35.42 | 0.0008314 | 9.424 |
| ss_cold_sample_120008 | 28 | 1.619 | 0.8254 | -6.75 | 32.21 | 0.01103 | 69.31 | 28.29 | 0.0007629 | -3.23 |
| ss_cold_sample_120009 | 28 | 1.619 | 0.8377 | -7.134 | 96.83 | 0.01606 | 75.61 | 38.09 | 0.0008362 | -8.942 |
| ss_cold_sample_120010 | 28 | 1.619 | 0.8215 | -8.062 | 0.2222 | 0.006128 | 31.19 | 4.503 | 0.002939 | -1.113 |
| ss_cold_sample_120011 | 28 | 1.619 | 0.8157 | 6.318 | 94.32 | 0.01992 | 73.51 | 37.32 | 0.0006861 | -9.237 |
| ss_cold_sample_120012 | 28 | 1.619 | 0.8237 | -4.42 | 65.43 | 0.0196 | 70.47 | 34.92 | 0.001015 | 4.789 |
| ss_cold_sample_120013 | 28 | 1.619 | 0.7791 | 7.044 | 88.29 | 0.005033 | 84.88 | 37.19 | 0.0007188 | -8.754 |
| ss_cold_sample_120014 | 28 | 1.619 | 0.8348 | -11.4 | 85.95 | 0.004786 | 85.09 | 37.44 | 0.0007111 | 10.28 |
| ss_cold_sample_120015 | 28 | 1.619 | 0.8248 | 9.036 | 46.88 | 0.01041 | 73.08 | 32.43 | 0.0009449 | 4.31 |
| ss_cold_sample_120016 | 28 | 1.619 | 0.8285 | -10.53 | 13.15 | 0.003162 | 72.38 | 19.15 | 0.0006271 | 1.612 |
| ss_cold_sample_120017 | 28 | 1.619 | 0.7988 | 3.358 | 63.16 | 0.01091 | 75.25 | 33.36 | 0.0005716 | -6.883 |
| ss_cold_sample_120018 | 28 | 1.619 | 0.8402 | 3.937 | 58.71 | 0.01047 | 74.98 | 34.19 | 0.0008661 | 5.97 |
| ss_cold_sample_120019 | 28 | 1.619 | 0.8282 | 11.77 | 36.45 | 0.01487 | 67.79 | 28.87 | 0.0008966 | 4.874 |
| ss_cold_sample_120020 | 28 | 1.619 | 0.8193 | 18.11 | 88.8 | 0.005032 | 84.93 | 36.51 | 0.0006152 | -9.452 |
| ss_cold_sample_120021 | 28 | 1.619 | 0.8224 | 5.656 | 84.75 | 0.01088 | 77.83 | 37.03 | 0.0009928 | -8.468 |
| ss_cold_sample_120022 | 28 | 1.619 | 0.8095 | -6.927 | 52.07 | 0.01391 | 71.47 | 31.95 | 0.0008654 | 5.031 |
| ss_cold_sample_120023 | 28 | 1.619 | 0.8081 | -6.189 | 120.8 | 0.004513 | 88.55 | 36.29 | 0.0005092 | -14.55 |
| ss_cold_sample_120024 | 28 | 1.619 | 0.8101 | 9.334 | 69.97 | 0.01813 | 71.73 | 35.48 | 0.0006881 | -5.044 |
| ss_cold_sample_120025 | 28 | 1.619 | 0.8092 | -6.405 | 0.1065 | 0.006435 | 24.38 | 5.908 | 0.004319 | -1.633 |
| ss_cold_sample_120026 | 28 | 1.619 | 0.7887 | 0.1636 | 11.02 | 0.008813 | 61.94 | 16.36 | 0.001597 | -1.713 |
| ss_cold_sample_120027 | 28 | 1.619 | 0.8223 | 2.126 | 17.91 | 0.008542 | 66.43 | 20.63 | 0.0003636 | 3.027 |
| ss_cold_sample_120028 | 28 | 1.619 | 0.8067 | 2.189 | 103.7 | 0.009312 | 80.94 | 36.34 | 0.0005616 | 13.27 |
| ss_cold_sample_120029 | 28 | 1.619 | 0.8148 | 5.881 | 6.868 | 0.008916 | 57.73 | 8.999 | 0.001037 | 1.909 |
| ss_cold_sample_120030 | 28 | 1.619 | 0.7997 | -7.076 | 28.43 | 0.007253 | 71.86 | 26.62 | 0.0007366 | -3.011 |

- offset_uv: -11.4 to 18.11
- ripple_reduction_db: 24.38 to 88.55
- ripple_on_mv: 0.003162 to 0.01992
- tick_count: 28 to 28
- cint_on_min_v: 1.619 to 1.619
- rrl_settle_us: 4.503 to 38.09
- rrl_overshoot_pct: 0.0003636 to 0.03782
- rrl_release_step_mv: -14.55 to 13.27

## ss_hot, seed 13

Runs under build/draws3/ss_hot_seed13, 30 samples

| Sample | tick_count | cint_on_min_v | output_cm_v | offset_uv | ripple_off_mv | ripple_on_mv | ripple_reduction_db | rrl_settle_us | rrl_overshoot_pct | rrl_release_step_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_sample_130001 | 28 | 1.619 | 0.7791 | -2.113 | 25.72 | 0.05974 | 52.68 | 57.98 | 0.1222 | 4.075 |
| ss_hot_sample_130002 | 28 | 1.619 | 0.7485 | 9.113 | 27.1 | 0.05074 | 54.55 | 56.49 | 0.09184 | 3.116 |
| ss_hot_sample_130003 | 28 | 1.619 | 0.7602 | -8.422 | 40.54 | 0.08679 | 53.39 | 61.53 | 0.0793 | -4.646 |
| ss_hot_sample_130004 | 28 | 1.619 | 0.7897 | -0.208 | 66.8 | 0.1769 | 51.54 | 69.8 | 0.1028 | 5.137 |
| ss_hot_sample_130005 | 28 | 1.619 | 0.7488 | -5.45 | 114.8 | 0.1695 | 56.62 | 63.91 | 0.05696 | -9.918 |
| ss_hot_sample_130006 | 28 | 1.619 | 0.7852 | 15.36 | 14.09 | 0.04162 | 50.59 | 47.63 | 0.09942 | 0.5062 |
| ss_hot_sample_130007 | 28 | 1.619 | 0.8058 | 2.99 | 52 | 0.1291 | 52.1 | 67.49 | 0.08674 | -3.421 |
| ss_hot_sample_130008 | 28 | 1.619 | 0.7951 | 1.267 | 40.25 | 0.07694 | 54.37 | 61.32 | 0.07429 | 2.983 |
| ss_hot_sample_130009 | 28 | 1.619 | 0.7775 | -0.1178 | 64.7 | 0.08328 | 57.81 | 63.23 | 0.05698 | 6.516 |
| ss_hot_sample_130010 | 28 | 1.619 | 0.784 | 1.857 | 58.8 | 0.152 | 51.75 | 68.41 | 0.08581 | 2.599 |
| ss_hot_sample_130011 | 28 | 1.619 | 0.7707 | 10.14 | 1.8 | 0.01303 | 42.81 | 4.22 | 0.1032 | 0.6191 |
| ss_hot_sample_130012 | 28 | 1.619 | 0.7696 | 4.292 | 30.32 | 0.1034 | 49.35 | 61.47 | 0.09741 | 0.3149 |
| ss_hot_sample_130013 | 28 | 1.619 | 0.7415 | 0.2847 | 38.87 | 0.07023 | 54.86 | 60.45 | 0.0764 | -4.583 |
| ss_hot_sample_130014 | 28 | 1.619 | 0.7697 | -0.9478 | 29.11 | 0.06262 | 53.35 | 57.7 | 0.09028 | -3.102 |
| ss_hot_sample_130015 | 28 | 1.619 | 0.7784 | 5.613 | 49.37 | 0.1413 | 50.87 | 68.07 | 0.09668 | -3.101 |
| ss_hot_sample_130016 | 28 | 1.619 | 0.7544 | 7.779 | 53.5 | 0.1241 | 52.69 | 68.49 | 0.09727 | -5.838 |
| ss_hot_sample_130017 | 28 | 1.619 | 0.771 | -3.712 | 89.87 | 0.1495 | 55.58 | 65.77 | 0.07348 | 9.605 |
| ss_hot_sample_130018 | 28 | 1.619 | 0.7571 | 7.552 | 46.61 | 0.1079 | 52.71 | 66.53 | 0.09741 | 4.578 |
| ss_hot_sample_130019 | 28 | 1.619 | 0.8118 | 3.224 | 31.02 | 0.04166 | 57.44 | 56.99 | 0.08318 | 4.518 |
| ss_hot_sample_130020 | 28 | 1.619 | 0.7609 | 13.75 | 61.96 | 0.1461 | 52.55 | 67.2 | 0.07641 | -2.511 |
| ss_hot_sample_130021 | 28 | 1.619 | 0.7795 | -4.327 | 14.02 | 0.03793 | 51.35 | 46.54 | 0.09686 | -1.018 |
| ss_hot_sample_130022 | 28 | 1.619 | 0.7781 | -7.409 | 28.8 | 0.06136 | 53.43 | 58.63 | 0.09228 | 1.69 |
| ss_hot_sample_130023 | 28 | 1.619 | 0.7713 | -0.7412 | 50.56 | 0.1342 | 51.52 | 69 | 0.1017 | 3.131 |
| ss_hot_sample_130024 | 28 | 1.619 | 0.7947 | 2.887 | 4.304 | 0.01979 | 46.75 | 30.62 | 0.1036 | -0.786 |
| ss_hot_sample_130025 | 28 | 1.619 | 0.7271 | 0.3536 | 33.08 | 0.0687 | 53.65 | 59.49 | 0.08683 | 3.128 |
| ss_hot_sample_130026 | 28 | 1.619 | 0.7762 | 12.73 | 42.16 | 0.07637 | 54.84 | 61.72 | 0.07692 | 4.732 |
| ss_hot_sample_130027 | 28 | 1.619 | 0.7869 | -4.061 | 56.33 | 0.1084 | 54.31 | 66.21 | 0.07653 | -5.456 |
| ss_hot_sample_130028 | 28 | 1.619 | 0.7507 | -1.819 | 23.12 | 0.08499 | 48.69 | 55.99 | 0.08373 | -1.235 |
| ss_hot_sample_130029 | 28 | 1.619 | 0.8004 | 2.179 | 34.86 | 0.08591 | 52.17 | 60.82 | 0.08533 | 2.371 |
| ss_hot_sample_130030 | 28 | 1.619 | 0.8013 | 6.86 | 56.43 | 0.1197 | 53.46 | 67.23 | 0.08504 | -5.558 |

- offset_uv: -8.422 to 15.36
- ripple_reduction_db: 42.81 to 57.81
- ripple_on_mv: 0.01303 to 0.1769
- tick_count: 28 to 28
- cint_on_min_v: 1.619 to 1.619
- rrl_settle_us: 4.22 to 69.8
- rrl_overshoot_pct: 0.05696 to 0.1222
- rrl_release_step_mv: -9.918 to 9.605

## ff_hot, seed 14

Runs under build/draws3/ff_hot_seed14, 30 samples

| Sample | tick_count | cint_on_min_v | output_cm_v | offset_uv | ripple_off_mv | ripple_on_mv | ripple_reduction_db | rrl_settle_us | rrl_overshoot_pct | rrl_release_step_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_sample_140001 | 28 | 1.979 | 0.9095 | 13.6 | 75.27 | 0.01785 | 72.5 | 44.15 | 0.004005 | 6.556 |
| ff_hot_sample_140002 | 28 | 1.979 | 0.9447 | -2.168 | 53.38 | 0.01497 | 71.04 | 39.93 | 0.003314 | -4.51 |
| ff_hot_sample_140003 | 28 | 1.979 | 0.952 | 0.9504 | 9.506 | 0.02561 | 51.39 | 26.49 | 0.00157 | 2.895 |
| ff_hot_sample_140004 | 28 | 1.979 | 0.9888 | 0.4573 | 3.711 | 0.01605 | 47.28 | 9.288 | 0.00366 | -0.4716 |
| ff_hot_sample_140005 | 28 | 1.979 | 0.9604 | 7.029 | 38.98 | 0.0206 | 65.54 | 37.8 | 0.005537 | 3.197 |
| ff_hot_sample_140006 | 28 | 1.979 | 0.9269 | -10.92 | 43.63 | 0.007422 | 75.39 | 37.34 | 0.003613 | -4.424 |
| ff_hot_sample_140007 | 28 | 1.979 | 0.9627 | 14.65 | 21.4 | 0.02499 | 58.65 | 31.37 | 0.004021 | -0.6662 |
| ff_hot_sample_140008 | 28 | 1.979 | 0.9545 | -1.261 | 76.34 | 0.01544 | 73.88 | 45.09 | 0.004726 | 7.345 |
| ff_hot_sample_140009 | 28 | 1.979 | 0.9432 | -17.42 | 124 | 0.00903 | 82.75 | 44.27 | 0.003837 | -12.96 |
| ff_hot_sample_140010 | 28 | 1.979 | 0.9665 | 2.914 | 56.17 | 0.01767 | 70.04 | 40.52 | 0.004564 | 5.826 |
| ff_hot_sample_140011 | 28 | 1.979 | 0.9789 | -0.6206 | 7.92 | 0.02408 | 50.34 | 19.56 | 0.002023 | -0.5102 |
| ff_hot_sample_140012 | 28 | 1.979 | 0.9572 | -7.116 | 29.05 | 0.02489 | 61.34 | 32.98 | 0.002122 | -2.7 |
| ff_hot_sample_140013 | 28 | 1.979 | 0.9491 | -9.311 | 36.05 | 0.01232 | 69.33 | 35.51 | 0.00436 | 3.503 |
| ff_hot_sample_140014 | 28 | 1.979 | 0.9564 | 0.3928 | 20.47 | 0.01458 | 62.95 | 30.11 | 0.003693 | -1.729 |
| ff_hot_sample_140015 | 28 | 1.979 | 0.9596 | -5.465 | 33.91 | 0.01171 | 69.23 | 34.15 | 0.004042 | -4.936 |
| ff_hot_sample_140016 | 28 | 1.979 | 0.9756 | -3.315 | 21.49 | 0.008005 | 68.58 | 29.5 | 0.003218 | -3.034 |
| ff_hot_sample_140017 | 28 | 1.979 | 0.9764 | 4.422 | 7.945 | 0.03686 | 46.67 | 5.523 | 0.006458 | 3.793 |
| ff_hot_sample_140018 | 28 | 1.979 | 0.9642 | -2.123 | 52.31 | 0.0274 | 65.62 | 40.09 | 0.003528 | -4.587 |
| ff_hot_sample_140019 | 28 | 1.979 | 0.9742 | -0.8209 | 36.3 | 0.01527 | 67.52 | 36.17 | 0.004052 | -3.244 |
| ff_hot_sample_140020 | 28 | 1.979 | 0.9692 | 4.098 | 40.92 | 0.01574 | 68.3 | 37.97 | 0.004375 | -4.23 |
| ff_hot_sample_140021 | 28 | 1.979 | 0.9872 | 0.8091 | 37 | 0.01412 | 68.36 | 36.96 | 0.004085 | 2.144 |
| ff_hot_sample_140022 | 28 | 1.979 | 0.9586 | -10.96 | 19.97 | 0.02893 | 56.78 | 28.9 | 0.003346 | -2.242 |
| ff_hot_sample_140023 | 28 | 1.979 | 0.9388 | 1.685 | 47.47 | 0.03159 | 63.54 | 38.59 | 0.003922 | 5.038 |
| ff_hot_sample_140024 | 28 | 1.979 | 0.9857 | -0.4236 | 64.83 | 0.01967 | 70.36 | 42.45 | 0.0041 | -6.941 |
| ff_hot_sample_140025 | 28 | 1.979 | 0.9766 | 8.33 | 5.062 | 0.002963 | 64.65 | 11.97 | 0.007517 | 0.9425 |
| ff_hot_sample_140026 | 28 | 1.979 | 0.9285 | -9.376 | 83.6 | 0.02417 | 70.78 | 44.81 | 0.004005 | -7.254 |
| ff_hot_sample_140027 | 28 | 1.979 | 0.9758 | -10.4 | 27.9 | 0.008405 | 70.42 | 33.02 | 0.004456 | 1.538 |
| ff_hot_sample_140028 | 28 | 1.979 | 0.9342 | -9.906 | 29.07 | 0.01792 | 64.2 | 35.38 | 0.004976 | 0.2475 |
| ff_hot_sample_140029 | 28 | 1.979 | 0.9557 | -2.067 | 47.59 | 0.01677 | 69.06 | 39.95 | 0.005091 | -5.247 |
| ff_hot_sample_140030 | 28 | 1.979 | 0.9629 | -0.8259 | 23.42 | 0.01758 | 62.49 | 32.9 | 0.005603 | -0.02542 |

- offset_uv: -17.42 to 14.65
- ripple_reduction_db: 46.67 to 82.75
- ripple_on_mv: 0.002963 to 0.03686
- tick_count: 28 to 28
- cint_on_min_v: 1.979 to 1.979
- rrl_settle_us: 5.523 to 45.09
- rrl_overshoot_pct: 0.00157 to 0.007517
- rrl_release_step_mv: -12.96 to 7.345

## tt, seed 15

Runs under build/draws3/tt_seed15, 30 samples

| Sample | tick_count | cint_on_min_v | output_cm_v | offset_uv | ripple_off_mv | ripple_on_mv | ripple_reduction_db | rrl_settle_us | rrl_overshoot_pct | rrl_release_step_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_sample_150001 | 28 | 1.799 | 0.8765 | -11.68 | 1.228 | 0.01188 | 40.29 | 6.56 | 0.03661 | -2.256 |
| tt_sample_150002 | 28 | 1.799 | 0.8963 | 6.911 | 99.51 | 0.03106 | 70.11 | 51.54 | 0.01457 | 11.12 |
| tt_sample_150003 | 28 | 1.799 | 0.9097 | 1.844 | 18.87 | 0.002288 | 78.32 | 34.71 | 0.01687 | 2.82 |
| tt_sample_150004 | 28 | 1.799 | 0.8927 | 4.469 | 29.88 | 0.01089 | 68.76 | 42.54 | 0.01844 | 3.127 |
| tt_sample_150005 | 28 | 1.799 | 0.859 | 0.9647 | 52.34 | 0.01728 | 69.63 | 48.4 | 0.0145 | 5.686 |
| tt_sample_150006 | 28 | 1.799 | 0.8861 | 6.482 | 28.58 | 0.01218 | 67.41 | 42.64 | 0.01821 | 2.045 |
| tt_sample_150007 | 28 | 1.799 | 0.892 | -1.935 | 50.56 | 0.02082 | 67.71 | 50.11 | 0.01805 | 4.132 |
| tt_sample_150008 | 28 | 1.799 | 0.8901 | -0.8359 | 70.52 | 0.03648 | 65.73 | 53.13 | 0.01745 | -6.774 |
| tt_sample_150009 | 28 | 1.799 | 0.9142 | 7.872 | 10.69 | 0.0102 | 60.41 | 23.4 | 0.01534 | -3.493 |
| tt_sample_150010 | 28 | 1.799 | 0.9213 | 0.1731 | 62.94 | 0.03724 | 64.56 | 52.18 | 0.01559 | -6.159 |
| tt_sample_150011 | 28 | 1.799 | 0.9027 | -3.428 | 28.74 | 0.01489 | 65.71 | 42.18 | 0.01676 | 1.582 |
| tt_sample_150012 | 28 | 1.799 | 0.847 | 13.24 | 34.55 | 0.01903 | 65.18 | 42.78 | 0.01495 | 4.871 |
| tt_sample_150013 | 28 | 1.799 | 0.8877 | -0.3632 | 56.98 | 0.02909 | 65.84 | 51.23 | 0.01662 | -4.646 |
| tt_sample_150014 | 28 | 1.799 | 0.899 | 3.33 | 46.67 | 0.01979 | 67.45 | 48.03 | 0.0156 | 3.348 |
| tt_sample_150015 | 28 | 1.799 | 0.901 | -1.541 | 23.45 | 0.007495 | 69.91 | 38.33 | 0.01384 | 2.051 |
| tt_sample_150016 | 28 | 1.799 | 0.885 | 0.7794 | 23.13 | 0.008292 | 68.91 | 39.67 | 0.01652 | 1.576 |
| tt_sample_150017 | 28 | 1.799 | 0.8319 | 4.272 | 63.49 | 0.02562 | 67.88 | 51.73 | 0.01665 | -7.63 |
| tt_sample_150018 | 28 | 1.799 | 0.8788 | -6.192 | 117.2 | 0.02651 | 72.91 | 51.42 | 0.01438 | 12.74 |
| tt_sample_150019 | 28 | 1.799 | 0.9134 | 4.738 | 24.58 | 0.00654 | 71.5 | 39.97 | 0.01854 | 2.26 |
| tt_sample_150020 | 28 | 1.799 | 0.9239 | -9.67 | 63.83 | 0.01243 | 74.21 | 51.94 | 0.01616 | 7.281 |
| tt_sample_150021 | 28 | 1.799 | 0.9064 | -1.172 | 67.58 | 0.0285 | 67.5 | 51.42 | 0.01467 | -8.161 |
| tt_sample_150022 | 28 | 1.799 | 0.9247 | -4.355 | 3.453 | 0.02077 | 44.41 | 12.74 | 0.01349 | -0.319 |
| tt_sample_150023 | 28 | 1.799 | 0.8899 | -5.274 | 33.68 | 0.01287 | 68.35 | 43.65 | 0.0154 | 2.499 |
| tt_sample_150024 | 28 | 1.799 | 0.8848 | -3.666 | 47.4 | 0.01033 | 73.23 | 46.06 | 0.01297 | 6.281 |
| tt_sample_150025 | 28 | 1.799 | 0.8952 | -2.129 | 16.13 | 0.02326 | 56.82 | 32.98 | 0.01493 | -2.216 |
| tt_sample_150026 | 28 | 1.799 | 0.9114 | -4.617 | 21.95 | 0.009213 | 67.54 | 37.77 | 0.01515 | 2.264 |
| tt_sample_150027 | 28 | 1.799 | 0.8714 | 8.305 | 74.86 | 0.02995 | 67.96 | 52.23 | 0.01506 | -6.445 |
| tt_sample_150028 | 28 | 1.799 | 0.885 | 4.008 | 72.07 | 0.02657 | 68.67 | 52.28 | 0.01586 | -7.568 |
| tt_sample_150029 | 28 | 1.799 | 0.8845 | 6.8 | 67.33 | 0.01191 | 75.05 | 51.47 | 0.01512 | 8.591 |
| tt_sample_150030 | 28 | 1.799 | 0.8854 | -5.867 | 47.65 | 0.01404 | 70.61 | 45.07 | 0.01312 | -9.196 |

- offset_uv: -11.68 to 13.24
- ripple_reduction_db: 40.29 to 78.32
- ripple_on_mv: 0.002288 to 0.03724
- tick_count: 28 to 28
- cint_on_min_v: 1.799 to 1.799
- rrl_settle_us: 6.56 to 53.13
- rrl_overshoot_pct: 0.01297 to 0.03661
- rrl_release_step_mv: -9.196 to 12.74

