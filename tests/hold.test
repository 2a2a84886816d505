package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools offset.tcl]
source [file join [file dirname $here] tools hold.tcl]

proc near {expected actual} {
    expr {abs($actual - $expected) <= 1e-12 + 1e-6 * abs($expected)}
}
customMatch near near

test at-between {linear between two samples} -body {
    hold::at {0 1e-9 3e-9} {0.5 0.7 0.3} 2e-9
} -match near -result 0.5

test at-on-a-sample {exactly on a sample} -body {
    hold::at {0 1e-9 3e-9} {0.5 0.7 0.3} 1e-9
} -match near -result 0.7

test at-outside {a time outside the run fails} -body {
    hold::at {0 1e-9 3e-9} {0.5 0.7 0.3} 4e-9
} -returnCodes error -match glob -result {time 4e-9 lies outside the run}

test at-garbled {a waveform with a value that is not a number fails} -body {
    hold::at {0 1e-9 3e-9} {0.5 nan 0.3} 0.5e-9
} -returnCodes error -result {the waveform holds a value that is not a number}

test at-lengths {vectors of different lengths fail} -body {
    hold::at {0 1e-9} {0.5 0.7 0.3} 0.5e-9
} -returnCodes error -match glob -result {*differ in length*}

# 2 mV per 0.1 mS at 10 mS, so 2 mV per 1%
test per-percent-falling {steps falling with gm} -body {
    hold::step_per_percent 9.95e-3 1e-3 10.05e-3 -1e-3
} -match near -result 2e-3

test per-percent-other-order {the same two trials in the other order} -body {
    hold::step_per_percent 10.05e-3 -1e-3 9.95e-3 1e-3
} -match near -result 2e-3

test per-percent-rising {a rising slope gives the same magnitude} -body {
    hold::step_per_percent 9.95e-3 -1e-3 10.05e-3 1e-3
} -match near -result 2e-3

test per-percent-same-gm {two trials at the same gm fail} -body {
    hold::step_per_percent 10e-3 1e-3 10e-3 -1e-3
} -returnCodes error -result {the two trials have the same gm}

test per-percent-garbled {a missing value fails} -body {
    hold::step_per_percent 10e-3 1e-3 {} -1e-3
} -returnCodes error -result { is not a number}

cleanupTests
