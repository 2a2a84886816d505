# figures of the jolcg benches, computed from ngspice's printed vectors
# Vectors are lists of numbers. A complex value is a number or a pair {re im}, the form of math::complexnumbers.

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable t0 290.0
}

# every error of a measurement carries the error code MEASURE, so a caller can tell it from a crash
proc measure::fail {message} {
    return -code error -level 2 -errorcode {MEASURE} $message
}

proc measure::finite {value} {
    expr {[string is double -strict $value] && $value == $value && $value > -Inf && $value < Inf}
}

# a non-empty list of finite numbers as doubles, of the given length where one is given
proc measure::vector {values name {length ""}} {
    if {[catch {llength $values} size] || $size == 0} {
        fail "$name is empty"
    }
    set doubles [lmap value $values {
        if {!([string is double -strict $value] && $value == $value && $value > -Inf && $value < Inf)} {
            fail "$name holds a value that is not a number"
        }
        expr {double($value)}
    }]
    if {$length ne "" && $size != $length} {
        fail "$name has $size points, not $length"
    }
    return $doubles
}

proc measure::number {value name} {
    if {![finite $value]} {
        fail "$name $value is not a number"
    }
    return [expr {double($value)}]
}

# numpy's interp: the last sample at or before each point, clamped at both ends
proc measure::interpolate {points xs ys} {
    set last [expr {[llength $xs] - 1}]
    set result {}
    set index -1
    foreach point $points {
        if {$index < 0 || $point < [lindex $xs $index]} {
            set low -1
            set high $last
            while {$low < $high} {
                set middle [expr {($low + $high + 1) / 2}]
                if {[lindex $xs $middle] <= $point} {
                    set low $middle
                } else {
                    set high [expr {$middle - 1}]
                }
            }
            set index $low
        }
        while {$index < $last && [lindex $xs $index+1] <= $point} {
            incr index
        }
        if {$index < 0} {
            lappend result [lindex $ys 0]
        } elseif {$index == $last} {
            lappend result [lindex $ys $last]
        } else {
            set x0 [lindex $xs $index]
            set y0 [lindex $ys $index]
            set slope [expr {([lindex $ys $index+1] - $y0) / ([lindex $xs $index+1] - $x0)}]
            lappend result [expr {$slope * ($point - $x0) + $y0}]
        }
    }
    return $result
}

# time from start after which signal stays within tolerance of its final value, 0 when already inside at start
proc measure::settle_time {time signal start {tolerance 0.02} {final ""}} {
    set time [vector $time time]
    set size [llength $time]
    set signal [vector $signal signal $size]
    for {set n 1} {$n < $size} {incr n} {
        if {[lindex $time $n] < [lindex $time $n-1]} {
            fail "time is not increasing"
        }
    }
    set start [number $start start]
    if {!([lindex $time 0] <= $start && $start <= [lindex $time end])} {
        fail [format "start %g s lies outside the run" $start]
    }
    set final [expr {$final eq "" ? [lindex $signal end] : [number $final final]}]
    set band [expr {abs($final) * $tolerance}]
    if {$band == 0} {
        fail "the final value is 0, so a relative band has no width"
    }

    # the last sample outside the band, searched back from the end
    set last -1
    for {set n [expr {$size - 1}]} {$n >= 0} {incr n -1} {
        if {[lindex $time $n] < $start} {
            break
        }
        if {abs([lindex $signal $n] - $final) > $band} {
            set last $n
            break
        }
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == $size - 1} {
        fail "the signal is still outside its band at the end of the run"
    }

    # the crossing into the band, between the last sample outside and the next
    set time_a [lindex $time $last]
    set time_b [lindex $time $last+1]
    set excess_a [expr {abs([lindex $signal $last] - $final) - $band}]
    set excess_b [expr {abs([lindex $signal $last+1] - $final) - $band}]
    if {$excess_a != $excess_b} {
        set crossing [expr {$time_a + ($time_b - $time_a) * $excess_a / ($excess_a - $excess_b)}]
    } else {
        set crossing $time_b
    }
    return [expr {max($crossing - $start, 0.0)}]
}

# time from start of the last change of the code that the bit waveforms spell, LSB first
proc measure::code_final_time {time bits start threshold} {
    set time [vector $time time]
    set size [llength $time]
    if {[llength $bits] == 0} {
        fail "no code bits"
    }
    set codes [lrepeat $size 0]
    set bit 0
    foreach waveform $bits {
        set n 0
        foreach level [vector $waveform "bit $bit" $size] {
            if {$level > $threshold} {
                lset codes $n [expr {[lindex $codes $n] | (1 << $bit)}]
            }
            incr n
        }
        incr bit
    }
    set result 0.0
    for {set n 1} {$n < $size} {incr n} {
        if {[lindex $codes $n] != [lindex $codes $n-1] && [lindex $time $n] >= $start} {
            set result [expr {[lindex $time $n] - $start}]
        }
    }
    return $result
}

