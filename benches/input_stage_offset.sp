espalto input stage, systematic offset with the choppers held
* Bias voltages are those of the whole circuit at tt with the choppers held and the
* input stage extracted. PMOS gates keep their distance from vdd and NMOS gates their
* voltage to vss, so that the stage stays biased at 1.62 V and 1.98 V.

* set supply and ideal biases
vdd vdd 0 {vdd}
vbn vbn 0 0.7194
vbp vbp vdd -1.2767
vcn vcn 0 1.1136
vcp vcp vdd -1.0644
vcmfb vcmfb 0 0.7524
vpd pd 0 0

* hold the choppers in ph1
vph1 ph1 0 {vdd}
vph1_b ph1_b 0 0
vph2 ph2 0 0
vph2_b ph2_b 0 {vdd}

* drive the input about the bridge common mode
vcm cm 0 {vdd/2}
vid vid 0 0
esp sp cm vid 0 0.5
esn sn cm vid 0 -0.5

* hold the outputs, whose sources read the output current
vmp mp 0 0.7050
vmn mn 0 0.7050

xdut vdd 0 sp sn ph1 ph1_b ph2 ph2_b pd vbn vbp vcn vcp vcmfb foldp foldn mp mn
+ espalto_input_stage

.control
set num_threads=1

* sweep the differential input over +-100 uV
dc vid -100u 100u 100u
let iout = i(vmp) - i(vmn)
let gm = (iout[2] - iout[0]) / 200u

* report the input that nulls the output current
let offset_uv = -iout[1] / gm * 1e6
let gm_us = abs(gm) * 1e6
echo "offset_uv = $&offset_uv"
echo "gm_us = $&gm_us"
.endc
.end
