source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval plots {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable colours {tt #000000 ss_cold #1f5fbf ss_hot #d9541e ff_cold #2ca05a ff_hot #a0309a}
    variable band {3.2e9 4.2e9}
    variable tone 3.7e9
    variable calibration_end 3e-6
    variable boltzmann 1.380649e-23
    variable plots {s21_s11 nf calibration model_compression}
}

# a finite number, which string is double alone does not check
proc plots::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value))}} magnitude]} {
        return 0
    }
    return [expr {$magnitude < 1e300}]
}

# rows of numbers, the first column never falling
# With until set, reading stops at the first row past it, and the file must
# reach it. With header set, the first line must start with # and no other may.
proc plots::read_rows {path width {until ""} {header 0}} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set rows {}
    set reached [expr {$until eq ""}]
    set number 0
    set previous ""
    try {
        while {[gets $channel line] >= 0} {
            incr number
            set line [string trim $line]
            if {$header && $number == 1} {
                if {[string index $line 0] ne "#"} {
                    error "$path: the first line is not a # header"
                }
                continue
            }
            if {$line eq ""} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $width} {
                error "$path line $number: [llength $fields] fields, not $width"
            }
            foreach field $fields {
                if {![finite $field]} {
                    error "$path line $number: $field is not a number"
                }
            }
            set x [lindex $fields 0]
            if {$previous ne "" && $x < $previous} {
                error "$path line $number: $x comes after $previous"
            }
            set previous $x
            if {$until ne "" && $x > $until} {
                set reached 1
                break
            }
            lappend rows $fields
        }
    } finally {
        close $channel
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows"
    }
    if {!$reached} {
        error "$path ends at $previous, before $until"
    }
    return $rows
}

# one column of rows
proc plots::column {rows index} {
    lmap row $rows {lindex $row $index}
}

proc plots::db20 {real imaginary} {
    set magnitude [expr {hypot($real, $imaginary)}]
    if {$magnitude <= 0} {
        error "the magnitude is zero"
    }
    return [expr {20 * log10($magnitude)}]
}

# noise figure of a circuit whose source is noiseless, from its input-referred noise density
# ngspice's S-parameter ports make no noise, so the source's own part is added here at T0.
proc plots::noise_figure_db {density {ohms 50.0} {kelvin 290.0}} {
    variable boltzmann
    if {![finite $density] || $density < 0} {
        error "input noise $density is not a density"
    }
    if {![finite $ohms] || $ohms <= 0 || ![finite $kelvin] || $kelvin <= 0} {
        error "the source resistance and temperature must be positive"
    }
    return [expr {10 * log10(1 + $density ** 2 / (4 * $boltzmann * $kelvin * $ohms))}]
}

# S-parameters in dB from wrdata of S_1_1 S_1_2 S_2_1 S_2_2
proc plots::read_sparameters {path} {
    set rows [read_rows $path 12]
    set result [dict create frequency [column $rows 0]]
    foreach name {s11 s12 s21 s22} offset {0 3 6 9} {
        set values {}
        foreach row $rows {
            if {[lindex $row $offset] != [lindex $row 0]} {
                error "$path: the frequency of $name differs from that of s11"
            }
            lappend values [db20 [lindex $row [expr {$offset + 1}]] [lindex $row [expr {$offset + 2}]]]
        }
        dict set result $name $values
    }
    return $result
}

# noise figure in dB from wrdata of inoise_spectrum
proc plots::read_noise {path} {
    set rows [read_rows $path 2]
    return [dict create frequency [column $rows 0] nf [lmap density [column $rows 1] {noise_figure_db $density}]]
}

# linear interpolation inside the span of xs
proc plots::value_at {xs ys x} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "the curve has [llength $xs] abscissae and [llength $ys] values"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set right [lindex $xs $index]
        if {$x <= $right} {
            set left [lindex $xs [expr {$index - 1}]]
            set low [lindex $ys [expr {$index - 1}]]
            set high [lindex $ys $index]
            if {$right == $left} {
                return $high
            }
            return [expr {$low + ($high - $low) * ($x - $left) / double($right - $left)}]
        }
    }
}

# the corner whose curve is highest at x, from a dict of corner to {xs ys}
proc plots::worst_corner {curves x} {
    if {[dict size $curves] == 0} {
        error "no corners"
    }
    set worst ""
    dict for {corner curve} $curves {
        set value [value_at {*}$curve $x]
        if {$worst eq "" || $value > $highest} {
            set worst $corner
            set highest $value
        }
    }
    return $worst
}

