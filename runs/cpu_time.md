# CPU time of each bench at tt

Measured on 2026-12-23 at commit 6cf70fd with `/usr/bin/time` around `signoff sim signoff/espalto.toml BENCH --corner tt`,
on the schematic of the first release, with the sign-off options (`method=gear`). User time
includes about 1 s of signoff's own start-up. The chop bench runs its 8 mismatch samples at
tt, so its figure is the total divided by 8. The plan's budget for one run is given beside it.

| Bench | Analysis | CPU time, one run | Budget |
|---|---|---|---|
| gain | transient, 200 us | 56 s | 60 s |
| chop | transient, 300 us, one sample | 81 s (649 s for 8) | 150 s |
| noise | .noise, 1 Hz to 100 MHz, and two .op | 3 s | 60 s |
| bw | .ac, 10 Hz to 10 MHz | 2 s | 60 s |
| stab | four .ac runs | 3 s | 60 s |
| wake | transient, 1.55 ms | 193 s | 300 s |
| supply | transient, 300 us | 51 s | 60 s |

A whole `signoff run signoff/espalto.toml` runs 32 chop samples, 4 corners of every other bench
and the lock check. On the 8-core build machine its spec check took 486 s of wall time at that commit, and the whole
`.ci/run` took 11 minutes at commit 0184d41.
