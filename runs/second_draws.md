# Second draws of the chop bench

CI judges the offset and ripple rows on a fixed draw of 8 samples at each corner. Other draws
were run outside CI on commit 874c8e1 (schematic, clock generator from the kit's extracted cells,
three-flop wake counter, 200 us chop run), each meant as 30 samples:

    signoff sim signoff/espalto.toml chop --corner ss_cold --samples 30 --seed 11 -j 2 --out build/draws/ss_cold_seed11
    signoff sim signoff/espalto.toml chop --corner ss_cold --samples 30 --seed 12 -j 2 --out build/draws/ss_cold_seed12
    signoff sim signoff/espalto.toml chop --corner ss_hot --samples 30 --seed 13 -j 2 --out build/draws/ss_hot_seed13
    signoff sim signoff/espalto.toml chop --corner ff_hot --samples 30 --seed 14 -j 2 --out build/draws/ff_hot_seed14

ss_cold is where the clock generator is slowest. ss_hot holds the worst ripple reduction and
ff_hot the worst offset of CI's draw (`runs/signoff.md`). The four draws shared the machine with a
clean-clone run of `.ci/run`, and they were stopped after 24 samples each, so that the CI run
could finish in the time left. The samples that had not finished (25 and 26 of each draw) were
discarded and samples 27 to 30 never started. No draw is therefore complete, and the offset and
ripple rows are not counted as met on a second draw yet (`second_draws` in `signoff/pending`).

The tables were written by `python3 runs/draw_table.py DIR` for each out folder, from each run's
`run.log` and `post.log`. The sample name ends in the seed and the sample number (110007 is
sample 7 of seed 11). In the 200 us run, tick_count must be 28 (rising ticks from 57.5 to
197.5 us), cint_on_min_v (lowest cint_on from 60 us) must stay above 90% of VDD, and the rows ask
for an offset within 30 uV and a ripple reduction of at least 20 dB.

## Findings

- Offset: every one of the 96 samples is within 30 uV. The worst is 22.3 uV (ss_hot, seed 13).
- Ripple: every sample reduces the ripple by at least 20 dB. The least is 28.7 dB, at ff_hot
  sample 17 of seed 14, whose loop-off ripple is only 0.35 mV and whose loop-on floor is 12.8 uV. That sample is the near-zero-offset case
  that the floor analysis in `runs/ripple_attempts.md` expected to be hardest, and it passes
  with 8.7 dB to spare.
- Ticks: every sample counts its 28 ticks.
- cint_on: every sample at ss_cold (48 of 48) and ss_hot (24 of 24) holds cint_on high from 60 us on. At
  ff_hot, sample 21 of seed 14 reads cint_on_min_v -0.0026 V at 137.50 us, a clk edge, so cint_on
  fell at least once with the three-flop wake counter. Its integrator took 81.8 us to settle
  (against 5 to 44 us for the other samples) and overshot by 3%, yet it met the offset (-2.6 uV)
  and ripple (51.8 dB) rows. The waveform was not examined in the time left. The case stays open
  in `signoff/pending` (`cint_on_ff_hot_draw`).

## ss_cold, seed 11

24 samples.