# the names on the save line of a deck's control section, in lower case
proc plots::saved_names {deck} {
    if {![file isfile $deck] || [catch {open $deck r} channel]} {
        error "cannot read $deck"
    }
    set text [read $channel]
    close $channel
    set control 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .control {set control 1}
            .endc {set control 0}
            save {
                if {$control} {
                    lappend found [lrange $words 1 end]
                }
            }
        }
    }
    if {[llength $found] != 1} {
        error "$deck has [llength $found] save lines in its control section, not one"
    }
    set names [lindex $found 0]
    if {[llength $names] == 0} {
        error "the save line of $deck names no vector"
    }
    return $names
}

# vectors of a wrdata file by name, the saved order taken from the deck
proc plots::read_vectors {data deck names {until ""}} {
    set saved [saved_names $deck]
    set indices {}
    foreach name $names {
        set index [lsearch -exact $saved [string tolower $name]]
        if {$index < 0} {
            error "$deck saves no $name"
        }
        lappend indices $index
    }
    set rows [read_rows $data [expr {2 * [llength $saved]}] $until]
    set result [dict create x [column $rows 0]]
    foreach name $names index $indices {
        set values {}
        foreach row $rows {
            if {[lindex $row [expr {2 * $index}]] != [lindex $row 0]} {
                error "$data: the abscissa of $name differs from the first"
            }
            lappend values [lindex $row [expr {2 * $index + 1}]]
        }
        dict set result $name $values
    }
    return $result
}

# code at each sample from the levels of its bits, least significant first
proc plots::codes {bits threshold} {
    if {[llength $bits] == 0} {
        error "no bits"
    }
    set count [llength [lindex $bits 0]]
    foreach levels $bits {
        if {[llength $levels] != $count} {
            error "the bits hold different numbers of samples"
        }
    }
    set result {}
    for {set sample 0} {$sample < $count} {incr sample} {
        set code 0
        set weight 1
        foreach levels $bits {
            if {[lindex $levels $sample] > $threshold} {
                incr code $weight
            }
            set weight [expr {2 * $weight}]
        }
        lappend result $code
    }
    return $result
}

# first time at which a vector rises through the threshold
proc plots::rise_time {times values threshold} {
    for {set index 1} {$index < [llength $values]} {incr index} {
        set before [lindex $values [expr {$index - 1}]]
        set after [lindex $values $index]
        if {$before <= $threshold && $after > $threshold} {
            set left [lindex $times [expr {$index - 1}]]
            set right [lindex $times $index]
            return [expr {$left + ($right - $left) * ($threshold - $before) / double($after - $before)}]
        }
    }
    error "the vector never rises through $threshold"
}

# rows of pin_dbm model_pout_dbm transistors_pout_dbm, pin rising
proc plots::read_compression {path} {
    set rows [read_rows $path 3 "" 1]
    set previous ""
    foreach row $rows {
        if {$previous ne "" && [lindex $row 0] <= $previous} {
            error "$path: input power [lindex $row 0] dBm does not rise"
        }
        set previous [lindex $row 0]
    }
    return $rows
}

# input and output power where the model's gain has fallen 1 dB below its first row's
proc plots::compression_point {rows} {
    lassign [lindex $rows 0] pin pout
    set target [expr {$pout - $pin - 1.0}]
    set left $pin
    set high [expr {$pout - $pin}]
    foreach row [lrange $rows 1 end] {
        lassign $row right pout
        set low [expr {$pout - $right}]
        if {$low <= $target} {
            set point [expr {$left + ($right - $left) * ($high - $target) / ($high - $low)}]
            return [list $point [expr {$point + $target}]]
        }
        set left $right
        set high $low
    }
    error "the model's gain never falls 1 dB below that of its first row"
}

# gnuplot

proc plots::write_data {path columns} {
    set channel [open $path w]
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        puts $channel [join [lmap values $columns {lindex $values $index}] " "]
    }
    close $channel
}

proc plots::terminal {width height run} {
    return [list \
        "set terminal pngcairo size $width,$height noenhanced font \"Sans,9\"" \
        "set label 99 \"run $run\" at screen 0.99, screen 0.015 right font \",7\" textcolor rgb \"#606060\"" \
        "set grid lc rgb \"#d0d0d0\""]
}

# the picture is drawn in the work folder and moved into place only when gnuplot succeeds
proc plots::draw {work name lines target} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }
    set picture [file join $work $name.png]
    set script [file join $work $name.gp]
    file delete -force $picture
    set channel [open $script w]
    puts $channel "set output \"$picture\""
    puts $channel [join $lines \n]
    puts $channel "unset output"
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    if {$message ne ""} {
        error "gnuplot complained on $script: $message"
    }
    if {![file isfile $picture] || [file size $picture] == 0} {
        error "gnuplot wrote no $picture"
    }
    file rename -force $picture $target
}

# data of each plot

