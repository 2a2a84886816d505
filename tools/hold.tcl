namespace eval hold {}

# value of a sampled waveform at a time, linear between samples
proc hold::at {times values time} {
    set count [llength $times]
    if {$count < 2 || [llength $values] != $count} {
        error "the time and value vectors differ in length or are empty"
    }
    foreach value [list $time {*}[lrange $times 0 0] {*}[lrange $times end end]] {
        if {![offset::finite $value]} {
            error "$value is not a number"
        }
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the run"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t_a [lindex $times $low]
    set t_b [lindex $times $high]
    set v_a [lindex $values $low]
    set v_b [lindex $values $high]
    if {![offset::finite $v_a] || ![offset::finite $v_b]} {
        error "the waveform holds a value that is not a number"
    }
    if {$t_b <= $t_a} {
        return $v_a
    }
    return [expr {$v_a + ($v_b - $v_a) * ($time - $t_a) / ($t_b - $t_a)}]
}

# change of the step per 1% of gm, from two trials at different gm
proc hold::step_per_percent {gm_a step_a gm_b step_b} {
    foreach value [list $gm_a $step_a $gm_b $step_b] {
        if {![offset::finite $value]} {
            error "$value is not a number"
        }
    }
    if {$gm_a == $gm_b} {
        error "the two trials have the same gm"
    }
    set slope [expr {($step_b - $step_a) / ($gm_b - $gm_a)}]
    return [expr {abs($slope) * 0.01 * ($gm_a + $gm_b) / 2.0}]
}
