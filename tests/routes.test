package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools routes.tcl]

set netlist "* cells\n.subckt core a b\nc1 a b 5f\n.ends\n.subckt route_loads s1 d1 vss\ncr_s1 s1 vss 20f\ncr_d1 d1 vss 3e-14\n.ends\nc9 x 0 1p\n"

test scaled-known {only the route loads are scaled, each by the factor} -body {
    set text [routes::scaled $netlist 0.5]
    list [regexp -all -inline -line {^c\S+ .*$} $text]
} -result {{{c1 a b 5f} {cr_s1 s1 vss 1.000000e-14} {cr_d1 d1 vss 1.500000e-14} {c9 x 0 1p}}}

test scaled-double {twice the estimate} -body {
    regexp -line {^cr_d1 .*$} [routes::scaled $netlist 2] line
    set line
} -result {cr_d1 d1 vss 6.000000e-14}

test scaled-missing {a netlist without the routes fails} -body {
    routes::scaled "* cells\n.subckt core a b\nc1 a b 5f\n.ends\n" 2
} -returnCodes error -result {the netlist holds no route_loads}

test scaled-garbled {a route load without a value fails} -body {
    routes::scaled "*\n.subckt route_loads s1 vss\ncr_s1 s1 vss\n.ends\n" 2
} -returnCodes error -result {unreadable route load: cr_s1 s1 vss}

test scaled-factor {a factor that is not a positive number fails} -body {
    routes::scaled $netlist half
} -returnCodes error -result {the factor 'half' is not a positive number}

cleanupTests