# the code that the last sample of each bit waveform spells, LSB first
proc measure::code_at_end {bits threshold} {
    if {[llength $bits] == 0} {
        fail "no code bits"
    }
    set code 0
    set bit 0
    foreach waveform $bits {
        set level [lindex [vector $waveform "bit $bit"] end]
        if {abs($level - $threshold) < 0.25 * $threshold} {
            fail [format "bit %d ends at %.3f V, neither high nor low" $bit $level]
        }
        if {$level > $threshold} {
            set code [expr {$code | (1 << $bit)}]
        }
        incr bit
    }
    return $code
}

# the least (min) or largest (max) value between low and high, both ends included
proc measure::band_extreme {frequency values low high worst} {
    set frequency [vector $frequency frequency]
    set values [vector $values values [llength $frequency]]
    if {$worst ni {min max}} {
        fail "worst is min or max, not '$worst'"
    }
    set inside {}
    foreach point $frequency value $values {
        if {$point >= $low * (1 - 1e-9) && $point <= $high * (1 + 1e-9)} {
            lappend inside $value
        }
    }
    if {[lindex $frequency 0] > $low * (1 + 1e-9) || [lindex $frequency end] < $high * (1 - 1e-9) || [llength $inside] < 2} {
        fail [format "the sweep does not cover %g to %g Hz" $low $high]
    }
    return [tcl::mathfunc::$worst {*}$inside]
}

# magnitude of a number or of a pair {re im}
proc measure::magnitude {value} {
    switch [llength $value] {
        1 { return [expr {abs($value)}] }
        2 { return [expr {hypot([lindex $value 0], [lindex $value 1])}] }
    }
    fail "'$value' is neither a number nor a complex pair"
}

proc measure::db20 {values} {
    lmap value $values {
        set size [magnitude $value]
        if {$size == 0} {
            fail "a magnitude of 0 has no decibel value"
        }
        expr {20 * log10($size)}
    }
}

# a complex vector as lists of real and imaginary parts
proc measure::complex_vector {values name} {
    set real {}
    set imaginary {}
    foreach value $values {
        if {[catch {llength $value} size] || $size < 1 || $size > 2} {
            fail "$name holds '$value', which is not a complex number"
        }
        lassign $value re im
        if {$im eq ""} {
            set im 0.0
        }
        if {![finite $re] || ![finite $im]} {
            fail "an S-parameter is not a number"
        }
        lappend real [expr {double($re)}]
        lappend imaginary [expr {double($im)}]
    }
    return [list $real $imaginary]
}

# Edwards-Sinsky mu of a two-port at each frequency, above 1 unconditionally stable
proc measure::mu_edwards_sinsky {s11 s12 s21 s22} {
    set size [llength $s11]
    if {$size == 0 || [llength $s12] != $size || [llength $s21] != $size || [llength $s22] != $size} {
        fail "the four S-parameters need the same, non-empty length"
    }
    lassign [complex_vector $s11 s11] r11 i11
    lassign [complex_vector $s12 s12] r12 i12
    lassign [complex_vector $s21 s21] r21 i21
    lassign [complex_vector $s22 s22] r22 i22
    lmap a $r11 b $i11 c $r12 d $i12 e $r21 f $i21 g $r22 h $i22 {
        # delta = s11 s22 - s12 s21
        set delta_re [expr {$a * $g - $b * $h - ($c * $e - $d * $f)}]
        set delta_im [expr {$a * $h + $b * $g - ($c * $f + $d * $e)}]
        # s22 - conj(s11) delta
        set rest_re [expr {$g - ($a * $delta_re + $b * $delta_im)}]
        set rest_im [expr {$h - ($a * $delta_im - $b * $delta_re)}]
        set through [expr {hypot($c * $e - $d * $f, $c * $f + $d * $e)}]
        expr {(1 - ($a * $a + $b * $b)) / (hypot($rest_re, $rest_im) + $through)}
    }
}

# least-squares solution of a small system by its normal equations
proc measure::least_squares {columns samples} {
    set size [llength $columns]
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach a [lindex $columns $row] b [lindex $columns $column] {
                set sum [expr {$sum + $a * $b}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach a [lindex $columns $row] b $samples {
            set sum [expr {$sum + $a * $b}]
        }
        lappend line $sum
        lappend matrix $line
    }

    # gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {[lindex $matrix $best $pivot] == 0} {
            fail "the fit is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set weights [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $weights $column]}]
        }
        lset weights $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $weights
}

