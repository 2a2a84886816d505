package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools summary.tcl]
source [file join $root tools rc_record.tcl]
set cases [file join $root tests cases]

proc case_figures {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return [summary::figures $text gm_ratio tt]
}

proc rounded {ratios} {
    lmap key {nfet pfet sum} {format %.4f [dict get $ratios $key]}
}

test ratios-known {pair over replica for each device and for the sum} -body {
    rounded [rc_record::ratios [case_figures rc_gm_ratio.txt]]
} -result {2.0033 2.0114 2.0069}

test ratios-order {the pair's gm is the numerator, so a swap halves the ratio} -body {
    rounded [rc_record::ratios {gm_m1_ms 4.3342 gm_m1r_ms 8.6829 gm_m2_ms 3.5065 gm_m2r_ms 7.0529}]
} -result {0.4992 0.4972 0.4983}

test ratios-missing {a run without one of the four gm fails} -body {
    rc_record::ratios [case_figures rc_gm_ratio_missing.txt]
} -returnCodes error -result {the gm_ratio run printed no gm_m2r_ms}

test ratios-zero {a replica that carries no gm fails instead of dividing by zero} -body {
    rc_record::ratios [case_figures rc_gm_ratio_off.txt]
} -returnCodes error -match glob -result {gm_m1r_ms is *0.0, but*}

test ratios-garbled {a gm that is no number fails} -body {
    rc_record::ratios {gm_m1_ms 8.68 gm_m1r_ms 4.33 gm_m2_ms abc gm_m2r_ms 3.50}
} -returnCodes error -result {gm_m2_ms is 'abc', not a number}

test deviation-known {deviation from 2 in percent, with its sign} -body {
    list [format %.3f [rc_record::deviation_pct 2.0114]] [format %.3f [rc_record::deviation_pct 1.98]]
} -result {0.570 -1.000}

test ratio-verdict {within 1% of 2 on either side} -body {
    lmap ratio {2.0 2.019 2.021 1.981 1.979 4.0 1.0} {rc_record::ratio_verdict $ratio}
} -result {met met missed met missed missed missed}

test verdict-min {a lower bound in both orders} -body {
    list [rc_record::verdict 7.2 7 min] [rc_record::verdict 6.8 7 min] [rc_record::verdict 7 7 min]
} -result {met missed met}

test verdict-max {an upper bound in both orders, with negative figures} -body {
    list [rc_record::verdict -12.5 -7 max] [rc_record::verdict -6.5 -7 max]
} -result {met missed}

test verdict-garbled {a figure that is no number fails} -body {
    rc_record::verdict 7.x 7 min
} -returnCodes error -result {figure is '7.x', not a number}

test verdict-kind {an unknown kind of bound fails} -body {
    rc_record::verdict 7 7 above
} -returnCodes error -result {unknown kind of bound 'above'}

cleanupTests
