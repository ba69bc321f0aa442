* Espalto clock generator

.subckt espalto_clockgen vdd vss clk pd chop_en rrl_en ph1 ph1_b ph2 ph2_b tick int_rst int_rst_b cint_on cint_on_b pd_b

* buffer the bench clock
* A unit clock buffer is enough because it only drives the two gate latches.
xclkbuf clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_1

* invert power-down
* pd_b fans out to the latches, the flops and an analog port, so it gets drive 2.
xpdinv pd vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_2

* combine chopper enables
xchopand chop_en pd_b vss vss vdd vdd chop_enable sky130_fd_sc_hd__and2_1

* gate the chopper clock
* dlclkp holds its enable while clk is high, so a stop or start only ever
* removes or adds a whole high phase. The clock stops low, which holds ph1.
xchopgate clk_buf chop_enable vss vss vdd vdd clk_chop sky130_fd_sc_hd__dlclkp_1

* gate the tick clock on pd alone
* Drive 2 because it feeds the tick port directly as well as both flops.
xtickgate clk_buf pd_b vss vss vdd vdd tick sky130_fd_sc_hd__dlclkp_2

* delay the chopper clock for the non-overlap
* Six clkdlybuf4s50 cells give a gap of about 2 ns, several times the skew of the phase
* drivers. A longer gap lets o1 and the current-buffer outputs float and slew while both
* choppers are open. dlygate4sd3 is avoided because its models leak 18 nA per cell at
* ss and -40 C. The inverter halfway makes every edge cross half the chain rising and
* half falling, so both gaps match.
xdelay1 clk_chop vss vss vdd vdd delay1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2 delay1 vss vss vdd vdd delay2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay3 delay2 vss vss vdd vdd delay3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelayinv1 delay3 vss vss vdd vdd delay_mid_b sky130_fd_sc_hd__inv_1
xdelay4 delay_mid_b vss vss vdd vdd delay4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay5 delay4 vss vss vdd vdd delay5 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay6 delay5 vss vss vdd vdd delay6 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelayinv2 delay6 vss vss vdd vdd chop_delayed sky130_fd_sc_hd__inv_1

* decode the phases
* ph2 needs the clock and its delayed copy both high, ph1 both low, so each phase
* starts one chain delay after the other ends.
xstraight clk_chop chop_delayed vss vss vdd vdd straight sky130_fd_sc_hd__nor2_1
xcrossed clk_chop chop_delayed vss vss vdd vdd crossed_n sky130_fd_sc_hd__nand2_1

* drive the phases
* Drive 2 for up to 200 fF of switch gates. Each true and complement pair comes from one
* node through a buffer and an inverter, so their skew stays well inside the gap.
xph1buf straight vss vss vdd vdd ph1 sky130_fd_sc_hd__buf_2
xph1inv straight vss vss vdd vdd ph1_b sky130_fd_sc_hd__inv_2
xph2inv crossed_n vss vss vdd vdd ph2 sky130_fd_sc_hd__inv_2
xph2buf crossed_n vss vss vdd vdd ph2_b sky130_fd_sc_hd__buf_2

* count two ticks after wake
* pd_b serves as the first flop's data to avoid a tie cell. dfrbp_2 gives both
* polarities of cint_on with drive 2.
xwake1 tick pd_b pd_b vss vss vdd vdd wake_first sky130_fd_sc_hd__dfrtp_1
xwake2 tick wake_first pd_b vss vss vdd vdd cint_on cint_on_b sky130_fd_sc_hd__dfrbp_2

* decode the integrator reset
* int_rst = !(pd | chop_en & rrl_en) is one a21oi, so pd always wins.
xrstgate chop_en rrl_en pd vss vss vdd vdd int_rst sky130_fd_sc_hd__a21oi_2
xrstinv int_rst vss vss vdd vdd int_rst_b sky130_fd_sc_hd__inv_2

.ends espalto_clockgen
