# Crossing corners of the third release's benches

The model bench and the sequencer bench on the transistors ran once at each crossing corner of
`benches/crossings.toml` (ss at -40 C and 1.98 V; ff at 85 C and 1.62 V; ff at 85 C and 1.98 V
with high resistance and capacitance; ss at -40 C and 1.62 V with high resistance and
capacitance; tt at -40 C and at 85 C), outside CI, on 2026-12-24, on the circuit of commit
999254d with the production test added to the sequencer bench's post script:

    signoff sim benches/crossings.toml model --corner ss_cold_hv,ff_hot_lv,ff_hot_rc,ss_cold_rc,tt_cold,tt_hot -j 3
    signoff sim benches/crossings_sequencer.toml seq_cosim --corner ss_cold_hv,ff_hot_lv,ff_hot_rc,ss_cold_rc,tt_cold,tt_hot -j 3

They took 820 and 1071 s of user time. In `benches/crossings_sequencer.toml` the emulated pair
offset's gm1_pair is taken from the locked corner at the same temperature, so the 3 mV stands
only roughly there.

## Model against the transistors, wake to 0.1%

| Corner | Model wake | Transistor wake | Error | Reconnect, start-up run | Reconnect, wake run |
|---|---|---|---|---|---|
| ss_cold_hv | 22.722 us | 24.010 us | 5.36% | 2 | 2 |
| ff_hot_lv | 27.314 us | 26.117 us | 4.59% | 2 | 2 |
| ff_hot_rc | 27.287 us | 26.512 us | 2.92% | 1 | 1 |
| ss_cold_rc | 26.898 us | 26.836 us | 0.23% | 2 | 2 |
| tt_cold | 20.350 us | 19.967 us | 1.92% | 1 | 1 |
| tt_hot | 24.741 us | 28.641 us | 13.62% | 1 | 2 |

Every corner meets the 15% row. At tt_hot the wake counter reconnected Cint on the first clk
edge in the bench's start-up run, from which the model takes its count, and on the second in
its wake run, so the model reconnects one tick early and wakes 3.9 us before the transistors.
This is the wake counter's behaviour that stands open as `clockgen_wake_count` in
`signoff/pending`: the count varies between runs of the same corner.

## Sequencer on the transistors, with the production test

| Corner | State errors | atest error | Chopping off | Raw offset read | Offset, loop on | Ripple reduction | Production test |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 0 | 0.059 mV | 273.1 mV | 2.731 mV | 0.41 uV | 80.1 dB | pass |
| ff_hot_lv | 0 | 0.065 mV | 313.2 mV | 3.130 mV | 0.41 uV | 78.8 dB | pass |
| ff_hot_rc | 0 | 0.026 mV | 304.1 mV | 3.037 mV | 1.00 uV | 50.5 dB | pass |
| ss_cold_rc | 0 | 0.783 mV | 310.1 mV | 3.099 mV | 0.34 uV | 65.5 dB | pass |
| tt_cold | 0 | 0.084 mV | 294.7 mV | 2.946 mV | 0.56 uV | 74.9 dB | pass |
| tt_hot | 0 | 0.048 mV | 303.3 mV | 3.031 mV | 0.60 uV | 66.4 dB | pass |

Every row of `signoff/sequencer.toml` is met at every crossing corner. The raw offset read at
ss_cold_hv, 2.731 mV, is the nearest to the row's 2.7 mV bound, because the gm1_pair of ss at
1.62 V sizes the emulated offset there.