| Sample | tick_count | cint_on_min_v | output_cm_v | offset_uv | ripple_off_mv | ripple_on_mv | ripple_reduction_db | rrl_settle_us | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_sample_110001 | 28 | 1.62 | 0.8184 | 2.085 | 69.1 | 0.01913 | 71.16 | 34.84 | 0.0005423 |
| ss_cold_sample_110002 | 28 | 1.619 | 0.8461 | -1.717 | 138.5 | 0.01644 | 78.51 | 36.68 | 0.0004112 |
| ss_cold_sample_110003 | 28 | 1.62 | 0.8489 | -0.774 | 7.424 | 0.009559 | 57.8 | 14.93 | 0.001669 |
| ss_cold_sample_110004 | 28 | 1.62 | 0.8443 | -0.4465 | 95.42 | 0.01489 | 76.13 | 37.86 | 0.0006703 |
| ss_cold_sample_110005 | 28 | 1.62 | 0.8566 | 15.93 | 68.25 | 0.03064 | 66.96 | 36.13 | 0.0007089 |
| ss_cold_sample_110006 | 28 | 1.619 | 0.8804 | 6.299 | 155.1 | 0.0212 | 77.29 | 38.4 | 0.0007639 |
| ss_cold_sample_110007 | 28 | 1.62 | 0.8811 | 20.87 | 13.62 | 0.01372 | 59.94 | 20.49 | 0.0008931 |
| ss_cold_sample_110008 | 28 | 1.62 | 0.8419 | 13.05 | 17.5 | 0.009372 | 65.42 | 21.62 | 0.001076 |
| ss_cold_sample_110009 | 28 | 1.62 | 0.8665 | 4.342 | 87.74 | 0.01027 | 78.63 | 36.96 | 0.0006711 |
| ss_cold_sample_110010 | 28 | 1.62 | 0.8856 | 17.87 | 79.72 | 0.008725 | 79.22 | 38.15 | 0.0008347 |
| ss_cold_sample_110011 | 28 | 1.62 | 0.8188 | 3.863 | 21.27 | 0.00271 | 77.9 | 24.18 | 0.0008286 |
| ss_cold_sample_110012 | 28 | 1.62 | 0.8928 | -16.36 | 12.14 | 0.004878 | 67.92 | 21.01 | 0.002827 |
| ss_cold_sample_110013 | 28 | 1.62 | 0.8469 | -12.51 | 108.7 | 0.02594 | 72.44 | 36.94 | 0.0004996 |
| ss_cold_sample_110014 | 28 | 1.62 | 0.8546 | -0.3917 | 102.8 | 0.008394 | 81.76 | 37.62 | 0.001202 |
| ss_cold_sample_110015 | 28 | 1.62 | 0.8932 | 0.251 | 15.86 | 0.001672 | 79.54 | 22.21 | 0.0007951 |
| ss_cold_sample_110016 | 28 | 1.62 | 0.864 | 16.61 | 34.54 | 0.008667 | 72.01 | 29.69 | 0.0008956 |
| ss_cold_sample_110017 | 28 | 1.62 | 0.8531 | 6.013 | 46.67 | 0.01255 | 71.41 | 31.57 | 0.0006616 |
| ss_cold_sample_110018 | 28 | 1.62 | 0.899 | 11.63 | 3.423 | 0.003309 | 60.3 | 1.865 | 0.002427 |
| ss_cold_sample_110019 | 28 | 1.62 | 0.8006 | -7.464 | 69 | 0.005605 | 81.81 | 35.14 | 0.0007203 |
| ss_cold_sample_110020 | 28 | 1.62 | 0.8613 | 9.026 | 24.16 | 0.01666 | 63.23 | 26.39 | 0.0006813 |
| ss_cold_sample_110021 | 28 | 1.62 | 0.8402 | 2.864 | 55.62 | 0.0174 | 70.1 | 32.26 | 0.0006929 |
| ss_cold_sample_110022 | 28 | 1.62 | 0.8434 | 1.442 | 57.32 | 0.01466 | 71.84 | 34.34 | 0.0007545 |
| ss_cold_sample_110023 | 28 | 1.62 | 0.8586 | 7.672 | 41.75 | 0.003598 | 81.29 | 30.05 | 0.0005954 |
| ss_cold_sample_110024 | 28 | 1.62 | 0.8126 | -5.128 | 57.36 | 0.007348 | 77.85 | 33.23 | 0.001076 |

- offset_uv: -16.36 to 20.87
- ripple_reduction_db: 57.8 to 81.81
- ripple_on_mv: 0.001672 to 0.03064
- tick_count: 28 to 28
- cint_on_min_v: 1.619 to 1.62

## ss_cold, seed 12

24 samples.

