RRL unit bench

* supplies and reference levels
vdd_dut vdd 0 {vdd}
vdd_bench vddb 0 {vdd}
vdd_ac vdda 0 {vdd}
vhigh hi 0 {vdd}
vmid mid 0 {vdd/2}
vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}
vfp foldp 0 {vdd-0.25}
vfn foldn 0 {vdd-0.25}
vfa fold_ac 0 {vdd-0.25}

* control sequence
vpd pd 0 PWL(0 0 65u 0 65.005u {vdd} 1065u {vdd} 1065.005u 0)
vrst int_rst 0 PWL(0 {vdd} 30u {vdd} 30.005u 0)
vcint cint_on 0 PWL(0 {vdd} 62.5u {vdd} 62.505u 0 1075u 0 1075.005u {vdd})
vaten atest_en 0 PWL(0 0 1090u 0 1090.005u {vdd})
bpd_b pd_b 0 v = {vdd} - v(pd)
brst_b int_rst_b 0 v = {vdd} - v(int_rst)
bcint_b cint_on_b 0 v = {vdd} - v(cint_on)

* clock phases, held straight in power-down
vclk1 clk1 0 PULSE({vdd} 0 2.475u 5n 5n 2.545u 5u)
vclk2 clk2 0 PULSE(0 {vdd} 2.5u 5n 5n 2.49u 5u)
bph1 ph1 0 v = v(clk1) + v(pd) - v(clk1) * v(pd) / {vdd}
bph2 ph2 0 v = v(clk2) * (1 - v(pd)/{vdd})
bph1_b ph1_b 0 v = {vdd} - v(ph1)
bph2_b ph2_b 0 v = {vdd} - v(ph2)

* bias from diode-connected devices, pulled to the rails in power-down
.model swpd sw vt={vdd/2} vh=0.05 ron=1k roff=1e13
bibn vddb vbn i = 5u * (1 - v(pd)/{vdd})
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
bicn vddb vcn i = 5u * (1 - v(pd)/{vdd})
rcn vcn vcn_d 50k
xmcn vcn_d vcn_d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
bibp vbp 0 i = 5u * (1 - v(pd)/{vdd})
xmbp vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xmcp vcp_d vcp_d vddb vddb sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
rcp vcp_d vcp 50k
bicp vcp 0 i = 5u * (1 - v(pd)/{vdd})
s_vbn vbn 0 pd 0 swpd
s_vcn vcn 0 pd 0 swpd
s_vbp vbp vddb pd 0 swpd
s_vcp vcp vddb pd 0 swpd

* output triangle, rising while ph1 is high, stopped at its centre
vtri tri 0 PWL(0 -1 2.5u 1 5u -1) r=0
vtri_en tri_en 0 PWL(0 1 56.25u 1 56.26u 0)
bop outp_src 0 v = {vdd/2} + 0.025 * v(tri) * v(tri_en)
bon outn_src 0 v = {vdd/2} - 0.025 * v(tri) * v(tri_en)
rop outp_src outp 1k
ron outn_src outn 1k
cop outp 0 10p
con outn 0 10p

* tester load on atest
cat atest 0 10p
rat atest 0 10meg

* device under test, loops closed
xt vdd 0 outp outn foldp foldn sp sn vbn vbp vcn vcp pd pd_b ph1 ph1_b ph2 ph2_b int_rst int_rst_b cint_on cint_on_b
+ atest_en atest sum_p sum_n sum_p sum_n cm_t cm_t espalto_rrl

* ideal bias copies for the loop-gain instances
ea_vbn a_vbn 0 vbn 0 1
ea_vbp a_vbp 0 vbp 0 1
ea_vcn a_vcn 0 vcn 0 1
ea_vcp a_vcp 0 vcp 0 1

* The integrator has no DC path of its own, so each loop-gain instance closes it
* through its test pin and 100 MOhm, which is far below the loop crossovers.
ra_dc a_at a_sum_p 100meg
rb_dc b_at b_sum_p 100meg
rc_dc c_at c_sum_p 100meg
.nodeset v(a_sum_p)={vdd/2} v(a_sum_n)={vdd/2} v(b_sum_p)={vdd/2} v(b_sum_n)={vdd/2} v(c_sum_p)={vdd/2} v(c_sum_n)={vdd/2}
.nodeset v(xa.int_outp)={vdd/2} v(xa.int_outn)={vdd/2} v(xb.int_outp)={vdd/2} v(xb.int_outn)={vdd/2}
.nodeset v(xc.int_outp)={vdd/2} v(xc.int_outn)={vdd/2}
.nodeset v(sum_p)={vdd/2} v(sum_n)={vdd/2} v(xt.int_outp)={vdd/2} v(xt.int_outn)={vdd/2}

