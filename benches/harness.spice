* bench harness
.include $ROOT/benches/bridge.spice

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

xcore vdd 0 inp inn outp outn ibias clk pd chop_en rrl_en atest_en atest tick espalto_core
ctick tick 0 10f
