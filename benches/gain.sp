espalto gain, two bridge imbalances
.include $ROOT/spice/espalto_core.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
vexc vexc 0 {vdd}
vpd pd 0 0
vchop chop_en 0 {vdd}
vrrl rrl_en 0 {vdd}
vatest atest_en 0 0

* imbalance +2.5 mV then -2.5 mV, 5 mV differential swing
vimb_p inp bridge_p pwl(0 1.25m 50u 1.25m 50.5u -1.25m)
vimb_n inn bridge_n pwl(0 -1.25m 50u -1.25m 50.5u 1.25m)

.control
set num_threads=1
save v(inp) v(inn) v(bridge_p) v(bridge_n) v(outp) v(outn)
tran 10n 100u 0 100n
* the imbalance is the open-circuit bridge signal, so read it across the sources
let vin = v(inp) - v(bridge_p) - v(inn) + v(bridge_n)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata gain.txt vin vout
.endc
.end