proc plots::sparameter_curves {out} {
    variable corners
    set curves [dict create]
    foreach corner $corners {
        dict set curves $corner [read_sparameters [file join $out spec rf $corner sp.txt]]
    }
    return $curves
}

proc plots::noise_curves {out} {
    variable corners
    set curves [dict create]
    foreach corner $corners {
        set data [read_noise [file join $out spec rf $corner noise.txt]]
        dict set curves $corner [list [dict get $data frequency] [dict get $data nf]]
    }
    return $curves
}

# code, X_r and pair current at tt up to the end of calibration, with the rises of EN and DONE
proc plots::calibration_data {out} {
    variable calibration_end
    set folder [file join $out spec whole tt]
    set threshold [expr {[lindex [kit::corner tt] 1] / 2.0}]
    set bits [lmap bit {0 1 2 3 4} {string cat v(lg_code $bit )}]
    set pair {@l.xdut.xl1.l1[i]}
    set data [read_vectors [file join $folder whole.txt] [file join $folder whole.sp] \
        [list v(en) v(lg_done) v(xdut.xr) $pair {*}$bits] $calibration_end]
    set time [dict get $data x]
    return [dict create \
        time_us [lmap value $time {expr {$value * 1e6}}] \
        code [codes [lmap bit $bits {dict get $data $bit}] $threshold] \
        xr_v [dict get $data v(xdut.xr)] \
        pair_ma [lmap value [dict get $data $pair] {expr {$value * 1e3}}] \
        enable_us [expr {[rise_time $time [dict get $data v(en)] $threshold] * 1e6}] \
        done_us [expr {[rise_time $time [dict get $data v(lg_done)] $threshold] * 1e6}]]
}

# pictures

proc plots::plot_sparameters {out work doc run} {
    variable colours
    variable band
    set entries21 [list "keyentry with boxes fc rgb \"#ececec\" fs solid title \"band\""]
    set entries11 {}
    dict for {corner data} [sparameter_curves $out] {
        set file [file join $work sp_$corner.dat]
        set frequency [lmap value [dict get $data frequency] {expr {$value / 1e9}}]
        write_data $file [list $frequency [dict get $data s21] [dict get $data s11]]
        set style "with lines lw 1.5 lc rgb \"[dict get $colours $corner]\""
        lappend entries21 "\"$file\" using 1:2 $style title \"$corner\""
        lappend entries11 "\"$file\" using 1:3 $style notitle"
    }

    lassign $band low high
    set lines [terminal 640 520 $run]
    lappend lines \
        "set object 1 rect from [expr {$low / 1e9}], graph 0 to [expr {$high / 1e9}], graph 1 behind fc rgb \"#ececec\" fs solid noborder" \
        "set multiplot layout 2,1" \
        "set lmargin at screen 0.11" "set rmargin at screen 0.97" \
        "set xrange \[1:7\]" \
        "set key inside bottom right maxrows 3 samplen 2 box opaque" \
        "set tmargin at screen 0.97" "set bmargin at screen 0.56" \
        "set format x \"\"" \
        "set ylabel \"S21 (dB)\"" \
        "plot [join $entries21 {, }]" \
        "unset key" \
        "set tmargin at screen 0.50" "set bmargin at screen 0.10" \
        "set format x \"%g\"" \
        "set xlabel \"frequency (GHz)\"" \
        "set ylabel \"S11 (dB)\"" \
        "plot [join $entries11 {, }]" \
        "unset multiplot"
    draw $work s21_s11 $lines [file join $doc s21_s11.png]
}

proc plots::plot_noise {out work doc run} {
    variable colours
    variable tone
    set curves [noise_curves $out]
    set worst [worst_corner $curves $tone]
    set entries {}
    foreach corner [expr {$worst eq "tt" ? "tt" : [list tt $worst]}] {
        lassign [dict get $curves $corner] frequency nf
        set file [file join $work nf_$corner.dat]
        write_data $file [list [lmap value $frequency {expr {$value / 1e9}}] $nf]
        set title [expr {$corner eq $worst ? "$corner, highest at [expr {$tone / 1e9}] GHz" : $corner}]
        lappend entries "\"$file\" using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb \"[dict get $colours $corner]\" title \"$title\""
    }

    set lines [terminal 640 400 $run]
    lappend lines "set xlabel \"frequency (GHz)\"" "set ylabel \"noise figure (dB)\"" \
        "set xrange \[3.2:4.2\]" "set key top center" \
        "plot [join $entries {, }]"
    draw $work nf $lines [file join $doc nf.png]
    return $worst
}

