espalto chop, balanced bridge, ripple loop off then on
.include $ROOT/spice/espalto_core.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
vexc vexc 0 {vdd}
vpd pd 0 0
vchop chop_en 0 {vdd}
vatest atest_en 0 0
vimb_p inp bridge_p 0
vimb_n inn bridge_n 0

* ripple loop enabled at 100 us, in the same run as its loop-off reference
vrrl rrl_en 0 pwl(0 0 100u 0 100.005u {vdd})

.control
set num_threads=1
save v(outp) v(outn) v(xcore.xrrl.int_outp) v(xcore.xrrl.int_outn)
tran 10n 300u 0 100n
let vout = v(outp) - v(outn)
let vint = v(xcore.xrrl.int_outp) - v(xcore.xrrl.int_outn)
set wr_singlescale
set wr_vecnames
wrdata chop.txt vout vint

* report the output common mode, so a sample stuck at a rail is seen
let vcm = (v(outp) + v(outn)) / 2
meas tran output_cm_v avg vcm from=260u to=300u
.endc
.end
