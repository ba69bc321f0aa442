# Whole output ripple before and after the hold

The chop bench prints the output's component at twice the chopper frequency (400 kHz), its
peak-to-peak and the move of its mean when the loop turns on (loop_shift_uv, referred to the
input), each with the loop off (the four periods before 80 us) and on (the last four periods).
The tables were written by `python3 runs/draw_table.py --ripple DIR` from each run folder. Every
run is CI's fixed draw of 8 samples (seeds 1 to 8) at the corner named, on the extracted input
stage, two ngspice runs at a time for each corner on the 8-core machine.

## Before: the integrator output straight on Gm3

Commit ef853ad, the circuit of the third release:

    signoff sim signoff/espalto.toml chop --corner C -j 2 --out build/before/C

for C in tt, ss_cold, ss_hot and ff_hot. With the loop on, the 400 kHz component is larger than
with the loop off on 30 of 32 samples, up to 409 uV, and the
output mean moves by up to 14 uV at the input when the loop turns on, which is most of each
sample's offset: the loop's own triangle through Gm3 and CH2.

#### tt, 8 samples

| Sample | offset_uv | ripple_reduction_db | ripple_on_mv | ripple_2f_off_uv | ripple_2f_on_uv | ripple_pp_off_uv | ripple_pp_on_uv | loop_shift_uv | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt_sample_1 | 10.44 | 58.88 | 0.01228 | 24.53 | 217.3 | 2.63e+04 | 628.8 | 10.57 | 0.02024 |
| tt_sample_2 | -0.1705 | 65.7 | 0.01608 | 12.34 | 42.15 | 7.503e+04 | 192.7 | -1.407 | 0.01417 |
| tt_sample_3 | 8.649 | 68.47 | 0.02616 | 40.38 | 165.2 | 1.685e+05 | 499.1 | 6.778 | 0.01619 |
| tt_sample_4 | -4.901 | 63.78 | 0.03096 | 74.52 | 139 | 1.165e+05 | 599.9 | -5.029 | 0.01707 |
| tt_sample_5 | 2.618 | 72.9 | 0.01605 | 41 | 73.23 | 1.723e+05 | 359 | 2.765 | 0.01641 |
| tt_sample_6 | 7.882 | 67.3 | 0.02241 | 51.92 | 212.6 | 1.257e+05 | 745.8 | 7.437 | 0.01392 |
| tt_sample_7 | 0.8593 | 68.45 | 0.02423 | 32.87 | 59.02 | 1.554e+05 | 227 | -2.306 | 0.01634 |
| tt_sample_8 | -5.162 | 32.74 | 0.02646 | 18.85 | 167.5 | 2881 | 479 | -6.309 | 0.01508 |

- offset_uv: -5.162 to 10.44
- ripple_reduction_db: 32.74 to 72.9
- ripple_on_mv: 0.01228 to 0.03096
- ripple_2f_off_uv: 12.34 to 74.52
- ripple_2f_on_uv: 42.15 to 217.3
- ripple_pp_off_uv: 2881 to 1.723e+05
- ripple_pp_on_uv: 192.7 to 745.8
- loop_shift_uv: -6.309 to 10.57
- rrl_overshoot_pct: 0.01392 to 0.02024

#### ss_cold, 8 samples