proc plots::plot_calibration {out work doc run} {
    set data [calibration_data $out]
    set file [file join $work calibration.dat]
    write_data $file [list [dict get $data time_us] [dict get $data code] [dict get $data xr_v] [dict get $data pair_ma]]
    set enable [dict get $data enable_us]
    set done [dict get $data done_us]

    set lines [terminal 640 560 $run]
    lappend lines "set multiplot layout 3,1" \
        "set lmargin at screen 0.11" "set rmargin at screen 0.95" \
        "set xrange \[0:[expr {$plots::calibration_end * 1e6}]\]" "set format x \"\"" "set key bottom right" \
        "set arrow 1 from $enable, graph 0 to $enable, graph 1 nohead dt 2 lc rgb \"#808080\"" \
        "set arrow 2 from $done, graph 0 to $done, graph 1 nohead dt 2 lc rgb \"#808080\"" \
        "set tmargin at screen 0.97" "set bmargin at screen 0.69" \
        "set label 1 \"EN\" at $enable, graph 0.9 offset 0.5, 0" \
        "set label 2 \"DONE\" at $done, graph 0.9 offset 0.5, 0" \
        "set ylabel \"code\"" "set yrange \[-1:32\]" "set ytics 0, 8, 32" \
        "plot \"$file\" using 1:2 with steps lw 1.5 lc rgb \"#1f5fbf\" title \"CODE\"" \
        "unset label 1" "unset label 2" \
        "set tmargin at screen 0.66" "set bmargin at screen 0.38" \
        "set ylabel \"X_r (V)\"" "set yrange \[*:*\]" "set ytics autofreq" \
        "plot \"$file\" using 1:3 with lines lw 1.2 lc rgb \"#d9541e\" title \"X_r\"" \
        "set tmargin at screen 0.35" "set bmargin at screen 0.08" \
        "set format x \"%g\"" "set xlabel \"time (us)\"" \
        "set ylabel \"pair current (mA)\"" \
        "plot \"$file\" using 1:4 with lines lw 1.5 lc rgb \"#2ca05a\" title \"L1 current\"" \
        "unset multiplot"
    draw $work calibration $lines [file join $doc calibration.png]
}

proc plots::plot_compression {out work doc run} {
    set rows [read_compression [file join $out spec model tt compression.txt]]
    lassign [compression_point $rows] point output
    lassign [lindex $rows 0] first first_output
    set gain [expr {$first_output - $first}]
    set file [file join $work compression.dat]
    set marker [file join $work compression_point.dat]
    write_data $file [list [column $rows 0] [column $rows 1] [column $rows 2]]
    write_data $marker [list [list $point] [list $output]]

    set lines [terminal 640 400 $run]
    lappend lines "set xlabel \"input power (dBm)\"" "set ylabel \"output power (dBm)\"" "set key top left" \
        [format {set label 1 "model, input P1dB %.1f dBm" at graph 0.97, graph 0.06 right} $point] \
        "plot \"$file\" using 1:2 with lines lw 1.5 lc rgb \"#1f5fbf\" title \"model\",\
            \"$file\" using 1:3 with points pt 7 ps 0.8 lc rgb \"#d9541e\" title \"transistors\",\
            \"$file\" using 1:(\$1 + $gain) with lines dt 2 lc rgb \"#606060\" title \"small-signal gain\",\
            \"$marker\" using 1:2 with points pt 6 ps 2 lw 1.5 lc rgb \"#000000\" title \"model's 1 dB compression\""
    draw $work model_compression $lines [file join $doc model_compression.png]
}

proc plots::main {arguments} {
    variable plots
    set usage "plots.tcl -run NAME ?-doc FOLDER? ?-work FOLDER? ?-only LIST? ?OUT?"
    set out build/signoff/jolcg
    if {[llength $arguments] % 2} {
        set out [lindex $arguments end]
        set arguments [lrange $arguments 0 end-1]
    }
    if {[catch {kit::options [dict create -run "" -doc doc -work build/plots -only $plots] $usage $arguments} options]} {
        puts stderr $options
        return 2
    }
    set run [dict get $options -run]
    if {$run eq ""} {
        puts stderr "usage: $usage"
        return 2
    }
    foreach name [dict get $options -only] {
        if {$name ni $plots} {
            puts stderr "unknown plot $name, not one of $plots"
            return 2
        }
    }
    set work [dict get $options -work]
    set doc [dict get $options -doc]
    if {![file isdirectory $out]} {
        puts stderr "error: no run folder $out"
        return 1
    }
    file mkdir $work
    set commands {s21_s11 plot_sparameters nf plot_noise calibration plot_calibration model_compression plot_compression}
    foreach name [dict get $options -only] {
        if {[catch {[dict get $commands $name] $out $work $doc $run} result]} {
            puts stderr "error: $name: $result"
            return 1
        }
        puts [expr {$name eq "nf" ? "$doc/$name.png (worst corner $result)" : "$doc/$name.png"}]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [plots::main $argv]
}
