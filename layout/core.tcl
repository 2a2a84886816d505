# device sizes, each as its ip/ file gives it (w per finger in um)

# ip/input_pair.sp
set size(m1) {w 5 l 0.15 fingers 10}
set size(m2) {w 5 l 0.15 fingers 30}
set size(c1) {w 30 l 30}
set size(c2) {w 30 l 30}
set size(c5a) {w 30 l 30}
set size(c5b) {w 30 l 30}
set size(cvb1) {w 30 l 30}
set size(rin) {w 0.69 l 3.13}

# ip/replica.sp
set size(m1r) {w 5 l 0.15 fingers 5}
set size(m2r) {w 5 l 0.15 fingers 15}

# ip/gain_stage.sp
set size(m3d) {w 1 l 0.15 fingers 1}
set size(r3) {w 0.35 l 19.13}
set size(m3) {w 1 l 0.15 fingers 48}
set size(m4) {w 5 l 0.15 fingers 24}
set size(r4) {w 0.35 l 49.29}
set size(c4) {w 6.92 l 6.92}
set size(c7) {w 27.24 l 27.24}
set size(cy) {w 19 l 19}

# ip/buffer.sp
set size(c8) {w 22.21 l 22.21}
set size(r6) {w 0.35 l 19.13}
set size(m6) {w 5 l 0.15 fingers 24}
set size(rd) {w 5.73 l 2.1 count 4}
set size(cf) {w 22.21 l 22.21}
set size(m5d) {w 2 l 0.3 fingers 1}
set size(r5) {w 0.35 l 19.13}
set size(m5) {w 2 l 0.3 fingers 100}
set size(couta) {w 30 l 30}
set size(coutb) {w 30 l 30}
set size(rout) {w 0.69 l 3.13}

# layout choices
set strap 3.0
set replica_per_row 5
# each pfet row carries a third of the pair current, so its buses need not be strap wide
set row_bus 1.0
set fingers_per_row 32
set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

proc size {device key} {
    global size
    return [dict get $size($device) $key]
}

# geometry helpers, all in um on the 5 nm grid

namespace eval draw {}