# amplitude of the tone at frequency in signal between start and stop, by a least-squares fit
# The samples are resampled on a uniform grid so that ngspice's varying step does not weight the fit.
proc measure::tone_amplitude {time signal frequency start stop} {
    set time [vector $time time]
    set signal [vector $signal signal [llength $time]]
    if {!([lindex $time 0] <= $start && $start < $stop && $stop <= [lindex $time end] * (1 + 1e-12))} {
        fail [format "window %g to %g s lies outside the run" $start $stop]
    }
    set periods [expr {($stop - $start) * $frequency}]
    if {$periods < 3} {
        fail [format "the window holds %.1f periods, fewer than 3" $periods]
    }
    set count [expr {int($periods * 64) + 1}]
    set spacing [expr {($stop - $start) / ($count - 1)}]
    set grid {}
    for {set n 0} {$n < $count - 1} {incr n} {
        lappend grid [expr {$start + $n * $spacing}]
    }
    lappend grid [expr {double($stop)}]
    set samples [interpolate $grid $time $signal]

    # the ramp is scaled to the window, which leaves the tone's weights as they are
    set pi [expr {acos(-1)}]
    set cosine {}
    set sine {}
    set ones {}
    set ramp {}
    foreach point $grid {
        set phase [expr {2 * $pi * $frequency * $point}]
        lappend cosine [expr {cos($phase)}]
        lappend sine [expr {sin($phase)}]
        lappend ones 1.0
        lappend ramp [expr {($point - $start) / ($stop - $start)}]
    }
    lassign [least_squares [list $cosine $sine $ones $ramp] $samples] a b
    return [expr {hypot($a, $b)}]
}

# power into the load against the power available from the source
proc measure::transducer_gain_db {source_amplitude output_amplitude {source_ohms 50.0} {load_ohms 50.0}} {
    if {![finite $source_amplitude] || ![finite $output_amplitude] || $source_amplitude <= 0 || $output_amplitude <= 0} {
        fail "an amplitude is not positive"
    }
    set available [expr {double($source_amplitude) ** 2 / (8 * $source_ohms)}]
    set delivered [expr {double($output_amplitude) ** 2 / (2 * $load_ohms)}]
    return [expr {10 * log10($delivered / $available)}]
}

# noise figure from the input-referred noise density (V/sqrt(Hz)) of a circuit whose source is noiseless
# ngspice's S-parameter ports make no noise, so the input noise holds the circuit's own noise alone,
# and the source's part is taken at t0 = 290 K.
proc measure::noise_figure_db {input_noise {source_ohms 50.0}} {
    variable boltzmann
    variable t0
    if {![finite $input_noise] || $input_noise < 0} {
        fail "input noise '$input_noise' is not a density"
    }
    if {![finite $source_ohms] || $source_ohms <= 0} {
        fail "the source resistance is not positive"
    }
    return [expr {10 * log10(1 + double($input_noise) ** 2 / (4 * $boltzmann * $t0 * $source_ohms))}]
}

# relative error of gm1 + gm2 from its target, in percent, with its sign
proc measure::gm_error_pct {gm_sum {target 20e-3}} {
    if {![finite $gm_sum] || $gm_sum <= 0} {
        fail "gm sum '$gm_sum' is not a positive number"
    }
    return [expr {100 * ($gm_sum - $target) / double($target)}]
}

# mean of signal over start to stop by the trapezoid rule
proc measure::average {time signal start stop} {
    set time [vector $time time]
    set signal [vector $signal signal [llength $time]]
    if {!([lindex $time 0] <= $start && $start < $stop && $stop <= [lindex $time end] * (1 + 1e-12))} {
        fail [format "window %g to %g s lies outside the run" $start $stop]
    }
    set grid [list [expr {double($start)}]]
    foreach point $time {
        if {$point > $start && $point < $stop} {
            lappend grid $point
        }
    }
    lappend grid [expr {double($stop)}]
    set values [interpolate $grid $time $signal]
    set sum 0.0
    set previous_point [lindex $grid 0]
    set previous_value [lindex $values 0]
    foreach point [lrange $grid 1 end] value [lrange $values 1 end] {
        set sum [expr {$sum + ($value + $previous_value) * ($point - $previous_point)}]
        set previous_point $point
        set previous_value $value
    }
    return [expr {$sum / 2 / ($stop - $start)}]
}

