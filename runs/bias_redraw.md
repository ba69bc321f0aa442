# Bias schematic redraw, netlist comparison

`xschem/espalto_bias.sch` was a grid of devices joined only by net labels. It was redrawn on
2026-12-24 as a drawing: vdd along the top and vss along the bottom, the 5 uA reference entering
at the left, and the four bias lines made from left to right (vbp by MP1, vbn by MP2 into MN2,
vcp by MN4 into MP4, vcn by MP3 into MN3), each power-down switch beside the line it holds.
Devices are joined by wires; labels remain only for port nets, at the bulks (vdd, vss) and at
the power-down gates (pd, pd_b). n1, between M1 and MS1, carries one `lab_wire` name tag so that
it keeps its name. Every device keeps its name, sizes, junction parameters and its place in the
file's order, so that the netlist's device order, and with it the mismatch draw, is unchanged.
Each device's comment stands beside it; MP2's was reworded ("two 4/2 PMOS units (nf=2) give
10 uA, so that the NMOS reference below can be two units").

Two wire crossings remain, neither with a junction dot: the drains of MP2 (vbn) and MN4 (vcp)
cross the vbp line on their way down.

## How the netlists were compared

The old netlist is `build/xschem/espalto_bias.spice` from `make netlists` at commit da73c7f; the
new one is the same file after `make netlists` on the redrawn schematic (xschem 3.4.7, the
Makefile's command). The two files are byte-identical (`cmp` printed nothing), the `sch_path`
comment included, since both schematics sit at the same path. Netgen 1.5.321 was also run:

    netgen -batch lvs "old.spice espalto_bias" "new.spice espalto_bias" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl compare.out

It reported 16 devices and 10 nets in each circuit and ended with

    Cell pin lists are equivalent.
    Final result: Circuits match uniquely.

No bench was run: with a byte-identical netlist every simulation of the cell is the same.
The drawing was looked at in an SVG written by `xschem -x --svg` and converted to PNG; that
image is not committed.