| Sample | offset_uv | ripple_reduction_db | ripple_on_mv | ripple_2f_off_uv | ripple_2f_on_uv | ripple_pp_off_uv | ripple_pp_on_uv | loop_shift_uv | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_sample_1 | 14.13 | 66.08 | 0.006243 | 19.18 | 409.1 | 3.023e+04 | 1074 | 13.81 | 0.0001947 |
| ss_cold_sample_2 | -1.753 | 69.82 | 0.01152 | 23.3 | 85.45 | 8.504e+04 | 352.6 | -2.651 | 0.0003858 |
| ss_cold_sample_3 | 8.364 | 87.06 | 0.003608 | 68.26 | 305.4 | 1.946e+05 | 799.7 | 9.886 | 0.0007689 |
| ss_cold_sample_4 | -5.657 | 76 | 0.008833 | 48.77 | 212.9 | 1.339e+05 | 604.3 | -4.506 | 0.001163 |
| ss_cold_sample_5 | 3.565 | 83.14 | 0.005843 | 141.4 | 130.4 | 2.008e+05 | 457.7 | -2.75 | 0.0007331 |
| ss_cold_sample_6 | 11.73 | 70.7 | 0.01818 | 37.71 | 403.4 | 1.485e+05 | 1200 | 10.1 | 0.0006366 |
| ss_cold_sample_7 | 0.7179 | 75.67 | 0.01233 | 149.3 | 98.79 | 1.79e+05 | 274.2 | 6.518 | 0.0008668 |
| ss_cold_sample_8 | -2.913 | 36.43 | 0.012 | 41.16 | 330.9 | 2090 | 864.4 | -8.219 | 0.00264 |

- offset_uv: -5.657 to 14.13
- ripple_reduction_db: 36.43 to 87.06
- ripple_on_mv: 0.003608 to 0.01818
- ripple_2f_off_uv: 19.18 to 149.3
- ripple_2f_on_uv: 85.45 to 409.1
- ripple_pp_off_uv: 2090 to 2.008e+05
- ripple_pp_on_uv: 274.2 to 1200
- loop_shift_uv: -8.219 to 13.81
- rrl_overshoot_pct: 0.0001947 to 0.00264

#### ss_hot, 8 samples

| Sample | offset_uv | ripple_reduction_db | ripple_on_mv | ripple_2f_off_uv | ripple_2f_on_uv | ripple_pp_off_uv | ripple_pp_on_uv | loop_shift_uv | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_sample_1 | 8.64 | 60.55 | 0.008008 | 17.55 | 132.4 | 2.1e+04 | 432.6 | 10.04 | 0.1101 |
| ss_hot_sample_2 | 1.004 | 59.71 | 0.02567 | 21.58 | 33.52 | 6.097e+04 | 265.1 | -1.168 | 0.07717 |
| ss_hot_sample_3 | 10.32 | 52.71 | 0.1262 | 35.86 | 102.2 | 1.341e+05 | 699.2 | 6.312 | 0.09323 |
| ss_hot_sample_4 | -6.593 | 50.57 | 0.1121 | 65.93 | 104.2 | 9.331e+04 | 847 | -4.855 | 0.1036 |
| ss_hot_sample_5 | 1.894 | 53.9 | 0.1149 | 22.9 | 46.19 | 1.4e+05 | 590.9 | 2.897 | 0.08569 |
| ss_hot_sample_6 | 4.932 | 53.46 | 0.08743 | 34.41 | 132.8 | 1.012e+05 | 653.4 | 7.45 | 0.07188 |
| ss_hot_sample_7 | 0.7493 | 52.63 | 0.12 | 14.42 | 34 | 1.262e+05 | 534.6 | -1.901 | 0.08555 |
| ss_hot_sample_8 | -8.954 | 38.48 | 0.01465 | 15.27 | 100.7 | 3098 | 287.2 | -5.964 | 0.09182 |

- offset_uv: -8.954 to 10.32
- ripple_reduction_db: 38.48 to 60.55
- ripple_on_mv: 0.008008 to 0.1262
- ripple_2f_off_uv: 14.42 to 65.93
- ripple_2f_on_uv: 33.52 to 132.8
- ripple_pp_off_uv: 3098 to 1.4e+05
- ripple_pp_on_uv: 265.1 to 847
- loop_shift_uv: -5.964 to 10.04
- rrl_overshoot_pct: 0.07188 to 0.1101

#### ff_hot, 8 samples

