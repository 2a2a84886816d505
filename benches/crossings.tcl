#!/usr/bin/env tclsh
# gm and rf benches at the crossings of the specification's ranges: gm on the schematic, rf on the extracted core

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools summary.tcl]
cd $root

set corners {ss_1v9_cold ff_1v7_hot ss_passives_low ff_passives_high tt_1v7_hot}
set columns {
    gm code code
    gm gm_err_signed_pct gm_err_pct
    gm gm_err_below_pct below_pct
    gm gm_err_above_pct above_pct
    gm gm_nearest_ratio nearest_ratio
    gm xr_step_mv_per_pct xr_mv_per_pct
    gm bias_headroom_mv headroom_mv
    gm search_headroom_mv search_headroom_mv
    rf s21_min_db s21_min_db
    rf s21_mid_db s21_mid_db
    rf s11_max_db s11_max_db
    rf nf_db nf_db
    rf mu_min mu_min
}

# a run that prints no summary stops the record, since a crossing that can't run is no pass
set rows {}
foreach corner $corners {
    set row [list $corner]
    set runs [dict create]
    foreach bench {gm rf} {
        # signoff sim exits non-zero where a row is missed, so the run is judged by its summary line
        catch {exec signoff sim benches/crossings.toml $bench --corner $corner --samples 0 2>@1} output
        dict set runs $bench [summary::figures $output $bench $corner]
    }
    foreach {bench name heading} $columns {
        lappend row [summary::figure [dict get $runs $bench] $name]
    }

    # the device that sets the headroom, from the name of its own figure
    set devices {}
    foreach name [dict keys [dict get $runs gm]] {
        if {[regexp {^headroom_(\w+)_mv$} $name -> device]} {
            lappend devices $device
        }
    }
    if {[llength $devices] != 1} {
        error "the gm run at $corner names [llength $devices] devices for its headroom, not one"
    }
    set row [linsert $row 8 [lindex $devices 0]]
    lappend rows $row
}

# misses against the rows
set misses {}
foreach row $rows {
    lassign $row corner code error below above nearest perpct headroom device search s21 mid s11 nf mu
    if {$code < 2 || $code > 29} { lappend misses "$corner: code $code outside 2 to 29" }
    if {abs($error) > 10} { lappend misses "$corner: gm error $error% (at most 10)" }
    if {$nearest > 1} { lappend misses "$corner: the held code is not the nearest, gm_nearest_ratio $nearest (at most 1)" }
    foreach neighbour [list $below $above] {
        if {abs($neighbour - $error) > 8} { lappend misses "$corner: a neighbouring code moves gm by [format %.2f [expr {abs($neighbour - $error)}]]% (at most 8)" }
    }
    if {$s21 < 7} { lappend misses "$corner: s21 $s21 dB (at least 7)" }
    if {$s11 > -7} { lappend misses "$corner: s11 $s11 dB (at most -7)" }
    if {$nf > 6} { lappend misses "$corner: nf $nf dB (at most 6)" }
    if {$mu < 1} { lappend misses "$corner: mu $mu (at least 1)" }
    if {$headroom < 50} { lappend misses "$corner: bias headroom $headroom mV at $device (at least 50)" }
}

puts "# written by make crossings: signoff sim benches/crossings.toml gm and rf --samples 0, one run each, gm on the schematic and rf on the extracted core"
puts "# corners: ss_1v9_cold (ss, 1.9 V, -40 C, res and cap high), ff_1v7_hot (ff, 1.7 V, 125 C, low),"
puts "# ss_passives_low (ss, 1.8 V, 27 C, res and cap low), ff_passives_high (ff, 1.8 V, 27 C, high), tt_1v7_hot (tt, 1.7 V, 125 C)"
set headings {corner}
foreach {bench name heading} $columns { lappend headings $heading }
set headings [linsert $headings 8 headroom_device]
puts [join $headings " "]
foreach row $rows { puts [join $row " "] }
if {[llength $misses]} {
    puts "# misses"
    foreach miss $misses { puts "# $miss" }
} else {
    puts "# no miss against the rows above"
}
