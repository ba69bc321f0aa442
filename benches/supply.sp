espalto supply current with the sequencer's kit cells, active then power-down
.include $ROOT/spice/espalto.spice
.include $ROOT/build/seq/espalto_seq.spice
.include $ROOT/benches/bridge.spice

* the bridge has its own excitation source, so i(vdd) is the IP alone
vdd vdd 0 {vdd}
vexc vexc 0 {vdd}
vimb_p inp bridge_p 1.25m
vimb_n inn bridge_n -1.25m
vpd pd 0 pwl(0 0 40u 0 40.005u {vdd})
vstrobe tm_strobe 0 0

* reset the sequencer at start
* Its flops come up in whatever state the operating point leaves them, which can be a
* test state, so rst_n is asserted for the first microsecond.
vreset rst_n 0 pwl(0 0 1u 0 1.005u {vdd})

* bias current, sunk by the core
ibias 0 ibias 5u

* chopper clock through 1 kOhm with 5 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 5n 5n 2.495u 5u)
rclock clock_source clk 1k

* converter input and tester load
cload_p outp 0 10p
cload_n outn 0 10p
ctest atest 0 10p
rtest atest 0 10meg
ctick tick 0 10f

xespalto vdd 0 inp inn outp outn ibias clk pd rst_n tm_strobe atest tick espalto

.control
set num_threads=1
save i(vdd) i(vexc) v(outp) v(outn) v(xespalto.chop_en) v(xespalto.rrl_en) v(xespalto.atest_en)
tran 10n 160u 0 50n

* read power-down current 100 us after pd
* At ff_hot it is then within 0.1 nA of its value another 100 us on.
meas tran iq_active avg i(vdd) from=20u to=40u
meas tran iq_pd avg i(vdd) from=140u to=160u
meas tran ibridge_pd avg i(vexc) from=140u to=160u
meas tran outp_pd avg v(outp) from=140u to=160u
meas tran outn_pd avg v(outn) from=140u to=160u
meas tran chop_en_active min v(xespalto.chop_en) from=20u to=40u
meas tran rrl_en_active min v(xespalto.rrl_en) from=20u to=40u
meas tran atest_en_active max v(xespalto.atest_en) from=20u to=40u
let iq_active_ua = -iq_active * 1e6
let iq_pd_na = -iq_pd * 1e9
let bridge_pd_ua = -ibridge_pd * 1e6
echo "iq_active_ua = $&iq_active_ua"
echo "iq_pd_na = $&iq_pd_na"
echo "bridge_pd_ua = $&bridge_pd_ua"
echo "outp_pd_v = $&outp_pd"
echo "outn_pd_v = $&outn_pd"
echo "chop_en_active_min_v = $&chop_en_active"
echo "rrl_en_active_min_v = $&rrl_en_active"
echo "atest_en_active_max_v = $&atest_en_active"
.endc
.end
