package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools coupling.tcl]
set cases [file join $root tests cases]

test known-pair {both orders of a pair add up} -body {
    format %.4f [coupling::between [file join $cases coupling_known.spice] d1 s1]
} -result 1.7500

test pair-order {the answer does not depend on the order asked} -body {
    list [format %.4f [coupling::between [file join $cases coupling_known.spice] s2 d2]] \
        [format %.4f [coupling::between [file join $cases coupling_known.spice] d2 s2]]
} -result {3.4000 3.4000}

test total {one net gives every capacitor on it} -body {
    format %.4f [coupling::between [file join $cases coupling_known.spice] d1]
} -result 9.7500

test case-insensitive {net names are matched without case} -body {
    format %.4f [coupling::between [file join $cases coupling_known.spice] D1 S1]
} -result 1.7500

test missing-file {a missing netlist fails} -body {
    coupling::between [file join $cases no_such.spice] d1 s1
} -returnCodes error -match glob -result {cannot read*}

test garbled-value {a broken value fails} -body {
    coupling::between [file join $cases coupling_garbled.spice] d1 s1
} -returnCodes error -match glob -result {not a capacitance*}

test no-capacitors {a netlist without capacitors fails} -body {
    coupling::between [file join $cases coupling_none.spice] d1 s1
} -returnCodes error -match glob -result {no capacitor*}

test unknown-net {a net that is not in the netlist fails} -body {
    coupling::between [file join $cases coupling_known.spice] d1 s9
} -returnCodes error -match glob -result {no net s9*}

test main-prints {the command prints name = number} -body {
    coupling::main [list [file join $cases coupling_known.spice] d2 s2]
} -output "d2_s2_ff = 3.4000\n" -result 0

test main-fails {the command fails on a broken input} -body {
    coupling::main [list [file join $cases coupling_garbled.spice] d1 s1]
} -errorOutput "error: not a capacitance: 0.5x-15\n" -result 1

cleanupTests