* loop gain, differential, voltage injected between summing node and OTA gate
xa vdda 0 mid mid fold_ac fold_ac sp sn a_vbn a_vbp a_vcn a_vcp 0 hi hi 0 0 hi 0 hi hi 0
+ hi a_at a_sum_p a_sum_n a_gate_p a_gate_n a_cm a_cm espalto_rrl
va_p a_gate_p a_sum_p dc 0 ac 0.5
va_n a_gate_n a_sum_n dc 0 ac 0.5 180

* loop gain, input common mode, injected at the OTA gates
xb vdda 0 mid mid fold_ac fold_ac sp sn a_vbn a_vbp a_vcn a_vcp 0 hi hi 0 0 hi 0 hi hi 0
+ hi b_at b_sum_p b_sum_n b_gate_p b_gate_n b_cm b_cm espalto_rrl
vb_p b_gate_p b_sum_p dc 0 ac 0.5
vb_n b_gate_n b_sum_n dc 0 ac 0.5

* loop gain, output common mode, injected between cm_sense and cm_ctl
xc vdda 0 mid mid fold_ac fold_ac sp sn a_vbn a_vbp a_vcn a_vcp 0 hi hi 0 0 hi 0 hi hi 0
+ hi c_at c_sum_p c_sum_n c_sum_p c_sum_n c_cms c_cmc espalto_rrl
vc c_cmc c_cms dc 0 ac 1

* switch replicas at vdd/2
itg_iso mid tg_iso 1u
xtn_iso tg_iso hi mid 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xtp_iso tg_iso 0 mid hi sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
itg_ch3 mid tg_ch3 1u
xtn_ch3 tg_ch3 hi mid 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xtp_ch3 tg_ch3 0 mid hi sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.save i(vdd_dut) i(vfp) i(vfn) v(sum_p) v(sum_n) v(atest) v(cm_t)
.save v(xt.int_outp) v(xt.int_outn) v(xt.cint_outp) v(xt.cint_inp) v(xt.cint_outn) v(xt.cint_inn)
.save v(tg_iso) v(tg_ch3) v(mid)
.save v(a_sum_p) v(a_sum_n) v(a_gate_p) v(a_gate_n) v(xa.int_outp) v(xa.int_outn)
.save v(b_sum_p) v(b_sum_n) v(b_gate_p) v(b_gate_n) v(c_cms) v(c_cmc)

.control
set num_threads=1

* run loop gains of the integrator
echo "running integrator loop gains"
ac dec 20 1 1g
let tdm = -(v(a_sum_p) - v(a_sum_n)) / (v(a_gate_p) - v(a_gate_n))
let ticm = -(v(b_sum_p) + v(b_sum_n)) / (v(b_gate_p) + v(b_gate_n))
let tocm = -v(c_cms) / v(c_cmc)
let aint = (v(xa.int_outp) - v(xa.int_outn)) / (v(a_gate_p) - v(a_gate_n))
let tdm_db = db(tdm)
let tdm_ph = 180/pi * cph(tdm)
let ticm_db = db(ticm)
let ticm_ph = 180/pi * cph(ticm)
let tocm_db = db(tocm)
let tocm_ph = 180/pi * cph(tocm)
let aint_db = db(aint)
meas ac ugf_dm when tdm_db=0 fall=last
meas ac phu_dm find tdm_ph when tdm_db=0 fall=last
meas ac ugf_icm when ticm_db=0 fall=last
meas ac phu_icm find ticm_ph when ticm_db=0 fall=last
meas ac ugf_ocm when tocm_db=0 fall=last
meas ac phu_ocm find tocm_ph when tocm_db=0 fall=last
meas ac gain1 find aint_db at=1
let pm_int_dm_deg = 180 + phu_dm
let pm_int_icm_deg = 180 + phu_icm
let pm_int_cm_deg = 180 + phu_ocm
let ugf_int_dm_mhz = ugf_dm / 1e6
let ugf_int_icm_mhz = ugf_icm / 1e6
let ugf_int_cm_mhz = ugf_ocm / 1e6
let int_dc_gain_db = gain1
echo "pm_int_dm_deg = $&pm_int_dm_deg"
echo "pm_int_cm_deg = $&pm_int_cm_deg"
echo "pm_int_icm_deg = $&pm_int_icm_deg"
echo "ugf_int_dm_mhz = $&ugf_int_dm_mhz"
echo "ugf_int_cm_mhz = $&ugf_int_cm_mhz"
echo "ugf_int_icm_mhz = $&ugf_int_icm_mhz"
echo "int_dc_gain_db = $&int_dc_gain_db"

