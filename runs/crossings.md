# Crossing corners

The four locked corners pair slow silicon with low supply and fast silicon with high supply. The
six crossing corners below break those pairings, so that a circuit that only works along the
locked diagonal is caught. They are defined in `benches/crossings.toml`, which includes
`signoff/espalto.toml`, and in `benches/crossings_blocks.toml`, which includes
`benches/blocks.toml`. Both files pass `signoff validate`, and `signoff sim` accepts corners
that an including file adds, so no other change was needed.

| Corner | Process | VDD (V) | Temperature (C) | Resistance and capacitance |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 | -40 | low |
| ff_hot_lv | ff | 1.62 | 85 | low |
| ff_hot_rc | ff | 1.98 | 85 | high |
| ss_cold_rc | ss | 1.62 | -40 | high |
| tt_cold | tt | 1.8 | -40 | nominal |
| tt_hot | tt | 1.8 | 85 | nominal |

## Runs on commit 6c5543e, the design that CI signs off

The crossing corners were run again on commit 6c5543e (extracted input stage, the clock
generator's gated wake counter and four-cell chain, the two-unit vbn reference), with
`make netlists layout` first and the same three configuration files, six corners side by side:

    signoff sim benches/crossings.toml gain noise bw stab supply --corner NAME -j 1 --out build/x3/x_NAME
    signoff sim benches/crossings_clockgen.toml clockgen --corner NAME -j 1 --out build/x3/cgx_NAME
    signoff sim benches/crossings.toml chop --corner NAME --samples 2 -j 1 --out build/x3/xc_NAME
    signoff sim benches/crossings_blocks.toml rrl_unit --corner NAME --out build/x3/xr_NAME

Every run's `run.log` and `post.log` were searched for time steps too small, singular
matrices, aborts and values of nan; none was found. Every row that a locked corner judges is
met at every crossing corner. gain_tt and iq_active are held to tt and iq_pd to ff_hot, so
their figures here are for reference: gain_tt falls outside its tt band at ss_cold_hv
(39.709 dB) and ff_hot_rc (40.204 dB), inside the band of the gain row, as before. The offset
and ripple rows were judged on two samples (signoff's default draw, seeds 1 and 2), and the
worst of the two is given.

Whole circuit (figures as `signoff sim` printed them):

| Row | ss_cold_hv | ff_hot_lv | ff_hot_rc | ss_cold_rc | tt_cold | tt_hot |
|---|---|---|---|---|---|---|
| gain_tt | 39.7088 | 39.8878 | 40.204 | 40.0549 | 39.9524 | 40.0355 |
| gain | 39.7088 | 39.8878 | 40.204 | 40.0549 | 39.9524 | 40.0355 |
| noise | 22.3127 | 30.4946 | 33.5821 | 25.1965 | 24.1158 | 31.6937 |
| bandwidth | 81.8303 | 56.862 | 46.7488 | 56.8535 | 67.9242 | 52.2788 |
| iq_active | 210.636 | 211.06 | 220.799 | 196.57 | 205.617 | 216.21 |
| iq_pd | 30.2979 | 70.3276 | 115.612 | 24.0119 | 27.1281 | 40.3316 |
| pm_main | 101.102 | 104.452 | 100.815 | 100.009 | 100.132 | 102.508 |
| pm_cmfb | 62.9177 | 66.5586 | 62.2563 | 62.945 | 61.4254 | 63.8027 |
| pm_rrl | 84.4648 | 82.6749 | 82.6283 | 84.7975 | 84.2807 | 82.9117 |

Chop bench, worst of two samples:

| Row | ss_cold_hv | ff_hot_lv | ff_hot_rc | ss_cold_rc | tt_cold | tt_hot |
|---|---|---|---|---|---|---|
| offset | 13.1767 | 10.0213 | 8.69944 | 12.2154 | 12.2234 | 9.44441 |
| ripple | 60.2443 | 55.9963 | 53.6907 | 70.3615 | 60.1077 | 58.6328 |
| ripple_stretch | 60.2443 | 55.9963 | 53.6907 | 70.3615 | 60.1077 | 58.6328 |

Every chop sample counts its 28 ticks, holds cint_on at VDD from 60 us on (1.979 V at
ss_cold_hv and ff_hot_rc, 1.619 V at ff_hot_lv and ss_cold_rc, 1.799 V at tt_cold and tt_hot),
keeps its output common mode within 0.09 V of VDD/2, and reads under 0.1% of integrator
overshoot. The loop-on ripple is 3.0 to 54.6 uV. So the cint_on drop at ff_hot_rc described
below, on the earlier design, does not occur.

Clock generator bench (`benches/crossings_clockgen.toml`):

| Row | ss_cold_hv | ff_hot_lv | ff_hot_rc | ss_cold_rc | tt_cold | tt_hot |
|---|---|---|---|---|---|---|
| runt_phases | 0 | 0 | 0 | 0 | 0 | 0 |
| nonoverlap | 2 | 2.35 | 1.5 | 3.7 | 2.16 | 2.2 |
| nonoverlap_strict | 1.2 | 1.5 | 0.9 | 2.5 | 1.3 | 1.47 |
| phase_edges | 30 | 30 | 30 | 30 | 30 | 30 |
| held_phases | 0 | 0 | 0 | 0 | 0 | 0 |
| tick_pd | 0 | 0 | 0 | 0 | 0 | 0 |
| tick_chop_off | 4 | 4 | 4 | 4 | 4 | 4 |
| cint_on_delay | 2 | 2 | 2 | 2 | 2 | 2 |
| cint_on_delay_min | 2 | 2 | 2 | 2 | 2 | 2 |
| levels | 0 | 0 | 0 | 0 | 0 | 0 |
| iq_pd | 30.3949 | 29.6082 | 46.0044 | 24.1331 | 27.3248 | 30.6463 |

The least non-overlap, 1.5 ns at half swing and 0.9 ns from 10% to 10%, is at ff_hot_rc, the
same as at the locked ff_hot. rrl_unit gave the same figures as on commit 94998e0 to the
printed digits that were compared (pm_int_dm_deg 100.36 to 107.06, pm_int_cm_deg 82.84 to
84.61), since the ripple loop's schematic did not change.

Not run on this commit: the wake bench (10 to 15 CPU minutes a corner), and the ripple_range
bench, whose emulated offset current needs each corner's pair gm, which the crossing corners
do not state.

## Runs on commit 94998e0

Every figure in this record is from the schematic (netlists from `make netlists`, xschem 3.4.7)
and ngspice-45, with the sign-off options (`method=gear`). The runs were made on 2026-12-23 on
commit 94998e0, with the two configuration files above in the working tree. They were committed
with this record, and only their comments changed after the runs.

## How the runs were made

To repeat a corner, you replace NAME with its name in the commands below. The whole circuit's
short benches ran once at each corner, the first corner with `-j 3` and the other five with
`-j 1` beside the chop runs:

    signoff sim benches/crossings.toml gain noise bw stab supply --corner NAME -j 3 --out build/signoff/x_NAME

The chop bench ran two mismatch samples at each corner, signoff's default draw (seeds 1 and 2):

    signoff sim benches/crossings.toml chop --corner NAME --samples 2 -j 2 --out build/signoff/xc_NAME

The ripple loop's block bench ran once at each crossing corner and, for reference, at the four
locked corners:

    signoff sim benches/crossings_blocks.toml rrl_unit --corner NAME --out build/signoff/xr_NAME
    signoff sim benches/blocks.toml rrl_unit --corner NAME --out build/signoff/xr_ref_NAME

At most three ngspice runs were active at any time. The short benches took 6 to 8 CPU minutes
per corner (gain and supply take most of it), two chop samples 8 to 12 CPU minutes, and rrl_unit
1.2 to 2.1 minutes.

Each run's `run.log` and `post.log` were searched for ngspice errors, aborts, singular matrices,
time steps too small and values of nan. None were found. Every noise run prints 16 warnings that
BSIM reset a source or drain conductance to 1e3 mho. A noise run of `signoff/espalto.toml` at tt
prints the same 16 warnings, so they are not caused by the new corners.

## Rows of the whole circuit

`signoff sim` judges every row whose bench ran, including the rows that the limits hold to named
corners. gain_tt and iq_active are held to tt and iq_pd to ff_hot, so their figures at a
crossing corner are shown for reference and are not counted as met or missed. The offset and
ripple rows ask for 8 samples at the four locked corners. At the crossings they were judged on
two samples, and the worst of the two is given.

| Row | Limit | ss_cold_hv | ff_hot_lv | ff_hot_rc | ss_cold_rc | tt_cold | tt_hot | Status |
|---|---|---|---|---|---|---|---|---|
| gain (dB) | 39.5 to 40.5 | 39.709 | 39.888 | 40.204 | 40.055 | 39.952 | 40.036 | met |
| gain_tt (dB) | 39.8 to 40.2, tt only | 39.709 | 39.888 | 40.204 | 40.055 | 39.952 | 40.036 | reference |
| offset (uV), worst of 2 | -30 to 30 | -5.06 | -17.01 | -11.81 | -3.85 | -4.49 | -10.07 | met |
| ripple (dB), least of 2 | at least 20 | 67.1 | 62.9 | 66.0 | 68.6 | 73.6 | 68.9 | met |
| ripple_stretch (dB), least of 2 | at least 30 | 67.1 | 62.9 | 66.0 | 68.6 | 73.6 | 68.9 | met (stretch) |
| noise (nV/rtHz) | at most 35 | 22.28 | 30.62 | 33.68 | 25.16 | 24.15 | 31.73 | met |
| bandwidth (kHz) | at least 20 | 82.36 | 55.80 | 45.89 | 57.41 | 67.59 | 52.08 | met |
| iq_active (uA) | at most 240, tt only | 204.78 | 205.09 | 214.58 | 190.97 | 199.59 | 210.15 | reference, under 240 |
| iq_pd (nA) | at most 500, ff_hot only | 29.09 | 69.38 | 114.61 | 23.13 | 25.97 | 39.36 | reference, under 500 |
| pm_main (deg) | at least 45 | 100.90 | 104.79 | 101.09 | 99.82 | 100.19 | 102.56 | met |
| pm_cmfb (deg) | at least 45 | 61.17 | 63.95 | 59.97 | 59.06 | 57.10 | 59.32 | met |
| pm_rrl (deg) | at least 45 | 84.45 | 82.67 | 82.62 | 84.79 | 84.28 | 82.91 | met |

gain_tt falls outside its band at ss_cold_hv (39.709 dB) and ff_hot_rc (40.204 dB). Both lie
inside the band of the gain row, which holds at every corner. iq_pd at ff_hot_rc (114.6 nA) is
higher than the 97.2 nA recorded at ff_hot in `runs/signoff.md`, and well under the limit.

## Chop runs

Besides the offset and ripple rows, each chop run prints three figures of the clock generator
and the output stage, which have no row in the locked limits. tick_count must be 48.
cint_on_min_v, the lowest cint_on from 60 to 300 us, must stay above 90% of VDD (1.458 V at 1.62
V, 1.62 V at 1.8 V, 1.782 V at 1.98 V). output_cm_v must be within 0.2 V of VDD/2.

| Corner | Sample | tick_count | cint_on_min_v (V) | output_cm_v (V) | offset_uv (uV) | ripple_off_mv (mV) | ripple_on (uV) | ripple_reduction_db (dB) | rrl_settle_us (us) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 1 | 48 | 1.9794 | 1.023 | -5.06 | 80.4 | 5.03 | 84.1 | 35.7 |
| ss_cold_hv | 2 | 48 | 1.9793 | 1.029 | -0.11 | 20.5 | 9.05 | 67.1 | 23.3 |
| ff_hot_lv | 1 | 48 | 1.6195 | 0.750 | 4.83 | 60.6 | 8.50 | 77.1 | 41.8 |
| ff_hot_lv | 2 | 48 | 1.6195 | 0.760 | -17.01 | 12.1 | 8.69 | 62.9 | 24.1 |
| ff_hot_rc | 1 | 48 | **-0.0135** | 0.951 | 4.00 | 50.8 | 25.5 | 66.0 | 74.5 |
| ff_hot_rc | 2 | 48 | **-0.0096** | 0.958 | -11.81 | 11.9 | 1.75 | 76.6 | 62.8 |
| ss_cold_rc | 1 | 48 | 1.6195 | 0.829 | -3.85 | 60.6 | 2.05 | 89.4 | 58.8 |
| ss_cold_rc | 2 | 48 | 1.6195 | 0.835 | -2.53 | 15.5 | 5.73 | 68.6 | 40.5 |
| tt_cold | 1 | 48 | 1.7994 | 0.909 | -2.61 | 70.1 | 6.19 | 81.1 | 48.2 |
| tt_cold | 2 | 48 | 1.7994 | 0.914 | -4.49 | 17.4 | 3.63 | 73.6 | 31.8 |
| tt_hot | 1 | 48 | 1.7994 | 0.874 | 1.78 | 56.5 | 11.0 | 74.2 | 54.7 |
| tt_hot | 2 | 48 | 1.7995 | 0.880 | -10.07 | 12.8 | 4.58 | 68.9 | 33.9 |

Every sample counts 48 ticks and keeps its output common mode within 60 mV of VDD/2. Both
samples at ff_hot_rc fail cint_on_min_v. The case is described below.

## Ripple-loop block bench

rrl_unit has no row in the locked limits. Its figures at the crossing corners are compared with
the same bench at the four locked corners. pm_int_icm_deg is printed as 180 degrees plus an
unwrapped phase, so at the cold corners it reads 360 degrees high. The table gives it wrapped.
gm3_sign_ok is 1 at every corner.

| Corner | pm_int_dm_deg | pm_int_cm_deg | pm_int_icm_deg | rrl_ugf_khz | int_dc_gain_db | iq_idle_ua | iq_pd_na | cint_droop_mv | int_wake_error_mv | atest_switch_kohm | atest_error_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 103.7 | 83.17 | 101.2 | 11.82 | 45.62 | 13.14 | 0.144 | 0.0040 | 0.042 | 0.446 | -0.038 |
| ss_cold | 109.7 | 84.51 | 106.8 | 15.79 | 45.25 | 12.50 | 0.096 | 0.0022 | 0.041 | 5.59 | -0.440 |
| ss_hot | 101.2 | 83.45 | 98.75 | 10.11 | 45.59 | 12.88 | 0.316 | 0.0064 | 0.046 | 0.921 | -0.069 |
| ff_hot | 105.6 | 82.74 | 103.8 | 12.15 | 45.35 | 13.78 | 0.414 | 0.0058 | 0.062 | 0.215 | -0.020 |
| ss_cold_hv | 107.1 | 84.34 | 104.3 | 15.62 | 45.41 | 13.03 | 0.142 | 0.0023 | 0.038 | 0.466 | -0.045 |
| ff_hot_lv | 106.3 | 82.84 | 104.1 | 12.16 | 45.33 | 13.35 | 0.363 | 0.0254 | 0.103 | 0.503 | -0.037 |
| ff_hot_rc | 100.4 | 82.87 | 98.64 | 9.24 | 45.35 | 13.64 | 0.408 | 0.0044 | 0.051 | 0.201 | -0.019 |
| ss_cold_rc | 103.4 | 84.61 | 100.6 | 12.18 | 45.25 | 12.37 | 0.085 | 0.0017 | 0.038 | 5.84 | -0.462 |
| tt_cold | 105.0 | 84.17 | 102.0 | 13.08 | 45.34 | 12.88 | 0.103 | 0.0020 | 0.037 | 0.669 | -0.058 |
| tt_hot | 103.1 | 83.08 | 101.0 | 10.80 | 45.56 | 13.35 | 0.344 | 0.0060 | 0.051 | 0.369 | -0.031 |

Every integrator loop keeps more than 82 degrees of phase margin, against the 45 degrees of the
pm_rrl row. Most figures stay close to the spread of the locked corners. ff_hot_rc has the
slowest loop (9.24 kHz, against 10.11 kHz at ss_hot) and the lowest Gm3 transconductance (gm3_us
23.3 uS, against 25.7 uS at ss_hot). ff_hot_lv loses the most from Cint (0.025 mV over 1 ms,
against 0.006 mV at ff_hot) and wakes with the largest integrator error (0.10 mV, against 0.06
mV at ff_hot). The atest T-switch reads 5.8 kOhm at ss_cold_rc, where it drops 0.46 mV into the
10 pF and 10 MOhm tester load. The locked ss_cold gives 5.6 kOhm, so this comes from ss silicon
at 1.62 V and -40 C with both switch devices near VDD/2, and not from the crossing. No locked
row judges atest yet.

## cint_on falls at ff_hot_rc

Both chop samples at ff_hot_rc report cint_on_min_v near 0 V, while every other corner holds
cint_on within 1 mV of VDD. The ripple and offset rows are still met. To find the cause, the
deck of sample 1 was copied to `build/signoff/xc_ff_hot_rc/spec/chop/rerun_sample_1/` with
cint_on, cint_on_b, pd_b, wake_first, clk, clk_buf, int_rst and rrl_en saved and written to
`wake.txt`. You repeat such a rerun by running ngspice in the copy's folder with signoff's
start-up file:

    SPICE_USERINIT_DIR=/work/wt/cross/build/signoff/xc_ff_hot_rc/spice ngspice -b run.sp

The rerun repeats the run's chop.txt exactly. Its waveforms show the following.

- At 135.0026 us, cint_on falls from 1.98 V to 0.26 V within one time step of 0.47 ns. At that
  moment clk is at 1.0 V on its way up, clk_buf and tick are still at 0 V, and wake_first and
  pd_b are steady at 1.98 V. No input of the second wake flop (xwake2, a dfrbp_2) has moved.
- cint_on reaches -0.014 V and returns above 1.8 V at 135.0041 us, when tick rises and the
  flop samples wake_first again. The Cint T-switches are therefore open for about 1.5 ns.
- A smaller dip to 1.58 V follows at 155 us. Sample 2 falls to -0.010 V at 160.003 us, also at
  a rising clk edge.
- cint_on first rises at 2.502 us, on the first falling edge of tick, and not at the second
  rising edge (5.003 us). This is the early flip at ff_hot that `signoff/pending` already
  lists under clockgen:spec:cint_on_delay.

A second copy of the same deck with `.option seed=1 method=gear trtol=1` (`rerun_trtol1/`)
raises cint_on at 5.004 us and holds it at 1.979 V or more from 60 us on. The flips depend on
ngspice's step control and are numerical, as the pending note found at ff_hot. With trtol=1,
sample 1 reads 3.69 uV of offset, 7.0 uV of loop-on ripple and 77.2 dB of ripple reduction,
against 4.00 uV, 25.5 uV and 66.0 dB in the signoff run. Part of the loop-on ripple of the
signoff run may therefore come from the glitch or from the longer steps, and the two causes were
not separated. The circuit was not changed. The clock generator's deck, netlist and
configuration were left as they are, because the wake counter is being worked on separately.

## Not run

- The wake bench (wake, wake_stretch and powerup rows) was not run, because one run costs 10 to
  15 CPU minutes at each corner.
- The ripple_range bench was not run. It looks its emulated gm1 current up by temperature and
  supply, so at a new corner it would emulate the wrong current (`ripple_range_corner_gm1` in
  `signoff/pending`).
- The chop bench ran 2 samples at each corner, not the 8 that the offset and ripple rows ask
  for at the locked corners.
- The clockgen bench was not run at these corners in this record. It ran there on the
  three-flop wake counter, with every row met (`runs/crossings_clockgen.md`).

## ff_hot_rc on the three-flop wake counter

The wake counter was then rebuilt as three flops on alternate tick edges (commit 410f74f,
`doc/design_notes.rst`). The chop bench at ff_hot_rc was run again on commit 874c8e1, which also
has the shorter chop run (200 us, ripple loop on at 80 us, four-period windows):

    signoff sim benches/crossings.toml chop --corner ff_hot_rc --samples 2 -j 2 --out build/draws/xc_ff_hot_rc

| Sample | tick_count | cint_on_min_v (V) | output_cm_v (V) | offset_uv (uV) | ripple_off_mv (mV) | ripple_on (uV) | ripple_reduction_db (dB) | rrl_settle_us (us) |
|---|---|---|---|---|---|---|---|---|
| 1 | 28 | 1.9795 | 0.933 | -0.39 | 44.5 | 114 | 51.8 | 67.2 |
| 2 | 28 | 1.9795 | 0.954 | 4.35 | 52.0 | 162 | 50.1 | 70.8 |

The figures are those that `python3 runs/draw_table.py build/draws/xc_ff_hot_rc` prints, rounded.

Both samples count the 28 ticks that the shorter run holds and keep cint_on within 1 mV of VDD
from 60 us on, so the case is mended. The ripple loop at this corner is the slowest of all
(9.24 kHz in rrl_unit), and the 120 us of loop-on time of the shorter run leaves 114 to 162 uV
of loop-on ripple, against 1.75 and 25.5 uV after 200 us in the longer run above. Both readings
meet the ripple row.
