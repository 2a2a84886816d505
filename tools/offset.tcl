namespace eval offset {}

# a finite number, which string is double alone does not check
proc offset::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value))}} magnitude]} {
        return 0
    }
    return [expr {$magnitude < 1e300}]
}

# columns of an ngspice wrdata file, x and y for each vector
proc offset::read_columns {path names} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set width [expr {2 * [llength $names]}]
    set columns [dict create x {}]
    foreach name $names {
        dict set columns $name {}
    }
    set rows 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path: a row has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![offset::finite $field]} {
                error "$path: $field is not a number"
            }
        }
        dict lappend columns x [lindex $fields 0]
        set index 1
        foreach name $names {
            dict lappend columns $name [lindex $fields $index]
            incr index 2
        }
        incr rows
    }
    if {$rows < 2} {
        error "$path holds $rows rows"
    }
    return $columns
}

# input difference at each strobe and the decision that it gave
# The difference is taken at the last sample before the clock's rising edge,
# the decision at the last sample before the next rising edge, when the
# latch behind the StrongARM holds it.
proc offset::decisions {clock difference output threshold} {
    set count [llength $clock]
    if {$count < 2 || [llength $difference] != $count || [llength $output] != $count} {
        error "the clock, input and output vectors differ in length or are empty"
    }
    set edges {}
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $clock [expr {$index - 1}]] < $threshold && [lindex $clock $index] >= $threshold} {
            lappend edges $index
        }
    }
    if {[llength $edges] < 2} {
        error "the clock has [llength $edges] rising edges"
    }
    set pairs {}
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        set level [lindex $output [expr {$next - 1}]]
        lappend pairs [list [lindex $difference [expr {$edge - 1}]] [expr {$level >= $threshold}]]
    }
    return $pairs
}

# input difference at the single change of decision, midway between the two strobes around it
proc offset::flip {pairs} {
    if {[llength $pairs] < 2} {
        error "fewer than two decisions"
    }
    set changes {}
    for {set index 1} {$index < [llength $pairs]} {incr index} {
        set before [lindex $pairs [expr {$index - 1}]]
        set after [lindex $pairs $index]
        if {[lindex $before 1] != [lindex $after 1]} {
            lappend changes [expr {([lindex $before 0] + [lindex $after 0]) / 2.0}]
        }
    }
    if {[llength $changes] != 1} {
        error "the decision changes [llength $changes] times, not once"
    }
    return [lindex $changes 0]
}

# offset and hysteresis from the flips of a rising and a falling ramp
proc offset::from_ramps {rising falling} {
    foreach value [list $rising $falling] {
        if {![offset::finite $value]} {
            error "$value is not a number"
        }
    }
    return [list [expr {($rising + $falling) / 2.0}] [expr {$rising - $falling}]]
}

# sample standard deviation
proc offset::sigma {values} {
    if {[llength $values] < 2} {
        error "a sigma needs at least two values"
    }
    set sum 0.0
    foreach value $values {
        if {![offset::finite $value]} {
            error "$value is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ([llength $values] - 1))}]
}

# the value of largest magnitude and its index
proc offset::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set best -1
    set index 0
    foreach value $values {
        if {![offset::finite $value]} {
            error "$value is not a number"
        }
        if {$best < 0 || abs($value) > abs([lindex $values $best])} {
            set best $index
        }
        incr index
    }
    return [list [lindex $values $best] $best]
}
