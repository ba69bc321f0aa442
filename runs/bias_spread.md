# Spread of the fold-branch current over mismatch

The fold branch of each half of the input stage carries what the fold sources give beyond
the pair's half of the tail and Gm3's sink. Sample 1 of seed 12 at ss_cold had almost none
left and settled with its outputs at the supply (`runs/second_draws.md`, design notes,
"Outputs at the supply in one ss_cold sample"). This record compares the spread of that
current for four sizes of the vbn reference (MP2 feeding the diode MN2 in espalto_bias).

It was made with

    JOBS=2 python3 runs/bias_spread.py build/draws/ss_cold_seed12/spec/chop/ss_cold_sample_120001 \
        build/draws/ss_cold_seed12/spice build/bias_spread 120001 40

on commit df7dd81. The run folder is that of the chop bench's draw at ss_cold, seed 12, on
commit 19f8895 (`signoff sim signoff/espalto.toml chop --corner ss_cold --samples 30 --seed 12`),
with the extracted input stage and the clock generator's extracted kit cells. The script
keeps that deck's models, options and netlist, sets MP2 and MN2 to each variant's sizes,
replaces the transient by an operating point, and runs it for seeds 120001 to 120040, the
draw's own seeds for samples 1 to 40. The figure is the current of the two PMOS cascodes of
the smaller half (X41 and X50 on the p side, X26 and X71 on the n side of the extraction).
Only an operating point was run, so a sample whose operating point is normal may still fail
in a transient; the chop draws of `runs/second_draws.md` are the check of that.

| Bias variant | MP2 (W/L, fingers) | MN2 (W/L, fingers) |
|---|---|---|
| one_unit | 4/2, 1 | 2/1, 1 |
| two_units | 8/2, 2 | 4/1, 2 |
| four_units | 16/2, 4 | 8/1, 4 |
| one_wide | 8/2, 1 | 4/1, 1 |

Operating points at ss_cold (ss, 1.62 V, -40 C), seeds 120001 to 120040:

| Bias variant | Lowest four (uA) | Mean (uA) | Standard deviation (uA) | Samples with an output above 1.5 V | Mean supply (uA) |
|---|---|---|---|---|---|
| one_unit | 0.70, 3.69, 4.80, 5.21 | 7.23 | 1.96 | 1 | 191.3 |
| two_units | 3.65, 5.24, 6.15, 6.19 | 7.95 | 1.42 | 0 | 197.1 |
| four_units | 5.31, 6.12, 6.63, 6.90 | 8.31 | 1.14 | 0 | 206.4 |
| one_wide | 10.35, 11.25, 11.52, 11.90 | 13.18 | 0.95 | 0 | 193.2 |

one_unit is the design before the fix, and its seed 120001 is the sample with its outputs at
the supply. two_units is the design now. four_units halves the spread again but costs 9 uA
more. one_wide raises the mean by 6 uA with only 2 uA more supply current, although its vbn
branch carries twice the current. That suggests that the wider single devices do not keep
the unit's current density, so that the tail current falls, and with it the pair's gm and
the noise margin. The tail current was not printed in these runs, and one_wide was not taken.