| Sample | offset_uv | ripple_reduction_db | ripple_on_mv | ripple_2f_off_uv | ripple_2f_on_uv | ripple_pp_off_uv | ripple_pp_on_uv | loop_shift_uv | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_sample_1 | 10.46 | 56.3 | 0.0167 | 25.76 | 257.6 | 2.647e+04 | 717.7 | 11.25 | 0.004325 |
| ff_hot_sample_2 | 0.6128 | 63.36 | 0.02134 | 6.504 | 45.56 | 7.586e+04 | 162.1 | -1.441 | 0.003548 |
| ff_hot_sample_3 | 10.74 | 77.63 | 0.009309 | 33.07 | 194.2 | 1.713e+05 | 521.3 | 7.255 | 0.004123 |
| ff_hot_sample_4 | -6.365 | 63.94 | 0.03101 | 80.93 | 160.1 | 1.183e+05 | 614 | -5.425 | 0.003723 |
| ff_hot_sample_5 | 2.506 | 74.29 | 0.01408 | 33.35 | 84.06 | 1.767e+05 | 346.3 | 3.143 | 0.004343 |
| ff_hot_sample_6 | 6.961 | 70.62 | 0.01559 | 46.63 | 249.2 | 1.276e+05 | 807.9 | 8.144 | 0.004038 |
| ff_hot_sample_7 | 0.2363 | 74.14 | 0.01301 | 30.69 | 72.16 | 1.603e+05 | 213.6 | -2.484 | 0.004205 |
| ff_hot_sample_8 | -8.505 | 34.46 | 0.02903 | 9.634 | 192.8 | 3770 | 530.2 | -6.643 | 0.01109 |

- offset_uv: -8.505 to 10.74
- ripple_reduction_db: 34.46 to 77.63
- ripple_on_mv: 0.009309 to 0.03101
- ripple_2f_off_uv: 6.504 to 80.93
- ripple_2f_on_uv: 45.56 to 257.6
- ripple_pp_off_uv: 3770 to 1.767e+05
- ripple_pp_on_uv: 162.1 to 807.9
- loop_shift_uv: -6.643 to 11.25
- rrl_overshoot_pct: 0.003548 to 0.01109


## First cut of the hold: Ct of 3 pF, Ch of 1 pF

A scratch copy of the ripple-loop netlist with the hold of commit 74e8375, but Ct of 38.7 um
(3 pF) and Ch's reset switch from the integrator output, in a scratch configuration that
differs from `signoff/espalto.toml` only in that netlist and in a copy of the chop deck that
also writes the hold nodes:

    signoff sim build/exp/espalto.toml chop --corner C -j 2 --out build/exp/h1_C

The loop no longer adds to the 400 kHz component (on and off within a few uV of each other on
every sample), the loop shift falls to about 1 uV but at ss_cold, and the offset's spread
narrows to -2.3 to 6.1 uV. The overshoot at ss_cold reached 10.6%, because the loop is fastest
there (settling in 9 to 34 us) and each share moved Gm3's gate only 3/4 of the way. The last
table is ss_cold again with Ct of 54.8 um (6 pF), the size of commit 74e8375, in
`build/exp2/espalto.toml`: overshoot 1.8 to 4.2%, every other figure within 0.1 uV or 0.1 dB
of the 3 pF run.

#### tt, 8 samples

| Sample | offset_uv | ripple_reduction_db | ripple_on_mv | ripple_2f_off_uv | ripple_2f_on_uv | ripple_pp_off_uv | ripple_pp_on_uv | loop_shift_uv | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt_sample_1 | -0.8207 | 57.72 | 0.01409 | 24.01 | 24.74 | 2.641e+04 | 195 | -0.1456 | 0.6153 |
| tt_sample_2 | 1.556 | 63.39 | 0.02101 | 12.2 | 16.85 | 7.524e+04 | 146.9 | 0.2424 | 0.6691 |
| tt_sample_3 | 0.4739 | 77.39 | 0.00935 | 37.76 | 37.27 | 1.683e+05 | 243.8 | -1.064 | 0.4186 |
| tt_sample_4 | 0.2258 | 69.01 | 0.01691 | 74.43 | 83.35 | 1.163e+05 | 557.3 | -0.1314 | 0.297 |
| tt_sample_5 | 0.3825 | 78.3 | 0.008605 | 38.35 | 31.67 | 1.721e+05 | 227.3 | 0.6952 | 0.4354 |
| tt_sample_6 | 0.7523 | 73.74 | 0.01063 | 51.35 | 46.25 | 1.253e+05 | 318.4 | 0.7353 | 0.5448 |
| tt_sample_7 | 3.85 | 77.48 | 0.008536 | 30.98 | 20.28 | 1.55e+05 | 160 | 0.5332 | 0.3956 |
| tt_sample_8 | 1.812 | 32.16 | 0.02651 | 19.08 | 19.38 | 2708 | 203.2 | 0.297 | 0.3192 |

