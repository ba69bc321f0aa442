# Attempts on the ripple row

The row asks for the 200 kHz output ripple with the ripple loop on to be at least 20 dB below the
same sample with the loop off, on 8 mismatch samples at each of the four corners. Each attempt
below was run with `signoff sim signoff/espalto.toml chop --corner CORNER` (8 samples) or the whole
`signoff run signoff/espalto.toml`, on the schematic, on 2026-12-23.

| Attempt | Design of the ripple loop | Run | Result |
|---|---|---|---|
| 1 | One fully differential integrating amplifier, its summing-node common mode set by a loop on the current-buffer sources; 2.5 uA buffers | chop at tt, before the first commit | 4 of 8 samples ran away: the summing nodes fell to 0.26 V, the integrator saturated and the loop-on ripple grew to 0.2 to 0.4 V |
| 2 | Two single-ended integrating amplifiers referred to sp and sn, an output common-mode loop on the buffer sources, 0.6 uA buffers (commit 6cf70fd) | whole sign-off | 26 of 32 samples met; worst -3.4 dB at ff_hot sample 3. Sample 3 turned out to have its outputs stuck at vss, because the CMFB sinks ran out of range (see the design notes) |
| 3 | As 2, with 16/4 integrator input pairs and smaller buffer devices | chop at tt | sample 3 -1.4 dB, the others 22 to 60 dB |
| 4 | As 3, with the CMFB sink range doubled and 0.3 uA buffers from W/L 2/16 sinks and 32/4 sources (commit ff2f160) | whole sign-off, `runs/signoff.md` | 30 of 32 samples met, 25 to 75 dB; sample 5 gave -3.4 dB at ff_hot and 13.5 dB at ss_cold |

The offset row improved with each attempt, from -29.3 to 14.5 uV in attempt 2 to -6.9 to 7.8 uV
in attempt 4, because the integrator ripple that Gm3 and CH2 turn into offset fell with the buffer
mismatch.

## Analysis

Sample 5 has almost no input offset: its loop-off ripple is 0.032 mV at ff_hot and 0.23 mV at
ss_cold, against 1.3 to 88 mV for the other samples. With the loop on, every sample keeps a floor
of 6 to 57 uV. The likely source is the mismatch current of the two current buffers, which CH3 chops
into a triangle on the integrator outputs. Gm3 passes that triangle to the fold nodes, and CH2
turns its asymmetry into a 200 kHz component. The evidence is that the floor at tt fell from 49 to 410 uV
(attempt 3 with the wider CMFB range) to 16 to 49 uV (attempt 4) when only the buffer current and
its mismatch were cut, while the peak-to-peak triangle on the integrator outputs fell from 9 to
11 mV (samples 5 to 7) to 0.5 to 2.5 mV (all eight samples). A nominal run without mismatch has 0.02 uV
of ripple, so the floor comes from mismatch, not from the main amplifier's switching.

For sample 5 at ff_hot to meet 20 dB, the loop-on floor would have to fall below 3.2 uV, about 15
times lower than now. Doubling Cs while halving gm3, or doubling Cint, would halve the floor each
time. The row stays open in `signoff/pending` with its best figure.
