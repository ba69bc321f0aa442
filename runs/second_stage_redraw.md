# Second stage schematic redraw, netlist comparison

`xschem/espalto_second_stage.sch` was a grid of devices joined only by net labels. It is now
drawn with vdd along the top and vss along the bottom. The p half (load M3 over M1, with the
Miller capacitor Cm1) stands left of the centre line, and the n half (M4, M2, Cm2) is its mirror
image on the right. The inputs mp and mn and the load bias vbp enter at the left, and outp and
outn leave at the right. Each Miller capacitor sits on the outer side of its half, between the
gate wire and the drain node, and each output wire load hangs from its output wire. Every device
keeps its name, sizes, parameters and its place in the file's order, so the netlist's device order
is unchanged. Each device's comment stands beside it. The symbol is unchanged.

Labels remain only for port nets: vdd and vss at the bulks and at the lower plates of Cw_outp and
Cw_outn, and vbp at the gate of M4. No name tag is needed, because every net of the cell is a port.

Three wire crossings remain, none with a junction dot. The outp wire crosses the drain wire of
the n half on its way to the right. The mn wire runs along the bottom and crosses the source wires
of M1 and M2 to reach the gate of M2, which faces outward in the mirrored half.

## How the netlists were compared

The old netlist is `build/xschem/espalto_second_stage.spice` from `make netlists` at commit
3e0dd63, kept as `build/work/redraw/old/espalto_second_stage.spice`. The drawing was written as
text by a scratch script under `build/work/redraw/`, and every draft was netlisted into that
folder and compared there. The new netlist is `build/xschem/espalto_second_stage.spice` after
`make netlists` on the redrawn schematic (xschem 3.4.7, the Makefile's command). `cmp` printed
nothing, so the two files are byte-identical, device order and `sch_path` comment included.
Netgen 1.5.321 was also run:

    netgen -batch lvs "old.spice espalto_second_stage" "new.spice espalto_second_stage" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl compare.out

| Netgen count | Old | New |
|---|---|---|
| Devices | 8 | 8 |
| Nets | 7 | 7 |

It ended with

    Cell pin lists are equivalent.
    Final result: Circuits match uniquely.

No bench was run, because with a byte-identical netlist every simulation of the cell is the same.
The drawing is exported as `doc/schematic_espalto_second_stage.png` by `doc/plot_schematics.sh`.
