espalto sequencer through d_cosim, test mode strobed once with an emulated pair offset
.include $ROOT/spice/espalto.spice
.include $ROOT/spice/espalto_seq_cosim.spice
.include $ROOT/benches/bridge.spice

vdd vdd 0 {vdd}
vexc vexc 0 {vdd}
vpd pd 0 0
vimb_p inp bridge_p 0
vimb_n inn bridge_n 0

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

* reset released after 2.6 us
vreset rst_n 0 pwl(0 0 2.6u 0 2.605u {vdd})

* strobe the test mode once, from a tester line
* The strobe rises 1.25 us after a clk edge, away from every tick edge, so the two
* synchronising flops take it at 20 and 25 us, once the output has settled from the
* operating point, and CHOP_OFF starts on the tick at 30 us. The states then end at 70,
* 110 and 230 us, and the run stops one tick later, so a state that outlasts its count
* shows.
vstrobe strobe_source 0 pwl(0 0 16.25u 0 16.255u {vdd} 31.25u {vdd} 31.255u 0)
rstrobe strobe_source tm_strobe 1k

xespalto vdd 0 inp inn outp outn ibias clk pd rst_n tm_strobe atest tick espalto

* Emulate a pair offset of 3 mV by a current from foldp into foldn, as benches/ripple_range.sp
* does, with gm1_pair from the corner. The offset is fixed, so chopping off shows it at the
* output, ripple loop off shows its ripple and loop on its correction.
boffset xespalto.xcore.foldp xespalto.xcore.foldn i = {3e-3 / 2 * gm1_pair}

.control
set num_threads=1
save v(vdd) v(tick) v(xespalto.chop_en) v(xespalto.rrl_en) v(xespalto.atest_en)
+ v(outp) v(outn) v(atest) v(xespalto.xcore.xrrl.int_outp)
tran 10n 236u 0 100n
let supply = v(vdd)
let chop_en = v(xespalto.chop_en)
let rrl_en = v(xespalto.rrl_en)
let atest_en = v(xespalto.atest_en)
let vout = v(outp) - v(outn)
let vatest = v(atest)
let int_outp = v(xespalto.xcore.xrrl.int_outp)
set wr_singlescale
set wr_vecnames
wrdata seq_cosim.txt supply tick chop_en rrl_en atest_en vout vatest int_outp
.endc
.end
