# Clock generator at the crossing corners

The clock generator bench ran at six corners beyond the four of `signoff/clockgen.toml`.
`benches/crossings_clockgen.toml` includes that configuration and adds the corners, and
`signoff validate benches/crossings_clockgen.toml` accepts it. Each corner ran as

    signoff sim benches/crossings_clockgen.toml clockgen --corner CORNER -j 1 --out build/signoff/cgx_CORNER

on commit e23b7a1 (later commits change only comments and documents), three corners at a
time. The wake counter is the three-flop counter on alternate tick edges.

The bench ran again at these corners on commit 6c5543e, with the gated wake counter and the
four-cell non-overlap chain, and met every row there (`runs/crossings.md`, "Runs on commit
6c5543e"; least non-overlap 1.5 ns at ff_hot_rc). The table further down is the earlier run.

| Corner | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 | -40 | low |
| ff_hot_lv | ff | 1.62 | 85 | low |
| ff_hot_rc | ff | 1.98 | 85 | high |
| ss_cold_rc | ss | 1.62 | -40 | high |
| tt_cold | tt | 1.8 | -40 | typical |
| tt_hot | tt | 1.8 | 85 | typical |

Every row is met at every corner.

| Row | Limit | ss_cold_hv | ff_hot_lv | ff_hot_rc | ss_cold_rc | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|
| runt_phases | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| nonoverlap (ns) | at least 1 | 3 | 3.5 | 2.3 | 5.5 | 3.22 | 3.3 |
| nonoverlap_strict (ns) | at least 0 | 2.2 | 2.69 | 1.7 | 4.36 | 2.4 | 2.5 |
| phase_edges | exactly 30 | 30 | 30 | 30 | 30 | 30 | 30 |
| held_phases | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tick_pd | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tick_chop_off | exactly 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| cint_on_delay | exactly 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| cint_on_delay_min | at least 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| levels | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| iq_pd (nA) | at most 100 | 30.41 | 29.69 | 46.10 | 24.14 | 27.33 | 30.67 |

cint_on rose 0.7 to 1.9 ns after the second tick, both at half swing, after each of the two
wakes at every corner (the `c_rise` and `k_first` measures in each run's `run.log`).

ff_hot_rc gives the figures of ff_hot, and ss_cold_rc those of ss_cold. The clock generator
holds no kit resistor or capacitor, so the resistor and capacitor corners do not reach it,
although the decks do include the high corners' model files.
