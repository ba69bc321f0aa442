# Draws of 30 with the hold before Gm3

CI judges the offset and ripple rows on a fixed draw of 8 samples a corner. These two draws of
30, with seeds of their own, were run outside CI on commit 74e8375, whose circuit is the one
that CI signs off on commit c82a551 (the commits in between change the model, its bench,
records and documents):

    signoff sim signoff/espalto.toml chop --corner ss_cold --samples 30 --seed 21 -j 2 --out build/draws4/ss_cold_seed21
    signoff sim signoff/espalto.toml chop --corner tt --samples 30 --seed 22 -j 2 --out build/draws4/tt_seed22

ss_cold held the worst offset of CI's draw before the hold and is where the sampled loop is
fastest; tt held the least ripple reduction. Both ran side by side on the 8-core machine, the
last part of them alongside CI. The tables were written by `python3 runs/draw_table.py DIR` and
`python3 runs/draw_table.py --ripple DIR`. A sample's name ends in the seed and the sample
number (220007 is sample 7 of seed 22).

## Findings

- Offset: -3.9 to 4.0 uV at ss_cold and -8.9 to 9.3 uV at tt, against +/-30 uV. Before the
  hold, the second draws of 30 reached -22.6 uV (`runs/second_draws.md`).
- Ripple reduction: at least 56.5 dB at ss_cold and 38.9 dB at tt, so the 20 dB row and its
  30 dB stretch hold on all 60 samples.
- Overshoot: 1.5 to 4.5% at ss_cold. At tt every sample is under 0.1% but 220001, which reads
  30.6%. Its integrator starts 0.27 mV from its final value, under the figure's 1 mV floor, and
  the one-period average that starts half a period after the release still holds 0.22 mV of
  the release step on the other side of the final value. From the first whole period on, the
  integrator falls monotonically to its final value (0.27, 0.29, 0.21, 0.13 mV at 85, 90, 95 and
  100 us), so the loop itself does not overshoot.
- 400 kHz with the loop on: 2.8 to 60 uV at ss_cold and 0.2 to 67 uV at tt, above the 20 uV
  aim on some samples, as on CI's draw (`ripple_2f` in `signoff/pending`).
- Loop shift: -1.6 to 1.3 uV at tt. At ss_cold it reaches 33.6 uV on sample 210023, whose
  output mean with the loop off is -29.6 uV at the input, with 405 uV at 400 kHz; with the loop
  on its offset is 4.0 uV. Four other ss_cold samples move by 8.5 to 13.8 uV the same way.

### Runs under build/draws4/ss_cold_seed21, 30 samples

