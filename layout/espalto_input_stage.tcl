# Espalto input stage layout

set cell espalto_input_stage
set out build/layout
file mkdir $out

# Every row is centred on x = 0. Device S/D contacts and gate pads drop m1
# risers into the channel of m2 tracks above (gates) or below (S/D and ring
# ties) the row. Vertical m3 trunks join the tracks of one net and carry the
# ports to the top edge.

set track_pitch 0.6
set channel_margin 1.0

# Snap a value in um to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] \
        [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] \
        [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

# Trunk columns of m3, mirrored about the centre line
# Each chopper phase gets a trunk on both sides, because a single trunk beside the
# centre couples more to one summing node than to its mirror and leaves an offset.
set trunk_x [dict create]
foreach {net columns} {
    tail 0  ph1 {-1 1}  ph2 {-2 2}  ph1_b {-3 3}  ph2_b {-4 4}  vbn -5  vcmfb 5
    vbp -6  vcp 6  vcn -7  pd 7  gp -8  gn 8  sp -9  sn 9
    foldp -10  foldn 10  o1p -11  o1n 11  mp -12  mn 12  kp -13  kn 13
    vdd -14  vss 14
} {
    set xs {}
    foreach column $columns {lappend xs [expr {0.8 * $column}]}
    dict set trunk_x $net $xs
}

# Device rows, top to bottom
# Each row: name, device, parameters, S/D nets by contact, gate nets by
# finger (or bars), ring net, and the contact and finger positions.
# Shared-diffusion arrays place contact k at (k - nf/2) * (l + 0.29) and
# finger j at (j + 0.5 - nf/2) * (l + 0.29). Split arrays (doverlap 0) put
# two contacts at +-offset around each finger centre.
proc shared_contacts {nf l} {
    set pitch [expr {$l + 0.29}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {($k - $nf / 2.0) * $pitch}]
    }
    return $xs
}

proc shared_fingers {nf l} {
    set pitch [expr {$l + 0.29}]
    set xs {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend xs [expr {($j + 0.5 - $nf / 2.0) * $pitch}]
    }
    return $xs
}

proc split_fingers {nf pitch} {
    set xs {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend xs [expr {($j + 0.5 - $nf / 2.0) * $pitch}]
    }
    return $xs
}

proc split_contacts {fingers offset} {
    set xs {}
    foreach x $fingers {
        lappend xs [expr {$x - $offset}] [expr {$x + $offset}]
    }
    return $xs
}

set rows {}

# Fold sources MF1 (foldp) and MF2 (foldn), 8 fingers each, dummies at both ends
set fingers [shared_fingers 18 2]
lappend rows [dict create name fold device sky130_fd_pr__pfet_01v8 type p \
    params {w 6 l 2 nf 18} w 6 l 2 \
    contacts [shared_contacts 18 2] \
    sd {vdd vdd foldp vdd foldn vdd foldp vdd foldn vdd foldn vdd foldp vdd foldn vdd foldp vdd vdd} \
    pads $fingers \
    bars [list [list vbp 1 16 0.0]] \
    gates [list [list vdd 0] [list vdd 17]] \
    ring vdd ring_x 21.18]

# PMOS cascodes MK1 (two fingers) and MK2 (two fingers)
set fingers [split_fingers 4 1.36]
lappend rows [dict create name cascode_p device sky130_fd_pr__pfet_01v8_lvt type p \
    params {w 8 l 0.5 nf 4 doverlap 0} w 8 l 0.5 \
    contacts [split_contacts $fingers 0.395] \
    sd {foldp o1p o1p foldp foldn o1n o1n foldn} \
    pads $fingers \
    bars [list [list vcp 0 3 0.0]] \
    gates {} \
    ring vdd ring_x 3.005]

# CH2 PMOS switches MD1P MD4P | MD3P MD2P
set fingers [split_fingers 4 1.05]
lappend rows [dict create name ch2_p device sky130_fd_pr__pfet_01v8 type p \
    params {w 2 l 0.15 nf 4 doverlap 0 min_allc 0} w 2 l 0.15 \
    contacts [split_contacts $fingers 0.24] \
    sd {o1p mp mp o1n o1p mn mn o1n} \
    pads $fingers bars {} \
    gates [list [list ph1_b 0] [list ph2_b 1] [list ph2_b 2] [list ph1_b 3]] \
    ring vdd ring_x 2.385]

