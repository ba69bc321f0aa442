espalto supply current, active then power-down
.include $ROOT/spice/espalto_core.spice
.include $ROOT/benches/harness.spice

* the bridge has its own excitation source, so i(vdd) is the IP alone
vdd vdd 0 {vdd}
vexc vexc 0 {vdd}
vchop chop_en 0 {vdd}
vrrl rrl_en 0 {vdd}
vatest atest_en 0 0
vimb_p inp bridge_p 1.25m
vimb_n inn bridge_n -1.25m
vpd pd 0 pwl(0 0 100u 0 100.005u {vdd})

.control
set num_threads=1
save i(vdd) i(vexc) v(outp) v(outn) v(xcore.sp) v(xcore.sn)
tran 10n 300u 0 50n
meas tran iq_active avg i(vdd) from=60u to=100u
meas tran iq_pd avg i(vdd) from=250u to=300u
meas tran ibridge_pd avg i(vexc) from=250u to=300u
meas tran outp_pd avg v(outp) from=250u to=300u
meas tran outn_pd avg v(outn) from=250u to=300u
let iq_active_ua = -iq_active * 1e6
let iq_pd_na = -iq_pd * 1e9
let bridge_pd_ua = -ibridge_pd * 1e6
echo "iq_active_ua = $&iq_active_ua"
echo "iq_pd_na = $&iq_pd_na"
echo "bridge_pd_ua = $&bridge_pd_ua"
echo "outp_pd_v = $&outp_pd"
echo "outn_pd_v = $&outn_pd"
.endc
.end
