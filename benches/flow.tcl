#!/usr/bin/env tclsh
# cal_fsm through OpenROAD-flow-scripts on sky130hd, then its routing violations and worst slack at both corners

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools flow_reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the OpenROAD-flow-scripts folder"
}
set work [file join $root build flow]
set reports [file join $work reports sky130hd cal_fsm base]
set logs [file join $work logs sky130hd cal_fsm base]
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]

# abc hangs where TERM is unset or dumb and TMPDIR is long
set env(TMPDIR) /tmp
set env(TERM) xterm

# every stage afresh, since the flow's make does not see a changed configuration
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work

if {[catch {exec {*}$make >& [file join $work make.log]}]} {
    fail "the flow stopped, see [file join $work make.log]"
}
if {[catch {exec {*}$make run RUN_SCRIPT=[file join $root flow final_timing.tcl] RUN_LOG_NAME_STEM=6_final_corners >& [file join $work final_timing.log]}]} {
    fail "the timing of the final database stopped, see [file join $work final_timing.log]"
}

if {[catch {
    set route_log [flowreport::read_text [file join $logs 5_2_route.log]]
    set drc [flowreport::drc_violations [flowreport::read_text [file join $reports 5_route_drc.rpt]] $route_log]
    set antenna [flowreport::antenna_violations [flowreport::read_text [file join $reports drt_antennas.log]] $route_log]
    set slacks [flowreport::corner_slacks [flowreport::read_text [file join $reports 6_final_corners.rpt]] {slow fast}]
} message]} {
    fail $message
}

puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts "violations = [expr {$drc + $antenna}]"
foreach check {setup hold} {
    dict for {corner slack} [dict get $slacks $check] {
        puts "${check}_slack_${corner}_ns = $slack"
    }
    puts "${check}_slack_ns = [lindex [flowreport::least [dict get $slacks $check]] 1]"
}
