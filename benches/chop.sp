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

* ripple loop enabled at 80 us, in the same run as its loop-off reference
vrrl rrl_en 0 pwl(0 0 80u 0 80.005u {vdd})

.control
set num_threads=1
save v(outp) v(outn) v(xcore.xrrl.int_outp) v(xcore.xrrl.int_outn) v(tick) v(xcore.cint_on) v(vdd)
tran 10n 200u 0 100n
let vout = v(outp) - v(outn)
let vint = v(xcore.xrrl.int_outp) - v(xcore.xrrl.int_outn)
set wr_singlescale
set wr_vecnames
wrdata chop.txt vout vint

* report the output common mode, so a sample stuck at a rail is seen
let vcm = (v(outp) + v(outn)) / 2
meas tran output_cm_v avg vcm from=180u to=200u

* check that cint_on stays high after start-up
meas tran cint_on_min_v min v(xcore.cint_on) from=60u to=200u

* count the ticks after start-up
* The window from 57.5 to 197.5 us holds the 28 rising clk edges from 60 to 195 us.
meas tran tick_supply find v(vdd) at=10u
let tick_half = tick_supply/2
let tick_points = length(time)
let tick_later = time[1,tick_points-1]
let tick_level = v(tick) gt tick_half
let tick_rises = tick_level[1,tick_points-1] gt tick_level[0,tick_points-2]
let tick_window = (tick_later gt 57.5e-6)*(tick_later lt 197.5e-6)
let tick_count = floor(mean(tick_rises*tick_window)*length(tick_rises) + 0.5)
echo "tick_count = $&tick_count"
.endc
.end
