* espalto

.include $ROOT/spice/espalto_core.spice

* The bench includes one view of espalto_seq: the synthesised netlist of kit cells, or the
* RTL through d_cosim.
.subckt espalto vdd vss inp inn outp outn ibias clk pd rst_n tm_strobe atest tick

* amplifier
xcore vdd vss inp inn outp outn ibias clk pd chop_en rrl_en atest_en atest tick espalto_core

* test-mode sequencer
xseq vdd vss tick pd rst_n tm_strobe chop_en rrl_en atest_en espalto_seq

.ends espalto