proc draw::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    set left [draw::snap [expr {min($x1, $x2)}]]
    set right [draw::snap [expr {max($x1, $x2)}]]
    set bottom [draw::snap [expr {min($y1, $y2)}]]
    set top [draw::snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc draw::square {layer x y half} {
    draw::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a wire of the given width along a straight line
proc draw::wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        draw::rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } elseif {$y1 == $y2} {
        draw::rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        error "wire from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# contacts and their metal pads
namespace eval draw {
    variable cells {}
    variable strap_share 0.5
    variable cut {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    variable below {mcon li via1 m1 via2 m2 via3 m3}
    variable above {mcon m1 via1 m2 via2 m3 via3 m4}
    variable enclosure {li 0.0 m1 0.06 m2 0.06 m3 0.11 m4 0.11}
}

# a contact of at least the given size; Magic cuts a large one into an array
proc draw::via {name x y {size 0}} {
    variable cut
    variable below
    variable above
    variable enclosure
    set half [expr {max([dict get $cut $name], $size) / 2.0}]
    foreach layer [list [dict get $below $name] [dict get $above $name]] {
        if {$layer ne "li"} {
            draw::square $layer $x $y [expr {$half + [dict get $enclosure $layer]}]
        }
    }
    draw::square $name $x $y $half
}

# a stack of vias from one metal up to another
proc draw::stack {from to x y {size 0}} {
    set order {li m1 m2 m3 m4}
    set names {mcon via1 via2 via3}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    for {set index $first} {$index < $last} {incr index} {
        draw::via [lindex $names $index] $x $y $size
    }
}

proc draw::label_port {name layer x1 y1 x2 y2 side} {
    draw::rect $layer $x1 $y1 $x2 $y2
    box values [draw::snap $x1]um [draw::snap $y1]um [draw::snap $x2]um [draw::snap $y2]um
    label $name $side $layer
    port make
}

# device cells from the kit's generators, one per size

proc draw::device_cell {type w l} {
    variable cells
    set key "$type $w $l"
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set generator sky130::sky130_fd_pr__${type}_01v8
    set parameters [dict merge [${generator}_defaults] [list w $w l $l nf 1 m 1 guard 0 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]]
    box values 0 0 0 0
    set instance unit_[dict size $cells]
    magic::gencell $generator $instance {*}$parameters
    dict set cells $key [instance list celldef $instance]
    select cell $instance
    delete
    select clear
    return [dict get $cells $key]
}

# a device of several fingers sharing diffusion: its cell and the pitch of its contact
# columns, which the generator's bounding box gives (the pfet's well reaches 0.18 um further)
proc draw::shared_cell {type w l fingers} {
    variable cells
    set key "$type $w $l $fingers"
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set generator sky130::sky130_fd_pr__${type}_01v8
    set parameters [dict merge [${generator}_defaults] [list w $w l $l nf $fingers m 1 guard 0 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]]
    box values 0 0 0 0
    set instance unit_[dict size $cells]
    magic::gencell $generator $instance {*}$parameters
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set width [expr {[magic::i2u [expr {$x2 - $x1}]] - 0.29 - ($type eq "pfet" ? 0.36 : 0.0)}]
    dict set cells $key [list [instance list celldef $instance] [expr {$width / $fingers}]]
    delete
    select clear
    return [dict get $cells $key]
}

proc draw::place {cell x y} {
    getcell $cell child 0 0 parent [draw::snap $x]um [draw::snap $y]um
}

# right edge of the ring of a draw::transistor block's first, widest row
proc draw::block_right {type w l fingers per_row x0} {
    lassign [draw::shared_cell $type $w $l [expr {min($fingers, $per_row)}]] cell pitch
    return [expr {$x0 + min($fingers, $per_row) * $pitch + 0.145 + 0.55}]
}

# height of a draw::transistor block up to the top of its last drain bus
proc draw::block_height {type w fingers per_row strap} {
    set rows [expr {($fingers + $per_row - 1) / $per_row}]
    set half [expr {$w / 2.0 + [draw::gate_offset $type] + 0.7}]
    return [expr {2 * $half + 1.55 + 2 * $strap + ($rows - 1) * (2 * $half + 2.7 + 2 * $strap)}]
}

proc draw::gate_offset {type} {
    return [expr {$type eq "nfet" ? 0.275 : 0.32}]
}

# a guard ring round a row: a p+ ring for nfets, an n-tap ring in the row's well for pfets.
# metal says which long sides get met1 (both, drain or none; the drain side faces side). A
# side without it stays in local interconnect, which keeps the buses and gate straps beside
# it off a met1 rail
proc draw::guard_ring {type ring_left ring_right yc ring_y side {metal both}} {
    if {$type eq "nfet"} {
        set ring [dict create plus_diff_type psd plus_contact_type psc sub_type psub]
    } else {
        set ring [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]
    }
    set drain [expr {$metal ne "none"}]
    set source [expr {$metal eq "both"}]
    set top [expr {($side > 0 ? $drain : $source) ? 80 : 0}]
    set bottom [expr {($side > 0 ? $source : $drain) ? 80 : 0}]
    set ring [dict merge $sky130::ruleset $ring [dict create viagl 80 viagt $top viagb $bottom viagr 0 full_metal 1]]
    set ring_x [expr {($ring_left + $ring_right) / 2.0}]
    box values [draw::snap $ring_x]um [draw::snap $yc]um [draw::snap $ring_x]um [draw::snap $yc]um
    sky130::guard_ring [draw::snap [expr {$ring_right - $ring_left}]] [draw::snap [expr {2 * $ring_y}]] $ring
    if {$type eq "pfet"} {
        draw::rect nwell [expr {$ring_left - 0.5}] [expr {$yc - $ring_y - 0.5}] [expr {$ring_right + 0.5}] [expr {$yc + $ring_y + 0.5}]
    }
    if {$drain} {
        draw::wire m1 $ring_left [expr {$yc + $side * $ring_y}] $ring_right [expr {$yc + $side * $ring_y}] 0.29
    }
    if {$source} {
        draw::wire m1 $ring_left [expr {$yc - $side * $ring_y}] $ring_right [expr {$yc - $side * $ring_y}] 0.29
    }
}

# a row of single-finger units between dummies, in its own guard ring
#
# kinds: A and B are the two devices, D a dummy. Drains of A reach the drain bus on the
# drain side (side = +1 is up) and sources of A the source bus opposite. B is turned round:
# its drains reach an outer met3 bus beyond the source bus, and its sources a met3 bus of
# its own beyond the drain bus. Gates of A are strapped on the
# source side and those of B on the drain side, both leaving the ring to the right.
# Successive A units are mirrored, so that facing contacts of neighbours are drain and
# drain or source and source, and successive B units are mirrored too, so that each
# orientation of either device lies symmetric about the row's centre.

proc draw::finger_row {type w l kinds side x0 yc drain_width source_width replica_width} {
    set cell [draw::device_cell $type $w $l]
    set half [expr {$w / 2.0}]
    set contact [expr {$l / 2.0 + 0.145}]
    set diffusion [expr {$l / 2.0 + 0.29}]
    set pitch [draw::snap [expr {2 * $diffusion + 0.5}]]
    set gate [expr {$half + [draw::gate_offset $type]}]
    set ring_y [expr {$gate + 0.7}]
    set count [llength $kinds]
    set ring_left [expr {$x0 - $diffusion - 0.55}]
    set ring_right [expr {$x0 + ($count - 1) * $pitch + $diffusion + 0.55}]

    set drain_bus [list [expr {$yc + $side * ($ring_y + 0.6)}] [expr {$yc + $side * ($ring_y + 0.6 + $drain_width)}]]
    set source_bus [list [expr {$yc - $side * ($ring_y + 0.6)}] [expr {$yc - $side * ($ring_y + 0.6 + $source_width)}]]
    set outer_bus [list [expr {$yc - $side * ($ring_y + 1.1 + $source_width)}] [expr {$yc - $side * ($ring_y + 2.1 + $source_width)}]]
    set replica_bus [list [expr {$yc + $side * ($ring_y + 1.1 + $drain_width)}] [expr {$yc + $side * ($ring_y + 1.1 + $drain_width + $replica_width)}]]

    draw::guard_ring $type $ring_left $ring_right $yc $ring_y $side both

    set a_drains {}
    set a_sources {}
    set b_drains {}
    set b_sources {}
    set first_active ""
    set a_mirror 0
    set b_mirror 0
    for {set index 0} {$index < $count} {incr index} {
        set kind [lindex $kinds $index]
        set x [expr {$x0 + $index * $pitch}]
        draw::place $cell $x $yc
        if {$kind eq "D"} {
            # dummy: both contacts and the gate on the ring
            set yg [expr {$yc + $side * $gate}]
            set edge [expr {$index == 0 ? $ring_left : $ring_right}]
            draw::rect li $edge [expr {$yg - 0.085}] [expr {$x + ($index == 0 ? $contact + 0.085 : -$contact - 0.085)}] [expr {$yg + 0.085}]
            foreach column [list [expr {$x - $contact}] [expr {$x + $contact}]] {
                draw::rect li [expr {$column - 0.085}] [expr {$yc + $side * ($half - 0.1)}] [expr {$column + 0.085}] $yg
            }
            continue
        }
        if {$first_active eq ""} {set first_active $x}

        # the column that leaves toward the drain side, and the one toward the source side
        if {$kind eq "A"} {
            set mirror $a_mirror
            set a_mirror [expr {!$a_mirror}]
        } else {
            set mirror $b_mirror
            set b_mirror [expr {!$b_mirror}]
        }
        set up [expr {$x + ($mirror ? $contact : -$contact)}]
        set down [expr {$x + ($mirror ? -$contact : $contact)}]

        # met1 over the whole of each column, with two vias at the end that leaves the row
        foreach {column direction} [list $up $side $down [expr {-$side}]] {
            draw::rect mcon [expr {$column - 0.085}] [expr {$yc - ($half - 0.07)}] [expr {$column + 0.085}] [expr {$yc + ($half - 0.07)}]
            draw::rect m1 [expr {$column - 0.115}] [expr {$yc - ($half - 0.01)}] [expr {$column + 0.115}] [expr {$yc + ($half - 0.01)}]
            draw::rect via1 [expr {$column - 0.13}] [expr {$yc + $direction * ($half - 0.83)}] [expr {$column + 0.13}] [expr {$yc + $direction * ($half - 0.05)}]
        }

        # gate contact
        set gate_side [expr {$kind eq "A" ? -$side : $side}]
        draw::square mcon $x [expr {$yc + $gate_side * $gate}] 0.085

        if {$kind eq "A"} {
            draw::wire m2 $up [expr {$yc + $side * ($half - 0.9)}] $up [expr {$yc + $side * ($ring_y + 0.7)}] 0.32
            draw::wire m2 $down [expr {$yc - $side * ($half - 0.9)}] $down [expr {$yc - $side * ($ring_y + 0.7)}] 0.32
            lappend a_drains $up
            lappend a_sources $down
        } else {
            # sources over the drain bus on met3 to their own bus, drains over the source bus to the
            # outer bus. The sources change layer through a via array, since a single via2 would
            # put 3.4 ohm in series with every replica finger and none with the pair's
            draw::wire m2 $up [expr {$yc + $side * ($half - 0.9)}] $up [expr {$yc + $side * ($ring_y + 0.34)}] 0.32
            draw::rect via2 [expr {$up - 0.14}] [expr {$yc + $side * ($half + 0.1)}] [expr {$up + 0.14}] [expr {$yc + $side * ($ring_y + 0.3)}]
            draw::wire m3 $up [expr {$yc + $side * ($half + 0.05)}] $up [lindex $replica_bus 1] 0.46
            draw::wire m2 $down [expr {$yc - $side * ($half - 0.9)}] $down [expr {$yc - $side * ($ring_y + 0.34)}] 0.32
            draw::rect via2 [expr {$down - 0.14}] [expr {$yc - $side * ($half + 0.1)}] [expr {$down + 0.14}] [expr {$yc - $side * ($ring_y + 0.3)}]
            draw::wire m3 $down [expr {$yc - $side * ($half + 0.05)}] $down [lindex $outer_bus 1] 0.46
            lappend b_drains $down
            lappend b_sources $up
        }
    }

    # gate straps, leaving the ring to the right
    set exit [expr {$ring_right + 1.0}]
    set a_gate [expr {$yc - $side * $gate}]
    set b_gate [expr {$yc + $side * $gate}]
    draw::wire m1 [expr {$first_active - 0.3}] $a_gate $exit $a_gate 0.29
    if {[llength $b_drains] > 0} {
        draw::wire m1 [expr {$first_active - 0.3}] $b_gate $exit $b_gate 0.29
    }

    # buses over the teeth
    set a_drains [lsort -real $a_drains]
    set a_sources [lsort -real $a_sources]
    set b_drains [lsort -real $b_drains]
    set b_sources [lsort -real $b_sources]
    draw::rect m2 [expr {[lindex $a_drains 0] - 0.16}] {*}[lindex $drain_bus 0] [expr {[lindex $a_drains end] + 0.16}] [lindex $drain_bus 1]
    draw::rect m2 [expr {[lindex $a_sources 0] - 0.16}] [lindex $source_bus 0] [expr {[lindex $a_sources end] + 0.16}] [lindex $source_bus 1]
    if {[llength $b_drains] > 0} {
        draw::rect m3 [expr {[lindex $b_drains 0] - 0.23}] [lindex $outer_bus 0] [expr {[lindex $b_drains end] + 0.23}] [lindex $outer_bus 1]
        draw::rect m3 [expr {[lindex $b_sources 0] - 0.23}] [lindex $replica_bus 0] [expr {[lindex $b_sources end] + 0.23}] [lindex $replica_bus 1]
    }

    return [dict create ring_left $ring_left ring_right $ring_right ring_y $ring_y yc $yc side $side \
        drain_bus $drain_bus outer_bus $outer_bus source_bus $source_bus replica_bus $replica_bus \
        a_gate $a_gate b_gate $b_gate exit $exit \
        drain_left [expr {[lindex $a_drains 0] - 0.16}] drain_right [expr {[lindex $a_drains end] + 0.16}] \
        source_left [expr {[lindex $a_sources 0] - 0.16}] source_right [expr {[lindex $a_sources end] + 0.16}] \
        outer_left [expr {[llength $b_drains] ? [lindex $b_drains 0] - 0.23 : 0}] \
        outer_right [expr {[llength $b_drains] ? [lindex $b_drains end] + 0.23 : 0}] \
        replica_left [expr {[llength $b_sources] ? [lindex $b_sources 0] - 0.23 : 0}] \
        replica_right [expr {[llength $b_sources] ? [lindex $b_sources end] + 0.23 : 0}] \
        top [expr {$yc + $ring_y + 0.5}] bottom [expr {$yc - $ring_y - 0.5}]]
}

# passive cells, placed by their centres

proc draw::capacitor {name w l x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    set half_x [expr {$w / 2.0 + 0.93}]
    set half_y [expr {$l / 2.0 + 0.2}]
    draw::move_instance $name $x $y
    # top plate on met4 over the mim layer, bottom plate on met3 all round
    set top_left [expr {$x - $half_x + 0.4}]
    set top_right [expr {$x + $half_x - 1.86}]
    return [dict create left [expr {$x - $half_x}] right [expr {$x + $half_x}] bottom [expr {$y - $half_y}] top [expr {$y + $half_y}] \
        plate_left $top_left plate_right $top_right plate_bottom [expr {$y - $half_y + 0.4}] plate_top [expr {$y + $half_y - 0.4}] \
        x $x y $y plate_x [expr {($top_left + $top_right) / 2.0}]]
}

proc draw::resistor {name w l x y} {
    set variant [string map {. p} [format %.2f $w]]
    set generator sky130::sky130_fd_pr__res_high_po_[string range $variant end-3 end]
    box values 0 0 0 0
    magic::gencell $generator $name {*}[dict merge [${generator}_defaults] [list w $w l $l guard 0]]
    draw::move_instance $name $x $y
    set end [expr {($l - 0.16) / 2.0 + 1.08}]
    return [dict create x $x top [expr {$y + $end}] bottom [expr {$y - $end}] half [expr {$end + 1.2}]]
}

# gencell leaves its cell at the box; this puts the cell's origin at (x, y)
proc draw::move_instance {name x y} {
    set cell [instance list celldef $name]
    select cell $name
    delete
    select clear
    getcell $cell child 0 0 parent [draw::snap $x]um [draw::snap $y]um
    identify $name
}

# a row of one device's fingers sharing diffusion, drains up, in its own guard ring
#
# x0 is the first contact column, a source. Below the minimum length for gate contacts at
# every finger the generator puts them alternately below (even fingers) and above, so the
# gates are strapped on both sides.

proc draw::shared_row {type w l fingers x0 yc strap} {
    lassign [draw::shared_cell $type $w $l $fingers] cell pitch
    set half [expr {$w / 2.0}]
    set gate [expr {$half + [draw::gate_offset $type]}]
    set ring_y [expr {$gate + 0.7}]
    set x_last [expr {$x0 + $fingers * $pitch}]
    set ring_left [expr {$x0 - 0.145 - 0.55}]
    set ring_right [expr {$x_last + 0.145 + 0.55}]
    draw::place $cell [expr {($x0 + $x_last) / 2.0}] $yc
    draw::guard_ring $type $ring_left $ring_right $yc $ring_y 1 none
    variable strap_share
    set reach [expr {max($strap_share * $w, 0.5)}]
    set alternate [expr {$l < 0.26 && $fingers > 1}]

    set drains {}
    set sources {}
    for {set index 0} {$index <= $fingers} {incr index} {
        set column [expr {$x0 + $index * $pitch}]
        set direction [expr {$index % 2 ? 1 : -1}]
        draw::rect mcon [expr {$column - 0.085}] [expr {$yc + $direction * ($half - $reach + 0.06)}] [expr {$column + 0.085}] [expr {$yc + $direction * ($half - 0.07)}]
        if {$pitch >= 0.46} {
            # a column shared by two fingers carries both currents, so its strap has a via array
            draw::rect m1 [expr {$column - 0.16}] [expr {$yc + $direction * ($half - $reach)}] [expr {$column + 0.16}] [expr {$yc + $direction * ($half - 0.01)}]
            draw::rect via1 [expr {$column - 0.13}] [expr {$yc + $direction * ($half - $reach + 0.06)}] [expr {$column + 0.13}] [expr {$yc + $direction * ($half - 0.07)}]
            draw::wire m2 $column [expr {$yc + $direction * ($half - $reach)}] $column [expr {$yc + $direction * ($ring_y + 0.7)}] 0.32
        } else {
            draw::rect m1 [expr {$column - 0.115}] [expr {$yc + $direction * ($half - $reach)}] [expr {$column + 0.115}] [expr {$yc + $direction * ($half - 0.01)}]
            draw::via via1 $column [expr {$yc + $direction * ($half - 0.2)}]
            draw::wire m2 $column [expr {$yc + $direction * ($half - 0.36)}] $column [expr {$yc + $direction * ($ring_y + 0.7)}] 0.32
        }
        if {$direction > 0} {
            lappend drains $column
        } else {
            lappend sources $column
        }
    }

    # gate contacts and straps, leaving the ring to the right
    set exit [expr {$ring_right + 1.0}]
    set below [expr {$yc - $gate}]
    set above [expr {$yc + $gate}]
    for {set index 0} {$index < $fingers} {incr index} {
        set x [expr {$x0 + ($index + 0.5) * $pitch}]
        draw::square mcon $x [expr {$alternate && $index % 2 ? $above : $below}] 0.085
    }
    draw::wire m1 [expr {$x0 + 0.5 * $pitch - 0.3}] $below $exit $below 0.29
    if {$alternate} {
        draw::wire m1 [expr {$x0 + 1.5 * $pitch - 0.3}] $above $exit $above 0.29
    }

    set drain_bus [list [expr {$yc + $ring_y + 0.6}] [expr {$yc + $ring_y + 0.6 + $strap}]]
    set source_bus [list [expr {$yc - $ring_y - 0.6}] [expr {$yc - $ring_y - 0.6 - $strap}]]
    draw::rect m2 [expr {[lindex $drains 0] - 0.16}] {*}[lindex $drain_bus 0] [expr {[lindex $drains end] + 0.16}] [lindex $drain_bus 1]
    draw::rect m2 [expr {[lindex $sources 0] - 0.16}] [lindex $source_bus 0] [expr {[lindex $sources end] + 0.16}] [lindex $source_bus 1]

    return [dict create ring_left $ring_left ring_right $ring_right ring_y $ring_y yc $yc side 1 \
        drain_bus $drain_bus source_bus $source_bus a_gate $below b_gate [expr {$alternate ? $above : ""}] exit $exit \
        drain_left [expr {[lindex $drains 0] - 0.16}] drain_right [expr {[lindex $drains end] + 0.16}] \
        source_left [expr {[lindex $sources 0] - 0.16}] source_right [expr {[lindex $sources end] + 0.16}] \
        top [expr {$yc + $ring_y + 0.5}] bottom [expr {$yc - $ring_y - 0.5}]]
}

# one transistor in rows of at most a given number of fingers, drains up
#
# drain buses reach a met2 lane right of the rows, gate straps a met3 lane gate_step beyond
# it, and source buses a met2 lane left of the rows; the lanes are as wide as the straps

proc draw::transistor {type w l fingers per_row x0 y0 strap {gate_step 1.0} {tie_source 1} {lane_edge ""}} {
    set rows [expr {($fingers + $per_row - 1) / $per_row}]
    set left $fingers
    set y $y0
    set result [dict create rows {}]
    for {set row 0} {$row < $rows} {incr row} {
        set count [expr {min($per_row, $left)}]
        set left [expr {$left - $count}]
        set half [expr {$w / 2.0 + [draw::gate_offset $type] + 0.7}]
        set yc [expr {$y + $half + 0.95 + $strap}]
        set info [draw::shared_row $type $w $l $count $x0 $yc $strap]
        dict lappend result rows $info
        set y [expr {$yc + $half + 0.95 + $strap + 0.8}]
    }
    set first [lindex [dict get $result rows] 0]
    set last [lindex [dict get $result rows] end]
    set ring_right [dict get $first ring_right]
    if {$lane_edge ne ""} {
        set ring_right [expr {max($ring_right, $lane_edge)}]
    }
    set ring_left [dict get $first ring_left]
    set lane_width $strap
    set drain_lane [expr {$ring_right + 1.0 + $lane_width / 2.0}]
    set gate_lane [expr {$drain_lane + $lane_width / 2.0 + $gate_step}]
    set source_lane [expr {$ring_left - 1.0 - $lane_width / 2.0}]
    foreach info [dict get $result rows] {
        lassign [dict get $info drain_bus] d0 d1
        draw::rect m2 [dict get $info drain_left] $d0 [expr {$drain_lane + $lane_width / 2.0}] $d1
        lassign [dict get $info source_bus] s0 s1
        draw::rect m2 [expr {$source_lane - $lane_width / 2.0}] $s0 [dict get $info source_right] $s1
        foreach gate [list [dict get $info a_gate] [dict get $info b_gate]] {
            if {$gate ne ""} {
                draw::wire m1 [dict get $info exit] $gate $gate_lane $gate 0.29
                draw::stack m1 m3 $gate_lane $gate
            }
        }
        # a source on the body net is tied to the ring strip under the source lane
        if {$tie_source} {
            set tie [expr {([lindex [dict get $info source_bus] 0] + [lindex [dict get $info source_bus] 1]) / 2.0}]
            draw::rect via1 [expr {$source_lane - $lane_width / 2.0 + 0.2}] [expr {$tie - $strap / 2.0 + 0.3}] \
                [expr {$ring_left - 1.1}] [expr {$tie + $strap / 2.0 - 0.3}]
        }
    }
    set low_drain [lindex [dict get $first drain_bus] 0]
    set high_drain [lindex [dict get $last drain_bus] 1]
    set low_source [lindex [dict get $first source_bus] 1]
    set high_source [lindex [dict get $last source_bus] 0]
    draw::wire m2 $drain_lane $low_drain $drain_lane $high_drain $lane_width
    draw::wire m2 $source_lane $low_source $source_lane $high_source $lane_width
    set low_gate [dict get $first a_gate]
    set high_gate [expr {[dict get $last b_gate] eq "" ? [dict get $last a_gate] : [dict get $last b_gate]}]
    draw::wire m3 $gate_lane [expr {$low_gate - 0.23}] $gate_lane [expr {$high_gate + 0.23}] 0.46
    dict set result drain_lane $drain_lane
    dict set result gate_lane $gate_lane
    dict set result source_lane $source_lane
    dict set result low_gate $low_gate
    dict set result high_gate $high_gate
    dict set result drain_span [list $low_drain $high_drain]
    dict set result source_span [list $low_source $high_source]
    dict set result ring_left $ring_left
    # met1 strip over the ring's left side and under the source lane, as wide as the branch
    dict set result strip [list [expr {$source_lane - $lane_width / 2.0 + 0.1}] [expr {$ring_left + 0.2}]]
    dict set result right [expr {$gate_lane + 0.5}]
    dict set result top [expr {[dict get $last top] + $strap + 1.5}]
    dict set result bottom [expr {[dict get $first bottom] - $strap - 1.5}]
    dict set result ring_bottom [dict get $first bottom]
    dict set result ring_top [dict get $last top]
    return $result
}

# the cell

file mkdir $output
cd $output
file delete -force core.mag core.gds
load core -force
box values 0 0 0 0
set rail 4.5
set margin 6.0

# matched rows: two units of the core device for each replica unit
proc matched_kinds {count} {
    set kinds D
    for {set index 0} {$index < $count} {incr index} {
        lappend kinds A B A
    }
    lappend kinds D
    return $kinds
}

foreach {core replica} {m1 m1r m2 m2r} {
    if {[size $core fingers] != 2 * [size $replica fingers] || [size $core w] != [size $replica w]} {
        error "$core and $replica no longer form rows of A B A"
    }
}

# input capacitors and rin
set x_caps 1.0
set rin [draw::resistor rin [size rin w] [size rin l] [expr {$x_caps + 4.0}] [expr {$margin + 2.0}]]
set c1 [draw::capacitor xc1 [size c1 w] [size c1 l] [expr {$x_caps + [size c1 w] / 2.0 + 0.93}] [expr {[dict get $rin top] + 3.0 + [size c1 l] / 2.0 + 0.2}]]
set c2 [draw::capacitor xc2 [size c2 w] [size c2 l] [dict get $c1 x] [expr {[dict get $c1 top] + 2.0 + [size c2 l] / 2.0 + 0.2}]]

# pair and replica rows, bottom to top; the pfet rows alternate, so that drain buses
# face drain buses and source buses face source buses
set x_pair [expr {[dict get $c1 right] + 9.0}]
set ring_n [expr {[size m1 w] / 2.0 + [draw::gate_offset nfet] + 0.7}]
set ring_p [expr {[size m2 w] / 2.0 + [draw::gate_offset pfet] + 0.7}]
set y [expr {$margin + $ring_n + 0.6 + $strap}]
set n_row [draw::finger_row nfet [size m1 w] [size m1 l] [matched_kinds [size m1r fingers]] -1 $x_pair $y $strap $strap [expr {$strap / 2.0}]]
set y [expr {$y + $ring_n + 1.7 + $strap + $ring_p + 1.7 + $strap}]
set p_rows {}
set side 1
for {set row 0} {$row < [size m2r fingers] / $replica_per_row} {incr row} {
    lappend p_rows [draw::finger_row pfet [size m2 w] [size m2 l] [matched_kinds $replica_per_row] $side $x_pair $y $row_bus $row_bus [expr {$row_bus / 2.0}]]
    if {$side == 1} {
        set y [expr {$y + 2 * ($ring_p + 0.6 + $strap) + 1.0}]
    } else {
        set y [expr {$y + 2 * ($ring_p + 1.7 + $strap)}]
    }
    set side [expr {-$side}]
}
set ring_left [dict get $n_row ring_left]
set ring_right [dict get $n_row ring_right]
set pair_top [expr {max([lindex [dict get [lindex $p_rows end] drain_bus] 1], [lindex [dict get [lindex $p_rows end] outer_bus] 1], [lindex [dict get [lindex $p_rows end] replica_bus] 1])}]

# lanes right of the rows
set lane(d2) [expr {$ring_right + 1.0 + $strap / 2.0}]
set lane(x) [expr {$lane(d2) + $strap / 2.0 + 1.0}]
set lane(g2r) [expr {$lane(x) + 1.4}]
set lane(xr) [expr {$lane(g2r) + 1.4}]
set lane(vb1) [expr {$lane(xr) + 1.4}]
set lane(g1r) [expr {$lane(vb1) + 1.4}]
set lane(s2) [expr {$ring_left - 1.0 - $strap / 2.0}]

# pfet rows: drains, sources, gates and replica drains onto their lanes
foreach info $p_rows {
    lassign [dict get $info drain_bus] d0 d1
    draw::rect m2 [dict get $info drain_left] $d0 [expr {$lane(d2) + 0.5}] $d1
    lassign [dict get $info source_bus] s0 s1
    draw::rect m2 [expr {$lane(s2) - 0.5}] $s0 [dict get $info source_right] $s1
    lassign [dict get $info outer_bus] o0 o1
    draw::rect m3 [dict get $info outer_left] $o0 [expr {$lane(xr) + 0.5}] $o1
    draw::wire m1 [dict get $info exit] [dict get $info a_gate] $lane(x) [dict get $info a_gate] 0.29
    draw::via via1 $lane(x) [dict get $info a_gate]
    draw::wire m1 [dict get $info exit] [dict get $info b_gate] $lane(g2r) [dict get $info b_gate] 0.29
    draw::via via1 $lane(g2r) [dict get $info b_gate]
}
proc span {rows key} {
    set values {}
    foreach info $rows {
        lappend values {*}[dict get $info $key]
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
lassign [span $p_rows drain_bus] low high
draw::wire m2 $lane(d2) $low $lane(d2) $high $strap
lassign [span $p_rows source_bus] low high
draw::wire m2 $lane(s2) $low $lane(s2) $high $strap
lassign [span $p_rows a_gate] x_low x_high
draw::wire m2 $lane(x) $x_low $lane(x) $x_high 1.0
lassign [span $p_rows b_gate] g2r_low g2r_high
draw::wire m2 $lane(g2r) $g2r_low $lane(g2r) [expr {$pair_top + 1.0}] 1.0

# nfet row: replica drains down to the xr lane, gates to their lanes
lassign [dict get $n_row outer_bus] o0 o1
draw::rect m3 [dict get $n_row outer_left] $o0 [expr {$lane(xr) + 0.5}] $o1
draw::wire m3 $lane(xr) 0 $lane(xr) [lindex [span $p_rows outer_bus] 1] 1.0
draw::wire m1 [dict get $n_row exit] [dict get $n_row a_gate] $lane(vb1) [dict get $n_row a_gate] 0.29
draw::stack m1 m3 $lane(vb1) [dict get $n_row a_gate]
draw::wire m1 [dict get $n_row exit] [dict get $n_row b_gate] $lane(g1r) [dict get $n_row b_gate] 0.29
draw::stack m1 m3 $lane(g1r) [dict get $n_row b_gate]
draw::wire m3 $lane(g1r) 0 $lane(g1r) [dict get $n_row b_gate] 0.6

# caps beside the lanes: c4 low, where d1 arrives, then cvb1, c5a and c5b
set x_c [expr {$lane(g1r) + 3.0}]
set c4 [draw::capacitor xc4 [size c4 w] [size c4 l] [expr {$x_c + 2.0 + [size c4 w] / 2.0 + 0.93}] [expr {$margin + [size c4 l] / 2.0 + 0.2}]]
set cvb1 [draw::capacitor xcvb1 [size cvb1 w] [size cvb1 l] [expr {$x_c + [size cvb1 w] / 2.0 + 0.93}] [expr {[dict get $c4 top] + 3.0 + [size cvb1 l] / 2.0 + 0.2}]]
set c5a [draw::capacitor xc5a [size c5a w] [size c5a l] [dict get $cvb1 x] [expr {[dict get $cvb1 top] + 2.0 + [size c5a l] / 2.0 + 0.2}]]
set c5b [draw::capacitor xc5b [size c5b w] [size c5b l] [dict get $cvb1 x] [expr {[dict get $c5a top] + 2.0 + [size c5b l] / 2.0 + 0.2}]]
set top_edge [expr {[dict get $c5b top] + $margin}]
set channel_top [expr {$top_edge - 4.5}]
set channel_bottom 5.5

# stubs cross the rails, which keep their via stacks clear of them
set crossings {}
proc port_stub {name layer x y1 y2 width} {
    draw::wire $layer $x $y1 $x $y2 $width
    lappend ::crossings [list [expr {$y2 > $y1 ? "top" : "bottom"}] [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}] $name]
    set edge [expr {$y2 > $y1 ? $y2 - 0.5 : $y2}]
    draw::label_port $name $layer [expr {$x - $width / 2.0}] $edge [expr {$x + $width / 2.0}] [expr {$edge + 0.5}] c
}

# an m4 strap from a point onto a top plate
proc plate_strap {from_x from_y plate width} {
    set x [expr {[dict get $plate plate_left] + 1.0}]
    draw::wire m4 $from_x $from_y $x $from_y $width
    set y [expr {min(max($from_y, [dict get $plate plate_bottom] + 1.0), [dict get $plate plate_top] - 1.0)}]
    if {$y != $from_y} {
        draw::wire m4 $x [expr {$from_y - $width / 2.0}] $x [expr {$y + $width / 2.0}] $width
    }
}

# rfin, rin and the input capacitors
draw::wire m4 [expr {[dict get $c1 plate_left] + 1.0}] [dict get $c1 plate_bottom] [expr {[dict get $c1 plate_left] + 1.0}] [dict get $c2 plate_top] 2.0
draw::rect m4 0 [expr {[dict get $c1 y] - 1.0}] [expr {[dict get $c1 plate_left] + 1.0}] [expr {[dict get $c1 y] + 1.0}]
draw::label_port rfin m4 0 [expr {[dict get $c1 y] - 1.0}] 0.5 [expr {[dict get $c1 y] + 1.0}] c
draw::stack m1 m4 [dict get $rin x] [dict get $rin top]
draw::wire m4 [dict get $rin x] [dict get $rin top] [dict get $rin x] [expr {[dict get $c1 plate_bottom] + 1.0}] 1.0
draw::wire m1 [dict get $rin x] [dict get $rin bottom] [dict get $rin x] 1.5 0.5

# s1: source bus out to c1's plate, and down to the edge
lassign [dict get $n_row source_bus] s0 s1
draw::rect m2 [expr {[dict get $c1 right] + 0.2}] $s0 [dict get $n_row source_right] $s1
set y_s1 [expr {($s0 + $s1) / 2.0}]
draw::rect m3 [expr {[dict get $c1 right] - 0.1}] [expr {$y_s1 - $strap / 2.0}] [expr {[dict get $c1 right] + $strap}] [expr {$y_s1 + $strap / 2.0}]
draw::via via2 [expr {[dict get $c1 right] + $strap / 2.0 + 0.1}] $y_s1 [expr {$strap - 0.6}]
port_stub s1 m3 [expr {[dict get $c1 x] + 8.0}] [expr {[dict get $c1 bottom] + 0.1}] 0 $strap

# s2: the source lane into c2's plate, and up to the edge
lassign [span $p_rows source_bus] low high
set y_s2 [expr {(max($low, [dict get $c2 bottom]) + min($high, [dict get $c2 top])) / 2.0}]
draw::wire m3 [expr {[dict get $c2 right] - 0.1}] $y_s2 [expr {$lane(s2) + $strap / 2.0}] $y_s2 $strap
draw::via via2 $lane(s2) $y_s2 [expr {$strap - 0.6}]
port_stub s2 m3 [dict get $c2 x] [expr {[dict get $c2 top] - 0.1}] $top_edge $strap

# d1: a narrow run from the drain bus to c4 and a stub to the edge
lassign [dict get $n_row drain_bus] d0 d1
set y_d1 [expr {($d0 + $d1) / 2.0}]
set x_d1 [expr {[dict get $c4 left] - 1.5}]
draw::wire m2 [dict get $n_row drain_right] $y_d1 $x_d1 $y_d1 0.5
draw::stack m2 m4 $x_d1 $y_d1
plate_strap $x_d1 $y_d1 $c4 0.5
# the port stub crosses the vss rail on met4, which keeps d1 off the rail. It stands just
# right of the bus, clear of the replica source crossing the bus at the last B unit
set x_d1_stub [expr {[dict get $n_row drain_right] + 0.1}]
draw::rect m2 [dict get $n_row drain_right] $d0 [expr {$x_d1_stub + $strap / 2.0}] $d1
draw::stack m2 m4 $x_d1_stub $y_d1 [expr {$strap - 0.6}]
port_stub d1 m4 $x_d1_stub $y_d1 0 $strap

# vb1 into cvb1
set y_vb1 [expr {[dict get $cvb1 plate_bottom] + 1.5}]
draw::wire m3 $lane(vb1) 0 $lane(vb1) [expr {$y_vb1 + 0.3}] 0.6
draw::stack m3 m4 $lane(vb1) $y_vb1
plate_strap $lane(vb1) $y_vb1 $cvb1 0.6
draw::label_port vb1 m3 [expr {$lane(vb1) - 0.3}] 0 [expr {$lane(vb1) + 0.3}] 0.5 c
draw::label_port g1r m3 [expr {$lane(g1r) - 0.3}] 0 [expr {$lane(g1r) + 0.3}] 0.5 c
draw::label_port xr m3 [expr {$lane(xr) - 0.5}] 0 [expr {$lane(xr) + 0.5}] 0.5 c

# x into c5a and c5b, and up to the edge
draw::stack m2 m4 $lane(x) $x_high
plate_strap $lane(x) $x_high $c5a 1.0
set x_c5 [expr {[dict get $c5a plate_left] + 1.0}]
draw::wire m4 $x_c5 [expr {[dict get $c5a plate_top] - 1.0}] $x_c5 [expr {[dict get $c5b plate_bottom] + 1.0}] 1.0
port_stub x m4 $x_c5 [expr {[dict get $c5b plate_top] - 1.0}] $top_edge 1.0

# cap bottom plates on vss
foreach {lower upper} [list $cvb1 $c5a $c5a $c5b] {
    draw::rect m3 [expr {[dict get $lower right] - 2.5}] [expr {[dict get $lower top] - 0.1}] [expr {[dict get $lower right] - 0.02}] [expr {[dict get $upper bottom] + 0.1}]
}
set x_vss [expr {[dict get $cvb1 right] - 1.5}]
draw::wire m3 $x_vss 1.5 $x_vss [expr {[dict get $cvb1 bottom] + 0.1}] 1.0
draw::stack m1 m3 $x_vss 1.5

# g2r up to the edge above the rows
draw::stack m2 m3 $lane(g2r) [expr {$pair_top + 0.7}]
port_stub g2r m3 $lane(g2r) [expr {$pair_top + 0.7}] $top_edge 0.6

# c7 above the pair rows, so that d2 stays short and g4 takes the long run
set y_c7 [expr {max($pair_top + 3.5, [dict get $c2 top] + 1.0) + [size c7 l] / 2.0 + 0.2}]
set c7 [draw::capacitor xc7 [size c7 w] [size c7 l] [expr {$lane(d2) - $strap / 2.0 - 1.0 - [size c7 w] / 2.0 - 0.93}] $y_c7]
set y_d2 [expr {$pair_top + 1.5}]
draw::wire m2 $lane(d2) $high $lane(d2) [expr {$y_d2 + $strap / 2.0}] $strap
draw::stack m2 m4 $lane(d2) $y_d2 [expr {$strap - 0.6}]
set x_d2 [dict get $c7 plate_x]
draw::wire m4 $lane(d2) $y_d2 [expr {$x_d2 - $strap / 2.0}] $y_d2 $strap
draw::wire m4 $x_d2 [expr {$y_d2 - $strap / 2.0}] $x_d2 [expr {[dict get $c7 plate_bottom] + $strap}] $strap
port_stub d2 m4 $x_d2 [expr {[dict get $c7 plate_top] - $strap}] $top_edge $strap

# ring ties of the pair rows
draw::wire m1 $ring_left [expr {[dict get $n_row yc] + $ring_n}] $ring_left 1.5 0.5
draw::wire m1 $ring_left [expr {[dict get [lindex $p_rows 0] yc] - $ring_p}] $ring_left [expr {$top_edge - 1.5}] 0.5

# replica sources: the nfet row's bus onto the vss rail along its length, where the two overlap,
# and through a via array at its left end
lassign [lsort -real [dict get $n_row replica_bus]] r0 r1
set x_tie [dict get $n_row replica_left]
set x_tie_right [expr {$x_tie + $strap / 2.0}]
draw::rect m1 $x_tie [expr {$rail - 0.1}] $x_tie_right $r1
draw::rect m2 $x_tie $r0 $x_tie_right $r1
foreach cut {via1 via2} {
    draw::rect $cut [expr {$x_tie + 0.1}] [expr {$r0 + 0.1}] [expr {$x_tie_right - 0.1}] [expr {$r1 - 0.1}]
}
draw::rect m2 $x_tie $r0 [dict get $n_row replica_right] [expr {$rail - 0.02}]
foreach cut {via1 via2} {
    draw::rect $cut $x_tie_right [expr {$r0 + 0.06}] [expr {[dict get $n_row replica_right] - 0.1}] [expr {$rail - 0.08}]
}

# the pfet rows' buses over the s2 lane on met3 to a vdd spine left of it, which runs up to
# the vdd rail. The spine is as wide as the s2 lane, although it serves half the fingers,
# because its run to the pin is about twice that of s2, which turns to met3 at c2
set spine_width $strap
set spine [expr {$lane(s2) - $strap / 2.0 - 0.75 - $spine_width / 2.0}]
set spine_low {}
foreach info $p_rows {
    lassign [lsort -real [dict get $info replica_bus]] r0 r1
    draw::rect m3 [expr {$spine - 0.5}] $r0 [dict get $info replica_left] $r1
    lappend spine_low [expr {$r0 - 0.3}]
}
set spine_low [tcl::mathfunc::min {*}$spine_low]
draw::wire m2 $spine $spine_low $spine [expr {$top_edge - 0.2}] $spine_width
draw::rect via1 [expr {$spine - $spine_width / 2.0 + 0.1}] [expr {$top_edge - $rail + 0.2}] [expr {$spine + $spine_width / 2.0 - 0.1}] [expr {$top_edge - 0.3}]
# met1 under the whole spine and met3 over it where s2 and c7 leave room
set spine_left [expr {$spine - $spine_width / 2.0}]
set spine_right [expr {$spine + $spine_width / 2.0}]
draw::rect m1 $spine_left $spine_low $spine_right [expr {$top_edge - $rail + 0.1}]
draw::rect via1 [expr {$spine_left + 0.1}] [expr {$spine_low + 0.1}] [expr {$spine_right - 0.1}] [expr {$top_edge - $rail}]
set spine_m3 [expr {max($spine_left, [dict get $c2 right] + 1.2)}]
foreach {low high} [list $spine_low [expr {$y_s2 - $strap / 2.0 - 0.4}] [expr {$y_s2 + $strap / 2.0 + 0.4}] [expr {[dict get $c7 bottom] - 1.3}] \
        [expr {[dict get $c7 top] + 1.3}] [expr {$top_edge - $rail - 0.5}]] {
    draw::rect m3 $spine_m3 $low $spine_right $high
    draw::rect via2 [expr {$spine_m3 + 0.1}] [expr {$low + 0.1}] [expr {$spine_right - 0.1}] [expr {$high - 0.1}]
}

# gain stage: m3 low, m4 high, r4, r3 and the m3 diode to the right
set x_gain [expr {[dict get $c5a right] + 6.0 + 0.915 + 1.2}]
# both blocks put their drain lanes right of the wider one, so that y runs straight; m4
# stays one row, so that g4 can pass below it
set m4_row [expr {max($fingers_per_row, [size m4 fingers])}]
set y_edge [expr {max([draw::block_right nfet [size m3 w] [size m3 l] [size m3 fingers] $fingers_per_row $x_gain], \
    [draw::block_right pfet [size m4 w] [size m4 l] [size m4 fingers] $m4_row $x_gain])}]
set m3 [draw::transistor nfet [size m3 w] [size m3 l] [size m3 fingers] $fingers_per_row $x_gain $margin $strap 1.0 1 $y_edge]
set y_m4 [expr {$channel_top - 1.5 - [draw::block_height pfet [size m4 w] [size m4 fingers] $m4_row $strap]}]
set m4 [draw::transistor pfet [size m4 w] [size m4 l] [size m4 fingers] $m4_row $x_gain $y_m4 $strap 2.5 1 $y_edge]
set y_lane [dict get $m3 drain_lane]
draw::wire m2 $y_lane [lindex [dict get $m3 drain_span] 1] $y_lane [lindex [dict get $m4 drain_span] 0] $strap
set x_side [dict get $m4 gate_lane]

# g4: c7's bottom plate, the m4 gate lane and r4
set g4_lane [dict get $m4 gate_lane]
set r4 [draw::resistor xr4 [size r4 w] [size r4 l] [expr {$x_side + 2.0}] \
    [expr {([lindex [dict get $m3 drain_span] 1] + [lindex [dict get $m4 source_span] 0]) / 2.0}]]
# the run passes between c5a and c5b: under a bottom plate it would carry about twice the
# capacitance to vss
set y_g4 [expr {([dict get $c5a top] + [dict get $c5b bottom]) / 2.0}]
if {$y_g4 < [dict get $c7 plate_bottom] + 0.5 || $y_g4 > [dict get $c7 plate_top] - 0.5} {
    error "the gap between c5a and c5b is beside no part of c7"
}
if {$y_g4 < [dict get $m3 top] + 0.5 || $y_g4 > [dict get $m4 bottom] - 0.5} {
    error "the g4 run from c7 would cross the rows of m3 or m4"
}
set x_g4 [expr {[dict get $c7 right] + 0.8}]
draw::wire m3 [expr {[dict get $c7 right] - 0.1}] $y_g4 [expr {$x_g4 + 0.3}] $y_g4 1.0
draw::via via2 $x_g4 $y_g4
set x_g4_up [expr {$y_lane - $strap / 2.0 - 1.0}]
draw::wire m2 $x_g4 $y_g4 $x_g4_up $y_g4 0.3
draw::via via2 $x_g4_up $y_g4
draw::wire m3 $x_g4_up $y_g4 $g4_lane $y_g4 0.4
set g4_low [expr {min([dict get $r4 top], $y_g4) - 0.3}]
set g4_high [expr {max([dict get $m4 high_gate], $y_g4 + 0.3)}]
draw::wire m3 $g4_lane $g4_low $g4_lane $g4_high 0.46
draw::stack m1 m3 [dict get $r4 x] [dict get $r4 top]
draw::wire m3 $g4_lane [dict get $r4 top] [dict get $r4 x] [dict get $r4 top] 0.46

# y: r4's lower end onto the drain lane
draw::stack m1 m2 [dict get $r4 x] [dict get $r4 bottom]
draw::wire m2 $y_lane [dict get $r4 bottom] [dict get $r4 x] [dict get $r4 bottom] 0.46

# cy between m3 and m4, left of the drain lane: its top plate is reached from above, and
# its bottom plate joins c5a's, which is on vss
set cy [draw::capacitor xcy [size cy w] [size cy l] [expr {$y_lane - $strap / 2.0 - 1.5 - [size cy w] / 2.0 - 0.93}] [dict get $c5a y]]
if {[dict get $cy left] < [dict get $c5a right] + 1.2 || [dict get $cy top] + 2.0 > $y_g4 - 0.5 || [dict get $cy bottom] < [dict get $m3 top]} {
    error "cy does not fit between c5a, m3, m4 and the g4 run"
}
set y_cy [expr {[dict get $cy top] + 1.0}]
draw::stack m2 m4 $y_lane $y_cy
plate_strap $y_lane $y_cy $cy 1.0
draw::rect m3 [expr {[dict get $c5a right] - 2.5}] [expr {[dict get $cy y] - 2.0}] [expr {[dict get $cy left] + 2.5}] [expr {[dict get $cy y] + 2.0}]

# g3: c4's bottom plate along the bottom channel to the m3 gate lane, and r3 beside the lane.
# the channel is met4, so that it stays well above the vss rail and the ring strips it crosses
set g3_lane [dict get $m3 gate_lane]
set x_g3 [expr {[dict get $c4 x] - 1.0}]
draw::wire m3 $x_g3 [expr {[dict get $c4 bottom] + 0.1}] $x_g3 [expr {$channel_bottom - 0.3}] 1.0
draw::via via3 $x_g3 $channel_bottom
draw::wire m3 $g3_lane [expr {$channel_bottom - 0.3}] $g3_lane [dict get $m3 low_gate] 0.46
draw::via via3 $g3_lane $channel_bottom
draw::wire m4 $x_g3 $channel_bottom $g3_lane $channel_bottom 0.3
set r3 [draw::resistor xr3 [size r3 w] [size r3 l] [expr {$x_side + 4.5}] [expr {$margin + 2.0 + ([size r3 l] - 0.16) / 2.0 + 1.08}]]
draw::stack m1 m3 [dict get $r3 x] [dict get $r3 bottom]
draw::wire m3 $g3_lane [dict get $r3 bottom] [dict get $r3 x] [dict get $r3 bottom] 0.46

# ib3: the diode, r3's other end and the edge
set x_m3d [expr {[dict get $r3 x] + 2.0 + 0.915 + 1.2}]
set m3d [draw::transistor nfet [size m3d w] [size m3d l] [size m3d fingers] $fingers_per_row $x_m3d $margin 1.0 1.5 1]
set ib3_lane [dict get $m3d gate_lane]
set y_ib3 [dict get $r3 top]
draw::wire m3 $ib3_lane 0 $ib3_lane [expr {$y_ib3 + 0.23}] 0.46
draw::stack m1 m3 [dict get $r3 x] $y_ib3
draw::wire m3 [dict get $r3 x] $y_ib3 $ib3_lane $y_ib3 0.46
set y_diode [expr {[lindex [dict get $m3d drain_span] 1] + 0.5}]
draw::wire m2 [dict get $m3d drain_lane] [lindex [dict get $m3d drain_span] 1] [dict get $m3d drain_lane] $y_diode 1.0
draw::wire m2 [dict get $m3d drain_lane] $y_diode $ib3_lane $y_diode 0.5
draw::via via2 $ib3_lane $y_diode
draw::label_port ib3 m3 [expr {$ib3_lane - 0.23}] 0 [expr {$ib3_lane + 0.23}] 0.5 c

# ring ties of the gain stage
foreach block [list $m3 $m3d] {
    draw::rect m1 [lindex [dict get $block strip] 0] 1.5 [lindex [dict get $block strip] 1] [dict get $block ring_top]
}
draw::rect m1 [lindex [dict get $m4 strip] 0] [dict get $m4 bottom] [lindex [dict get $m4 strip] 1] [expr {$top_edge - 1.5}]

# buffer: m5 rows low, m6 above them, the drain resistors above m6, r6 and c8 beside them,
# and r5, the m5 diode and cf right of m5
set x_buffer [expr {[dict get $m3d right] + 4.0 + 0.915 + 1.2}]
set m5 [draw::transistor nfet [size m5 w] [size m5 l] [size m5 fingers] $fingers_per_row $x_buffer $margin $strap 1.0 1]
# m6 is drawn with out on its drain side and d6 on its source side
set m6 [draw::transistor nfet [size m6 w] [size m6 l] [size m6 fingers] $fingers_per_row $x_buffer [expr {[dict get $m5 top] + 1.0}] $strap 1.0 0]

# out: m5 drains up to the m6 lane
set out_lane [dict get $m6 drain_lane]
set y_out [expr {[dict get $m5 top] - 0.6}]
draw::wire m2 [dict get $m5 drain_lane] [lindex [dict get $m5 drain_span] 1] [dict get $m5 drain_lane] [expr {$y_out + $strap / 2.0}] $strap
draw::wire m2 [expr {[dict get $m5 drain_lane] + $strap / 2.0}] $y_out [expr {$out_lane - $strap / 2.0}] $y_out $strap
draw::wire m2 $out_lane [expr {$y_out - $strap / 2.0}] $out_lane [expr {[lindex [dict get $m6 drain_span] 1] + 1.0}] $strap

# g6: the m6 gate lane, r6 and c8
set g6_lane [dict get $m6 gate_lane]
set r6 [draw::resistor xr6 [size r6 w] [size r6 l] [expr {$g6_lane + 2.0}] [expr {[dict get $m6 top] + 2.0 + ([size r6 l] - 0.16) / 2.0 + 1.08}]]
set c8 [draw::capacitor xc8 [size c8 w] [size c8 l] [expr {[dict get $r6 x] + 2.0 + [size c8 w] / 2.0 + 0.93}] [expr {[dict get $r6 top] - [size c8 l] / 2.0}]]
draw::stack m1 m3 [dict get $r6 x] [dict get $r6 bottom]
draw::wire m3 $g6_lane [dict get $r6 bottom] [dict get $r6 x] [dict get $r6 bottom] 0.46
draw::wire m3 $g6_lane [dict get $m6 low_gate] $g6_lane [dict get $c8 y] 0.46
draw::wire m3 $g6_lane [dict get $c8 y] [expr {[dict get $c8 left] + 0.1}] [dict get $c8 y] 1.0

# vb6: r6's other end up to the edge
draw::stack m1 m2 [dict get $r6 x] [dict get $r6 top]
port_stub vb6 m2 [dict get $r6 x] [dict get $r6 top] $top_edge 0.46

# y: the drain lane of the gain stage into c8's top plate
set y_c8 [expr {[dict get $c8 y] - 3.0}]
draw::stack m2 m4 $y_lane $y_c8
plate_strap $y_lane $y_c8 $c8 1.0

# d6: the drain resistors in a row under the vdd rail, left of r6, each on its own m1 to
# the rail and all on one m1 bus below, which the m6 source lane meets
set rd_pitch [expr {[size rd w] + 2.0}]
set rd_end [expr {([size rd l] - 0.16) / 2.0 + 1.08}]
set y_rd [expr {$top_edge - $rail - 1.5 - $rd_end}]
set x_rd [expr {[dict get $r6 x] - 2.0 - [size rd w] / 2.0 - ([size rd count] - 1) * $rd_pitch}]
if {$x_rd - [size rd w] / 2.0 < [dict get $m4 right] + 1.5} {
    error "the drain resistors reach the gate lane of m4"
}
set rds {}
for {set index 0} {$index < [size rd count]} {incr index} {
    set rd [draw::resistor xrd[expr {$index + 1}] [size rd w] [size rd l] [expr {$x_rd + $index * $rd_pitch}] $y_rd]
    draw::rect m1 [expr {[dict get $rd x] - [size rd w] / 2.0 + 0.1}] [expr {[dict get $rd top] - 0.3}] \
        [expr {[dict get $rd x] + [size rd w] / 2.0 - 0.1}] [expr {$top_edge - $rail + 0.1}]
    lappend rds $rd
}
set d6_bus [list [expr {[dict get [lindex $rds 0] bottom] - 2.7}] [expr {[dict get [lindex $rds 0] bottom] + 0.3}]]
draw::rect m1 [expr {$x_rd - [size rd w] / 2.0 + 0.1}] [lindex $d6_bus 0] \
    [expr {[dict get [lindex $rds end] x] + [size rd w] / 2.0 - 0.1}] [lindex $d6_bus 1]
set d6_lane [dict get $m6 source_lane]
set y_d6 [expr {[lindex $d6_bus 0] + ($strap - 0.2) / 2.0}]
draw::wire m2 $d6_lane [lindex [dict get $m6 source_span] 0] $d6_lane [expr {$y_d6 + $strap / 2.0 - 0.1}] $strap
draw::via via1 $d6_lane $y_d6 [expr {$strap - 0.6}]

# g5 and ib5: the m5 gate lane to r5 and cf, r5's other end to the diode and the edge
set g5_lane [dict get $m5 gate_lane]
set r5 [draw::resistor xr5 [size r5 w] [size r5 l] [expr {$g5_lane + 2.0}] [expr {$margin + 2.0 + ([size r5 l] - 0.16) / 2.0 + 1.08}]]
draw::stack m1 m3 [dict get $r5 x] [dict get $r5 top]
draw::wire m3 $g5_lane [dict get $r5 top] [dict get $r5 x] [dict get $r5 top] 0.46
set m5d [draw::transistor nfet [size m5d w] [size m5d l] [size m5d fingers] $fingers_per_row [expr {[dict get $r5 x] + 2.0 + 0.44 + 0.55 + 1.5}] $margin 1.0 1.5 1]
set ib5_lane [dict get $m5d gate_lane]
set y_diode [expr {[lindex [dict get $m5d drain_span] 1] + 0.5}]
draw::wire m2 [dict get $m5d drain_lane] [lindex [dict get $m5d drain_span] 1] [dict get $m5d drain_lane] $y_diode 1.0
draw::wire m2 [dict get $m5d drain_lane] $y_diode $ib5_lane $y_diode 0.5
draw::via via2 $ib5_lane $y_diode
draw::wire m3 $ib5_lane 0 $ib5_lane [expr {$y_diode + 0.23}] 0.46
draw::label_port ib5 m3 [expr {$ib5_lane - 0.23}] 0 [expr {$ib5_lane + 0.23}] 0.5 c
draw::stack m1 m3 [dict get $r5 x] [dict get $r5 bottom]
draw::wire m3 [dict get $r5 x] [dict get $r5 bottom] $ib5_lane [dict get $r5 bottom] 0.46
# fill the notch between this run and the diode's gate via
draw::rect m3 [expr {$ib5_lane - 0.6}] [expr {[dict get $r5 bottom] - 0.23}] [expr {$ib5_lane + 0.23}] [expr {[dict get $m5d low_gate] + 0.27}]

# cf above r5 and the diode: bottom plate on the g5 lane, top plate from the d6 bus of m6
set y_cf [expr {max([dict get $r5 top], [dict get $m5d top]) + 2.0 + [size cf l] / 2.0 + 0.2}]
set cf [draw::capacitor xcf [size cf w] [size cf l] [expr {$g5_lane + 1.5 + [size cf w] / 2.0 + 0.93}] $y_cf]
draw::wire m3 $g5_lane $y_cf [expr {[dict get $cf left] + 0.1}] $y_cf 1.0
set y_cf_strap [expr {([lindex [dict get $m6 source_span] 0] + [lindex [dict get $m6 source_span] 1]) / 2.0}]
draw::stack m2 m4 $d6_lane $y_cf_strap
plate_strap $d6_lane $y_cf_strap $cf 1.0

# output capacitors and rout
set x_out [expr {max([dict get $m5d right], [dict get $c8 right], [dict get $cf right]) + 3.0}]
set couta [draw::capacitor xcouta [size couta w] [size couta l] [expr {$x_out + [size couta w] / 2.0 + 0.93}] [expr {$margin + [size couta l] / 2.0 + 0.2}]]
set coutb [draw::capacitor xcoutb [size coutb w] [size coutb l] [dict get $couta x] [expr {[dict get $couta top] + 2.0 + [size coutb l] / 2.0 + 0.2}]]
# out reaches couta low, below cf, clear of the d6 strap
set y_out_strap [expr {max([lindex [dict get $m5 drain_span] 0] + 0.5, [dict get $couta y])}]
if {$y_out_strap + 0.5 > [dict get $cf bottom] - 0.5} {
    error "the out strap would run under cf"
}
draw::stack m2 m4 [dict get $m5 drain_lane] $y_out_strap
plate_strap [dict get $m5 drain_lane] $y_out_strap $couta 1.0
set x_top [expr {[dict get $couta plate_left] + 1.0}]
draw::wire m4 $x_top [expr {[dict get $couta plate_top] - 1.0}] $x_top [expr {[dict get $coutb plate_bottom] + 1.0}] 1.0
draw::rect m3 [expr {[dict get $couta right] - 2.5}] [expr {[dict get $couta top] - 0.1}] [expr {[dict get $couta right] - 0.02}] [expr {[dict get $coutb bottom] + 0.1}]
set right_edge [expr {[dict get $couta right] + 6.0}]
set rout [draw::resistor xrout [size rout w] [size rout l] [expr {[dict get $couta right] + 3.0}] [expr {$margin + 2.0}]]
draw::wire m3 [expr {[dict get $couta right] - 0.1}] [dict get $couta y] $right_edge [dict get $couta y] 1.0
draw::label_port rfout m3 [expr {$right_edge - 0.5}] [expr {[dict get $couta y] - 0.5}] $right_edge [expr {[dict get $couta y] + 0.5}] c
draw::stack m1 m3 [dict get $rout x] [dict get $rout top]
draw::wire m3 [dict get $rout x] [dict get $rout top] [dict get $rout x] [dict get $couta y] 1.0
draw::wire m1 [dict get $rout x] [dict get $rout bottom] [dict get $rout x] 1.5 0.5

# ring ties of the buffer
draw::rect m1 [lindex [dict get $m5 strip] 0] 1.5 [lindex [dict get $m5 strip] 1] [dict get $m5 ring_top]
draw::rect m1 [lindex [dict get $m6 strip] 0] [expr {[dict get $m5 ring_top] - 1.0}] [lindex [dict get $m6 strip] 1] [dict get $m6 ring_top]
draw::rect m1 [lindex [dict get $m5d strip] 0] 1.5 [lindex [dict get $m5d strip] 1] [dict get $m5d ring_top]

# rails: met1 along both edges, doubled on met5 with via stacks between them
#
# met5 stays off the d1 and d2 stubs, which it would load by about 1 fF each, and the met1
# rail alone carries the current of the pair rows there. Each stack is a via array on
# every level from met1 to met5, placed along the rail wherever no stub or lane crosses it.
set rail_upper 4.5
set stack_width 4.0
set stack_gap 2.0
foreach {lane_name half_width} {vb1 0.3 g1r 0.3 xr 0.5} {
    lappend crossings [list bottom [expr {$lane($lane_name) - $half_width}] [expr {$lane($lane_name) + $half_width}] $lane_name]
}
lappend crossings [list bottom [expr {$ib3_lane - 0.23}] [expr {$ib3_lane + 0.23}] ib3]
lappend crossings [list bottom [expr {$ib5_lane - 0.23}] [expr {$ib5_lane + 0.23}] ib5]
lappend crossings [list bottom [expr {$x_vss - 0.5}] [expr {$x_vss + 0.5}] vss]
# the replica bus of the nfet row reaches into the vss rail
lappend crossings [list bottom $x_tie [dict get $n_row replica_right] replica]

proc rail_stack {x1 x2 y1 y2} {
    draw::rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.3}] [expr {$x2 - 0.1}] [expr {$y2 - 0.3}]
    draw::rect m2 $x1 [expr {$y1 + 0.2}] $x2 [expr {$y2 - 0.2}]
    draw::rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.3}] [expr {$x2 - 0.1}] [expr {$y2 - 0.3}]
    draw::rect m3 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
    draw::rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.3}] [expr {$x2 - 0.1}] [expr {$y2 - 0.3}]
    draw::rect m4 $x1 $y1 $x2 $y2
    draw::rect via4 [expr {$x1 + 0.19}] [expr {$y1 + 0.19}] [expr {$x2 - 0.19}] [expr {$y2 - 0.19}]
}