# the worst of several figures, the least for min rows and the largest for max rows
proc measure::worst {values sense} {
    if {[llength $values] == 0 || [lsearch -exact [lmap value $values {finite $value}] 0] >= 0} {
        fail "no figures, or one that is not a number"
    }
    if {$sense ni {min max}} {
        fail "sense is min or max, not '$sense'"
    }
    return [expr {double([tcl::mathfunc::$sense {*}$values])}]
}

# chosen columns of an ngspice wrdata file, each row holding per_vector columns for each of count vectors
# The file is split once into lines and each line read as a list, which keeps a large run quick to read.
proc measure::wrdata_rows {path per_vector count wanted} {
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set text [read $channel]
    close $channel
    set width [expr {$per_vector * $count}]
    if {[regexp {[^-+.0-9eE \t\r\n]} $text character]} {
        fail "$path: '$character' in a table of numbers"
    }
    set columns [lrepeat [llength $wanted] {}]
    set rows 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $width} {
            fail "$path: [llength $line] columns for $count vectors of $per_vector columns"
        }
        set n 0
        foreach column $wanted {
            set value [lindex $line $column]
            if {![string is double -strict $value]} {
                fail "$path: '$value' is not a number"
            }
            lset columns $n end+1 $value
            incr n
        }
        incr rows
    }
    if {$rows < 2} {
        fail "$path: $rows rows, fewer than 2"
    }
    return $columns
}

# columns of an ngspice wrdata file (x y pairs per vector) as a dict of name and list, with x the time or frequency
# Where keep is given, only those names are read.
proc measure::read_columns {path names {keep ""}} {
    if {$keep eq ""} {
        set keep $names
    }
    set wanted {0}
    foreach name $keep {
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            fail "$name is not among the vectors of $path"
        }
        lappend wanted [expr {2 * $index + 1}]
    }
    set columns [wrdata_rows $path 2 [llength $names] $wanted]
    set result [dict create x [lindex $columns 0]]
    foreach name $keep column [lrange $columns 1 end] {
        dict set result $name $column
    }
    return $result
}

# complex vectors of an ngspice wrdata file (x re im per vector) as a dict of name and list of {re im} pairs
proc measure::read_complex_columns {path names} {
    set wanted {0}
    for {set n 0} {$n < [llength $names]} {incr n} {
        lappend wanted [expr {3 * $n + 1}] [expr {3 * $n + 2}]
    }
    set columns [wrdata_rows $path 3 [llength $names] $wanted]
    set result [dict create x [lindex $columns 0]]
    set n 1
    foreach name $names {
        dict set result $name [lmap re [lindex $columns $n] im [lindex $columns $n+1] {list $re $im}]
        incr n 2
    }
    return $result
}

# shares in percent of the output noise power by device group, from ngspice's noise summary
# groups maps a name to a pattern searched in each device's name, the first that matches takes the device
# and the others go to rest. The shares must add up to the printed output noise, and every group must
# match a device.
proc measure::noise_shares {summary groups} {
    set totals [dict create]
    foreach {line name value} [regexp -all -inline -line {^onoise[._](\S+) = (\S+)$} $summary] {
        set name [string tolower $name]
        # a transistor's parts follow its model name, a resistor's end in _thermal or _1overf
        if {[string match m.* $name]} {
            set whole [regexp {^m\.[\w.]+\.msky130_fd_pr__\w+$} $name]
        } else {
            set whole [expr {$name ne "spectrum" && ![regexp {_(thermal|1overf|shot)$} $name]}]
        }
        if {$whole} {
            if {![finite $value]} {
                fail "the noise of $name is '$value', not a number"
            }
            dict set totals $name $value
        }
    }
    if {[dict size $totals] == 0 || ![regexp -line {^onoise_spectrum = (\S+)$} $summary -> spectrum]} {
        fail "the noise summary lists no contributions or no output noise"
    }
    if {![finite $spectrum]} {
        fail "the output noise '$spectrum' is not a number"
    }
    set power [dict create]
    set matched [dict create]
    foreach group [dict keys $groups] {
        dict set power $group 0.0
        dict set matched $group 0
    }
    dict set power rest 0.0
    dict for {name density} $totals {
        set taker rest
        dict for {group pattern} $groups {
            if {[regexp -- $pattern $name]} {
                set taker $group
                dict incr matched $group
                break
            }
        }
        dict set power $taker [expr {[dict get $power $taker] + double($density) ** 2}]
    }

    # a flattened or renamed netlist leaves a group empty, which is no 0% share
    set empty {}
    dict for {group count} $matched {
        if {$count == 0} {
            lappend empty $group
        }
    }
    if {[llength $empty]} {
        fail "no device in the noise summary matches the group [join $empty {, }]"
    }
    set total [expr {double($spectrum) ** 2}]
    set sum [tcl::mathop::+ {*}[dict values $power]]
    if {$total <= 0 || abs($sum / $total - 1) > 0.02} {
        fail "the noise contributions do not add up to the output noise"
    }
    dict map {group value} $power {
        expr {100 * $value / $total}
    }
}