# CH1 PMOS switches MC1P MC4P | MC3P MC2P
lappend rows [dict create name ch1_p device sky130_fd_pr__pfet_01v8 type p \
    params {w 6 l 0.15 nf 4 doverlap 0 min_allc 0} w 6 l 0.15 \
    contacts [split_contacts $fingers 0.24] \
    sd {sp gp gp sn sp gn gn sn} \
    pads $fingers bars {} \
    gates [list [list ph1_b 0] [list ph2_b 1] [list ph2_b 2] [list ph1_b 3]] \
    ring vdd ring_x 2.385]

# CH1 native switches MC1N MC4N | MC3N MC2N in one thick-oxide region
set fingers [split_fingers 4 1.38]
lappend rows [dict create name ch1_n device sky130_fd_pr__nfet_03v3_nvt type nvt \
    params {w 6 l 0.5 nf 4 doverlap 0} w 6 l 0.5 \
    contacts [split_contacts $fingers 0.395] \
    sd {sp gp gp sn sp gn gn sn} \
    pads $fingers bars {} \
    gates [list [list ph1 0] [list ph2 1] [list ph2 2] [list ph1 3]] \
    ring vss ring_x 3.135]

# Input pair, upper row: MI2 halves left, MI1 halves right
# The dummies have gate, source and drain on tail, so they carry no current.
set fingers [shared_fingers 14 0.5]
lappend rows [dict create name pair_upper device sky130_fd_pr__nfet_01v8_lvt type n \
    params {w 5 l 0.5 nf 14} w 5 l 0.5 \
    contacts [shared_contacts 14 0.5] \
    sd {tail tail foldn tail foldn tail foldn tail foldp tail foldp tail foldp tail tail} \
    pads $fingers \
    bars [list [list gn 1 6 -2.37] [list gp 7 12 2.37]] \
    gates [list [list tail 0] [list tail 13]] \
    ring vss ring_x 6.1]

# Input pair, lower row: MI1 halves left, MI2 halves right
lappend rows [dict create name pair_lower device sky130_fd_pr__nfet_01v8_lvt type n \
    params {w 5 l 0.5 nf 14} w 5 l 0.5 \
    contacts [shared_contacts 14 0.5] \
    sd {tail tail foldp tail foldp tail foldp tail foldn tail foldn tail foldn tail tail} \
    pads $fingers \
    bars [list [list gp 1 6 -2.37] [list gn 7 12 2.37]] \
    gates [list [list tail 0] [list tail 13]] \
    ring vss ring_x 6.1]

# Tail MT, 4 fingers, dummies at both ends
lappend rows [dict create name tail device sky130_fd_pr__nfet_01v8 type n \
    params {w 7 l 1 nf 6} w 7 l 1 \
    contacts [shared_contacts 6 1] \
    sd {vss vss tail vss tail vss vss} \
    pads [shared_fingers 6 1] \
    bars [list [list vbn 1 4 0.0]] \
    gates [list [list vss 0] [list vss 5]] \
    ring vss ring_x 4.44]

# NMOS cascodes MQ1 | MQ2, dummies at both ends
set fingers [split_fingers 4 1.36]
lappend rows [dict create name cascode_n device sky130_fd_pr__nfet_01v8 type n \
    params {w 4 l 0.5 nf 4 doverlap 0} w 4 l 0.5 \
    contacts [split_contacts $fingers 0.395] \
    sd {vss vss o1p kp kn o1n vss vss} \
    pads $fingers \
    bars [list [list vcn 1 2 0.0]] \
    gates [list [list vss 0] [list vss 3]] \
    ring vss ring_x 3.005]

# CH2 NMOS switches MD1N MD4N | MD3N MD2N
set fingers [split_fingers 4 1.05]
lappend rows [dict create name ch2_n device sky130_fd_pr__nfet_01v8 type n \
    params {w 2 l 0.15 nf 4 doverlap 0 min_allc 0} w 2 l 0.15 \
    contacts [split_contacts $fingers 0.24] \
    sd {o1p mp mp o1n o1p mn mn o1n} \
    pads $fingers bars {} \
    gates [list [list ph1 0] [list ph2 1] [list ph2 2] [list ph1 3]] \
    ring vss ring_x 2.385]

