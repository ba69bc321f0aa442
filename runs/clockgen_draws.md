# Clock generator under mismatch, draws of the chop bench at ss_cold

This draw ran on the clock generator's branch, before the second release's ripple loop and the
three-flop wake counter were merged. The draws of the merged design, two at ss_cold among them,
are in `runs/second_draws.md`.

The chop bench ran on one further draw of 30 mismatch samples at ss_cold with

    signoff sim signoff/espalto.toml chop --corner ss_cold --samples 30 --seed 11 -j 3 --out build/signoff/draw_11

on commit 0361e89 (later commits change only comments and documents). Every kit cell of the
clock generator is simulated from the kit's extracted layout, the clock generator's nets carry
estimated wire loads, and the integration method is Gear. Each sample took about 4.5 minutes of
CPU time, against about 1.5 minutes before the extracted cells. The second draw (seed 12) was not
run.

The bench prints two figures of the clock generator from 60 us on. tick_count is the number of
rising tick edges from 57.5 to 297.5 us, which must be 48. cint_on_min_v is the lowest cint_on
after 60 us, which must stay above 90% of VDD (1.458 V). A sample keeps the ripple loop when its
offset is within 30 uV, its ripple reduction is at least 20 dB, and its output common mode is
within 0.2 V of VDD/2 (0.81 V).

| Sample | tick_count | cint_on_min_v (V) | offset_uv (uV) | ripple_off_mv (mV) | ripple_on_mv (mV) | ripple_reduction_db (dB) | output_cm_v (V) | Ripple loop |
|---|---|---|---|---|---|---|---|---|
| 1 | 48 | 1.6180 | 3.43 | 61 | 0.0527 | 61.3 | 0.866 | kept |
| 2 | 48 | 1.6178 | -8.54 | 17.5 | 0.048 | 51.2 | 0.805 | kept |
| 3 | 48 | 1.6179 | 2.41 | 30.9 | 0.0152 | 66.1 | 0.866 | kept |
| 4 | 48 | 1.6179 | -13.22 | 81.7 | 0.053 | 63.8 | 0.867 | kept |
| 5 | 48 | 1.6179 | 0.15 | 121 | 0.0404 | 69.5 | 0.860 | kept |
| 6 | 48 | 1.6178 | 2.80 | 76 | 0.0568 | 62.5 | 0.863 | kept |
| 7 | 48 | 1.6179 | -3.39 | 151 | 0.148 | 60.2 | 0.847 | kept |
| 8 | 48 | 1.6177 | 31.74 | 206 | 39.1 | 14.4 | 0.873 | lost |
| 9 | 48 | 1.6179 | 1.84 | 49.3 | 0.0271 | 65.2 | 0.867 | kept |
| 10 | 48 | 1.6179 | 7.41 | 33.4 | 0.053 | 56.0 | 0.836 | kept |
| 11 | 48 | 1.6179 | 13.41 | 14.5 | 0.0373 | 51.8 | 0.936 | kept |
| 12 | 48 | 1.6177 | 0.71 | 2.68 | 0.0119 | 47.1 | 0.842 | kept |
| 13 | 48 | 1.6179 | 0.22 | 51.4 | 0.0309 | 64.4 | 0.827 | kept |
| 14 | 48 | 1.6178 | -3.11 | 84.8 | 0.0408 | 66.3 | 0.863 | kept |
| 15 | 48 | 1.6178 | -10.28 | 78.4 | 0.0288 | 68.7 | 0.839 | kept |
| 16 | 48 | 1.6179 | 2.61 | 4.48 | 0.0286 | 43.9 | 0.881 | kept |
| 17 | 48 | 1.6178 | 6.94 | 41.9 | 0.052 | 58.1 | 0.851 | kept |
| 18 | 48 | 1.6179 | -2.59 | 2.81 | 0.0304 | 39.3 | 0.817 | kept |
| 19 | 48 | 1.6178 | -6.17 | 27 | 0.0182 | 63.4 | 0.811 | kept |
| 20 | 48 | 1.6178 | -4.57 | 30.3 | 0.0596 | 54.1 | 0.896 | kept |
| 21 | 48 | 1.6178 | -3.50 | 152 | 0.015 | 80.1 | 0.848 | kept |
| 22 | 48 | 1.6179 | 3.42 | 64.4 | 0.0297 | 66.7 | 0.856 | kept |
| 23 | 48 | 1.6179 | 8.42 | 8.92 | 0.0345 | 48.3 | 0.857 | kept |
| 24 | 48 | 1.6179 | 6.53 | 5.09 | 0.0161 | 50.0 | 0.769 | kept |
| 25 | 48 | 1.6178 | -10.22 | 126 | 0.0151 | 78.4 | 0.843 | kept |
| 26 | 48 | 1.6178 | 9.20 | 41.8 | 0.0397 | 60.4 | 0.857 | kept |
| 27 | 48 | 1.6179 | -20.46 | 0.621 | 0.0386 | 24.1 | 0.932 | kept |
| 28 | 48 | 1.6179 | -6.34 | 22.3 | 0.0323 | 56.8 | 0.963 | kept |
| 29 | 48 | 1.6179 | 6.57 | 8.41 | 0.0266 | 50.0 | 0.898 | kept |
| 30 | 48 | 1.6179 | 8.40 | 3.77 | 0.00625 | 55.6 | 0.937 | kept |

Every sample counts its 48 ticks and holds cint_on at 1.6177 V or more after 60 us, so no flop
or gate of the clock generator toggled falsely in this draw. Sample 8 loses the ripple loop: its
offset is 31.7 uV and its ripple reduction 14.4 dB. Its loop-off ripple (206 mV) is the largest of
the draw, and the integrators' differential output still ramps (0.31 V at 150 us, 0.49 V at
200 us, 0.62 V at 300 us) with 39 mV of ripple left at the output. Its pair offset lies beyond the
correction range of Gm3 (design review R16), which the ripple-loop circuit, not the clock
generator, sets. Sample 27 keeps the loop at 24.1 dB because its loop-off ripple is only 0.62 mV.