| Sample | tick_count | cint_on_min_v | output_cm_v | offset_uv | ripple_off_mv | ripple_on_mv | ripple_reduction_db | rrl_settle_us | rrl_overshoot_pct | rrl_release_step_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_sample_210001 | 28 | 1.619 | 0.8198 | -1.649 | 86.92 | 0.01433 | 75.66 | 17.74 | 2.088 | -8.678 |
| ss_cold_sample_210002 | 28 | 1.619 | 0.8207 | 2.836 | 26.98 | 0.004466 | 75.62 | 16.21 | 1.517 | 2.575 |
| ss_cold_sample_210003 | 28 | 1.619 | 0.809 | -0.3128 | 38.72 | 0.001041 | 91.41 | 16.03 | 1.995 | -4.79 |
| ss_cold_sample_210004 | 28 | 1.619 | 0.8035 | 0.2911 | 66.29 | 0.01531 | 72.73 | 18.32 | 1.763 | 4.866 |
| ss_cold_sample_210005 | 28 | 1.619 | 0.8346 | -2.428 | 38.26 | 0.007764 | 73.85 | 15.08 | 2.219 | -5.838 |
| ss_cold_sample_210006 | 28 | 1.619 | 0.8116 | -0.3045 | 37.92 | 0.01447 | 68.37 | 17.11 | 1.825 | -2.889 |
| ss_cold_sample_210007 | 28 | 1.619 | 0.8225 | 1.33 | 100.2 | 0.01395 | 77.13 | 18.04 | 1.874 | -11.33 |
| ss_cold_sample_210008 | 28 | 1.619 | 0.8325 | -3.905 | 6.536 | 0.008504 | 57.71 | 13.01 | 1.638 | -1.285 |
| ss_cold_sample_210009 | 28 | 1.619 | 0.7971 | 1.002 | 57.8 | 0.02802 | 66.29 | 17.81 | 1.846 | 4.353 |
| ss_cold_sample_210010 | 28 | 1.619 | 0.8264 | 2.372 | 112.2 | 0.0105 | 80.58 | 17.27 | 2.254 | 12.54 |
| ss_cold_sample_210011 | 28 | 1.619 | 0.8175 | -0.8336 | 27.23 | 0.01181 | 67.26 | 16.56 | 1.639 | -1.433 |
| ss_cold_sample_210012 | 28 | 1.619 | 0.8164 | 3.539 | 42.59 | 0.003605 | 81.45 | 16.31 | 2.026 | 4.429 |
| ss_cold_sample_210013 | 28 | 1.619 | 0.7947 | -0.9258 | 25.14 | 0.01026 | 67.79 | 13.43 | 2.834 | 3.276 |
| ss_cold_sample_210014 | 28 | 1.619 | 0.837 | -0.5908 | 42.14 | 0.007257 | 75.28 | 16.57 | 1.857 | 4.153 |
| ss_cold_sample_210015 | 28 | 1.619 | 0.8335 | 1.711 | 75.22 | 0.01092 | 76.76 | 17.66 | 1.94 | -8.114 |
| ss_cold_sample_210016 | 28 | 1.619 | 0.8492 | 3.122 | 106.3 | 0.01468 | 77.19 | 19.34 | 1.514 | 8.988 |
| ss_cold_sample_210017 | 28 | 1.619 | 0.8229 | -0.2404 | 9.695 | 0.005442 | 65.02 | 8.882 | 3.41 | 1.828 |
| ss_cold_sample_210018 | 28 | 1.619 | 0.8453 | 0.6581 | 49.88 | 0.003089 | 84.16 | 16.21 | 2.05 | 6.374 |
| ss_cold_sample_210019 | 28 | 1.619 | 0.8151 | -2.65 | 15.56 | 0.01174 | 62.45 | 12.25 | 2.412 | 2.226 |
| ss_cold_sample_210020 | 28 | 1.619 | 0.8101 | -3.44 | 33.56 | 0.005166 | 76.25 | 14.76 | 2.296 | 5.214 |
| ss_cold_sample_210021 | 28 | 1.619 | 0.8365 | -1.168 | 13.6 | 0.01411 | 59.68 | 12.29 | 2.19 | -1.603 |
| ss_cold_sample_210022 | 28 | 1.619 | 0.8016 | 0.4865 | 1.5 | 0.002257 | 56.45 | 0 | 4.508 | -0.1825 |
| ss_cold_sample_210023 | 28 | 1.619 | 0.8105 | 3.988 | 142.4 | 0.009574 | 83.45 | 17.8 | 1.967 | 17.88 |
| ss_cold_sample_210024 | 28 | 1.619 | 0.7956 | 0.7086 | 39.18 | 0.005342 | 77.31 | 15.97 | 1.919 | 4.313 |
| ss_cold_sample_210025 | 28 | 1.619 | 0.8146 | 0.9957 | 11.23 | 0.002295 | 73.79 | 9.633 | 4.133 | 2.404 |
| ss_cold_sample_210026 | 28 | 1.619 | 0.8286 | 1.085 | 79.88 | 0.01292 | 75.83 | 18.14 | 1.909 | -7.217 |
| ss_cold_sample_210027 | 28 | 1.619 | 0.8006 | -2.129 | 73.64 | 0.002691 | 88.74 | 16.44 | 2.428 | -9.518 |
| ss_cold_sample_210028 | 28 | 1.619 | 0.8355 | -1.753 | 33.45 | 0.015 | 66.96 | 16.46 | 1.796 | 2.291 |
| ss_cold_sample_210029 | 28 | 1.619 | 0.8207 | -1.746 | 10.92 | 0.01046 | 60.37 | 14.02 | 1.676 | 0.2509 |
| ss_cold_sample_210030 | 28 | 1.619 | 0.808 | -0.9255 | 40.56 | 0.000675 | 95.57 | 15.44 | 2.355 | 4.738 |

