namespace eval logic {}

proc logic::require {tool} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on PATH"
    }
}

# iverilog -g2012 on the RTL and one testbench, into folder/top.vvp
proc logic::compile {rtl bench top folder} {
    set image [file join $folder $top.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image -s $top $rtl $bench 2>@1} log]} {
        error "iverilog failed on $bench:\n$log"
    }
    if {![file exists $image]} {
        error "iverilog wrote no $image"
    }
    return $image
}

# vvp's output, with its log kept beside the image
# Anything vvp writes to stderr is kept in the text, so the parsers reject it.
proc logic::simulate {image} {
    set failed [catch {exec vvp -n $image 2>@1} text]
    set channel [open [file rootname $image].log w]
    puts $channel $text
    close $channel
    if {$failed} {
        error "vvp failed on $image:\n$text"
    }
    return $text
}

# checks and failed checks of cal_fsm_tb
# Every line must be a check or the closing count, and the count must agree
# with the lines.
proc logic::selfcheck {text} {
    set checks 0
    set misses {}
    set summary {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $summary]} {
            error "a line after the summary: $line"
        }
        if {[regexp {^(pass|FAIL) (\S+) (\S+)(?: (.*))?$} $line -> verdict name check detail]} {
            incr checks
            if {$verdict eq "FAIL"} {
                lappend misses "$name $check: $detail"
            }
        } elseif {[regexp {^checks = (\d+), failed = (\d+)$} $line -> total failed]} {
            set summary [list $total $failed]
        } else {
            error "an unparsed line: $line"
        }
    }
    if {![llength $summary]} {
        error "the self-checking bench ended without its summary"
    }
    lassign $summary total failed
    if {$total != $checks || $failed != [llength $misses]} {
        error "the summary counts $total checks and $failed failed, the lines $checks and [llength $misses]"
    }
    if {$checks == 0} {
        error "the self-checking bench made no check"
    }
    return [dict create checks $checks failures $failed misses $misses]
}

# checks and unknown output bits of cal_reset_tb
proc logic::reset {text} {
    set unknowns 0
    set lines {}
    set summary {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $summary]} {
            error "a line after the summary: $line"
        }
        if {[regexp {^unknown \S+=[01xz] others=[01xz] \S+ outputs ([01xz]{12})$} $line -> bits]} {
            set count [regexp -all {[xz]} $bits]
            if {$count == 0} {
                error "a line with no unknown output: $line"
            }
            incr unknowns $count
            lappend lines $line
        } elseif {[regexp {^reset checks = (\d+), unknowns = (\d+)$} $line -> total counted]} {
            set summary [list $total $counted]
        } else {
            error "an unparsed line: $line"
        }
    }
    if {![llength $summary]} {
        error "the reset test ended without its summary"
    }
    lassign $summary total counted
    if {$counted != $unknowns} {
        error "the summary counts $counted unknown outputs, the lines $unknowns"
    }
    if {$total == 0} {
        error "the reset test made no check"
    }
    return [dict create checks $total unknowns $counted lines $lines]
}
