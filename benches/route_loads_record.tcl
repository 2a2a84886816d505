#!/usr/bin/env tclsh
# the rf bench at ss_hot on the extracted core with the routes to the coils at half, once and twice their estimate

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools summary.tcl]
source [file join $root tools routes.tcl]
cd $root

set corner ss_hot
set factors {0.5 1 2}
set names {code s21_min_db s21_mid_db s21_ripple_db s11_max_db nf_db mu_min}

proc stop {message} {
    puts stderr "route_loads_record: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# signoff writes the corner's header and the extracted cells, and the other factors reuse them
set sim [file join $root build signoff jolcg.sim.rf]
set run [file join $sim spec rf $corner]
# signoff sim exits non-zero where a row is missed, so the run is judged by its summary line
catch {exec signoff sim signoff/jolcg.toml rf --corner $corner --samples 0 2>@1} output
if {[catch {summary::figures $output rf $corner} nominal]} {
    stop "the rf bench at $corner printed no figures: $nominal"
}
# without signoff's start-up file ngspice reads the kit's model cards differently
foreach path [list [file join $run header.spice] [file join $run cells.spice] [file join $sim spice .spiceinit]] {
    if {![file isfile $path]} {
        stop "$path is missing"
    }
}
set cells [read_file [file join $run cells.spice]]

set rows {}
foreach factor $factors {
    if {$factor == 1} {
        set figures $nominal
    } else {
        set folder [file join $root build route_loads x$factor]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder cells.spice] w]
        puts -nonewline $channel [routes::scaled $cells $factor]
        close $channel
        array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $run header.spice] \
            SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_VDD 1.7 SIGNOFF_TEMP 125 \
            SIGNOFF_CORNER $corner SPICE_USERINIT_DIR [file join $sim spice]]
        set errors [file join $folder bench.stderr]
        if {[catch {exec [info nameofexecutable] [file join $root benches jolcg_bench.tcl] rf 2> $errors} printed]} {
            stop "the rf bench failed with the routes at $factor times: [string trim [read_file $errors]]"
        }
        set figures {}
        foreach line [split $printed \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
    }
    set row [list $factor]
    foreach name $names {
        if {[catch {summary::figure $figures $name} value]} {
            stop "with the routes at $factor times, $value"
        }
        lappend row $value
    }
    lappend rows $row
}

puts "# written by make route-loads: signoff sim signoff/jolcg.toml rf --corner $corner --samples 0, then the same"
puts "# bench on the run's extracted cells with each capacitor of route_loads scaled (tools/routes.tcl)"
puts "routes $names"
foreach row $rows {
    puts [join $row " "]
}
