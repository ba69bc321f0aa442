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

* ripple loop enabled at 60 us, in the same run as its loop-off reference
* The loop-off ripple read over 40 to 60 us equals that over 60 to 80 us within 0.01% on
* every sample of CI's run on commit 3524a3d, and the loop gets the same 120 us to settle.
vrrl rrl_en 0 pwl(0 0 60u 0 60.005u {vdd})

.control
set num_threads=1
save v(outp) v(outn) v(xcore.xrrl.int_outp) v(xcore.xrrl.int_outn) v(tick) v(xcore.cint_on) v(vdd)
tran 10n 180u 0 100n
let vout = v(outp) - v(outn)
let vint = v(xcore.xrrl.int_outp) - v(xcore.xrrl.int_outn)
set wr_singlescale
set wr_vecnames
wrdata chop.txt vout vint

* report the output common mode, so a sample stuck at a rail is seen
let vcm = (v(outp) + v(outn)) / 2
meas tran output_cm_v avg vcm from=160u to=180u

* check that cint_on stays high after start-up
meas tran cint_on_min_v min v(xcore.cint_on) from=40u to=180u

* count the ticks after start-up
* The window from 37.5 to 177.5 us holds the 28 rising clk edges from 40 to 175 us.
meas tran tick_supply find v(vdd) at=10u
let tick_half = tick_supply/2
let tick_points = length(time)
let tick_later = time[1,tick_points-1]
let tick_level = v(tick) gt tick_half
let tick_rises = tick_level[1,tick_points-1] gt tick_level[0,tick_points-2]
let tick_window = (tick_later gt 37.5e-6)*(tick_later lt 177.5e-6)
let tick_count = floor(mean(tick_rises*tick_window)*length(tick_rises) + 0.5)
echo "tick_count = $&tick_count"
.endc
.end
