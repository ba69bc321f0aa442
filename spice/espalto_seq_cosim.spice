* espalto_seq through d_cosim

.subckt espalto_seq vdd vss tick pd rst_n tm_strobe chop_en rrl_en atest_en

* sample the inputs at half the supply
* in_low equals in_high, because a level between the two is unknown and Verilog takes
* both 0 to x and x to 1 as a posedge, which would count every tick edge twice. The
* bridges read their inputs against ground, so vss must be the bench's ground.
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aseq_in [tick pd rst_n tm_strobe] [tick_d pd_d rst_n_d tm_strobe_d] seq_in

* run the RTL in Icarus
* The delay stands for a kit flop's clock to output, about 0.3 ns at tt.
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/espalto_seq_cosim.vvp"] delay=300p
aseq [tick_d pd_d rst_n_d tm_strobe_d] [chop_en_d rrl_en_d atest_en_d] seq_rtl

* drive the enables through kit buffers
* The bridge edges of 100 ps stand for a flop's output, and buf_1 matches the drive of a
* dfrtp_1, which gives the clock generator and the test switch a real driver.
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
aseq_out [chop_en_d rrl_en_d atest_en_d] [chop_en_int rrl_en_int atest_en_int] seq_out
xbuf_chop chop_en_int vss vss vdd vdd chop_en sky130_fd_sc_hd__buf_1
xbuf_rrl rrl_en_int vss vss vdd vdd rrl_en sky130_fd_sc_hd__buf_1
xbuf_atest atest_en_int vss vss vdd vdd atest_en sky130_fd_sc_hd__buf_1

.ends espalto_seq
