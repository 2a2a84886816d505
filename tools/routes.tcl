# the routes to the coils, scaled for the sensitivity record

source [file join [file dirname [file normalize [info script]]] coupling.tcl]

namespace eval routes {}

# netlist text with every capacitor of the route_loads subcircuit multiplied by factor
proc routes::scaled {text factor} {
    if {![string is double -strict $factor] || $factor <= 0} {
        error "the factor '$factor' is not a positive number"
    }
    if {![regexp -nocase -indices {\n\.subckt route_loads .*?\n\.ends} $text span]} {
        error "the netlist holds no route_loads"
    }
    lassign $span first last
    set lines {}
    set count 0
    foreach line [split [string range $text $first $last] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $fields 0]]} {
            if {[llength $fields] != 4} {
                error "unreadable route load: $line"
            }
            lassign $fields name a b value
            set line [format "%s %s %s %.6e" $name $a $b [expr {[coupling::value $value] * $factor}]]
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "route_loads holds no capacitor"
    }
    return "[string range $text 0 [expr {$first - 1}]][join $lines \n][string range $text [expr {$last + 1}] end]"
}
