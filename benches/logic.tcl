#!/usr/bin/env tclsh
# cal_fsm in Icarus, the self-checking testbench around the loop model and the reset test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools kit.tcl]
source [file join $root tools logic.tcl]

set usage "logic.tcl ?-rtl rtl/cal_fsm.sv? ?-out folder?"
set out [file join $root build logic]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
}

# no figure is printed unless both runs end with their summaries
if {[catch {
    set options [kit::options [dict create -rtl [file join $root rtl cal_fsm.sv] -out $out] $usage $argv]
    set rtl [file normalize [dict get $options -rtl]]
    set out [file normalize [dict get $options -out]]
    foreach tool {iverilog vvp} {
        logic::require $tool
    }
    if {![file isfile $rtl]} {
        error "no RTL at $rtl"
    }
    file mkdir $out

    set image [logic::compile $rtl [file join $root tests logic cal_fsm_tb.sv] cal_fsm_tb $out]
    set selfcheck [logic::selfcheck [logic::simulate $image]]
    set image [logic::compile $rtl [file join $root tests logic cal_reset_tb.sv] cal_reset_tb $out]
    set reset [logic::reset [logic::simulate $image]]
} message]} {
    puts stderr "logic: $message"
    exit 1
}

foreach miss [dict get $selfcheck misses] {
    puts stderr "logic: failed check $miss"
}
foreach line [dict get $reset lines] {
    puts stderr "logic: $line"
}
puts "checks = [dict get $selfcheck checks]"
puts "failures = [dict get $selfcheck failures]"
puts "reset_checks = [dict get $reset checks]"
puts "reset_unknowns = [dict get $reset unknowns]"