# Power-down switches MZ1 MZ3 | MZ4 MZ2
lappend rows [dict create name powerdown device sky130_fd_pr__nfet_01v8 type n \
    params {w 0.5 l 0.15 nf 4 doverlap 0 min_allc 0} w 0.5 l 0.15 \
    contacts [split_contacts $fingers 0.24] \
    sd {o1p vss mp vss vss mn vss o1n} \
    pads $fingers \
    bars [list [list pd 0 3 0.0]] \
    gates {} \
    ring vss ring_x 2.385]

# Sinks: MR1 and MR2 as five 1.6 um fingers each, MS1 and MS2 in the middle
lappend rows [dict create name sink device sky130_fd_pr__nfet_01v8 type n \
    params {w 1.6 l 4 nf 14} w 1.6 l 4 \
    contacts [shared_contacts 14 4] \
    sd {vss vss kp vss kn vss kp vss kn vss kp vss kn vss vss} \
    pads [shared_fingers 14 4] \
    bars [list [list vcmfb 1 5 -15.015] [list vbn 6 7 0.0] [list vcmfb 8 12 15.015]] \
    gates [list [list vss 0] [list vss 13]] \
    ring vss ring_x 30.6]

# Channel tracks, top to bottom. The upper group takes the S/D and ring
# risers of the row above, the lower group the gate risers of the row below.
# A supply track ends each upper group above a clock track, because the clock would
# otherwise lie next to one of a pair of signal tracks and couple to it alone.
set channels {
    {{} {vbp vdd}}
    {{vdd foldp foldn} {vcp}}
    {{foldp foldn o1p o1n vdd} {ph1_b ph2_b}}
    {{o1p mp mn o1n vdd} {ph1_b ph2_b}}
    {{sp gp gn sn vdd} {ph1 ph2}}
    {{sp gp gn sn vss} {gn gp tail}}
    {{vss tail foldn foldp} {gp gn tail}}
    {{vss tail foldp foldn} {vbn vss}}
    {{vss tail} {vcn vss}}
    {{o1p kp kn o1n vss} {ph1 ph2}}
    {{o1p mp mn o1n vss} {pd}}
    {{vss o1p mp mn o1n} {vbn vcmfb vss}}
    {{vss kp kn} {}}
}

# Vertical extents of each device, relative to its origin
proc row_geometry {row} {
    set w [dict get $row w]
    switch [dict get $row type] {
        p   {set strip_top [expr {$w / 2.0 - 0.18}];  set pad_gap 0.205; set ring [expr {$w / 2.0 + 0.74}]}
        n   {set strip_top [expr {$w / 2.0 - 0.155}]; set pad_gap 0.16;  set ring [expr {$w / 2.0 + 0.715}]}
        nvt {set strip_top [expr {$w / 2.0 - 0.155}]; set pad_gap 0.16;  set ring [expr {$w / 2.0 + 0.895}]}
    }
    set pad_bottom [expr {$strip_top + $pad_gap}]
    return [list [expr {$strip_top - $w}] $strip_top $pad_bottom [expr {$pad_bottom + 0.23}] $ring]
}

cellname create $cell
load $cell
box values 0 0 0 0

# Place tracks and rows from the top down
set track_y [dict create]
set y [expr {-$channel_margin}]
set y_top 0.0
set row_y {}
for {set index 0} {$index < [llength $channels]} {incr index} {
    lassign [lindex $channels $index] upper lower
    set group 0
    foreach nets [list $upper $lower] {
        foreach net $nets {
            dict set track_y $index $group $net $y
            set y [expr {$y - $track_pitch}]
        }
        incr group
    }
    if {$index < [llength $rows]} {
        set row [lindex $rows $index]
        lassign [row_geometry $row] strip_bottom strip_top pad_bottom pad_top ring
        set y [expr {$y + $track_pitch - $channel_margin - $ring}]
        lappend row_y $y
        set y [expr {$y - $ring - $channel_margin}]
    }
}
set y_bottom [expr {$y + $track_pitch - $channel_margin}]