# change of the comparator's input step per 1% change of gm, from trials at several gm values
proc measure::step_per_percent {gm steps} {
    set gm [vector $gm gm]
    set steps [vector $steps steps [llength $gm]]
    set size [llength $gm]
    if {$size < 2 || [tcl::mathfunc::max {*}$gm] - [tcl::mathfunc::min {*}$gm] <= 0} {
        fail "the trials need at least two different gm values"
    }

    # slope of the least-squares line
    set mean_gm [expr {[tcl::mathop::+ {*}$gm] / $size}]
    set mean_step [expr {[tcl::mathop::+ {*}$steps] / $size}]
    set covariance 0.0
    set variance 0.0
    foreach x $gm y $steps {
        set covariance [expr {$covariance + ($x - $mean_gm) * ($y - $mean_step)}]
        set variance [expr {$variance + ($x - $mean_gm) ** 2}]
    }
    return [expr {abs($covariance / $variance) * 0.01 * $mean_gm}]
}

# |error| of the held code over the smaller |error| of its neighbours, at most 1 when it is the nearest
proc measure::nearest_ratio {error below above} {
    foreach value [list $error $below $above] {
        if {![finite $value]} {
            fail "an error is not a number"
        }
    }
    set nearest [expr {min(abs($below), abs($above))}]
    if {$nearest == 0} {
        fail "a neighbouring code lands exactly on target, so the ratio has no value"
    }
    return [expr {abs(double($error)) / $nearest}]
}

# two vectors in the order of the first, ascending
proc measure::sorted {keys values} {
    set order [lsort -real -indices $keys]
    list [lmap n $order {lindex $keys $n}] [lmap n $order {lindex $values $n}]
}

# input level at which the gain has fallen by drop below its value at the lowest level
# levels and gains are in dB and may come in any order. The point is interpolated linearly between the
# last level above the drop and the first below it, and a sweep whose gain never falls that far has no point.
proc measure::compression_point {levels gains {drop 1.0}} {
    set levels [vector $levels levels]
    set gains [vector $gains gains [llength $levels]]
    if {[llength $levels] < 2} {
        fail "a compression point needs at least two levels"
    }
    if {$drop <= 0} {
        fail "the gain drop is not positive"
    }
    lassign [sorted $levels $gains] levels gains
    for {set n 1} {$n < [llength $levels]} {incr n} {
        if {[lindex $levels $n] <= [lindex $levels $n-1]} {
            fail "a level appears twice"
        }
    }
    set first [lindex $gains 0]
    set losses [lmap gain $gains {expr {$first - $gain}}]
    set last -1
    set n 0
    foreach loss $losses {
        if {$loss >= $drop} {
            set last $n
            break
        }
        incr n
    }
    if {$last < 0} {
        fail [format "the gain falls by %.2f dB at most, never by %g dB" [tcl::mathfunc::max {*}$losses] $drop]
    }
    set loss_a [lindex $losses $last-1]
    set fraction [expr {($drop - $loss_a) / ([lindex $losses $last] - $loss_a)}]
    set level_a [lindex $levels $last-1]
    return [expr {$level_a + $fraction * ([lindex $levels $last] - $level_a)}]
}

proc measure::sign {value} {
    expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}
}