| Sample | tick_count | cint_on_min_v | output_cm_v | offset_uv | ripple_off_mv | ripple_on_mv | ripple_reduction_db | rrl_settle_us | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_sample_120001 | 28 | 1.62 | 0.892 | -3.753 | 19.03 | 0.01115 | 64.64 | 25.69 | 0.001083 |
| ss_cold_sample_120002 | 28 | 1.62 | 0.8244 | 5.645 | 73.78 | 0.003704 | 85.99 | 35.75 | 0.0008507 |
| ss_cold_sample_120003 | 28 | 1.62 | 0.8167 | 6.959 | 38.62 | 0.01225 | 69.97 | 28.81 | 0.0005152 |
| ss_cold_sample_120004 | 28 | 1.62 | 0.8497 | -17.33 | 8.184 | 0.01338 | 55.73 | 20.47 | 0.003825 |
| ss_cold_sample_120005 | 28 | 1.62 | 0.845 | -4.293 | 56.04 | 0.01062 | 74.45 | 33.25 | 0.0006296 |
| ss_cold_sample_120006 | 28 | 1.62 | 0.8213 | -12.52 | 88.88 | 0.01492 | 75.5 | 36.32 | 0.0004758 |
| ss_cold_sample_120007 | 28 | 1.619 | 0.8647 | 6.949 | 27.51 | 0.01143 | 67.63 | 26.12 | 0.0005961 |
| ss_cold_sample_120008 | 28 | 1.62 | 0.8596 | -12.76 | 11.91 | 0.008408 | 63.02 | 17.53 | 0.002334 |
| ss_cold_sample_120009 | 28 | 1.62 | 0.8581 | -2.693 | 4.254 | 0.01317 | 50.18 | 14.34 | 0.005368 |
| ss_cold_sample_120010 | 28 | 1.62 | 0.7986 | -1.706 | 86.31 | 0.01072 | 78.11 | 37.9 | 0.000694 |
| ss_cold_sample_120011 | 28 | 1.619 | 0.8639 | -1.885 | 85.56 | 0.01158 | 77.37 | 37.32 | 0.0005704 |
| ss_cold_sample_120012 | 28 | 1.62 | 0.8459 | -6.581 | 50.71 | 0.01293 | 71.87 | 33.12 | 0.0006831 |
| ss_cold_sample_120013 | 28 | 1.62 | 0.8643 | 6.378 | 110.4 | 0.005471 | 86.09 | 37.59 | 0.0006571 |
| ss_cold_sample_120014 | 28 | 1.62 | 0.8884 | 0.1027 | 36.37 | 0.008869 | 72.26 | 30.25 | 0.0008239 |
| ss_cold_sample_120015 | 28 | 1.619 | 0.8356 | -4.119 | 63.34 | 0.008777 | 77.17 | 34.81 | 0.000688 |
| ss_cold_sample_120016 | 28 | 1.62 | 0.8363 | 20.21 | 2.335 | 0.008417 | 48.86 | 5.894 | 0.1915 |
| ss_cold_sample_120017 | 28 | 1.62 | 0.9611 | 9.824 | 19.79 | 0.005234 | 71.55 | 26.49 | 0.001922 |
| ss_cold_sample_120018 | 28 | 1.619 | 0.8426 | 1.047 | 109.3 | 0.0139 | 77.91 | 37.02 | 0.0005617 |
| ss_cold_sample_120019 | 28 | 1.62 | 0.8371 | -12.26 | 110.5 | 0.005636 | 85.85 | 36.57 | 0.0007041 |
| ss_cold_sample_120020 | 28 | 1.619 | 0.8396 | 18.03 | 61.97 | 0.00614 | 80.08 | 33.78 | 0.0005148 |
| ss_cold_sample_120021 | 28 | 1.619 | 0.8331 | -3.239 | 3.178 | 0.0127 | 47.97 | 0.6856 | 0.000284 |
| ss_cold_sample_120022 | 28 | 1.62 | 0.8635 | 7.334 | 190.5 | 0.01443 | 82.41 | 34.81 | 0.0002081 |
| ss_cold_sample_120023 | 28 | 1.62 | 0.8494 | 18.57 | 21.37 | 0.02767 | 57.75 | 26.25 | 0.001271 |
| ss_cold_sample_120024 | 28 | 1.619 | 0.819 | -7.351 | 113.6 | 0.004507 | 88.03 | 36.49 | 0.000473 |

- offset_uv: -17.33 to 20.21
- ripple_reduction_db: 47.97 to 88.03
- ripple_on_mv: 0.003704 to 0.02767
- tick_count: 28 to 28
- cint_on_min_v: 1.619 to 1.62

## ss_hot, seed 13

24 samples.