- offset_uv: -0.8207 to 3.85
- ripple_reduction_db: 32.16 to 78.3
- ripple_on_mv: 0.008536 to 0.02651
- ripple_2f_off_uv: 12.2 to 74.43
- ripple_2f_on_uv: 16.85 to 83.35
- ripple_pp_off_uv: 2708 to 1.721e+05
- ripple_pp_on_uv: 146.9 to 557.3
- loop_shift_uv: -1.064 to 0.7353
- rrl_overshoot_pct: 0.297 to 0.6691

#### ss_cold, 8 samples

| Sample | offset_uv | ripple_reduction_db | ripple_on_mv | ripple_2f_off_uv | ripple_2f_on_uv | ripple_pp_off_uv | ripple_pp_on_uv | loop_shift_uv | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_sample_1 | -0.1952 | 67.7 | 0.005198 | 18.95 | 18.68 | 3.032e+04 | 164.1 | -0.01678 | 10.6 |
| ss_cold_sample_2 | 0.5351 | 70.09 | 0.01119 | 23.53 | 30.16 | 8.526e+04 | 231.8 | -0.4142 | 9.558 |
| ss_cold_sample_3 | -1.58 | 86.13 | 0.00401 | 68.1 | 47.47 | 1.944e+05 | 317.9 | 0.2952 | 6.881 |
| ss_cold_sample_4 | 0.9479 | 75.6 | 0.00923 | 48.58 | 64.75 | 1.336e+05 | 447.5 | 1.871 | 6.442 |
| ss_cold_sample_5 | 0.6731 | 82.74 | 0.006111 | 140.8 | 30.12 | 2.005e+05 | 223.7 | -5.498 | 7.015 |
| ss_cold_sample_6 | 2.857 | 70.41 | 0.01874 | 37.56 | 41.35 | 1.479e+05 | 362.6 | 1.617 | 7.108 |
| ss_cold_sample_7 | 4.187 | 76.11 | 0.01168 | 147 | 12.21 | 1.784e+05 | 123.9 | 9.704 | 6.074 |
| ss_cold_sample_8 | 6.111 | 34.66 | 0.01263 | 40.94 | 39.72 | 1824 | 271 | 0.5167 | 4.51 |

- offset_uv: -1.58 to 6.111
- ripple_reduction_db: 34.66 to 86.13
- ripple_on_mv: 0.00401 to 0.01874
- ripple_2f_off_uv: 18.95 to 147
- ripple_2f_on_uv: 12.21 to 64.75
- ripple_pp_off_uv: 1824 to 2.005e+05
- ripple_pp_on_uv: 123.9 to 447.5
- loop_shift_uv: -5.498 to 9.704
- rrl_overshoot_pct: 4.51 to 10.6

#### ss_hot, 8 samples

| Sample | offset_uv | ripple_reduction_db | ripple_on_mv | ripple_2f_off_uv | ripple_2f_on_uv | ripple_pp_off_uv | ripple_pp_on_uv | loop_shift_uv | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_sample_1 | -2.281 | 58.41 | 0.01031 | 17.02 | 18.45 | 2.116e+04 | 155.6 | -0.1342 | 0.007938 |
| ss_hot_sample_2 | 2.83 | 63.33 | 0.01695 | 21.56 | 21.67 | 6.11e+04 | 170.8 | 0.5392 | 0.002653 |
| ss_hot_sample_3 | 2.204 | 73.59 | 0.0114 | 35.81 | 38.48 | 1.339e+05 | 295 | -1.303 | 0.005977 |
| ss_hot_sample_4 | -1.656 | 65.37 | 0.02034 | 66.19 | 70.77 | 9.301e+04 | 523.8 | -0.2574 | 0.007293 |
| ss_hot_sample_5 | -0.1779 | 83.94 | 0.00361 | 22.71 | 23.96 | 1.398e+05 | 192.2 | 1.009 | 0.004178 |
| ss_hot_sample_6 | -2.148 | 67.08 | 0.01815 | 33.75 | 36.46 | 1.007e+05 | 289.1 | 0.9612 | 0.002055 |
| ss_hot_sample_7 | 3.898 | 70.43 | 0.0154 | 13.73 | 13.23 | 1.257e+05 | 151.7 | 1.05 | 0.004427 |
| ss_hot_sample_8 | -2.145 | 38.47 | 0.01387 | 15.53 | 16.03 | 2936 | 158.8 | 0.3112 | 0.02119 |

