espalto wake, supply ramp, 1 ms power-down, wake after a clk edge
.include $ROOT/spice/espalto_core.spice
.include $ROOT/benches/harness.spice

* supply and bridge ramp together; the bridge stays excited in power-down
vdd vdd 0 pwl(0 0 10u {vdd})
vexc vexc 0 pwl(0 0 10u {vdd})
vchop chop_en 0 pwl(0 0 10u {vdd})
vrrl rrl_en 0 pwl(0 0 10u {vdd})
vatest atest_en 0 0
vimb_p inp bridge_p 1.25m
vimb_n inn bridge_n -1.25m

* power-down from 200 us for 1 ms, released 100 ns after a rising clk edge
vpd pd 0 pwl(0 0 200u 0 200.005u {vdd} 1200.1u {vdd} 1200.105u 0)

* Draw about 2.2 uA from one fold node to stand for a 3 mV offset of the input pair.
* The ripple loop must then hold a real correction on Cint through the power-down.
roffset xcore.foldp 0 620k

.control
set num_threads=1
save v(outp) v(outn) v(xcore.xrrl.cint_outp) v(xcore.xrrl.cint_inp) v(xcore.xrrl.cint_outn) v(xcore.xrrl.cint_inn) v(xcore.xrrl.hold_p) v(xcore.xrrl.hold_n)
tran 10n 1400u 0 100n
let vout = v(outp) - v(outn)
let vcint = v(xcore.xrrl.cint_outp) - v(xcore.xrrl.cint_inp) - v(xcore.xrrl.cint_outn) + v(xcore.xrrl.cint_inn)
let vhold = v(xcore.xrrl.hold_p) - v(xcore.xrrl.hold_n)
let vhold_cm = (v(xcore.xrrl.hold_p) + v(xcore.xrrl.hold_n)) / 2
set wr_singlescale
set wr_vecnames
wrdata wake.txt vout vcint vhold vhold_cm
.endc
.end
