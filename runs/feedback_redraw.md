# Feedback network schematic redraw, netlist comparison

`xschem/espalto_feedback.sch` was a grid of resistors joined only by net labels. It is now drawn
as two rows that run from left to right. The p row takes inp through RI1 to the summing node sp
and on through the eight Rf segments RF1 to RF8 to outn at the right. The n row below takes inn
through RI2 to sn and through RF9 to RF16 to outp, and it is the mirror image of the p row about
the horizontal centre line. The summing nodes leave the drawing upward (sp) and downward (sn),
and their wire loads Cw_sp and Cw_sn hang from them. Every device keeps its name, sizes and its
place in the file's order, so the netlist's device order is unchanged. Each comment stands beside
its resistor. The symbol is unchanged.

The two halves are mirrored about a horizontal line, not a vertical one. The cell has no supply
rail (vss only ties the resistor bodies), and each path runs from its input at the left to an
output at the right, so a mirror about a vertical line would make one path run from right to
left. The resistors lie on their side, so the kit symbol's text stands vertical.

Labels remain only for the port vss, at the twenty resistor bodies and the two capacitor plates.
The vss port pin stands alone at the bottom left. The segment nodes f1 to f7 and g1 to g7 each
carry one `lab_wire` name tag, so that they keep their names. No wire crossing remains.

## How the netlists were compared

The old netlist is `build/xschem/espalto_feedback.spice` from `make netlists` at commit 3e0dd63,
kept as `build/work/redraw/old/espalto_feedback.spice`. The drawing was written as text by a
scratch script under `build/work/redraw/`, and every draft was netlisted into that folder and
compared there. The new netlist is `build/xschem/espalto_feedback.spice` after `make netlists` on
the redrawn schematic (xschem 3.4.7, the Makefile's command). `cmp` printed nothing, so the two
files are byte-identical, device order and `sch_path` comment included. Netgen 1.5.321 was also
run:

    netgen -batch lvs "old.spice espalto_feedback" "new.spice espalto_feedback" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl compare.out

Netgen merges the series segments of each Rf string (14 in each circuit) before it compares, so
it counts fewer devices than the netlist's 20.

| Netgen count | Old | New |
|---|---|---|
| Devices | 6 | 6 |
| Nets | 7 | 7 |

It ended with

    Cell pin lists are equivalent.
    Final result: Circuits match uniquely.

No bench was run, because with a byte-identical netlist every simulation of the cell is the same.
The drawing is exported as `doc/schematic_espalto_feedback.png` by `doc/plot_schematics.sh`.
