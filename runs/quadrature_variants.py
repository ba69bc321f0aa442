"""Variants of one chop-bench sample deck, for the experiments on the 200 kHz floor.

Copies a run folder of `signoff sim signoff/espalto.toml chop` (its run.sp and cells.spice)
into a new folder and edits the copy. Every edit adds ideal elements or moves a device's
terminals to a dummy node, and never removes a kit device, so the copy keeps the sample's
mismatch draw. Each copy also writes extra.txt with sum_p - sum_n, hold_p - hold_n,
sp - sn and foldp - foldn. Run the copy in its folder with signoff's start-up file:

    python3 runs/quadrature_variants.py RUN_FOLDER NEW_FOLDER VARIANT...
    cd NEW_FOLDER && SPICE_USERINIT_DIR=OUT/spice ngspice -b run.sp

where OUT is the out folder of the signoff run (it holds spice/.spiceinit). Read the result
with runs/ripple_split.py. Variants (several may be given):

  base           no change but the extra saves
  nominal        MC_MM_SWITCH=0: no mismatch anywhere
  iso_bias       the ripple loop sees vbn, vbp, vcn and vcp through ideal unity buffers
  iso_out        the ripple loop (Cs) sees outp and outn through ideal unity buffers
  iso_sp         the ripple loop sees sp and sn through ideal unity buffers
  iso_phase      the ripple loop sees the phases, int_rst and cint_on through ideal buffers
  gm3_frozen     Gm3's gates follow the hold nodes until 150 us, then hold on ideal 1 nF
  ch3_hold       CH3 stops in ph1 at 150 us (the loop then loses its demodulation)
  ch1_ideal      the input chopper CH1 as four ideal switches (its devices on a dummy node)
  ch2_ideal      the output chopper CH2 as four ideal switches (its devices on a dummy node)
  input_sch      the input stage from its schematic (changes the draw; use with nominal)
  nocap          the extracted input stage without any of its capacitors
  sym_GROUP      the phase lines' couplings to one pair of nodes of the extracted input stage
                 set to the mean of the two sides; GROUP is gate, s, fold, o1, m, k or all
  sym_every      every capacitor of the extracted input stage set to the mean of it and its
                 mirror (p and n swapped); a capacitor without a mirror is split between the two
  symnode_GROUP  as sym_every, for the capacitors that touch one pair of nodes only
  null_ideal     an ideal slow loop on sum_p - sum_n: 1 uS into 10 pF with 1 GOhm, on the
                 reference gate of the sum_n amplifier in place of vref
  static=V       the reference gate of the sum_n amplifier at vref + V, a constant
  ideal_sw       the ripple loop's reset, hold and isolation switches as ideal switches
  inject=C       a capacitor C from ph1 to sp beside the input stage, a known charge of
                 C x vdd on sp at every edge of ph1, alternating in sign
"""
import re
import sys
from pathlib import Path

SAVES = ("save v(outp) v(outn) v(xcore.xrrl.int_outp) v(xcore.xrrl.int_outn) v(tick) v(xcore.cint_on) v(vdd)"
         " v(xcore.int_sum_p) v(xcore.int_sum_n) v(xcore.xrrl.hold_p) v(xcore.xrrl.hold_n) v(xcore.sp)"
         " v(xcore.sn) v(xcore.foldp) v(xcore.foldn)")
EXTRA = ("let vsum = v(xcore.int_sum_p) - v(xcore.int_sum_n)\n"
         "let vhold = v(xcore.xrrl.hold_p) - v(xcore.xrrl.hold_n)\n"
         "let vsp = v(xcore.sp) - v(xcore.sn)\n"
         "let vfold = v(xcore.foldp) - v(xcore.foldn)\n"
         "wrdata extra.txt vsum vhold vsp vfold")
PAIRS = (("gp", "gn"), ("sp", "sn"), ("foldp", "foldn"), ("o1p", "o1n"), ("mp", "mn"), ("kp", "kn"))
GROUPS = {"gate": ("gp", "gn"), "s": ("sp", "sn"), "fold": ("foldp", "foldn"), "o1": ("o1p", "o1n"),
          "m": ("mp", "mn"), "k": ("kp", "kn")}
PHASES = ("ph1", "ph1_b", "ph2", "ph2_b")
# Transmission gates of the extracted input stage (device names of its Magic extraction)
CH1 = (["X28", "X92", "X29", "X48", "X33", "X62", "X51", "X72"],
       [("gp", "sp", "ph1"), ("gn", "sn", "ph1"), ("gn", "sp", "ph2"), ("gp", "sn", "ph2")])
CH2 = (["X8", "X16", "X22", "X34", "X43", "X58", "X78", "X91"],
       [("mp", "o1p", "ph1"), ("o1n", "mn", "ph1"), ("o1n", "mp", "ph2"), ("mn", "o1p", "ph2")])


