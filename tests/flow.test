package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools flow_reports.tcl]
set cases [file join $here cases]

# flow_drc.rpt: the detailed router stopped after its second pass on the routed cal_fsm
# flow_antenna.rpt: check_antennas on the routed cal_fsm with the side-area ratio of every layer lowered to 70
# flow_corners.rpt: flow/final_timing.tcl on the final cal_fsm
set drc [flowreport::read_text [file join $cases flow_drc.rpt]]
set antenna [flowreport::read_text [file join $cases flow_antenna.rpt]]
set corners [flowreport::read_text [file join $cases flow_corners.rpt]]
set route_log "\[INFO DRT-0199\]   Number of violations = 18.\n\[INFO DRT-0199\]   Number of violations = 14.\n\[INFO ANT-0002\] Found 5 net violations.\n\[INFO ANT-0002\] Found 3 net violations.\n"
set clean_log "\[INFO DRT-0199\]   Number of violations = 2.\n\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO ANT-0002\] Found 0 net violations.\n"

# routing violations
test drc-known {each violation of the report, as the router's last total says} -body {
    flowreport::drc_violations $drc $route_log
} -result 14

test drc-clean {an empty report after a clean last pass} -body {
    flowreport::drc_violations "" $clean_log
} -result 0

test drc-empty-against-log {an empty report where the router still counted violations fails} -body {
    flowreport::drc_violations "" $route_log
} -returnCodes error -result {the DRC report lists 0 violations and the router's log 14}

test drc-garbled {an unreadable box fails} -body {
    flowreport::drc_violations [string map {"bbox = (17.5700, 31.2250)" "bbox = (17.57"} $drc] $route_log
} -returnCodes error -match glob -result {unreadable line in the DRC report: bbox = (17.57*}

test drc-no-log {a log without the router's total fails} -body {
    flowreport::drc_violations $drc "routing done"
} -returnCodes error -result {the log gives no count of routing violations}

# antenna violations
test antenna-known {each net of the report} -body {
    flowreport::antenna_violations $antenna $route_log
} -result 3

test antenna-clean {an empty report with no net logged} -body {
    flowreport::antenna_violations "" $clean_log
} -result 0

test antenna-unmarked {a net listed without a violated ratio fails} -body {
    flowreport::antenna_violations [string map {" (VIOLATED)" ""} $antenna] $route_log
} -returnCodes error -result {net _012_ is listed in the antenna report without a violated ratio}

test antenna-garbled {an unknown line fails} -body {
    flowreport::antenna_violations "$antenna\nChecked 183 nets\n" $route_log
} -returnCodes error -result {unreadable line in the antenna report: Checked 183 nets}

test antenna-against-log {a count unlike the checker's fails} -body {
    flowreport::antenna_violations $antenna $clean_log
} -returnCodes error -result {the antenna report lists 3 nets and the checker's log 0}

test read-missing {a missing report fails} -body {
    flowreport::read_text [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {cannot read *no_such_report.rpt}

# worst slack by corner
test slack-known {the worst path group of each corner, recovery and removal among them} -body {
    flowreport::corner_slacks $corners {slow fast}
} -result {setup {slow 9.294 fast 9.822} hold {slow 0.162 fast 0.085}}

test slack-least {setup binds at slow and hold at fast} -body {
    set slacks [flowreport::corner_slacks $corners {slow fast}]
    list [flowreport::least [dict get $slacks setup]] [flowreport::least [dict get $slacks hold]]
} -result {{slow 9.294} {fast 0.085}}

test slack-reversed {the paths in the other order give the same worst} -body {
    set starts [lmap pair [regexp -all -inline -indices -line {^Startpoint: } $corners] {lindex $pair 0}]
    set paths {}
    foreach start $starts end [concat [lrange $starts 1 end] [string length $corners]] {
        set paths [linsert $paths 0 [string range $corners $start [expr {$end - 1}]]]
    }
    set slacks [flowreport::corner_slacks [join $paths ""] {slow fast}]
    list [flowreport::least [dict get $slacks setup]] [flowreport::least [dict get $slacks hold]]
} -result {{slow 9.294} {fast 0.085}}

test slack-negative {a violated path is the worst, with its sign} -body {
    set slacks [flowreport::corner_slacks [string map {"14.153   slack (MET)" "-0.412   slack (VIOLATED)"} $corners] {slow fast}]
    flowreport::least [dict get $slacks setup]
} -result {slow -0.412}

test slack-missing-corner {a corner without paths fails} -body {
    set cut [string last "Startpoint:" $corners [string first "Corner: fast" $corners]]
    flowreport::corner_slacks [string range $corners 0 [expr {$cut - 1}]] {slow fast}
} -returnCodes error -result {the timing report has no setup path at fast}

test slack-unknown-corner {a path at a corner not asked for fails} -body {
    flowreport::corner_slacks $corners {slow}
} -returnCodes error -result {the timing report has a path at fast, which is not one of slow}

test slack-garbled {a slack that is no number fails} -body {
    flowreport::corner_slacks [string map {"0.085   slack" "0.0.85   slack"} $corners] {slow fast}
} -returnCodes error -result {slack 0.0.85 of a min path at fast is not a number}

test slack-no-corner {a path that names no corner fails} -body {
    flowreport::corner_slacks [string map {"Corner: slow" ""} $corners] {slow fast}
} -returnCodes error -result {a path of the timing report names no corner}

test slack-no-path {a report without paths fails} -body {
    flowreport::corner_slacks "No paths found.\n" {slow fast}
} -returnCodes error -result {the timing report holds no path}

test least-empty {nothing to compare fails} -body {
    flowreport::least {}
} -returnCodes error -result {no values to compare}

cleanupTests