# position at which the trials' steps cross zero, linear between the two trials around the crossing
# Ordered by position, the steps must change sign at most once. Where they keep one sign (the comparator
# kept a trial on the wrong side of the balance), the line through the two trials at the end nearer zero
# is extended, at most reach beyond that end.
proc measure::balance_point {positions steps {reach 1.0}} {
    set positions [vector $positions positions]
    set steps [vector $steps steps [llength $positions]]
    lassign [sorted $positions $steps] positions steps
    set size [llength $positions]
    set repeated 0
    for {set n 1} {$n < $size} {incr n} {
        if {[lindex $positions $n] <= [lindex $positions $n-1]} {
            set repeated 1
        }
    }
    if {$size < 2 || $repeated} {
        fail "the trials need at least two different positions, none repeated"
    }
    set changes {}
    for {set n 0} {$n < $size - 1} {incr n} {
        if {[sign [lindex $steps $n+1]] != [sign [lindex $steps $n]]} {
            lappend changes $n
        }
    }
    if {[llength $changes] > 1} {
        fail "the steps change sign [llength $changes] times along the trials"
    }
    if {[llength $changes] == 1} {
        set low [lindex $changes 0]
    } elseif {abs([lindex $steps 0]) < abs([lindex $steps end])} {
        set low 0
    } else {
        set low [expr {$size - 2}]
    }
    lassign [lrange $positions $low $low+1] position_a position_b
    lassign [lrange $steps $low $low+1] step_a step_b
    if {$step_a == $step_b} {
        fail "the steps do not change with position"
    }
    set crossing [expr {$position_a + ($position_b - $position_a) * $step_a / ($step_a - $step_b)}]
    if {!([lindex $positions 0] - $reach <= $crossing && $crossing <= [lindex $positions end] + $reach)} {
        fail [format "the crossing %.3f lies more than %g beyond the trials" $crossing $reach]
    }
    return $crossing
}

# value at a fractional code, linear between held codes, at most reach codes beyond the outer ones
proc measure::interpolate_code {codes values at {reach 1.0}} {
    set codes [vector $codes codes]
    set values [vector $values values [llength $codes]]
    lassign [sorted $codes $values] codes values
    for {set n 1} {$n < [llength $codes]} {incr n} {
        if {[lindex $codes $n] <= [lindex $codes $n-1]} {
            fail "the held codes repeat"
        }
    }
    set first [lindex $codes 0]
    set last [lindex $codes end]
    if {![finite $at] || !($first - $reach <= $at && $at <= $last + $reach)} {
        fail [format "code %s lies outside the held codes %g to %g" $at $first $last]
    }
    if {$at < $first} {
        return [expr {[lindex $values 0] + ($at - $first) * ([lindex $values 1] - [lindex $values 0]) / ([lindex $codes 1] - $first)}]
    }
    if {$at > $last} {
        return [expr {[lindex $values end] + ($at - $last) * ([lindex $values end] - [lindex $values end-1]) / ($last - [lindex $codes end-1])}]
    }
    return [lindex [interpolate [list [expr {double($at)}]] $codes $values] 0]
}

# input third-order intercept in dBm from two equal tones of pin_dbm each
# The weaker fundamental and the stronger of the two products at 2f1 - f2 and 2f2 - f1 are taken, as amplitudes.
proc measure::iip3_dbm {pin_dbm fundamentals products} {
    set pin [number $pin_dbm "the input level"]
    set fundamentals [vector $fundamentals fundamentals]
    set products [vector $products products]
    set weakest [tcl::mathfunc::min {*}$fundamentals]
    set strongest [tcl::mathfunc::max {*}$products]
    if {$weakest <= 0 || $strongest <= 0} {
        fail "an amplitude is not positive"
    }
    if {$strongest >= $weakest} {
        fail "the products are as strong as the tones, so the run is not below compression"
    }
    expr {$pin + 10 * log10($weakest / $strongest)}
}

# the devices of one subcircuit of a netlist, as a dict of lower-case name and the nets it connects
# An X line connects the nets ahead of its subcircuit name, an M line four and a C, R, L or D line two.
# Any other line inside the subcircuit fails, since its nets would be unknown.
proc measure::subckt_devices {text subckt} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set subckt [string tolower $subckt]
    set inside 0
    set found 0
    set devices [dict create]
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[catch {llength $line}]} {
            fail "'$line' is not a netlist line"
        }
        set words [string tolower $line]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $subckt} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[string match .ends* [lindex $words 0]]} {
            set inside 0
            continue
        }
        set name [lindex $words 0]
        set fields [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        switch -glob -- $name {
            x* { set nets [lrange $fields 0 end-1] }
            m* { set nets [lrange $fields 0 3] }
            [crld]* { set nets [lrange $fields 0 1] }
            default { fail "'$line' in $subckt is no device that a net group can take" }
        }
        if {[llength $nets] < 2 || [dict exists $devices $name]} {
            fail "'$line' in $subckt has too few nets or repeats a name"
        }
        dict set devices $name $nets
    }
    if {!$found || $inside} {
        fail "the netlist holds no complete subcircuit $subckt"
    }
    return $devices
}

