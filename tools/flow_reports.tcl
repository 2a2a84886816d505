namespace eval flowreport {}

proc flowreport::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# the last count that a log line of this form gives
proc flowreport::logged_count {log pattern what} {
    set counts [regexp -all -inline -line -- $pattern $log]
    if {![llength $counts]} {
        error "the log gives no count of $what"
    }
    return [lindex $counts end]
}

# violations of the detailed router's -output_drc report
# The router writes an empty report when it ends clean, so the count is checked against its last logged total.
proc flowreport::drc_violations {report log} {
    set count 0
    foreach line [split $report \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count && [regexp {^srcs:} $line]} {
        } elseif {$count && [regexp {^bbox = \([-0-9.]+, [-0-9.]+\) - \([-0-9.]+, [-0-9.]+\) on Layer \S+$} $line]} {
        } else {
            error "unreadable line in the DRC report: $line"
        }
    }
    set logged [flowreport::logged_count $log {DRT-0199\]\s+Number of violations = (\d+)\.} "routing violations"]
    if {$logged != $count} {
        error "the DRC report lists $count violations and the router's log $logged"
    }
    return $count
}

# nets of a check_antennas report, each of which must show a violated ratio
proc flowreport::antenna_violations {report log} {
    set nets {}
    set violated {}
    foreach line [split $report \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^Net: (\S+)$} $line -> net]} {
            lappend nets $net
        } elseif {![llength $nets]} {
            error "unreadable line in the antenna report: $line"
        } elseif {[regexp {^Required ratio: +[0-9.]+ \([a-zA-Z ]+\)( \(VIOLATED\))?$} $line -> mark]} {
            if {$mark ne ""} {
                dict set violated [lindex $nets end] 1
            }
        } elseif {![regexp {^(Pin: +\S+ \(\S+\)|Layer: \S+|(Partial|Cumulative) area ratio: +[0-9.]+)$} $line]} {
            error "unreadable line in the antenna report: $line"
        }
    }
    foreach net $nets {
        if {![dict exists $violated $net]} {
            error "net $net is listed in the antenna report without a violated ratio"
        }
    }
    set logged [flowreport::logged_count $log {ANT-0002\] Found (\d+) net violations\.} "antenna violations"]
    if {$logged != [llength $nets]} {
        error "the antenna report lists [llength $nets] nets and the checker's log $logged"
    }
    return [llength $nets]
}

# worst setup and hold slack of each corner from report_checks paths, recovery and removal among them
# The result is {setup {CORNER ns ...} hold {CORNER ns ...}}, and every corner named must have both.
proc flowreport::corner_slacks {report corners} {
    set blocks [regexp -all -inline -indices -line {^Startpoint: } $report]
    if {![llength $blocks]} {
        error "the timing report holds no path"
    }
    set starts [lmap block $blocks {lindex $block 0}]
    lappend starts [string length $report]
    set worst [dict create setup {} hold {}]
    foreach start [lrange $starts 0 end-1] end [lrange $starts 1 end] {
        set path [string range $report $start [expr {$end - 1}]]
        if {![regexp -line {^Path Type: (max|min)$} $path -> type]} {
            error "a path of the timing report has no type"
        }
        if {![regexp -line {^Corner: (\S+)$} $path -> corner]} {
            error "a path of the timing report names no corner"
        }
        set slacks [regexp -all -inline -line {^[ \t]*(\S+)[ \t]+slack \((?:MET|VIOLATED)\)$} $path]
        if {[llength $slacks] != 2} {
            error "a $type path at $corner has [expr {[llength $slacks] / 2}] slack lines"
        }
        set slack [lindex $slacks 1]
        if {![string is double -strict $slack]} {
            error "slack $slack of a $type path at $corner is not a number"
        }
        set check [expr {$type eq "max" ? "setup" : "hold"}]
        if {![dict exists $worst $check $corner] || $slack < [dict get $worst $check $corner]} {
            dict set worst $check $corner $slack
        }
    }
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $worst $check $corner]} {
                error "the timing report has no $check path at $corner"
            }
        }
        foreach corner [dict keys [dict get $worst $check]] {
            if {$corner ni $corners} {
                error "the timing report has a path at $corner, which is not one of $corners"
            }
        }
    }
    return $worst
}

# the least value of a dict, and its key
proc flowreport::least {values} {
    set found {}
    dict for {key value} $values {
        if {![llength $found] || $value < [lindex $found 1]} {
            set found [list $key $value]
        }
    }
    if {![llength $found]} {
        error "no values to compare"
    }
    return $found
}
