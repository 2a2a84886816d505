package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools offset.tcl]
set cases [file join $here cases]

proc near {expected actual} {
    expr {abs($actual - $expected) <= 1e-9 + 1e-6 * abs($expected)}
}
customMatch near near

# reading wrdata
test read-known {four vectors, x from the first pair} -body {
    set columns [offset::read_columns [file join $cases offset_ramp.txt] {strobe inp inn out}]
    list [llength [dict get $columns x]] [lindex [dict get $columns x] 2] [lindex [dict get $columns inp] 1] [lindex [dict get $columns out] end]
} -result {13 2.000000e-09 1.198000e+00 1.800000e+00}

test read-garbled {a value that is not a number fails} -body {
    offset::read_columns [file join $cases offset_garbled.txt] {strobe inp inn out}
} -returnCodes error -match glob -result {*nan is not a number}

test read-short-row {a row with a field missing fails} -body {
    offset::read_columns [file join $cases offset_short_row.txt] {strobe inp inn out}
} -returnCodes error -match glob -result {*7 fields, not 8}

test read-missing {a missing file fails} -body {
    offset::read_columns [file join $cases no_such_file.txt] {strobe inp inn out}
} -returnCodes error -match glob -result {cannot read *}

test read-wrong-count {fewer names than vectors fails} -body {
    offset::read_columns [file join $cases offset_ramp.txt] {strobe inp inn}
} -returnCodes error -match glob -result {*8 fields, not 6}

# decisions and flips
test decisions-known {input before each rising edge, decision before the next} -body {
    set columns [offset::read_columns [file join $cases offset_ramp.txt] {strobe inp inn out}]
    set difference [lmap p [dict get $columns inp] n [dict get $columns inn] {expr {$p - $n}}]
    set pairs [offset::decisions [dict get $columns strobe] $difference [dict get $columns out] 0.9]
    list [llength $pairs] [lmap pair $pairs {format %.4f [expr {[lindex $pair 0] * 1e3}]}] [lmap pair $pairs {lindex $pair 1}]
} -result {3 {-2.0000 -1.0000 3.0000} {0 0 1}}

test decisions-unequal-lengths {vectors of different lengths fail} -body {
    offset::decisions {0 1.8 0} {0 0} {0 0 0} 0.9
} -returnCodes error -match glob -result {*differ in length*}

test decisions-no-clock {a clock with fewer than two edges fails} -body {
    offset::decisions {0 0 0 1.8} {0 0 0 0} {0 0 0 0} 0.9
} -returnCodes error -result {the clock has 1 rising edges}

test flip-rising {midway between the strobes around the change} -body {
    offset::flip {{-2e-3 0} {-1e-3 0} {3e-3 1}}
} -match near -result 1e-3

test flip-falling {the same change met from the other side} -body {
    offset::flip {{3e-3 1} {-1e-3 0} {-2e-3 0}}
} -match near -result 1e-3

test flip-none {no change of decision fails} -body {
    offset::flip {{-2e-3 0} {-1e-3 0} {3e-3 0}}
} -returnCodes error -result {the decision changes 0 times, not once}

test flip-chatter {two changes fail} -body {
    offset::flip {{-2e-3 0} {-1e-3 1} {3e-3 0}}
} -returnCodes error -result {the decision changes 2 times, not once}

test ramps-known {offset is the mean of the flips, hysteresis their difference} -body {
    lmap value [offset::from_ramps 1.5e-3 0.5e-3] {format %.4f [expr {$value * 1e3}]}
} -result {1.0000 1.0000}

test ramps-garbled {a flip that is not a number fails} -body {
    offset::from_ramps 1e-3 nan
} -returnCodes error -result {nan is not a number}

# statistics
test sigma-known {sample standard deviation} -body {
    offset::sigma {1 2 3 4}
} -match near -result 1.2909944487358056

test sigma-symmetric {two values, so a factor of two would show} -body {
    offset::sigma {1e-3 -1e-3}
} -match near -result 1.4142135623730951e-3

test sigma-one-value {a single value fails} -body {
    offset::sigma {1e-3}
} -returnCodes error -result {a sigma needs at least two values}

test sigma-garbled {a value that is not a number fails} -body {
    offset::sigma {1e-3 x 2e-3}
} -returnCodes error -result {x is not a number}

test worst-forward {largest magnitude and its index} -body {
    offset::worst {1e-3 -3e-3 2e-3}
} -result {-3e-3 1}

test worst-reverse {the same values in the other order} -body {
    offset::worst {2e-3 -3e-3 1e-3}
} -result {-3e-3 1}

test worst-positive-last {a positive worst at the end} -body {
    offset::worst {-1e-3 2e-3 4e-3}
} -result {4e-3 2}

test worst-empty {no values fail} -body {
    offset::worst {}
} -returnCodes error -result {no values}

test worst-garbled {a value that is not a number fails} -body {
    offset::worst {1e-3 inf}
} -returnCodes error -result {inf is not a number}

cleanupTests
