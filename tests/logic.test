package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools logic.tcl]
set cases [file join $here cases]
set bench [file join $root benches logic.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc text_of {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# exit status, stdout and stderr of benches/logic.tcl
proc run_bench {environment args} {
    set errors [file join $::scratch stderr.txt]
    set status [catch {exec /usr/bin/env {*}$environment [info nameofexecutable] $::bench {*}$args 2> $errors} output]
    set channel [open $errors r]
    set stderr [read $channel]
    close $channel
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output $stderr]
}

proc figures {output} {
    regexp -all -inline -line {^\w+ = \S+$} $output
}

# the self-checking bench's lines
test selfcheck-known {checks and failed checks counted, each failure kept} -body {
    set result [logic::selfcheck [text_of logic_selfcheck_known.txt]]
    list [dict get $result checks] [dict get $result failures] [dict get $result misses]
} -result {5 2 {{loop_tt_offset_0.00 code: held 0, expected 17, balance 17.331, offset 0.00%, gm error of the held code -36.10%} {override_trim_5 done: done at edge 8, expected 7, rose 1 times}}}

test selfcheck-truncated {a bench that ends without its summary fails} -body {
    logic::selfcheck [text_of logic_selfcheck_truncated.txt]
} -returnCodes error -result {the self-checking bench ended without its summary}

test selfcheck-miscount {a summary that disagrees with the lines fails} -body {
    logic::selfcheck [text_of logic_selfcheck_miscount.txt]
} -returnCodes error -result {the summary counts 5 checks and 1 failed, the lines 5 and 2}

test selfcheck-garbled {a line that is neither a check nor the summary fails} -body {
    logic::selfcheck [text_of logic_selfcheck_garbled.txt]
} -returnCodes error -match glob -result {an unparsed line: VCD info*}

test selfcheck-after-summary {a line after the summary fails} -body {
    logic::selfcheck "checks = 1, failed = 0\npass a b c\n"
} -returnCodes error -result {a line after the summary: pass a b c}

test selfcheck-empty {no output at all fails} -body {
    logic::selfcheck ""
} -returnCodes error -result {the self-checking bench ended without its summary}

test selfcheck-no-check {a summary of zero checks fails} -body {
    logic::selfcheck "checks = 0, failed = 0\n"
} -returnCodes error -result {the self-checking bench made no check}

# the reset test's lines
test reset-known {unknown output bits summed over the lines} -body {
    set result [logic::reset [text_of logic_reset_known.txt]]
    list [dict get $result checks] [dict get $result unknowns] [llength [dict get $result lines]]
} -result {576 4 2}

test reset-miscount {a summary that disagrees with the lines fails} -body {
    logic::reset [text_of logic_reset_miscount.txt]
} -returnCodes error -result {the summary counts 3 unknown outputs, the lines 4}

test reset-truncated {a reset test that ends without its summary fails} -body {
    logic::reset [text_of logic_reset_truncated.txt]
} -returnCodes error -result {the reset test ended without its summary}

test reset-no-unknown {a line that names no unknown output fails} -body {
    logic::reset "unknown cmp=x others=1 before_clock outputs 000000000000\nreset checks = 1, unknowns = 0\n"
} -returnCodes error -match glob -result {a line with no unknown output: *}

test reset-garbled {a line that is neither an unknown nor the summary fails} -body {
    logic::reset "unknown cmp=q others=1 before_clock outputs 00000x000000\nreset checks = 1, unknowns = 1\n"
} -returnCodes error -match glob -result {an unparsed line: *}

# the whole bench in Icarus
test bench-rtl {cal_fsm passes every check and leaves no output unknown} -body {
    lassign [run_bench {} -out [file join $scratch clean]] status output stderr
    set found [figures $output]
    list $status [llength $found] [regexp -line {^checks = (\d+)$} $output -> checks] [expr {$checks >= 800}] \
        [lsearch -inline $found failures*] [lsearch -inline $found reset_unknowns*] $stderr
} -result {0 4 1 1 {failures = 0} {reset_unknowns = 0} {}}

test bench-polarity-fault {the planted comparator polarity fault fails checks} -body {
    set copy [file join $scratch fault]
    file mkdir [file join $copy rtl]
    file copy -force [file join $root rtl cal_fsm.sv] [file join $copy rtl cal_fsm.sv]
    exec patch -p1 -s -d $copy -i [file join $root tests faults comparator_polarity.patch]
    lassign [run_bench {} -rtl [file join $copy rtl cal_fsm.sv] -out [file join $copy out]] status output stderr
    regexp -line {^failures = (\d+)$} $output -> failures
    list $status [expr {$failures > 20}] [regexp {failed check loop_tt_offset_0.00 code: held 0, expected 17} $stderr]
} -result {0 1 1}

test bench-missing-tool {without iverilog on PATH the bench fails and prints no figure} -body {
    file mkdir [file join $scratch empty]
    lassign [run_bench [list PATH=[file join $scratch empty]] -out [file join $scratch tool]] status output stderr
    list $status [figures $output] [string trim $stderr]
} -result {1 {} {logic: iverilog is not on PATH}}

test bench-compile-error {RTL that does not compile fails with no figure} -body {
    lassign [run_bench {} -rtl [file join $cases logic_broken.sv] -out [file join $scratch broken]] status output stderr
    list $status [figures $output] [string match {logic: iverilog failed on *cal_fsm_tb.sv*} $stderr]
} -result {1 {} 1}

test bench-no-summary {a simulation that ends before its summary fails with no figure} -body {
    lassign [run_bench {} -rtl [file join $cases logic_early_finish.sv] -out [file join $scratch early]] status output stderr
    list $status [figures $output] [string trim $stderr]
} -result {1 {} {logic: the self-checking bench ended without its summary}}

test bench-missing-rtl {a missing RTL file fails with no figure} -body {
    lassign [run_bench {} -rtl [file join $cases no_such_file.sv] -out [file join $scratch missing]] status output stderr
    list $status [figures $output] [string match {logic: no RTL at *no_such_file.sv} [string trim $stderr]]
} -result {1 {} 1}

test bench-unknown-option {an option the bench lacks fails} -body {
    lassign [run_bench {} -corner tt] status output stderr
    list $status [figures $output] [string trim $stderr]
} -result {1 {} {logic: usage: logic.tcl ?-rtl rtl/cal_fsm.sv? ?-out folder?}}

file delete -force $scratch
cleanupTests
