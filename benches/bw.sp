espalto closed-loop bandwidth, choppers and ripple loop held
.include $ROOT/spice/espalto_core.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
vexc vexc 0 {vdd}
vpd pd 0 0
vchop chop_en 0 0
vrrl rrl_en 0 0
vatest atest_en 0 0
vimb_p inp bridge_p dc 0 ac 0.5
vimb_n inn bridge_n dc 0 ac -0.5

* start the integrator connected, as it is two cycles after any wake
.nodeset v(xcore.cint_on)={vdd}

.control
set num_threads=1
ac dec 40 10 10meg
let gain = db(v(outp) - v(outn))
meas ac gain_lf find gain at=100
let level = gain_lf - 3
meas ac bw when gain=level fall=1
let bw_khz = bw / 1e3

* keep the response for the datasheet
let phase = 180 / pi * cph(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata bw.txt gain phase
echo "gain_lf_db = $&gain_lf"
echo "bw_khz = $&bw_khz"
.endc
.end
