# Input stage redraw, netlist comparison

The input stage schematic `xschem/espalto_input_stage.sch` was redrawn at commit 8438ea8 on 2026-12-23.
Its devices are now joined by wires. vdd runs along the top and vss along the bottom. The p half sits
left of the centre line through MT and the n half is its mirror image on the right. CH1 is on the
left and CH2 with the outputs mp and mn is on the right. Labels connect by name only for port nets
(vdd and vss at bulks and capacitor plates) and for the bias and clock lines. The internal nets
(gp, gn, tail, o1p, o1n, kp, kn) each carry one `lab_wire` tag. Without it xschem would name them
net1 to net7, and the net names must stay as they were. The symbol and its pin order are unchanged.

Six wire crossings remain, and none of them has a junction dot. Two are inside CH1 and CH2, where
the crossed switches close the loop of each chopper. gn and gp cross the fold-source drain wire of
the left column to reach the pair, whose gates face each other. o1p crosses the wire from MT to vss
and the right column on its way to CH2.

## How the netlists were compared

The old netlist was made from `git show 6fc5376:xschem/espalto_input_stage.sch` and its symbol,
checked out into a scratch folder. It was netlisted with the same xschem command that the Makefile
uses (xschem 3.4.7):

    xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
        --tcl 'set top_is_subckt 1; set undo_type memory' \
        -o build --netlist_filename espalto_input_stage.spice xschem/espalto_input_stage.sch

The new netlist is `build/xschem/espalto_input_stage.spice` from `make netlists` at 8438ea8. The two
netlists were compared with Netgen 1.5.321:

    netgen -batch lvs "old.spice espalto_input_stage" "new.spice espalto_input_stage" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl compare.out

Netgen's final lines were:

    Circuit 1 contains 41 devices, Circuit 2 contains 41 devices.
    Circuit 1 contains 25 nets,    Circuit 2 contains 25 nets.
    Cell pin lists are equivalent.
    Final result: Circuits match uniquely.

Netgen matches by topology, so a renamed net could still pass. For that reason the device lines of
the two netlists were also compared. Continuation lines were joined, and the X and C lines were
sorted and diffed. All 41 lines are identical, covering names, nets, models, sizes and junction
parameters. The `.subckt` lines are identical too. Apart from the `sch_path` comment, the two
netlists match line for line.

## Simulation check

`signoff sim signoff/espalto.toml noise --corner tt -j 1` was run once before the redraw (at 6fc5376)
and once after it (`--out build/signoff/redraw`, at 8438ea8). Both runs gave the same figures.

| Figure | Before | After |
|---|---|---|
| noise_10hz_nv | 28.343 nV/rtHz | 28.343 nV/rtHz |
| ch1_ron_ohm | 398.73 Ohm | 398.73 Ohm |

No other bench was run.
