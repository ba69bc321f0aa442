espalto ripple range, emulated input-pair offset, ripple loop off then on
.include $ROOT/spice/espalto_core.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
vexc vexc 0 {vdd}
vpd pd 0 0
vchop chop_en 0 {vdd}
vatest atest_en 0 0
vimb_p inp bridge_p 0
vimb_n inn bridge_n 0

* ripple loop enabled at 60 us, as in the chop bench
* Both rows hold with wide margins after 100 us of loop: on CI's run on commit 3524a3d the
* offset read 100 us after the loop turned on was within 0.1 uV of that read 140 us after.
vrrl rrl_en 0 pwl(0 0 60u 0 60.005u {vdd})

* Emulate a pair offset of offset_mv, which each row sets to +10 and -10, by a current from foldp
* into foldn. An offset Vos moves each pair drain current by gm1 Vos / 2, so the source
* carries gm1_pair Vos / 2, with gm1_pair the gm of one pair device at the corner's operating
* point, given by each corner of signoff/ripple_range.toml. Those values are from the operating
* point of the noise bench, signoff sim signoff/espalto.toml noise --schematic on commit 6fc5376
* at each corner: 0.775 mS at tt, 0.878 mS at ss_cold, 0.679 mS at ss_hot and 0.689 mS at
* ff_hot. 10 mV is then 3.9, 4.4, 3.4 and 3.4 uA.
boffset xcore.foldp xcore.foldn i = {offset_mv * 1e-3 / 2 * gm1_pair}

.control
set num_threads=1
save v(outp) v(outn) v(xcore.xrrl.int_outp) v(xcore.xrrl.int_outn)
tran 10n 160u 0 100n
let vout = v(outp) - v(outn)
let vint = v(xcore.xrrl.int_outp) - v(xcore.xrrl.int_outn)
set wr_singlescale
set wr_vecnames
wrdata ripple_range.txt vout vint

* report the output common mode and the integrator outputs against their rails
let vcm = (v(outp) + v(outn)) / 2
meas tran output_cm_v avg vcm from=140u to=160u
meas tran int_outp_v avg v(xcore.xrrl.int_outp) from=140u to=160u
meas tran int_outn_v avg v(xcore.xrrl.int_outn) from=140u to=160u
.endc
.end