set stacks 0
foreach {edge y1 y2 upper1 upper2} [list bottom 0 $rail 0 $rail_upper \
        top [expr {$top_edge - $rail}] $top_edge [expr {$top_edge - $rail_upper}] $top_edge] {
    draw::rect m1 0 $y1 $right_edge $y2

    # met5, with a gap over each drain stub
    set gaps {}
    foreach crossing $crossings {
        lassign $crossing side left right name
        if {$side eq $edge && $name in {d1 d2}} {
            lappend gaps [list [expr {$left - 1.0}] [expr {$right + 1.0}]]
        }
    }
    set x 0
    foreach gap [lsort -real -index 0 $gaps] {
        draw::rect m5 $x $upper1 [lindex $gap 0] $upper2
        set x [lindex $gap 1]
    }
    draw::rect m5 $x $upper1 $right_edge $upper2

    # stacks in the free stretches, 1 um clear of every crossing and 1.5 um inside met5
    set blocked [list [list -1 0.5] [list [expr {$right_edge - 0.5}] [expr {$right_edge + 1}]]]
    foreach crossing $crossings {
        lassign $crossing side left right name
        if {$side eq $edge} {
            set clear [expr {$name in {d1 d2} ? 2.5 : 1.0}]
            lappend blocked [list [expr {$left - $clear}] [expr {$right + $clear}]]
        }
    }
    set x 0.5
    foreach block [lsort -real -index 0 $blocked] {
        lassign $block left right
        while {$x + $stack_width <= $left} {
            rail_stack $x [expr {$x + $stack_width}] $y1 $y2
            incr stacks
            set x [expr {$x + $stack_width + $stack_gap}]
        }
        set x [expr {max($x, $right)}]
    }
}

# pins over the gain stage and buffer, where most of the supply current is drawn
set pin_left [expr {$x_gain - 3.0}]
set pin_right [expr {$ib5_lane - 2.0}]
draw::label_port vss m5 $pin_left 0 $pin_right 0.5 c
draw::label_port vdd m5 $pin_left [expr {$top_edge - 0.5}] $pin_right $top_edge c

# places of the matched rows and the cell, for the picture of the layout
set places [open core.places w]
puts $places "cell 0 0 $right_edge $top_edge"
puts $places "rows {M1 and M1r} [dict get $n_row ring_left] [dict get $n_row bottom] [dict get $n_row ring_right] [dict get $n_row top]"
puts $places "rows {M2 and M2r} [dict get [lindex $p_rows 0] ring_left] [dict get [lindex $p_rows 0] bottom] [dict get [lindex $p_rows end] ring_right] [dict get [lindex $p_rows end] top]"
close $places

# write out
# a generator call can leave its device's fixed bounding box on the top cell; drop it
select top cell
property FIXED_BBOX {}
gds write core
if {![info exists keep_open]} {
    quit -noprompt
}