* run the sequence: reset, integrate, isolate, power down, wake, test pin
echo "running transient sequence"
tran 10n 1105u 0 100n
let iq = -i(vdd_dut)
let itail = -(i(vfp) + i(vfn))
let dgm3 = i(vfp) - i(vfn)
let vdm = v(xt.int_outp) - v(xt.int_outn)
let vcm = (v(xt.int_outp) + v(xt.int_outn)) / 2
let scm = (v(sum_p) + v(sum_n)) / 2
let vcint = (v(xt.cint_outp) - v(xt.cint_inp)) - (v(xt.cint_outn) - v(xt.cint_inn))
let pinerr = v(atest) - v(xt.int_outp)
meas tran iq_avg avg iq from=15u to=25u
meas tran tail_avg avg itail from=15u to=25u
meas tran vcm_avg avg vcm from=15u to=25u
meas tran scm_avg avg scm from=15u to=25u
meas tran vmid_avg avg v(mid) from=15u to=25u
meas tran vdm_rst avg vdm from=20u to=30u
meas tran dgm3_rst avg dgm3 from=20u to=30u
meas tran dgm3_a avg dgm3 from=35u to=40u
meas tran dgm3_b avg dgm3 from=50u to=55u
meas tran vdm_a avg vdm from=35u to=40u
meas tran vdm_b avg vdm from=50u to=55u
meas tran vdm_held avg vdm from=57.5u to=62.5u
meas tran vcint_a find vcint at=65u
meas tran vcint_b find vcint at=1065u
meas tran iq_pd avg iq from=500u to=1050u
meas tran vdm_wake avg vdm from=1080u to=1085u
meas tran pinerr_avg avg pinerr from=1100u to=1105u
meas tran vat_avg avg v(atest) from=1100u to=1105u
meas tran vtg_iso find v(tg_iso) at=20u
meas tran vtg_ch3 find v(tg_ch3) at=20u

let iq_idle_ua = iq_avg * 1e6
let gm3_tail_ua = tail_avg * 1e6
let int_cm_v = vcm_avg
let sum_cm_v = scm_avg
let gm3_rate_na_us = (dgm3_b - dgm3_a) / 15u * 1e9 * 1e-6
let gm3_sign_ok = 0
if gm3_rate_na_us > 0
  let gm3_sign_ok = 1
end
let int_rate_mv_us = (vdm_b - vdm_a) / 15u * 1e3 * 1e-6
let gm3_us = -gm3_rate_na_us / int_rate_mv_us
* take the loop crossover from Gm3 current per output slope (40 mV/us differential) and Cm = 20 pF
let rrl_ugf_khz = gm3_rate_na_us * 1e-9 / 40e-3 / (2 * pi * 20e-12) / 1e3
let int_rst_vdm_mv = vdm_rst * 1e3
let gm3_rst_na = dgm3_rst * 1e9
let cint_stored_mv = vcint_a * 1e3
let cint_droop_mv = abs(vcint_b - vcint_a) * 1e3
let int_wake_error_mv = (vdm_wake - vdm_held) * 1e3
let iq_pd_na = iq_pd * 1e9
let atest_error_mv = pinerr_avg * 1e3
let atest_switch_kohm = -pinerr_avg / (vat_avg / 10e6) / 1e3
let r_tg_iso_kohm = (vtg_iso - vmid_avg) / 1u / 1e3
let r_tg_ch3_kohm = (vtg_ch3 - vmid_avg) / 1u / 1e3
echo "iq_idle_ua = $&iq_idle_ua"
echo "gm3_tail_ua = $&gm3_tail_ua"
echo "int_cm_v = $&int_cm_v"
echo "sum_cm_v = $&sum_cm_v"
echo "int_rst_vdm_mv = $&int_rst_vdm_mv"
echo "gm3_rst_na = $&gm3_rst_na"
echo "gm3_rate_na_us = $&gm3_rate_na_us"
echo "gm3_sign_ok = $&gm3_sign_ok"
echo "int_rate_mv_us = $&int_rate_mv_us"
echo "gm3_us = $&gm3_us"
echo "rrl_ugf_khz = $&rrl_ugf_khz"
echo "cint_stored_mv = $&cint_stored_mv"
echo "cint_droop_mv = $&cint_droop_mv"
echo "iq_pd_na = $&iq_pd_na"
echo "int_wake_error_mv = $&int_wake_error_mv"
echo "atest_error_mv = $&atest_error_mv"
echo "atest_switch_kohm = $&atest_switch_kohm"
echo "r_tg_iso_kohm = $&r_tg_iso_kohm"
echo "r_tg_ch3_kohm = $&r_tg_ch3_kohm"
.endc
.end
