espalto input noise, choppers held (estimate)
.include $ROOT/spice/espalto_core.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
vexc vexc 0 {vdd}
vpd pd 0 0
vchop chop_en 0 0
vrrl rrl_en 0 0
vatest atest_en 0 0
vimb_p inp bridge_p dc 0 ac 1
vimb_n inn bridge_n 0

* zero-current probe for the on-resistance of CH1 in its held phase
iprobe 0 xcore.xinput.gp dc 0

.control
set num_threads=1

* input-referred density at the bridge output, to 100 MHz for the odd harmonics
noise v(outp,outn) vimb_p dec 20 1 100meg
setplot noise1
let inoise = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise

* measure CH1 on-resistance with 1 uA through the straight switch
op
let v0 = v(xcore.xinput.gp) - v(xcore.sp)
set probe_zero = "$&v0"
alter iprobe dc=1u
op
let v1 = v(xcore.xinput.gp) - v(xcore.sp)
let ch1_ron_ohm = (v1 - $probe_zero) / 1e-6
alter iprobe dc=0
echo "ch1_ron_ohm = $&ch1_ron_ohm"

.endc
.end
