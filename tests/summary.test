package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tools summary.tcl]

set casefile [file join [file dirname [file normalize [info script]]] cases sim_rf_tt.txt]
set fh [open $casefile]
set output [read $fh]
close $fh

test summary-known {figures of the run's own line, not of another bench or corner} -body {
    set figures [summary::figures $output rf tt]
    list [dict get $figures code] [dict get $figures s21_min_db] [dict get $figures s11_max_db] [dict size $figures]
} -result {10 21.589 -15.671 4}

test summary-other-corner {a corner whose name starts like another one is kept apart} -body {
    dict get [summary::figures $output rf tt_1v7_hot] s21_min_db
} -result {11.25}

test summary-missing-line {a bench that printed no summary fails} -body {
    summary::figures $output gm tt
} -returnCodes error -match glob -result {expected one summary line of gm at tt, found 0}

test summary-garbled {a figure that is no number fails} -body {
    summary::figures "rf tt: code=10, s21_min_db=nan dB" rf tt
} -returnCodes error -match glob -result {unreadable figure*}

test summary-missing-figure {a figure the run did not print fails} -body {
    summary::figure [summary::figures $output rf tt] nf_db
} -returnCodes error -result {the run printed no nf_db}

cleanupTests
