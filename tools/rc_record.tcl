# figures of the resistance record: gm ratios of the replica to the pair and the verdicts

namespace eval rc_record {
    # the replica has half the fingers of the pair
    variable ratio_target 2.0
    variable ratio_tolerance_pct 1.0
}

proc rc_record::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is '$value', not a number"
    }
    return [expr {double($value)}]
}

# gm of the pair over gm of the replica, from the figures of one gm_ratio run
proc rc_record::ratios {figures} {
    foreach name {gm_m1_ms gm_m1r_ms gm_m2_ms gm_m2r_ms} {
        if {![dict exists $figures $name]} {
            error "the gm_ratio run printed no $name"
        }
        set value [number [dict get $figures $name] $name]
        if {$value <= 0} {
            error "$name is $value, but a device in saturation has a positive gm"
        }
        set gm($name) $value
    }
    return [dict create \
        nfet [expr {$gm(gm_m1_ms) / $gm(gm_m1r_ms)}] \
        pfet [expr {$gm(gm_m2_ms) / $gm(gm_m2r_ms)}] \
        sum [expr {($gm(gm_m1_ms) + $gm(gm_m2_ms)) / ($gm(gm_m1r_ms) + $gm(gm_m2r_ms))}]]
}

# deviation of a ratio from its target, in percent
proc rc_record::deviation_pct {ratio} {
    variable ratio_target
    return [expr {100.0 * ([number $ratio ratio] / $ratio_target - 1.0)}]
}

proc rc_record::ratio_verdict {ratio} {
    variable ratio_tolerance_pct
    return [expr {abs([deviation_pct $ratio]) <= $ratio_tolerance_pct ? "met" : "missed"}]
}

# verdict of a figure against a bound: min or max
proc rc_record::verdict {value bound kind} {
    set value [number $value figure]
    set bound [number $bound bound]
    switch -- $kind {
        min {return [expr {$value >= $bound ? "met" : "missed"}]}
        max {return [expr {$value <= $bound ? "met" : "missed"}]}
        default {error "unknown kind of bound '$kind'"}
    }
}