def subckt(cells, name):
    return re.search(rf"\.subckt {name} .*?\.ends {name}", cells, flags=re.S).group(0)


def add_lines(body, name, lines):
    return body.replace(f".ends {name}", "\n".join(lines) + f"\n.ends {name}")


def ideal_switches(cells, name, devices, switches, ron, roff):
    body = subckt(cells, name)
    edited = body
    for device in devices:
        edited = re.sub(rf"^{device} \S+ (\S+) \S+ ", rf"{device} dmy \1 dmy ", edited, flags=re.M)
    lines = [f"S_{i}_{a}_{b} {a} {b} {gate} 0 swid" for i, (a, b, gate) in enumerate(switches)]
    lines += ["V_dmy dmy 0 0.9", f".model swid sw vt=0.9 vh=0.01 ron={ron} roff={roff}"]
    return cells.replace(body, add_lines(edited, name, lines))


def mirror_caps(body, selected):
    """Set each phase line's coupling to both nodes of a pair to the mean of the two."""
    lines = body.split("\n")
    found = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 4 and fields[0].startswith("C"):
            for group in selected:
                for node in GROUPS[group]:
                    for phase in PHASES:
                        if {fields[1], fields[2]} == {node, phase}:
                            found[(group, phase, node)] = (index, float(fields[3]))
    for group in selected:
        for phase in PHASES:
            keys = [(group, phase, node) for node in GROUPS[group] if (group, phase, node) in found]
            if len(keys) == 2:
                mean = sum(found[key][1] for key in keys) / 2
                for key in keys:
                    fields = lines[found[key][0]].split()
                    fields[3] = f"{mean:g}"
                    lines[found[key][0]] = " ".join(fields)
    return "\n".join(lines)


def mirror_every_cap(body, only=None):
    """Replace every capacitor by the mean of it and its mirror, p and n nets swapped.

    With only (a pair of nets), just the capacitors that touch one of them.
    """
    swap = {}
    for a, b in PAIRS:
        swap[a], swap[b] = b, a
    kept, caps = [], {}
    for line in body.split("\n"):
        fields = line.split()
        if fields and fields[0].startswith("C"):
            key = tuple(sorted((fields[1], fields[2])))
            caps[key] = caps.get(key, 0.0) + float(fields[3])
        else:
            kept.append(line)
    mirrored = {}
    for (a, b), value in caps.items():
        image = tuple(sorted((swap.get(a, a), swap.get(b, b))))
        touches = only is None or a in only or b in only
        mirrored[(a, b)] = (value + caps.get(image, 0.0)) / 2 if image != (a, b) and touches else value
    for (a, b), value in caps.items():
        image = tuple(sorted((swap.get(a, a), swap.get(b, b))))
        if image not in caps and (only is None or a in only or b in only) and image != (a, b):
            mirrored[image] = value / 2
    added = [f"Csym{i} {a} {b} {value:g}" for i, ((a, b), value) in enumerate(sorted(mirrored.items()))]
    return "\n".join(kept[:-1] + added + kept[-1:])