- offset_uv: -2.281 to 3.898
- ripple_reduction_db: 38.47 to 83.94
- ripple_on_mv: 0.00361 to 0.02034
- ripple_2f_off_uv: 13.73 to 66.19
- ripple_2f_on_uv: 13.23 to 70.77
- ripple_pp_off_uv: 2936 to 1.398e+05
- ripple_pp_on_uv: 151.7 to 523.8
- loop_shift_uv: -1.303 to 1.05
- rrl_overshoot_pct: 0.002055 to 0.02119

#### ff_hot, 8 samples

| Sample | offset_uv | ripple_reduction_db | ripple_on_mv | ripple_2f_off_uv | ripple_2f_on_uv | ripple_pp_off_uv | ripple_pp_on_uv | loop_shift_uv | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_sample_1 | -1.547 | 56.38 | 0.01663 | 25.59 | 26.63 | 2.662e+04 | 204.1 | -0.1465 | 4.393 |
| ff_hot_sample_2 | 2.437 | 63.02 | 0.02224 | 6.361 | 9.134 | 7.597e+04 | 98.44 | 0.2741 | 3.291 |
| ff_hot_sample_3 | 1.826 | 79.49 | 0.007502 | 33.37 | 31.8 | 1.712e+05 | 200 | -1.249 | 2.387 |
| ff_hot_sample_4 | -0.8962 | 64.76 | 0.02813 | 81.42 | 89.8 | 1.18e+05 | 613.3 | -0.2391 | 1.987 |
| ff_hot_sample_5 | 0.1088 | 73.33 | 0.01572 | 34.16 | 30.24 | 1.766e+05 | 227.1 | 0.8735 | 2.488 |
| ff_hot_sample_6 | -0.7166 | 71.6 | 0.01387 | 46.34 | 46.14 | 1.271e+05 | 328 | 0.9538 | 2.622 |
| ff_hot_sample_7 | 3.567 | 75.11 | 0.0116 | 30.77 | 23.57 | 1.598e+05 | 182 | 0.685 | 2.276 |
| ff_hot_sample_8 | -1.08 | 34.04 | 0.02919 | 9.979 | 10.6 | 3621 | 155.6 | 0.3223 | 1.638 |

- offset_uv: -1.547 to 3.567
- ripple_reduction_db: 34.04 to 79.49
- ripple_on_mv: 0.007502 to 0.02919
- ripple_2f_off_uv: 6.361 to 81.42
- ripple_2f_on_uv: 9.134 to 89.8
- ripple_pp_off_uv: 3621 to 1.766e+05
- ripple_pp_on_uv: 98.44 to 613.3
- loop_shift_uv: -1.249 to 0.9538
- rrl_overshoot_pct: 1.638 to 4.393

#### ss_cold, Ct of 6 pF, 8 samples

