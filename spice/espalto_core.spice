* espalto_core

.include $ROOT/spice/espalto_clockgen.spice

.subckt espalto_core vdd vss inp inn outp outn ibias clk pd chop_en rrl_en atest_en atest tick

* clock and modes
xclock vdd vss clk pd chop_en rrl_en ph1 ph1_b ph2 ph2_b tick int_rst int_rst_b cint_on cint_on_b pd_b
+ espalto_clockgen

* bias
xbias vdd vss ibias pd pd_b vbn vbp vcn vcp espalto_bias

* signal path
xfeedback inp inn sp sn outp outn vss espalto_feedback
xinput vdd vss sp sn ph1 ph1_b ph2 ph2_b pd vbn vbp vcn vcp vcmfb foldp foldn mp mn espalto_input_stage
xoutput vdd vss mp mn vbp outp outn espalto_second_stage
xcmfb vdd vss outp outn pd pd_b vbn vcmfb espalto_cmfb

* ripple-reduction loop; its break ports are tied here
xrrl vdd vss outp outn foldp foldn sp sn vbn vbp vcn vcp pd pd_b ph1 ph1_b ph2 ph2_b
+ int_rst int_rst_b cint_on cint_on_b atest_en atest int_sum_p int_sum_n int_sum_p int_sum_n int_cm int_cm
+ espalto_rrl

.ends espalto_core