- offset_uv: -3.905 to 3.988
- ripple_reduction_db: 56.45 to 95.57
- ripple_on_mv: 0.000675 to 0.02802
- tick_count: 28 to 28
- cint_on_min_v: 1.619 to 1.619
- rrl_settle_us: 0 to 19.34
- rrl_overshoot_pct: 1.514 to 4.508
- rrl_release_step_mv: -11.33 to 17.88

- offset_uv: -3.905 to 3.988
- ripple_reduction_db: 56.45 to 95.57
- ripple_on_mv: 0.000675 to 0.02802
- ripple_2f_off_uv: 9.845 to 405.3
- ripple_2f_on_uv: 2.763 to 59.64
- ripple_pp_off_uv: 3726 to 3.429e+05
- ripple_pp_on_uv: 81.89 to 415.2
- loop_shift_uv: -8.85 to 33.56
- rrl_overshoot_pct: 1.514 to 4.508
### Runs under build/draws4/tt_seed22, 30 samples

| Sample | tick_count | cint_on_min_v | output_cm_v | offset_uv | ripple_off_mv | ripple_on_mv | ripple_reduction_db | rrl_settle_us | rrl_overshoot_pct | rrl_release_step_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_sample_220001 | 28 | 1.799 | 0.8975 | 0.5327 | 2.449 | 0.02794 | 38.85 | 0.7107 | 30.63 | 1.821 |
| tt_sample_220002 | 28 | 1.799 | 0.8604 | -3.14 | 111.9 | 0.01427 | 77.89 | 33.98 | 0.005681 | -11.25 |
| tt_sample_220003 | 28 | 1.799 | 0.8817 | -0.1521 | 14.99 | 0.01186 | 62.03 | 25.47 | 0.0001422 | -0.3666 |
| tt_sample_220004 | 28 | 1.799 | 0.8776 | -6.271 | 79.61 | 0.03009 | 68.45 | 36.45 | 0.0001459 | -6.099 |
| tt_sample_220005 | 28 | 1.799 | 0.8979 | 0.5774 | 104.5 | 0.01365 | 77.68 | 34.38 | 0.0002993 | 9.77 |
| tt_sample_220006 | 28 | 1.799 | 0.8846 | 3.105 | 37.4 | 0.02005 | 65.41 | 30.79 | 4.019e-05 | -2.643 |
| tt_sample_220007 | 28 | 1.799 | 0.9163 | 1.648 | 2.48 | 0.02194 | 41.06 | 16.38 | 0.001144 | -0.8721 |
| tt_sample_220008 | 28 | 1.799 | 0.9011 | -1.164 | 45.36 | 0.0103 | 72.88 | 30.97 | 3.594e-05 | -4.312 |
| tt_sample_220009 | 28 | 1.799 | 0.8768 | 0.7269 | 42.83 | 0.01624 | 68.42 | 30.34 | 0.0001054 | 3.916 |
| tt_sample_220010 | 28 | 1.799 | 0.8453 | -3.895 | 21.19 | 0.01282 | 64.37 | 26.3 | 3.116e-05 | -1.483 |
| tt_sample_220011 | 28 | 1.799 | 0.8867 | -0.7844 | 21.94 | 0.01711 | 62.16 | 26.27 | 0.01494 | -2.277 |
| tt_sample_220012 | 28 | 1.799 | 0.8593 | -1.094 | 134.6 | 0.01902 | 76.99 | 34.77 | 0.0002432 | -13.85 |
| tt_sample_220013 | 28 | 1.799 | 0.8658 | -2.253 | 82.39 | 0.004802 | 84.69 | 33.77 | 4.643e-06 | 9.019 |
| tt_sample_220014 | 28 | 1.799 | 0.8852 | 1.944 | 35.93 | 0.01755 | 66.22 | 31.17 | 0.01202 | -2.72 |
| tt_sample_220015 | 28 | 1.799 | 0.856 | 1.804 | 5.168 | 0.01643 | 49.95 | 23.67 | 6.95e-05 | -2.547 |
| tt_sample_220016 | 28 | 1.799 | 0.913 | 5.47 | 94.54 | 0.008923 | 80.5 | 35.17 | 0.0006846 | 10.12 |
| tt_sample_220017 | 28 | 1.799 | 0.8982 | 3.338 | 63.07 | 0.02443 | 68.24 | 34.17 | 0.0003063 | 7.432 |
| tt_sample_220018 | 28 | 1.799 | 0.9 | 0.7255 | 33.3 | 0.007108 | 73.41 | 30.32 | 0.001151 | 4.259 |
| tt_sample_220019 | 28 | 1.799 | 0.8673 | -8.95 | 9.508 | 0.0212 | 53.04 | 21.04 | 0.0001077 | 0.13 |
| tt_sample_220020 | 28 | 1.799 | 0.9002 | 0.7351 | 3.566 | 0.01931 | 45.33 | 17.41 | 0.07363 | 0.9875 |
| tt_sample_220021 | 28 | 1.799 | 0.8998 | -0.716 | 61.72 | 0.01488 | 72.35 | 33.33 | 0.0002299 | -7.215 |
| tt_sample_220022 | 28 | 1.799 | 0.8839 | 1.897 | 103.1 | 0.007144 | 83.18 | 35.94 | 0.0005323 | 9.268 |
| tt_sample_220023 | 28 | 1.799 | 0.8686 | 6.681 | 10.08 | 0.01856 | 54.7 | 22.62 | 3.874e-05 | -0.4828 |
| tt_sample_220024 | 28 | 1.799 | 0.8873 | -1.587 | 31.12 | 0.01385 | 67.03 | 27.97 | 0.01801 | -4.723 |
| tt_sample_220025 | 28 | 1.799 | 0.8438 | -7.834 | 25.19 | 0.02022 | 61.91 | 26.52 | 0.001648 | 3.152 |
| tt_sample_220026 | 28 | 1.799 | 0.8677 | -4.049 | 79.76 | 0.006309 | 82.04 | 35.61 | 0.0001401 | 7.499 |
| tt_sample_220027 | 28 | 1.799 | 0.8916 | -1.757 | 10.13 | 0.02044 | 53.9 | 20.92 | 0.002404 | 1.003 |
| tt_sample_220028 | 28 | 1.799 | 0.8873 | -2.08 | 6.542 | 0.01182 | 54.86 | 22.11 | 1.632e-05 | -1.489 |
| tt_sample_220029 | 28 | 1.799 | 0.8581 | 9.33 | 9.201 | 0.003824 | 67.63 | 19.53 | 6.328e-05 | 0.7971 |
| tt_sample_220030 | 28 | 1.799 | 0.8722 | -4.566 | 47.98 | 0.02169 | 66.9 | 31.54 | 0.01737 | -4.447 |

- offset_uv: -8.95 to 9.33
- ripple_reduction_db: 38.85 to 84.69
- ripple_on_mv: 0.003824 to 0.03009
- tick_count: 28 to 28
- cint_on_min_v: 1.799 to 1.799
- rrl_settle_us: 0.7107 to 36.45
- rrl_overshoot_pct: 4.643e-06 to 30.63
- rrl_release_step_mv: -13.85 to 10.12

- offset_uv: -8.95 to 9.33
- ripple_reduction_db: 38.85 to 84.69
- ripple_on_mv: 0.003824 to 0.03009
- ripple_2f_off_uv: 0.1414 to 78.28
- ripple_2f_on_uv: 0.208 to 66.71
- ripple_pp_off_uv: 6085 to 3.267e+05
- ripple_pp_on_uv: 48.87 to 478
- loop_shift_uv: -1.613 to 1.31
- rrl_overshoot_pct: 4.643e-06 to 30.63
