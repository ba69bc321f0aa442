# CMFB schematic redraw, netlist comparison

`xschem/espalto_cmfb.sch` was a grid of devices joined only by net labels. It is now drawn with
vdd along the top and vss along the bottom. The outputs outp and outn enter at the left into the
sense resistors RS1 and RS2, whose middle node vsense (with its wire load) drives the pair. The
pair is mirrored about the centre line through the tail MT, with the sense side MB and its diode
load MPB on the left and the reference side MA with MPA on the right. The reference divider (MW, RR1,
RR2) stands right of MA and feeds vref to its gate. MPC copies the current of MPA into the diode
MND, with the power-down pull-down MZ beside it, and vcmfb leaves at the right. Every device keeps
its name, sizes, parameters and its place in the file's order, so the netlist's device order is
unchanged. Each device's comment stands beside it. The symbol is unchanged.

Labels remain only for port nets: vdd and vss at the bulks and resistor bodies, pd at the gates of
MW and MZ, and vbn at the gate of MT. The pins pd, pd_b and vbn stand alone at the bottom left
(pd_b is not used by any device of the cell, as before). The internal nets vsense, na, nb, ctail,
ntop and vref each carry one `lab_wire` name tag, so that they keep their names.

One wire crossing remains, without a junction dot. The na wire from the gate of MPA to the gate
of MPC crosses the vdd wire of the divider above MW.

## How the netlists were compared

The old netlist is `build/xschem/espalto_cmfb.spice` from `make netlists` at commit 3e0dd63,
kept as `build/work/redraw/old/espalto_cmfb.spice`. The drawing was written as text by a scratch
script under `build/work/redraw/`, and every draft was netlisted into that folder and compared
there. The new netlist is `build/xschem/espalto_cmfb.spice` after `make netlists` on the redrawn
schematic (xschem 3.4.7, the Makefile's command). `cmp` printed nothing, so the two files are
byte-identical, device order and `sch_path` comment included. Netgen 1.5.321 was also run:

    netgen -batch lvs "old.spice espalto_cmfb" "new.spice espalto_cmfb" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl compare.out

| Netgen count | Old | New |
|---|---|---|
| Devices | 14 | 14 |
| Nets | 13 | 13 |

It ended with

    Cell pin lists are equivalent.
    Final result: Circuits match uniquely.

No bench was run, because with a byte-identical netlist every simulation of the cell is the same.
The drawing is exported as `doc/schematic_espalto_cmfb.png` by `doc/plot_schematics.sh`.