def make(source, target, variants):
    deck = (source / "run.sp").read_text()
    cells = (source / "cells.spice").read_text()
    deck = re.sub(r"^save .*$", SAVES, deck, flags=re.M)
    deck = deck.replace("wrdata chop.txt vout vint", "wrdata chop.txt vout vint\n" + EXTRA)
    rrl_line = re.search(r"^xrrl .*$", deck, flags=re.M).group(0)
    new_line, buffers = rrl_line, []
    for variant in variants:
        if variant == "base":
            pass
        elif variant == "nominal":
            deck = deck.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
        elif variant in ("iso_bias", "iso_out", "iso_sp", "iso_phase"):
            nets = {"iso_bias": ("vbn", "vbp", "vcn", "vcp"), "iso_out": ("outp", "outn"), "iso_sp": ("sp", "sn"),
                    "iso_phase": PHASES + ("int_rst", "int_rst_b", "cint_on", "cint_on_b")}[variant]
            fields = new_line.split()
            fields = [fields[0]] + [f"{f}_r" if f in nets else f for f in fields[1:]]
            new_line = " ".join(fields)
            buffers += [f"e_{net} {net}_r 0 {net} 0 1" for net in nets]
        elif variant == "gm3_frozen":
            body = subckt(cells, "espalto_rrl")
            edited = re.sub(r"^(XMgm3_p foldp) hold_p ", r"\1 g3_p ", body, flags=re.M)
            edited = re.sub(r"^(XMgm3_n foldn) hold_n ", r"\1 g3_n ", edited, flags=re.M)
            edited = add_lines(edited, "espalto_rrl", [
                "E_g3p g3x_p 0 hold_p 0 1", "E_g3n g3x_n 0 hold_n 0 1",
                "S_g3p g3x_p g3_p frz 0 swfrz", "S_g3n g3x_n g3_n frz 0 swfrz",
                "C_g3p g3_p 0 1n", "C_g3n g3_n 0 1n", "V_frz frz 0 pwl(0 1 150u 1 150.01u 0)",
                ".model swfrz sw vt=0.5 vh=0.1 ron=10 roff=1e16"])
            cells = cells.replace(body, edited)
        elif variant == "ch3_hold":
            body = subckt(cells, "espalto_rrl")
            edited = body
            for device, gate in (("XMNch3_pp", "ph1"), ("XMPch3_pp", "ph1_b"), ("XMNch3_nn", "ph1"),
                                 ("XMPch3_nn", "ph1_b"), ("XMNch3_pn", "ph2"), ("XMPch3_pn", "ph2_b"),
                                 ("XMNch3_np", "ph2"), ("XMPch3_np", "ph2_b")):
                edited = re.sub(rf"^({device} \S+) {gate} ", rf"\1 {gate}_c ", edited, flags=re.M)
            edited = add_lines(edited, "espalto_rrl", [
                "B_ph1c ph1_c 0 V = time < 150u ? v(ph1) : 1.8", "B_ph1bc ph1_b_c 0 V = time < 150u ? v(ph1_b) : 0",
                "B_ph2c ph2_c 0 V = time < 150u ? v(ph2) : 0", "B_ph2bc ph2_b_c 0 V = time < 150u ? v(ph2_b) : 1.8"])
            cells = cells.replace(body, edited)
        elif variant in ("ch1_ideal", "ch2_ideal"):
            devices, switches = CH1 if variant == "ch1_ideal" else CH2
            cells = ideal_switches(cells, "espalto_input_stage", devices, switches, "1k", "1e13")
        elif variant == "input_sch":
            body = subckt(cells, "espalto_input_stage")
            schematic = (Path(__file__).resolve().parents[1] / "build/xschem/espalto_input_stage.spice").read_text()
            cells = cells.replace(body, re.search(r"\.subckt espalto_input_stage .*?\.ends", schematic,
                                                  flags=re.S).group(0) + " espalto_input_stage")
        elif variant == "nocap":
            body = subckt(cells, "espalto_input_stage")
            cells = cells.replace(body, "\n".join(l for l in body.split("\n") if not l.startswith("C")))
        elif variant == "sym_every":
            body = subckt(cells, "espalto_input_stage")
            cells = cells.replace(body, mirror_every_cap(body))
        elif variant.startswith("symnode_"):
            body = subckt(cells, "espalto_input_stage")
            cells = cells.replace(body, mirror_every_cap(body, GROUPS[variant[8:]]))
        elif variant.startswith("sym_"):
            group = variant[4:]
            body = subckt(cells, "espalto_input_stage")
            cells = cells.replace(body, mirror_caps(body, list(GROUPS) if group == "all" else [group]))
        elif variant == "null_ideal":
            body = subckt(cells, "espalto_rrl")
            edited = re.sub(r"^(XMota_ref_n ota_mirror_n) vref ", r"\1 ref_null ", body, flags=re.M)
            edited = add_lines(edited, "espalto_rrl", ["G_null 0 ref_null sum_p sum_n 1e-6",
                                                       "C_null ref_null vref 10p", "R_null ref_null vref 1e9"])
            cells = cells.replace(body, edited)
        elif variant.startswith("static="):
            body = subckt(cells, "espalto_rrl")
            edited = re.sub(r"^(XMota_ref_n ota_mirror_n) vref ", r"\1 ref_static ", body, flags=re.M)
            edited = add_lines(edited, "espalto_rrl", ["E_static ref_sx 0 vref 0 1",
                                                       f"V_static ref_static ref_sx {float(variant[7:])}"])
            cells = cells.replace(body, edited)
        elif variant == "ideal_sw":
            body = subckt(cells, "espalto_rrl")
            names = {}
            for line in body.split("\n"):
                match = re.match(r"^XMN((?:rst|hold|iso)_\w+) (\S+) (\S+) (\S+) ", line)
                if match:
                    names[match.group(1)] = (match.group(2), match.group(4), match.group(3))
            devices = [f"XM{kind}{name}" for name in names for kind in "NP"]
            cells = ideal_switches(cells, "espalto_rrl", devices, list(names.values()), "2k", "1e14")
        elif variant.startswith("inject="):
            stage = re.search(r"^xinput vdd vss sp sn .*$", deck, flags=re.M).group(0)
            deck = deck.replace(stage, f"{stage}\nCinj_sp sp ph1 {variant[7:]}")
        else:
            sys.exit(f"unknown variant {variant}")
    deck = deck.replace(rrl_line, "\n".join([new_line] + buffers))
    target.mkdir(parents=True, exist_ok=True)
    (target / "run.sp").write_text(deck)
    (target / "cells.spice").write_text(cells)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    make(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3:])
