espalto loop gains, choppers held, each loop broken at a gate
.include $ROOT/benches/bridge.spice

vdd vdd 0 {vdd}
vexc vexc 0 {vdd}
vimb_p inp bridge_p 0
vimb_n inn bridge_n 0
ibias 0 ibias 5u

* held phases, ripple loop running
vph1 ph1 0 {vdd}
vph1b ph1_b 0 0
vph2 ph2 0 0
vph2b ph2_b 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
vrst int_rst 0 0
vrstb int_rst_b 0 {vdd}
vcint cint_on 0 {vdd}
vcintb cint_on_b 0 0
vatest atest_en 0 0

* cells as in espalto_core, with the loops opened at high-impedance gates
xbias vdd 0 ibias pd pd_b vbn vbp vcn vcp espalto_bias
xfeedback inp inn spf snf outp outn 0 espalto_feedback
xinput vdd 0 spi sni ph1 ph1_b ph2 ph2_b pd vbn vbp vcn vcp vcmfb_i foldp foldn mp mn espalto_input_stage
xoutput vdd 0 mp mn vbp outp outn espalto_second_stage
xcmfb vdd 0 outp outn pd pd_b vbn vcmfb_c espalto_cmfb
xrrl vdd 0 outp outn foldp foldn spf snf vbn vbp vcn vcp pd pd_b ph1 ph1_b ph2 ph2_b
+ int_rst int_rst_b cint_on cint_on_b atest_en atest sum_p sum_n gate_p gate_n cm_sense cm_ctl espalto_rrl
cload_p outp 0 10p
cload_n outn 0 10p
ctest atest 0 10p

* Close the integrator for DC only, 100 MOhm from each output to its input. The chopped
* loop sets its operating point in a transient, but an .op has no DC path through Cint.
rdc_p xrrl.int_outp gate_p 100meg
rdc_n xrrl.int_outn gate_n 100meg

* injection sources, one loop at a time
vdm_p spi spf dc 0 ac 0
vdm_n sni snf dc 0 ac 0
vcm vcmfb_i vcmfb_c dc 0 ac 0
vint_p gate_p sum_p dc 0 ac 0
vint_n gate_n sum_n dc 0 ac 0
vicm cm_ctl cm_sense dc 0 ac 0

.control
set num_threads=1

* differential loop through the feedback resistors
alter @vdm_p[acmag] = 0.5
alter @vdm_n[acmag] = 0.5
alter @vdm_n[acphase] = 180
ac dec 40 10 100meg
let loop = -(v(spf) - v(snf)) / (v(spi) - v(sni))
let phase = 180 / pi * cph(loop)
let gain = mag(loop)
meas ac f_dm when gain=1 fall=1
meas ac ph_dm find phase at=f_dm
let wrapped = ph_dm - 360 * ceil(ph_dm / 360)
let pm = 180 + wrapped
set pm_dm_deg = "$&pm"
let fkhz = f_dm / 1e3
set f_dm_khz = "$&fkhz"
alter @vdm_p[acmag] = 0
alter @vdm_n[acmag] = 0

* output common-mode loop through the CMFB amplifier
alter @vcm[acmag] = 1
ac dec 40 10 100meg
let loop = -v(vcmfb_c) / v(vcmfb_i)
let phase = 180 / pi * cph(loop)
let gain = mag(loop)
meas ac f_cm when gain=1 fall=1
meas ac ph_cm find phase at=f_cm
let wrapped = ph_cm - 360 * ceil(ph_cm / 360)
let pm = 180 + wrapped
set pm_cm_deg = "$&pm"
alter @vcm[acmag] = 0

* integrator differential loop
alter @vint_p[acmag] = 0.5
alter @vint_n[acmag] = 0.5
alter @vint_n[acphase] = 180
ac dec 40 10 100meg
let loop = -(v(sum_p) - v(sum_n)) / (v(gate_p) - v(gate_n))
let phase = 180 / pi * cph(loop)
let gain = mag(loop)
meas ac f_idm when gain=1 fall=1
meas ac ph_idm find phase at=f_idm
let wrapped = ph_idm - 360 * ceil(ph_idm / 360)
let pm = 180 + wrapped
set pm_int_dm_deg = "$&pm"
alter @vint_p[acmag] = 0
alter @vint_n[acmag] = 0

* integrator common-mode loop
alter @vicm[acmag] = 1
ac dec 40 10 100meg
let loop = -v(cm_sense) / v(cm_ctl)
let phase = 180 / pi * cph(loop)
let gain = mag(loop)
meas ac f_icm when gain=1 fall=1
meas ac ph_icm find phase at=f_icm
let wrapped = ph_icm - 360 * ceil(ph_icm / 360)
let pm = 180 + wrapped
set pm_int_cm_deg = "$&pm"

* report the worse integrator loop as the RRL figure
let pm_rrl = $pm_int_dm_deg
if $pm_int_cm_deg < $pm_int_dm_deg
  let pm_rrl = $pm_int_cm_deg
end
echo "f_dm_khz = $f_dm_khz"
echo "pm_dm_deg = $pm_dm_deg"
echo "pm_cm_deg = $pm_cm_deg"
echo "pm_int_dm_deg = $pm_int_dm_deg"
echo "pm_int_cm_deg = $pm_int_cm_deg"
echo "pm_rrl_deg = $&pm_rrl"
.endc
.end
