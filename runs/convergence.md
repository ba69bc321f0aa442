# Simulator tolerance check at tt

Run on 2026-12-23 at commit 6cf70fd, on the schematic. The chop bench (8 mismatch samples) and
the wake bench ran at tt twice: with the sign-off options (`method=gear`, ngspice's default
reltol of 1e-3) and with reltol halved (`method=gear reltol=5e-4`, a copy of
`signoff/espalto.toml` with only that line changed). The plan asks that halving reltol move the
offset by under 1 uV and the wake time by under 2 us.

| Sample | Offset, reltol 1e-3 (uV) | Offset, reltol 5e-4 (uV) | Change (uV) |
|---|---|---|---|
| 1 | -19.00 | -18.92 | +0.08 |
| 2 | 10.00 | 10.03 | +0.03 |
| 3 | -0.69 | -0.69 | 0.00 |
| 4 | -21.56 | -21.69 | -0.13 |
| 5 | -13.36 | -13.37 | -0.01 |
| 6 | -14.32 | -14.27 | +0.04 |
| 7 | -13.54 | -13.52 | +0.02 |
| 8 | 6.49 | 6.53 | +0.04 |

| Figure | reltol 1e-3 | reltol 5e-4 | Change |
|---|---|---|---|
| wake_us | 23.31 us | 23.94 us | +0.63 us |
| wake_fine_us | 26.39 us | 24.89 us | -1.50 us |
| powerup_us | 49.12 us | 49.12 us | 0.00 us |
| cint_droop_mv | 0.084 mV | 0.089 mV | +0.005 mV |

The largest offset change is 0.13 uV and the wake change 0.63 us, so the default reltol is kept.
The ripple reduction moved by up to 4.9 dB (sample 5, 44.7 to 39.8 dB), because the loop-on ripple
of 20 to 100 uV is close to what the tolerance resolves. CPU time rose from 649 s to 945 s for the
eight chop samples and from 193 s to 272 s for the wake run.

# Charge tolerance of the whole-circuit transients

Run on 2026-12-23 at commit 5fbd09e, on the schematic, by hand in copies of signoff's run
folders (`SPICE_USERINIT_DIR` set to the run's `spice/` folder, `rusage all` added after the
`tran` line). Only the `.option` line of each deck was changed. The decks are the chop bench
of ff_hot sample 21 of the draw with seed 14 (`signoff sim signoff/espalto.toml chop --corner
ff_hot --samples 30 --seed 14`, seed 140021) and of ss_cold sample 2 of CI's draw
(`signoff sim signoff/espalto.toml chop --corner ss_cold`). The figures after the post script
are from `python3 -m espalto.post chop` on each copy's chop.txt.

| Deck | chgtol (C) | Accepted steps | CPU time | cint_on_min_v | offset_uv | ripple_on_mv | ripple_reduction_db | rrl_settle_us |
|---|---|---|---|---|---|---|---|---|
| ff_hot, seed 140021 | 1e-14 (default) | 9,220 | 62 s | -0.0026 V | -2.580 | 0.0244 | 51.79 | 81.8 |
| ff_hot, seed 140021 | 3e-15 | 12,324 | 91 s | -0.0126 V | -2.580 | 0.0251 | 51.54 | 81.8 |
| ff_hot, seed 140021 | 1e-15 | 16,323 | 105 s | 1.9794 V | -2.568 | 0.0062 | 63.67 | 22.3 |
| ff_hot, seed 140021 | 1e-16 | 25,574 | 131 s | 1.9794 V | -2.569 | 0.0060 | 63.95 | 22.3 |
| ss_cold, seed 2 | 1e-14 (default) | 10,364 | 86 s | 1.6195 V | -3.677 | 0.0179 | 72.86 | 36.1 |
| ss_cold, seed 2 | 1e-15 | 18,505 | 122 s | 1.6195 V | -3.715 | 0.0161 | 73.80 | 36.1 |
| ss_cold, seed 2 | 1e-16 | 30,237 | 183 s | 1.6195 V | -3.720 | 0.0159 | 73.90 | 36.1 |

At the default and at 3e-15 the ff_hot sample drops cint_on at 135 us and again at 155 us.
Its saved waveforms show one step of 2.15 ns (135.0011 to 135.0032 us) across the rising
tick edge, in which tick, ph1 and ph2 switch and both rising-edge flops of the wake counter
land at 0 with their D inputs high. At 1e-15 C and below the same sample holds cint_on,
and its loop-on ripple falls from 24 to 6 uV, so a quarter of that sample's floor was
integration error at the switch edges. The ss_cold sample moves by 0.04 uV of offset and
1.8 uV of ripple between the default and 1e-15, and by under 0.01 uV and 0.2 uV between
1e-15 and 1e-16.

Every whole-circuit configuration therefore runs with `method=gear chgtol=1e-15`
(`signoff/espalto.toml`, `signoff/ripple_range.toml`, `benches/blocks.toml`, and the
crossing configurations that include `signoff/espalto.toml`). The clock-generator bench
already set 1e-16 in its own deck. The tighter tolerance costs 1.4 to 1.7 times the CPU
time of a chop run.
