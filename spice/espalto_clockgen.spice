* Espalto clock generator

.subckt espalto_clockgen vdd vss clk pd chop_en rrl_en ph1 ph1_b ph2 ph2_b tick int_rst int_rst_b cint_on cint_on_b pd_b

* buffer the bench clock
* A clkdlybuf4s50 takes the slow clk edge because its slow inner node keeps ngspice's
* steps short through every clk edge. Behind a clkbuf_1, one step of about 1.5 ns
* across the edge flipped both gate latches early at the first clk fall after pd fell,
* which gave runt pulses on clk_chop and tick. Its drive is enough for the two gates and
* the latch inverter.
xclkbuf clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkdlybuf4s50_1

* invert power-down
* pd_b fans out to the latches, the flops and an analog port, so it gets drive 2.
xpdinv pd vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_2

* combine chopper enables
xchopand chop_en pd_b vss vss vdd vdd chop_enable sky130_fd_sc_hd__and2_1

* open the gate latches while clk is low
* Each enable is held by a latch of four nand2 cells, transparent while clk is low, so a
* stop or start only ever removes or adds a whole high phase. The kit's dlclkp is not used
* because an enable that rises while clk is high leaves one of its nodes floating above
* vdd, and ngspice then flips its latch at the next clk edge (doc/design_notes.rst).
xclkinv clk_buf vss vss vdd vdd clk_low sky130_fd_sc_hd__inv_1

* gate the chopper clock
* The clock stops low, which holds ph1.
xchopset chop_enable clk_low vss vss vdd vdd chop_set_b sky130_fd_sc_hd__nand2_1
xchopreset chop_set_b clk_low vss vss vdd vdd chop_reset_b sky130_fd_sc_hd__nand2_1
xchopheld chop_set_b chop_held_b vss vss vdd vdd chop_held sky130_fd_sc_hd__nand2_1
xchopheldb chop_reset_b chop_held vss vss vdd vdd chop_held_b sky130_fd_sc_hd__nand2_1
xchopgate clk_buf chop_held vss vss vdd vdd clk_chop sky130_fd_sc_hd__and2_1

* gate the tick clock on pd alone
* Drive 2 because the gate feeds the tick port.
xtickset pd_b clk_low vss vss vdd vdd tick_set_b sky130_fd_sc_hd__nand2_1
xtickreset tick_set_b clk_low vss vss vdd vdd tick_reset_b sky130_fd_sc_hd__nand2_1
xtickheld tick_set_b tick_held_b vss vss vdd vdd tick_held sky130_fd_sc_hd__nand2_1
xtickheldb tick_reset_b tick_held vss vss vdd vdd tick_held_b sky130_fd_sc_hd__nand2_1
xtickgate clk_buf tick_held vss vss vdd vdd tick sky130_fd_sc_hd__and2_2

* delay the chopper clock for the non-overlap
* Four clkdlybuf4s50 cells give a gap of 1.5 ns at ff_hot and 2.2 to 3.7 ns at the
* other corners, several times the skew of the phase drivers. A longer gap lets o1 and the
* current-buffer outputs float and slew while both choppers are open, and every cell
* of the chain adds time steps at each clock edge. dlygate4sd3 is avoided because its
* models leak 18 nA per cell at ss and -40 C. The inverter halfway makes every edge
* cross half the chain rising and half falling, so both gaps match.
xdelay1 clk_chop vss vss vdd vdd delay1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2 delay1 vss vss vdd vdd delay2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelayinv1 delay2 vss vss vdd vdd delay_mid_b sky130_fd_sc_hd__inv_1
xdelay3 delay_mid_b vss vss vdd vdd delay3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay4 delay3 vss vss vdd vdd delay4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelayinv2 delay4 vss vss vdd vdd chop_delayed sky130_fd_sc_hd__inv_1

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

* stop the counter clock high after wake
* cint_on rises just after a rising tick edge and falls only in power-down, while the
* flops are held in reset and tick is stopped low, so the or2 cannot cut a pulse. From
* wake until the next power-down no flop then sees an edge. cint_on takes input A, whose
* pfet sits next to vdd, so once it is high no node of the or2 follows tick.
xwakeclk cint_on tick vss vss vdd vdd wake_clock sky130_fd_sc_hd__or2_1

* count two ticks after wake
* The flops take alternate tick edges, so no flop holds a new D through an edge that
* must not move it. With two rising-edge flops, ngspice let cint_on through at the
* tick fall at ff_hot, half a tick early (doc/design_notes.rst).
* pd_b serves as the first flop's data to avoid a tie cell. dfrbp_2 gives both
* polarities of cint_on with drive 2.
* The third flop is held in reset until wake_second rises, because at ff_hot ngspice set
* it with D low in the first tick high phase after wake (doc/design_notes.rst).
xwake1 wake_clock pd_b pd_b vss vss vdd vdd wake_first sky130_fd_sc_hd__dfrtp_1
xwake2 wake_clock wake_first pd_b vss vss vdd vdd wake_second sky130_fd_sc_hd__dfrtn_1
xwake3 wake_clock wake_second wake_second vss vss vdd vdd cint_on cint_on_b sky130_fd_sc_hd__dfrbp_2

* decode the integrator reset
* int_rst = !(pd | chop_en & rrl_en) is one a21oi, so pd always wins.
xrstgate chop_en rrl_en pd vss vss vdd vdd int_rst sky130_fd_sc_hd__a21oi_2
xrstinv int_rst vss vss vdd vdd int_rst_b sky130_fd_sc_hd__inv_2

* wire load estimates
* The layout is not drawn yet. Nets between neighbouring cells get 5 fF, nets that cross
* the block or fan out to several cells 10 to 15 fF, and ports that leave the block for
* the analog cells 20 fF.
Cw_clk clk vss 10f
Cw_clk_buf clk_buf vss 10f
Cw_pd pd vss 10f
Cw_pd_b pd_b vss 20f
Cw_chop_en chop_en vss 10f
Cw_rrl_en rrl_en vss 10f
Cw_clk_low clk_low vss 10f
Cw_chop_enable chop_enable vss 5f
Cw_chop_set_b chop_set_b vss 5f
Cw_chop_reset_b chop_reset_b vss 5f
Cw_chop_held chop_held vss 5f
Cw_chop_held_b chop_held_b vss 5f
Cw_tick_set_b tick_set_b vss 5f
Cw_tick_reset_b tick_reset_b vss 5f
Cw_tick_held tick_held vss 5f
Cw_tick_held_b tick_held_b vss 5f
Cw_clk_chop clk_chop vss 10f
Cw_tick tick vss 20f
* wake_clock runs from the or2 to the three counter flops
Cw_wake_clock wake_clock vss 10f
Cw_delay1 delay1 vss 5f
Cw_delay2 delay2 vss 5f
Cw_delay_mid_b delay_mid_b vss 5f
Cw_delay3 delay3 vss 5f
Cw_delay4 delay4 vss 5f
Cw_chop_delayed chop_delayed vss 10f
Cw_straight straight vss 5f
Cw_crossed_n crossed_n vss 5f
Cw_ph1 ph1 vss 20f
Cw_ph1_b ph1_b vss 20f
Cw_ph2 ph2 vss 20f
Cw_ph2_b ph2_b vss 20f
Cw_wake_first wake_first vss 5f
Cw_wake_second wake_second vss 5f
Cw_cint_on cint_on vss 20f
Cw_cint_on_b cint_on_b vss 20f
Cw_int_rst int_rst vss 20f
Cw_int_rst_b int_rst_b vss 20f

.ends espalto_clockgen