# Collect risers as {channel group net x from_y to_y}
set risers {}
for {set index 0} {$index < [llength $rows]} {incr index} {
    set row [lindex $rows $index]
    set y0 [lindex $row_y $index]
    lassign [row_geometry $row] strip_bottom strip_top pad_bottom pad_top ring
    set contacts [dict get $row contacts]
    set pads [dict get $row pads]
    set l [dict get $row l]
    set pad_width [expr {max($l - 0.04, 0.29)}]

    # Place the device
    set gencell [magic::gencell_makecell sky130::[dict get $row device] \
        topc 1 botc 0 guard 1 viagl 100 viagr 100 viagt 0 viagb 0 \
        {*}[dict get $row params]]
    box values 0um [um $y0] 0um [um $y0]
    getcell $gencell child 0 0
    identify [dict get $row name]

    # S/D risers into the channel below
    foreach x $contacts net [dict get $row sd] {
        lappend risers [list [expr {$index + 1}] 0 $net $x [expr {$y0 + $strip_bottom}]]
    }

    # Ring ties on both sides
    set ring_x [dict get $row ring_x]
    foreach x [list [expr {-$ring_x}] $ring_x] {
        lappend risers [list [expr {$index + 1}] 0 [dict get $row ring] $x \
            [expr {$y0 - $ring + 0.11}]]
    }

    # Gate bars join the pads of one net
    foreach bar [dict get $row bars] {
        lassign $bar net first last x
        set x1 [expr {[lindex $pads $first] - $pad_width / 2.0}]
        set x2 [expr {[lindex $pads $last] + $pad_width / 2.0}]
        rect m1 $x1 [expr {$y0 + $pad_bottom}] $x2 [expr {$y0 + $pad_top}]
        lappend risers [list $index 1 $net $x [expr {$y0 + $pad_top}]]
    }

    # Single gates and dummy gates
    foreach gate [dict get $row gates] {
        lassign $gate net finger
        lappend risers [list $index 1 $net [lindex $pads $finger] [expr {$y0 + $pad_top}]]
    }
}

# Paint risers, tracks and trunks
set track_span [dict create]
foreach riser $risers {
    lassign $riser index group net x from_y
    set ty [dict get $track_y $index $group $net]
    if {$ty < $from_y} {
        rect m1 [expr {$x - 0.115}] [expr {$ty - 0.13}] [expr {$x + 0.115}] $from_y
    } else {
        rect m1 [expr {$x - 0.115}] $from_y [expr {$x + 0.115}] [expr {$ty + 0.13}]
    }
    via1 $x $ty
    dict lappend track_span "$index $group $net" $x
}

set trunk_span [dict create]
dict for {key xs} $track_span {
    lassign $key index group net
    set ty [dict get $track_y $index $group $net]
    set txs [dict get $trunk_x $net]
    set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.18, [tcl::mathfunc::min {*}$txs] - 0.2)}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.18, [tcl::mathfunc::max {*}$txs] + 0.2)}]
    rect m2 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
    foreach tx $txs {via2 $tx $ty}
    dict lappend trunk_span $net $ty
}

# Ports in the schematic's order, labelled on the trunks at the top edge
set ports {vdd vss sp sn ph1 ph1_b ph2 ph2_b pd vbn vbp vcn vcp vcmfb foldp foldn mp mn}
set y_top [expr {$channel_margin}]
dict for {net ys} $trunk_span {
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$net in $ports} {set y2 $y_top}
    foreach tx [dict get $trunk_x $net] {
        rect m3 [expr {$tx - 0.2}] $y1 [expr {$tx + 0.2}] $y2
    }
}
set index 1
foreach net $ports {
    set tx [lindex [dict get $trunk_x $net] 0]
    box values [um [expr {$tx - 0.2}]] [um [expr {$y_top - 0.4}]] [um [expr {$tx + 0.2}]] [um $y_top]
    label $net n metal3
    port make $index
    incr index
}

# Write the layout
select top cell
set size {}
foreach value [box values] {lappend size [format %.3f [magic::i2u $value]]}
puts "espalto_input_stage: bounding box $size um"
gds write $out/$cell.gds
puts "espalto_input_stage: wrote $out/$cell.gds"
quit -noprompt