# devices grouped by the nets that they connect, as a dict of group and device names
# rules is a list of group names and net patterns (glob), in order. A device joins the first group
# that one of its nets matches, and is left out where none does. A group without a device fails.
proc measure::net_groups {devices rules} {
    if {[llength $rules] == 0 || [llength $rules] % 2} {
        fail "the net groups are not pairs of a name and nets"
    }
    set groups [dict create]
    foreach {group patterns} $rules {
        dict set groups $group {}
    }
    dict for {name nets} $devices {
        foreach {group patterns} $rules {
            set hit 0
            foreach net $nets {
                # a resistance extraction splits a net into nodes named net__suffix
                regsub {__.*$} $net {} base
                foreach pattern $patterns {
                    if {[string match $pattern $base]} {
                        set hit 1
                    }
                }
            }
            if {$hit} {
                dict lappend groups $group $name
                break
            }
        }
    }
    set empty [lmap group [dict keys $groups] {
        if {[llength [dict get $groups $group]]} continue
        set group
    }]
    if {[llength $empty]} {
        fail "no device connects the nets of the group [join $empty {, }]"
    }
    return $groups
}

# patterns that find each group's devices in ngspice's noise summary, where they sit under instance
# (the path of the subcircuit, such as xdut.xcore); a device's noise is named by its type letter and
# path, then its own parts
proc measure::device_patterns {groups instance} {
    set path [string map {. \\.} [string tolower $instance]]
    dict map {group names} $groups {
        if {[llength $names] == 0} {
            fail "the group $group has no device"
        }
        string cat {^[a-z]\.} $path {\.(?:} [join [lmap name $names {string map {. \\.} $name}] |] {)\.}
    }
}