| Sample | tick_count | cint_on_min_v | output_cm_v | offset_uv | ripple_off_mv | ripple_on_mv | ripple_reduction_db | rrl_settle_us | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_sample_130001 | 28 | 1.62 | 0.7851 | 14.97 | 57.16 | 0.1727 | 50.4 | 69.91 | 0.09347 |
| ss_hot_sample_130002 | 28 | 1.62 | 0.7198 | -10.5 | 17.35 | 0.05413 | 50.12 | 52.12 | 0.1034 |
| ss_hot_sample_130003 | 28 | 1.619 | 0.834 | 2.378 | 43.64 | 0.1089 | 52.06 | 64.34 | 0.07748 |
| ss_hot_sample_130004 | 28 | 1.62 | 0.7937 | -9.396 | 35.85 | 0.1194 | 49.55 | 64.21 | 0.1011 |
| ss_hot_sample_130005 | 28 | 1.619 | 0.8145 | -6.036 | 28.68 | 0.09467 | 49.63 | 60.35 | 0.09847 |
| ss_hot_sample_130006 | 28 | 1.62 | 0.8347 | 2.922 | 88.96 | 0.1448 | 55.77 | 63.97 | 0.05255 |
| ss_hot_sample_130007 | 28 | 1.619 | 0.8033 | 4.238 | 32.27 | 0.07942 | 52.18 | 60.64 | 0.08909 |
| ss_hot_sample_130008 | 28 | 1.619 | 0.7864 | 8.451 | 47.5 | 0.1306 | 51.22 | 66.88 | 0.08632 |
| ss_hot_sample_130009 | 28 | 1.619 | 0.7781 | -1.836 | 32.42 | 0.08131 | 52.01 | 60.95 | 0.09093 |
| ss_hot_sample_130010 | 28 | 1.62 | 0.8124 | -1.822 | 40.44 | 0.07429 | 54.72 | 61.78 | 0.07166 |
| ss_hot_sample_130011 | 28 | 1.619 | 0.8321 | 0.2733 | 3.121 | 0.002197 | 63.05 | 15.96 | 0.06859 |
| ss_hot_sample_130012 | 28 | 1.62 | 0.8282 | 1.848 | 26.27 | 0.03491 | 57.53 | 52.98 | 0.06191 |
| ss_hot_sample_130013 | 28 | 1.62 | 0.7828 | 14.95 | 7.91 | 0.02414 | 50.31 | 36.02 | 0.07589 |
| ss_hot_sample_130014 | 28 | 1.619 | 0.811 | -1.155 | 39.37 | 0.06707 | 55.37 | 60.25 | 0.06538 |
| ss_hot_sample_130015 | 28 | 1.619 | 0.8215 | 6.272 | 11.81 | 0.03484 | 50.61 | 44.3 | 0.08644 |
| ss_hot_sample_130016 | 28 | 1.619 | 0.8115 | 11.09 | 39.86 | 0.0807 | 53.87 | 62.33 | 0.07517 |
| ss_hot_sample_130017 | 28 | 1.619 | 0.8214 | -6.209 | 29.92 | 0.07012 | 52.6 | 58.23 | 0.08028 |
| ss_hot_sample_130018 | 28 | 1.619 | 0.8309 | -0.9272 | 41.75 | 0.07274 | 55.18 | 62.14 | 0.07004 |
| ss_hot_sample_130019 | 28 | 1.62 | 0.8149 | -2.096 | 22.19 | 0.08116 | 48.74 | 57.88 | 0.1143 |
| ss_hot_sample_130020 | 28 | 1.62 | 0.8041 | -9.769 | 81.28 | 0.1559 | 54.34 | 66.12 | 0.06681 |
| ss_hot_sample_130021 | 28 | 1.62 | 0.8321 | 12.2 | 21.59 | 0.05267 | 52.25 | 50.78 | 0.06243 |
| ss_hot_sample_130022 | 28 | 1.619 | 0.8572 | 22.29 | 28.65 | 0.07784 | 51.32 | 58.6 | 0.0833 |
| ss_hot_sample_130023 | 28 | 1.619 | 0.7908 | -1.911 | 28.26 | 0.06272 | 53.08 | 57.19 | 0.07846 |
| ss_hot_sample_130024 | 28 | 1.619 | 0.8113 | 1.4 | 9.949 | 0.03135 | 50.03 | 41.34 | 0.09019 |

- offset_uv: -10.5 to 22.29
- ripple_reduction_db: 48.74 to 63.05
- ripple_on_mv: 0.002197 to 0.1727
- tick_count: 28 to 28
- cint_on_min_v: 1.619 to 1.62

## ff_hot, seed 14

24 samples.

