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