# the netlist with the gate of every transistor of the subcircuit that sits on net moved to the new net,
# and lines added at the end of the subcircuit, then the number of transistors moved
# A transistor is an M line or an X line of a *fet* model. Only one-line devices are moved, and a gate
# on a continuation line fails rather than stay behind.
proc measure::move_gates {text subckt net new {added {}}} {
    set subckt [string tolower $subckt]
    set net [string tolower $net]
    set inside 0
    set moved 0
    set result {}
    set closed 0
    foreach line [split $text \n] {
        set words [expr {[catch {string tolower [lrange $line 0 end]} parsed] ? {} : $parsed}]
        if {!$inside} {
            set inside [expr {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $subckt}]
        } elseif {[string match .ends* [lindex $words 0]]} {
            set inside 0
            set closed 1
            lappend result {*}$added
        } elseif {[string index [string trim $line] 0] eq "+" && [lsearch -exact $words $net] >= 0} {
            fail "a continuation line of $subckt reaches $net"
        } elseif {[regexp {^[mx]} [lindex $words 0]] && ([lindex $words 2] eq $net || [string match "${net}__*" [lindex $words 2]])} {
            set fields [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            if {[string index [lindex $words 0] 0] eq "m" || [string match *fet* [lindex $fields end]]} {
                set line [join [lreplace $line 2 2 $new]]
                incr moved
            }
        }
        lappend result $line
    }
    if {!$closed} {
        fail "the netlist holds no complete subcircuit $subckt"
    }
    list [join $result \n] $moved
}

# complex quotient and product of pairs {re im}
proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0} {
        fail "a division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# loop gain at a break point from Middlebrook's two injections, with T positive for negative feedback
# The first run drives a series voltage across the break and gives the voltage on the return side (a)
# and on the forward side (b); the second injects a current and gives the currents flowing from the
# probe into the return side and into the forward side. Tv = -va / vb, Ti = ia / ib and
# T = (Tv Ti - 1) / (Tv + Ti + 2), which is y21 / (y11 + y22) for a loop with no reverse path.
proc measure::loop_gain {va vb ia ib} {
    set size [llength $va]
    if {$size == 0 || [llength $vb] != $size || [llength $ia] != $size || [llength $ib] != $size} {
        fail "the loop probe's four vectors need the same, non-empty length"
    }
    set columns {}
    foreach vector [list $va $vb $ia $ib] name {va vb ia ib} {
        lassign [complex_vector $vector $name] real imaginary
        lappend columns [lmap re $real im $imaginary {list $re $im}]
    }
    lassign $columns va vb ia ib
    lmap a $va b $vb i $ia j $ib {
        set voltage [complex_divide $a $b]
        set voltage [list [expr {-[lindex $voltage 0]}] [expr {-[lindex $voltage 1]}]]
        set current [complex_divide $i $j]
        set product [complex_multiply $voltage $current]
        set numerator [list [expr {[lindex $product 0] - 1}] [lindex $product 1]]
        set denominator [list [expr {[lindex $voltage 0] + [lindex $current 0] + 2}] [expr {[lindex $voltage 1] + [lindex $current 1]}]]
        complex_divide $numerator $denominator
    }
}

# phase margin of a loop gain (T positive for negative feedback) over a rising frequency sweep, as a
# dict: margin in degrees, crossing (the frequency of the worst unity crossing, empty where none) and
# peak, the largest |T|
# At each crossing of |T| = 1 the margin is 180 less the angle of T from the positive axis, with T's
# log magnitude and phase interpolated in log frequency, and the least over the crossings is taken.
# Where |T| stays below 1 the loop cannot reach -1 at any phase, and the margin is given as 180.
# A sweep that starts or ends with |T| at or above 1 may hide a crossing, and fails.
proc measure::phase_margin {frequency gain} {
    set frequency [vector $frequency frequency]
    set size [llength $frequency]
    if {$size < 2 || [llength $gain] != $size} {
        fail "the loop gain needs at least two points and one for each frequency"
    }
    lassign [complex_vector $gain "loop gain"] real imaginary
    for {set n 0} {$n < $size} {incr n} {
        if {[lindex $frequency $n] <= 0 || ($n > 0 && [lindex $frequency $n] <= [lindex $frequency $n-1])} {
            fail "the frequencies are not positive and rising"
        }
    }
    set pi [expr {acos(-1)}]
    set magnitudes [lmap re $real im $imaginary {expr {hypot($re, $im)}}]
    if {[lsearch -exact [lmap value $magnitudes {expr {$value > 0}}] 0] >= 0} {
        fail "the loop gain is 0 at some frequency"
    }
    if {[lindex $magnitudes 0] >= 1 || [lindex $magnitudes end] >= 1} {
        fail "the loop gain is at or above 1 at an end of the sweep, which may hide a crossing"
    }
    set margin 180.0
    set crossing {}
    for {set n 1} {$n < $size} {incr n} {
        set low [expr {log([lindex $magnitudes $n-1])}]
        set high [expr {log([lindex $magnitudes $n])}]
        if {($low < 0) == ($high < 0)} {
            continue
        }
        set fraction [expr {-$low / ($high - $low)}]
        set angle_a [expr {atan2([lindex $imaginary $n-1], [lindex $real $n-1])}]
        set angle_b [expr {atan2([lindex $imaginary $n], [lindex $real $n])}]
        # the shorter way round between the two samples
        set turn [expr {$angle_b - $angle_a}]
        set turn [expr {$turn - 2 * $pi * round($turn / (2 * $pi))}]
        set angle [expr {$angle_a + $fraction * $turn}]
        set angle [expr {$angle - 2 * $pi * round($angle / (2 * $pi))}]
        set here [expr {180.0 - abs($angle) * 180 / $pi}]
        if {$crossing eq "" || $here < $margin} {
            set margin $here
            set f_a [lindex $frequency $n-1]
            set crossing [expr {$f_a * pow([lindex $frequency $n] / $f_a, $fraction)}]
        }
    }
    dict create margin $margin crossing $crossing peak [tcl::mathfunc::max {*}$magnitudes]
}

# the device with the least room above vdsat, as its name and vds - vdsat in volts
# Each record is {name type vds vdsat} with type nfet or pfet. A pfet is judged on |vds| - |vdsat|, since
# its signs follow the simulator's convention.
proc measure::least_headroom {records} {
    if {[catch {llength $records} size] || $size == 0} {
        fail "no devices to judge"
    }
    set least ""
    foreach record $records {
        if {[catch {llength $record} fields] || $fields != 4} {
            fail "'$record' is not a device with its type, vds and vdsat"
        }
        lassign $record name type vds vdsat
        set vds [number $vds "vds of $name"]
        set vdsat [number $vdsat "vdsat of $name"]
        switch -- $type {
            nfet { set margin [expr {$vds - $vdsat}] }
            pfet { set margin [expr {abs($vds) - abs($vdsat)}] }
            default { fail "device $name is of type '$type', neither nfet nor pfet" }
        }
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $name $margin]
        }
    }
    return $least
}

# the records {name type vds vdsat} of the named devices from the lines "headroom NAME TYPE VDS VDSAT" of a log
proc measure::headroom_records {log names} {
    if {[llength $names] == 0} {
        fail "no devices are named"
    }
    set records {}
    foreach name $names {
        set pattern "^headroom [string map {. \\.} $name] (\\S+) (\\S+) (\\S+)\\s*\$"
        set found [regexp -all -inline -line $pattern $log]
        if {[llength $found] == 0} {
            fail "the log gives no vds and vdsat of $name"
        }
        if {[llength $found] > 4} {
            fail "the log gives $name more than once"
        }
        lappend records [list $name {*}[lrange $found 1 3]]
    }
    return $records
}