| Sample | offset_uv | ripple_reduction_db | ripple_on_mv | ripple_2f_off_uv | ripple_2f_on_uv | ripple_pp_off_uv | ripple_pp_on_uv | loop_shift_uv | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_sample_1 | -0.1958 | 67.45 | 0.005346 | 18.95 | 18.66 | 3.032e+04 | 164.7 | -0.01591 | 4.174 |
| ss_cold_sample_2 | 0.5321 | 69.92 | 0.01142 | 23.46 | 30.27 | 8.526e+04 | 229.2 | -0.422 | 3.351 |
| ss_cold_sample_3 | -1.579 | 86.09 | 0.004029 | 68.08 | 47.39 | 1.944e+05 | 316.9 | 0.2963 | 2.129 |
| ss_cold_sample_4 | 0.9476 | 75.32 | 0.009531 | 48.56 | 64.81 | 1.336e+05 | 446.7 | 1.87 | 2 |
| ss_cold_sample_5 | 0.6623 | 82.62 | 0.006195 | 140.8 | 29.9 | 2.005e+05 | 220 | -5.515 | 2.273 |
| ss_cold_sample_6 | 2.847 | 70.78 | 0.01795 | 37.56 | 40.94 | 1.479e+05 | 356.8 | 1.607 | 2.4 |
| ss_cold_sample_7 | 4.188 | 76.09 | 0.01172 | 147 | 12.19 | 1.784e+05 | 123.9 | 9.705 | 1.792 |
| ss_cold_sample_8 | 6.111 | 34.66 | 0.01264 | 41.06 | 39.72 | 1829 | 270.8 | 0.5134 | 1.807 |

- offset_uv: -1.579 to 6.111
- ripple_reduction_db: 34.66 to 86.09
- ripple_on_mv: 0.004029 to 0.01795
- ripple_2f_off_uv: 18.95 to 147
- ripple_2f_on_uv: 12.19 to 64.81
- ripple_pp_off_uv: 1829 to 2.005e+05
- ripple_pp_on_uv: 123.9 to 446.7
- loop_shift_uv: -5.515 to 9.705
- rrl_overshoot_pct: 1.792 to 4.174


## After: the hold of commit c82a551 in CI

CI's run on a clean clone of commit c82a551 (`runs/signoff.md`), the same fixed draw, with Ct of
6 pF and Ch's reset switch from Ct. The chop figures are read from each sample's `post.log` in
the run's `build/signoff/espalto/spec/chop` folder.

| Corner | Offset (uV) | 400 kHz off (uV) | 400 kHz on (uV) | Peak-to-peak on (uV) | Loop shift (uV) | Overshoot (%) |
|---|---|---|---|---|---|---|
| tt | -0.82 to 3.85 | 12.1 to 74.7 | 16.8 to 83.4 | 147 to 563 | -1.02 to 0.84 | under 0.001 |
| ss_cold | -1.58 to 6.11 | 19.0 to 147 | 12.2 to 64.5 | 124 to 445 | -5.46 to 9.70 | 1.79 to 4.18 |
| ss_hot | -2.29 to 3.84 | 14.0 to 66.1 | 12.3 to 71.6 | 154 to 576 | -1.17 to 1.07 | under 0.04 |
| ff_hot | -1.55 to 3.57 | 6.3 to 81.3 | 9.1 to 89.8 | 98 to 616 | -1.21 to 1.08 | 0.10 to 0.37 |

Against the same samples before the hold, the 400 kHz component with the loop on fell from
33 to 409 uV to 9 to 90 uV, and now lies within a few microvolts of the loop-off figure on every
sample; the offsets' span fell from -9.0 to 14.1 uV to -2.3 to 6.1 uV. The 20 uV aim is still
missed, by the chopper edges' own step (`ripple_2f` in `signoff/pending`).

#### tt, 8 samples

