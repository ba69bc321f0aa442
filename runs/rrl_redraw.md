# Ripple-loop schematic redraw, netlist comparison

`xschem/espalto_rrl.sch` was a grid of 99 devices joined only by net labels. It is now drawn in
three bands, each with its own vdd rail along the top and vss rail along the bottom, and the
signal runs from left to right through them.

| Band | Contents |
|---|---|
| Top | sense capacitors and current buffers, demodulator CH3, reference divider, test-switch inverter |
| Middle | integrators with the isolation, reset and hold switches of Cint, and their amplifiers |
| Bottom | Gm3, integrator common-mode control, reset equalizer, test switch |

In the top band outp and outn enter at the left. The two current buffers are columns from vdd to
vss, the n column the mirror image of the p column, with each sense capacitor on the outer side.
CH3 takes cb_out_p along its top and cb_out_n along its bottom, with the straight (ph1) and crossed
(ph2) transmission gates between them, and sum_p and sum_n leave at the right as ports. The
reference divider (Rref_top, Rref_bot, Mref_on, Cref) and the inverter that makes atest_en_b stand
at the right end.

The middle band is mirrored about the centre line of the drawing, the p integrator on the left.
In each half the summing node enters at the outer edge. The reset and hold switches lie across the
top between the summing node and the integrator output. Below them the input-side switches (si,
ci, mi) and the output-side switches (so, co, mo) form two chains with Cint between them. The
amplifier follows on the inner side, its input device on the outer column, the reference device
on the inner column, the mirror load on top and the tail below, and gate_p (gate_n) enters from
the outer side. Cc and the output wire load hang from the integrator output.

The integrator outputs int_outp and int_outn are wired down into the bottom band, past the ends of
the middle band's vss rail and the bottom band's vdd rail. There the Gm3 halves stand at the outer
sides, each with its degeneration resistor and sink, with foldp and foldn leaving above the drains.
The common-mode control sits between them and is mirrored about the centre line. Its sense pair
stands outside and its reference pair inside, with the diode above the p sense device and the
power-down switch above the n sense device, and the dummy load and the tail stand on the centre
line. The reset equalizer MNrst_eq and MPrst_eq lies below it, and the test switch hangs from
int_outp at the left.

Every device keeps its name, sizes, parameters and its place in the file's order, so the
netlist's device order, and with it the mismatch draw, is unchanged. Each device's comment stands
beside it. The comments of Mota_diode_p, Mota_diode_n, Rgm3_p and Rgm3_n are wrapped to narrower
lines, with the same words. The section headings now name the bands' blocks, and the old section
of estimated wire loads is gone, because each load hangs from its own net. The symbol is unchanged.

## Labels and crossings

Labels join port nets by name at these places:

- vdd and vss at every bulk, resistor body and grounded capacitor plate, and at the ends of the
  middle and bottom bands' rails
- sum_p and sum_n at the integrator inputs, sp and sn at the middle switches
- the bias and control gates (vbn, vcn, vcp, cm_ctl, ph1, ph1_b, ph2, ph2_b, int_rst,
  int_rst_b, cint_on, cint_on_b, pd_b, atest_en)

Two internal lines are joined by name as long bias and control lines. vref runs from the divider
in the top band to the gates of Mota_ref_p, Mota_ref_n, Micm_ref_p and Micm_ref_n, and atest_en_b
runs from the inverter to MPat_out, MPat_pad and Mat_shunt. The other 29 internal nets each carry
one `lab_wire` name tag, so that they keep their names. The port pins that only labels use stand
at the left of the bottom band (vbp and pd are not used by any device of the cell, as before).

Seven wire crossings remain, none with a junction dot:

- outn crosses the sink wires of both current buffers on its way to Cs_n
- cb_out_p crosses the n buffer column on its way to CH3
- sum_p crosses the sum_n wire inside CH3, the crossing of the chopper
- cm_sense crosses the wire from the dummy load to the reference pair
- the int_outn wire of the reset equalizer and the gm3_mid wire cross the tail wire of the
  common-mode control

## How the netlists were compared

The old netlist is `build/xschem/espalto_rrl.spice` from `make netlists` at commit 3e0dd63, kept
as `build/work/redraw/old/espalto_rrl.spice`. The drawing was written as text by a scratch script
under `build/work/redraw/`, which takes each pin's coordinate from the symbol, and every draft was
netlisted into that folder and compared there. The new netlist is `build/xschem/espalto_rrl.spice`
after `make netlists` on the redrawn schematic (xschem 3.4.7, the Makefile's command). `cmp`
printed nothing, so the two files are byte-identical, device order and `sch_path` comment included.
Netgen 1.5.321 was also run:

    netgen -batch lvs "old.spice espalto_rrl" "new.spice espalto_rrl" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl compare.out

Netgen merges Micm_ref_p with Micm_ref_n (parallel) and Rgm3_p with Rgm3_n (series) in both
circuits, so it counts 97 of the 99 devices. It reports vbp and pd as disconnected in both.

| Netgen count | Old | New |
|---|---|---|
| Devices | 97 | 97 |
| Nets | 58 | 58 |

It ended with

    Cell pin lists are equivalent.
    Final result: Circuits match uniquely.

No bench was run, because with a byte-identical netlist every simulation of the cell is the same.
The drawing is exported as `doc/schematic_espalto_rrl.png` by `doc/plot_schematics.sh`. At 5426 by
3620 pixels it shows the structure at page width, and its comments are read at full size.