| Sample | tick_count | cint_on_min_v | output_cm_v | offset_uv | ripple_off_mv | ripple_on_mv | ripple_reduction_db | rrl_settle_us | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_sample_140001 | 28 | 1.979 | 0.9939 | 4.672 | 41.98 | 0.005003 | 78.48 | 36.37 | 0.003034 |
| ff_hot_sample_140002 | 28 | 1.979 | 0.9575 | -11.24 | 16.56 | 0.004281 | 71.75 | 27.17 | 0.003521 |
| ff_hot_sample_140003 | 28 | 1.979 | 0.9697 | -0.6182 | 59.62 | 0.005606 | 80.54 | 40.9 | 0.003118 |
| ff_hot_sample_140004 | 28 | 1.979 | 0.9429 | -8.361 | 21.98 | 0.002648 | 78.38 | 30.1 | 0.003457 |
| ff_hot_sample_140005 | 28 | 1.979 | 0.9587 | -4.445 | 1.986 | 0.003721 | 54.55 | 4.654 | 0.007588 |
| ff_hot_sample_140006 | 28 | 1.979 | 0.9793 | -3.338 | 12.03 | 0.01003 | 61.58 | 24.54 | 0.003421 |
| ff_hot_sample_140007 | 28 | 1.979 | 0.9879 | 5.09 | 6.12 | 0.004791 | 62.13 | 16.86 | 0.01047 |
| ff_hot_sample_140008 | 28 | 1.979 | 0.9716 | 5.108 | 28.37 | 0.003661 | 77.79 | 31.3 | 0.002434 |
| ff_hot_sample_140009 | 28 | 1.979 | 0.9386 | 4.86 | 56.49 | 0.01682 | 70.52 | 41.1 | 0.003593 |
| ff_hot_sample_140010 | 28 | 1.979 | 0.9525 | -5.512 | 5.214 | 0.01138 | 53.22 | 16.53 | 0.003795 |
| ff_hot_sample_140011 | 28 | 1.979 | 0.9598 | -3.464 | 36.04 | 0.01794 | 66.06 | 37.45 | 0.00363 |
| ff_hot_sample_140012 | 28 | 1.979 | 0.9592 | 2.828 | 3.494 | 0.001287 | 68.67 | 8.211 | 0.004411 |
| ff_hot_sample_140013 | 28 | 1.979 | 1.005 | -0.4024 | 18.61 | 0.00532 | 70.88 | 29.47 | 0.003971 |
| ff_hot_sample_140014 | 28 | 1.98 | 0.9448 | 1.095 | 61.73 | 0.01958 | 69.97 | 42.56 | 0.003876 |
| ff_hot_sample_140015 | 28 | 1.979 | 0.9746 | 0.01734 | 58.64 | 0.007663 | 77.68 | 41.26 | 0.003775 |
| ff_hot_sample_140016 | 28 | 1.979 | 0.9519 | 7.382 | 99.02 | 0.02497 | 71.97 | 44.16 | 0.003331 |
| ff_hot_sample_140017 | 28 | 1.979 | 0.9945 | 6.734 | 0.349 | 0.01279 | 28.72 | 0 | 0.001388 |
| ff_hot_sample_140018 | 28 | 1.979 | 0.9476 | -3.492 | 6.433 | 0.01284 | 54 | 13.45 | 0.003021 |
| ff_hot_sample_140019 | 28 | 1.98 | 0.9118 | -1.449 | 55.78 | 0.004186 | 82.49 | 40.08 | 0.003219 |
| ff_hot_sample_140020 | 28 | 1.979 | 0.9846 | 1.111 | 35.71 | 0.002718 | 82.37 | 36.3 | 0.005111 |
| ff_hot_sample_140021 | 28 | -0.002575 | 0.9939 | -2.58 | 9.473 | 0.02437 | 51.79 | 81.77 | 3.011 |
| ff_hot_sample_140022 | 28 | 1.979 | 0.9592 | -11.26 | 6.482 | 0.007979 | 58.2 | 21.43 | 0.005307 |
| ff_hot_sample_140023 | 28 | 1.979 | 0.9375 | -4.579 | 39.96 | 0.01885 | 66.53 | 37.99 | 0.003783 |
| ff_hot_sample_140024 | 28 | 1.98 | 0.9793 | -0.8258 | 4.346 | 0.0008544 | 74.13 | 11.35 | 0.003714 |

- offset_uv: -11.26 to 7.382
- ripple_reduction_db: 28.72 to 82.49
- ripple_on_mv: 0.0008544 to 0.02497
- tick_count: 28 to 28
- cint_on_min_v: -0.002575 to 1.98