| Sample | offset_uv | ripple_reduction_db | ripple_on_mv | ripple_2f_off_uv | ripple_2f_on_uv | ripple_pp_off_uv | ripple_pp_on_uv | loop_shift_uv | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt_sample_1 | -0.8205 | 57.67 | 0.01417 | 23.86 | 24.74 | 2.642e+04 | 194.9 | -0.0678 | 1.023e-05 |
| tt_sample_2 | 1.559 | 63.28 | 0.02128 | 12.12 | 16.77 | 7.526e+04 | 146.7 | 0.2188 | 4.662e-05 |
| tt_sample_3 | 0.4725 | 77.5 | 0.009237 | 37.86 | 37.27 | 1.683e+05 | 243.6 | -1.021 | 7.017e-05 |
| tt_sample_4 | 0.2288 | 68.97 | 0.017 | 74.71 | 83.43 | 1.162e+05 | 562.7 | -0.2068 | 0.0001377 |
| tt_sample_5 | 0.3848 | 77.83 | 0.009081 | 38.47 | 31.69 | 1.72e+05 | 226.5 | 0.7374 | 0.0004015 |
| tt_sample_6 | 0.7506 | 74.17 | 0.01012 | 51.43 | 46.15 | 1.253e+05 | 315.4 | 0.8431 | 0.0009831 |
| tt_sample_7 | 3.853 | 77.65 | 0.008361 | 30.96 | 20.33 | 1.549e+05 | 159 | 0.5502 | 0.000453 |
| tt_sample_8 | 1.812 | 32.07 | 0.02651 | 19.14 | 19.39 | 2680 | 203.3 | 0.2526 | 4.644e-05 |

- offset_uv: -0.8205 to 3.853
- ripple_reduction_db: 32.07 to 77.83
- ripple_on_mv: 0.008361 to 0.02651
- ripple_2f_off_uv: 12.12 to 74.71
- ripple_2f_on_uv: 16.77 to 83.43
- ripple_pp_off_uv: 2680 to 1.72e+05
- ripple_pp_on_uv: 146.7 to 562.7
- loop_shift_uv: -1.021 to 0.8431
- rrl_overshoot_pct: 1.023e-05 to 0.0009831

#### ss_cold, 8 samples

| Sample | offset_uv | ripple_reduction_db | ripple_on_mv | ripple_2f_off_uv | ripple_2f_on_uv | ripple_pp_off_uv | ripple_pp_on_uv | loop_shift_uv | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_sample_1 | -0.1951 | 67.46 | 0.005346 | 19 | 18.71 | 3.034e+04 | 164.2 | 0.05643 | 4.175 |
| ss_cold_sample_2 | 0.5307 | 69.77 | 0.01162 | 23.24 | 30.32 | 8.53e+04 | 229.9 | -0.4483 | 3.351 |
| ss_cold_sample_3 | -1.579 | 86.07 | 0.004039 | 68.19 | 47.39 | 1.944e+05 | 316.9 | 0.338 | 2.128 |
| ss_cold_sample_4 | 0.9413 | 75.73 | 0.009086 | 48.53 | 64.49 | 1.336e+05 | 445.2 | 1.793 | 1.999 |
| ss_cold_sample_5 | 0.6615 | 82.58 | 0.006224 | 140.5 | 29.9 | 2.005e+05 | 220 | -5.459 | 2.272 |
| ss_cold_sample_6 | 2.835 | 70.72 | 0.01807 | 37.7 | 40.66 | 1.479e+05 | 352.8 | 1.703 | 2.401 |
| ss_cold_sample_7 | 4.187 | 76.08 | 0.01172 | 146.6 | 12.18 | 1.783e+05 | 123.9 | 9.701 | 1.792 |
| ss_cold_sample_8 | 6.112 | 34.45 | 0.01259 | 41.2 | 39.74 | 1788 | 270.7 | 0.482 | 1.808 |

- offset_uv: -1.579 to 6.112
- ripple_reduction_db: 34.45 to 86.07
- ripple_on_mv: 0.004039 to 0.01807
- ripple_2f_off_uv: 19 to 146.6
- ripple_2f_on_uv: 12.18 to 64.49
- ripple_pp_off_uv: 1788 to 2.005e+05
- ripple_pp_on_uv: 123.9 to 445.2
- loop_shift_uv: -5.459 to 9.701
- rrl_overshoot_pct: 1.792 to 4.175

#### ss_hot, 8 samples

