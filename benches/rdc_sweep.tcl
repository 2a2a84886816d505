#!/usr/bin/env tclsh
# trimmed gm against a dc resistance in L1 and L3, at tt, on the schematic: rdc_sweep.tcl ?OHMS ...?

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set resistances [expr {[llength $argv] ? $argv : {0 1 2 3 4 5}}]
foreach ohms $resistances {
    if {![string is double -strict $ohms] || $ohms < 0} {
        puts stderr "usage: rdc_sweep.tcl ?OHMS ...?"
        exit 2
    }
}

# signoff writes the corner's header and the cells, and the sweep reuses them
set sim [file join $root build signoff jolcg.sim.gm]
set run [file join $sim spec gm tt]
if {[catch {exec signoff sim signoff/jolcg.toml gm --corner tt --samples 0 >/dev/null 2>@ stderr} message]} {
    puts stderr "rdc_sweep: signoff sim of the gm bench failed: $message"
    exit 1
}
# without signoff's start-up file ngspice reads the kit's model cards differently
foreach path [list [file join $run header.spice] [file join $run cells.spice] [file join $sim spice .spiceinit]] {
    if {![file isfile $path]} {
        puts stderr "rdc_sweep: $path is missing"
        exit 1
    }
}

puts "# written by make rdc-sweep: gm bench at tt on the schematic, dc resistance in series with L1 and L3"
puts "rdc_ohm code gm_sum_ms gm_err_pct"
foreach ohms $resistances {
    set folder [file join $root build rdc_sweep rdc$ohms]
    file mkdir $folder
    array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $run header.spice] \
        SIGNOFF_NETLIST [file join $run cells.spice] SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_CORNER tt \
        SPICE_USERINIT_DIR [file join $sim spice]]
    set errors [file join $folder bench.stderr]
    if {[catch {exec [info nameofexecutable] [file join $root benches jolcg_bench.tcl] gm --rdc $ohms 2> $errors} output]} {
        set channel [open $errors r]
        set reason [string trim [read $channel]]
        close $channel
        puts stderr "rdc_sweep: the gm bench failed at $ohms ohm: $reason"
        exit 1
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {code gm_sum_ms gm_err_signed_pct} {
        if {![dict exists $figures $name]} {
            puts stderr "rdc_sweep: the gm bench printed no $name at $ohms ohm"
            exit 1
        }
    }
    puts "$ohms [dict get $figures code] [dict get $figures gm_sum_ms] [dict get $figures gm_err_signed_pct]"
}
