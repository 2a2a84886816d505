#!/usr/bin/env tclsh
# capacitance between two nets of an extracted netlist, or on one net, in fF

namespace eval coupling {
    variable scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

proc coupling::value {text} {
    variable scale
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([afpnum])f?$} $text -> number prefix]} {
        return [expr {$number * [dict get $scale $prefix]}]
    }
    error "not a capacitance: $text"
}

# every capacitor as {a b farads}
proc coupling::read_capacitors {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set capacitors {}
    set nets {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* .}} {
            continue
        }
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $fields 0] 0] eq "c"} {
            if {[llength $fields] < 4} {
                error "capacitor line too short: $line"
            }
            lassign $fields name a b text
            lappend capacitors [list $a $b [coupling::value $text]]
        }
        foreach field [lrange $fields 1 end] {
            if {![string match *=* $field]} {
                dict set nets $field 1
            }
        }
    }
    if {[llength $capacitors] == 0} {
        error "no capacitor in $path"
    }
    return [list $capacitors $nets]
}

proc coupling::between {path first {second ""}} {
    lassign [coupling::read_capacitors $path] capacitors nets
    set first [string tolower $first]
    set second [string tolower $second]
    foreach net [list $first $second] {
        if {$net ne "" && ![dict exists $nets $net]} {
            error "no net $net in $path"
        }
    }
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {$second eq ""} {
            if {$a eq $first || $b eq $first} {
                set total [expr {$total + $farads}]
            }
        } elseif {($a eq $first && $b eq $second) || ($a eq $second && $b eq $first)} {
            set total [expr {$total + $farads}]
        }
    }
    return [expr {$total * 1e15}]
}

proc coupling::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        puts stderr "usage: coupling.tcl NETLIST NET \[NET\]"
        return 2
    }
    lassign $arguments path first second
    if {[catch {coupling::between $path $first $second} femtofarads]} {
        puts stderr "error: $femtofarads"
        return 1
    }
    set name [expr {$second eq "" ? "${first}_wiring_ff" : "${first}_${second}_ff"}]
    puts [format "%s = %.4f" $name $femtofarads]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [coupling::main $argv]
}