| Sample | offset_uv | ripple_reduction_db | ripple_on_mv | ripple_2f_off_uv | ripple_2f_on_uv | ripple_pp_off_uv | ripple_pp_on_uv | loop_shift_uv | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_sample_1 | -2.29 | 60.4 | 0.008202 | 16.98 | 18.31 | 2.118e+04 | 154.1 | -0.03988 | 0.02119 |
| ss_hot_sample_2 | 2.81 | 66.18 | 0.01222 | 21.46 | 22.03 | 6.112e+04 | 164.8 | 0.4829 | 0.01162 |
| ss_hot_sample_3 | 2.267 | 66.06 | 0.0271 | 36.08 | 37.4 | 1.339e+05 | 362.2 | -1.173 | 0.01812 |
| ss_hot_sample_4 | -1.603 | 60.96 | 0.03381 | 66.07 | 71.64 | 9.297e+04 | 576 | -0.2909 | 0.02132 |
| ss_hot_sample_5 | -0.2389 | 69.65 | 0.01872 | 22.88 | 22.94 | 1.398e+05 | 250.4 | 0.9996 | 0.01492 |
| ss_hot_sample_6 | -2.183 | 63.6 | 0.02706 | 33.99 | 35.85 | 1.007e+05 | 326.4 | 1.072 | 0.01078 |
| ss_hot_sample_7 | 3.841 | 64.59 | 0.03013 | 14.01 | 12.25 | 1.256e+05 | 211.7 | 1.01 | 0.0155 |
| ss_hot_sample_8 | -2.148 | 38.44 | 0.0138 | 15.56 | 15.97 | 2910 | 160.2 | 0.2394 | 0.03621 |

- offset_uv: -2.29 to 3.841
- ripple_reduction_db: 38.44 to 69.65
- ripple_on_mv: 0.008202 to 0.03381
- ripple_2f_off_uv: 14.01 to 66.07
- ripple_2f_on_uv: 12.25 to 71.64
- ripple_pp_off_uv: 2910 to 1.398e+05
- ripple_pp_on_uv: 154.1 to 576
- loop_shift_uv: -1.173 to 1.072
- rrl_overshoot_pct: 0.01078 to 0.03621

#### ff_hot, 8 samples

| Sample | offset_uv | ripple_reduction_db | ripple_on_mv | ripple_2f_off_uv | ripple_2f_on_uv | ripple_pp_off_uv | ripple_pp_on_uv | loop_shift_uv | rrl_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_sample_1 | -1.547 | 56.37 | 0.01667 | 25.57 | 26.63 | 2.664e+04 | 204.1 | -0.06207 | 0.367 |
| ff_hot_sample_2 | 2.438 | 63.04 | 0.02219 | 6.291 | 9.126 | 7.599e+04 | 98.14 | 0.2465 | 0.317 |
| ff_hot_sample_3 | 1.821 | 79.65 | 0.007365 | 33.53 | 31.86 | 1.712e+05 | 199.9 | -1.206 | 0.1702 |
| ff_hot_sample_4 | -0.8998 | 64.82 | 0.02793 | 81.31 | 89.78 | 1.18e+05 | 616.4 | -0.3129 | 0.103 |
| ff_hot_sample_5 | 0.1146 | 73.23 | 0.0159 | 34.11 | 30.31 | 1.765e+05 | 225.4 | 0.9228 | 0.1881 |
| ff_hot_sample_6 | -0.712 | 71.54 | 0.01396 | 46.43 | 46.22 | 1.271e+05 | 325.9 | 1.078 | 0.2519 |
| ff_hot_sample_7 | 3.57 | 75.07 | 0.01165 | 30.91 | 23.54 | 1.598e+05 | 180.1 | 0.7034 | 0.1693 |
| ff_hot_sample_8 | -1.08 | 33.99 | 0.02917 | 9.996 | 10.61 | 3597 | 155.3 | 0.2636 | 0.1476 |

- offset_uv: -1.547 to 3.57
- ripple_reduction_db: 33.99 to 79.65
- ripple_on_mv: 0.007365 to 0.02917
- ripple_2f_off_uv: 6.291 to 81.31
- ripple_2f_on_uv: 9.126 to 89.78
- ripple_pp_off_uv: 3597 to 1.765e+05
- ripple_pp_on_uv: 98.14 to 616.4
- loop_shift_uv: -1.206 to 1.078
- rrl_overshoot_pct: 0.103 to 0.367

