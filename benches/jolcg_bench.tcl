#!/usr/bin/env tclsh
# command benches of jolcg, run by signoff: whole, rf and gm

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools bench.tcl]

namespace eval jolcg {
    variable mid_scale 16
    variable coil_losses {\.xl[24]\.r1$}
    variable noise_names [list pair {xcore\.xpair\.xm[12]\.} tanks $coil_losses later {xcore\.x(gain|buffer)\.}]
    variable later_names {
        m3 {xcore\.xgain\.x(m3|m3d|r3)\.} m4 {xcore\.xgain\.x(m4|r4)\.}
        m5 {xcore\.xbuffer\.x(m5|m5d|r5)\.} m6 {xcore\.xbuffer\.x(m6|r6)\.} rd {xcore\.xbuffer\.xrd\d\.}
    }
    # the same groups on the extracted core, whose nets keep the schematic's names (xbuffer/g5 is xbuffer_g5)
    variable noise_nets {pair {s1 s2 d1 d2 x vb1} later {y xgain_* xbuffer_* ib3 ib5 rfout}}
    variable later_nets {m3 {xgain_g3 ib3} m4 xgain_g4 m5 {xbuffer_g5 ib5} m6 xbuffer_g6 rd xbuffer_d6}
    # bias and dac devices that carry current at a held code and must stay saturated
    # The switches and the triode half of the vcp generator (xmct) work in triode by design, and the
    # vcm and step copies carry current only while the search runs.
    variable saturated {
        xbias.xmref nfet xbias.xmsink nfet xbias.xmpd pfet xbias.xmp5 pfet
        xbias.xmsink6 nfet xbias.xmpd6 pfet xbias.xmp6 pfet xbias.xm6r nfet
        xidac.xmbase nfet xidac.xmhalf nfet xidac.xmb0 nfet xidac.xmb1 nfet xidac.xmb2 nfet
        xidac.xmb3 nfet xidac.xmb4 nfet xidac.xmpd pfet xidac.xmpc pfet xidac.xmcs nfet xidac.xmcd pfet
        xidac.xmv1p pfet xidac.xmv1c pfet xidac.xmv1 nfet xidac.xm3p pfet xidac.xm3c pfet
    }
    # copies that carry current only while the search runs, judged at the strobes
    variable search_copies {xidac.xmrp pfet xidac.xmrc pfet xidac.xmxp pfet xidac.xmxc pfet xbias.xmpc pfet}
}

proc jolcg::column {columns name} {
    dict get $columns $name
}

# the first sample index at which a waveform is above threshold, or -1
proc jolcg::first_above {values threshold} {
    set n 0
    foreach value $values {
        if {$value > $threshold} {
            return $n
        }
        incr n
    }
    return -1
}

# whole circuit

proc jolcg::whole {corner} {
    set tone_start 3.0e-6
    set cycles 0
    foreach {amplitude count} [bench::tone_segments] {
        incr cycles $count
    }
    # a quarter cycle past the last level, so that its window lies inside the run
    set stop [expr {$tone_start + ($cycles + 0.25) / $bench::tone_frequency}]
    set keep [list v(lg_done) i(vdd) v(rfout) v(tone) {*}[bench::saved_currents]]
    foreach bit {0 1 2 3 4} {
        lappend keep v(lg_code$bit)
    }
    set search [bench::calibrate $corner whole $stop $tone_start $keep]
    set columns [dict get $search columns]
    set code [dict get $search code]
    set vdd [dict get $corner vdd]
    set time [column $columns x]
    set done_at [lindex $time [first_above [column $columns v(lg_done)] [expr {$vdd / 2}]]]

    # settling, judged before the tone starts
    set last [lsearch -sorted -real -bisect $time $tone_start]
    set before [lrange $time 0 $last]
    set bits [lmap bit {0 1 2 3 4} {lrange [column $columns v(lg_code$bit)] 0 $last}]
    set code_final [measure::code_final_time $before $bits $bench::en_rise [expr {$vdd / 2}]]
    set settled {}
    foreach name [bench::saved_currents] {
        set values [column $columns $name]
        set final [measure::average $time $values [expr {$tone_start - 200e-9}] $tone_start]
        dict set settled $name [measure::settle_time $before [lrange $values 0 $last] $bench::en_rise 0.02 $final]
    }
    set pair [dict get $settled $bench::pair_current]
    set startup [measure::worst [dict values $settled] max]
    set power [expr {-$vdd * [measure::average $time [column $columns i(vdd)] [expr {$tone_start - 200e-9}] $tone_start]}]

    # gain of each level from the end of its segment, the small tone's over its last two thirds
    set gains {}
    set elapsed 0
    set number 0
    foreach {amplitude count} [bench::tone_segments] {
        incr elapsed $count
        set window [expr {$number == 0 ? $bench::tone_cycles * 2 / 3 : $bench::level_window}]
        set start [expr {$tone_start + ($elapsed - $window) / $bench::tone_frequency}]
        set end [expr {$tone_start + $elapsed / $bench::tone_frequency}]
        # the source's own fundamental, which the sampling of the sine lowers slightly below its amplitude
        set source [measure::tone_amplitude $time [column $columns v(tone)] $bench::tone_frequency $start $end]
        if {abs($source / $amplitude - 1) > 0.05} {
            bench::fail [format "the source's tone is %.4g V where %.4g V was set" $source $amplitude]
        }
        set output [measure::tone_amplitude $time [column $columns v(rfout)] $bench::tone_frequency $start $end]
        lappend gains [measure::transducer_gain_db $source $output]
        incr number
    }
    puts "code = $code"
    puts [format "done_us = %.4f" [expr {($done_at - $bench::en_rise) * 1e6}]]
    puts [format "settle_us = %.4f" [expr {max($code_final, $pair) * 1e6}]]
    puts [format "startup_us = %.4f" [expr {$startup * 1e6}]]
    puts [format "power_mw = %.4f" [expr {$power * 1e3}]]
    puts [format "gain_db = %.4f" [lindex $gains 0]]
    foreach level $bench::sweep_levels_dbm gain [lrange $gains 1 end] {
        puts [format "gain_m%ddbm_db = %.4f" [expr {-$level}] $gain]
    }
    puts [format "p1db_dbm = %.4f" [measure::compression_point [list $bench::tone_dbm {*}$bench::sweep_levels_dbm] $gains]]
}

# rf: the code that the whole circuit reaches, then .sp and .noise, and the follower's loop gain

# noise groups of the schematic core by name, of the extracted core by the nets that its devices
# connect; the coils lie outside the core and keep their names in both
proc jolcg::noise_groups {corner} {
    variable noise_names
    variable noise_nets
    variable later_names
    variable later_nets
    variable coil_losses
    if {[dict get $corner core] ne "extracted"} {
        return [list $noise_names $later_names]
    }
    set devices [measure::subckt_devices [bench::read_text [dict get $corner netlist]] core]
    set groups [measure::device_patterns [measure::net_groups $devices $noise_nets] xdut.xcore]
    set groups [dict create pair [dict get $groups pair] tanks $coil_losses later [dict get $groups later]]
    set later [measure::device_patterns [measure::net_groups $devices $later_nets] xdut.xcore]
    return [list $groups $later]
}

# a deck that breaks the follower's loop at the gate of M5 with Middlebrook's two injections
# The gates of M5 move to a net of their own in a copy of the netlist, so that their capacitance
# stays on the forward side of the probe, and the probe's voltage source joins that net to the rest
# of g5 (CF, R5 and their wiring). The voltage run comes first, then the current run.
proc jolcg::loop_deck {corner} {
    set folder [dict get $corner folder]
    if {[dict get $corner core] eq "extracted"} {
        lassign {core xbuffer_g5 xdut.xcore} subckt net path
    } else {
        lassign {buffer g5 xdut.xcore.xbuffer} subckt net path
    }
    set gate ${net}_gate
    set probe [list "vprobe $gate $net dc 0 ac 1" "iprobe 0 $net dc 0 ac 0"]
    lassign [measure::move_gates [bench::read_text [dict get $corner netlist]] $subckt $net $gate $probe] text moved
    if {$moved == 0} {
        bench::fail "no transistor of $subckt has its gate on $net"
    }
    set netlist [file join $folder cells_loop.spice]
    bench::write_text $netlist $text
    dict set corner netlist $netlist
    bench::write_text [file join $folder common_loop.spice] [bench::common $corner]
    set sweep "ac dec 20 1meg 100g"
    return "* jolcg follower loop gain at the gate of M5, logic held at the calibrated code
.include \"common_loop.spice\"
.include \"held_logic.spice\"
rsource rfin 0 50
rload rfout 0 50
[bench::top]
.control
$sweep
wrdata loop_voltage.txt v($path.$net) v($path.$gate)
alter @v.$path.vprobe\[acmag\]=0
alter @i.$path.iprobe\[acmag\]=1
$sweep
* the injected current enters on the return side, and the source carries the rest to the gates
let return_current = 1 + i(v.$path.vprobe)
let forward_current = -i(v.$path.vprobe)
wrdata loop_current.txt return_current forward_current
.endc
.end
"
}

proc jolcg::rf {corner} {
    set keep [list v(lg_done) v(lg_code0) v(lg_code1) v(lg_code2) v(lg_code3) v(lg_code4)]
    set code [dict get [bench::calibrate $corner search [expr {$bench::done_by + 0.1e-6}] "" $keep] code]
    set folder [dict get $corner folder]
    bench::write_text [file join $folder common.spice] [bench::common $corner]
    bench::write_text [file join $folder held_logic.spice] [bench::fixed_logic $corner $code]
    bench::place_deck $corner rf.sp rf
    set log [bench::run_ngspice $corner rf]

    set sp [measure::read_complex_columns [file join $folder sp.txt] {s11 s12 s21 s22}]
    set frequency [dict get $sp x]
    set mu [measure::mu_edwards_sinsky [dict get $sp s11] [dict get $sp s12] [dict get $sp s21] [dict get $sp s22]]
    if {![regexp -line {^inoise_spectrum = (\S+)$} $log -> input_noise]} {
        bench::fail "the noise run printed no inoise_spectrum"
    }
    lassign [noise_groups $corner] groups later
    set shares [measure::noise_shares $log $groups]
    set later_shares [measure::noise_shares $log $later]

    bench::run_ngspice $corner rf_loop [loop_deck $corner]
    set voltages [measure::read_complex_columns [file join $folder loop_voltage.txt] {return forward}]
    set currents [measure::read_complex_columns [file join $folder loop_current.txt] {return forward}]
    set loop [measure::loop_gain [dict get $voltages return] [dict get $voltages forward] \
        [dict get $currents return] [dict get $currents forward]]
    set margin [measure::phase_margin [dict get $voltages x] $loop]

    puts "code = $code"
    set s21_db [measure::db20 [dict get $sp s21]]
    set s21_min [measure::band_extreme $frequency $s21_db 3.2e9 4.2e9 min]
    set s21_max [measure::band_extreme $frequency $s21_db 3.2e9 4.2e9 max]
    puts [format "s21_min_db = %.4f" $s21_min]
    puts [format "s11_max_db = %.4f" [measure::band_extreme $frequency [measure::db20 [dict get $sp s11]] 3.2e9 4.2e9 max]]
    puts [format "s21_mid_db = %.4f" [lindex [measure::interpolate [list $bench::tone_frequency] $frequency $s21_db] 0]]
    puts [format "s21_ripple_db = %.4f" [expr {$s21_max - $s21_min}]]
    puts [format "nf_db = %.4f" [measure::noise_figure_db $input_noise]]
    puts [format "mu_min = %.4f" [tcl::mathfunc::min {*}$mu]]
    dict for {group share} $shares {
        puts [format "noise_%s_pct = %.2f" $group $share]
    }
    dict for {group share} [dict remove $later_shares rest] {
        puts [format "noise_%s_pct = %.2f" $group $share]
    }
    # a loop gain below 1 at every frequency prints 180 degrees, and its peak says how far below
    puts [format "follower_loop_pm_deg = %.2f" [dict get $margin margin]]
    puts [format "follower_loop_peak_db = %.2f" [expr {20 * log10([dict get $margin peak])}]]
}

# gm: the trimmed gm sum of the core's pair, its neighbours and mid-scale

# sample indices of the five step rises and the five strobe rises of the search
proc jolcg::trial_edges {corner columns} {
    set threshold [expr {[dict get $corner vdd] / 2}]
    set edges {}
    foreach name {v(lg_step) v(lg_strobe)} {
        set rises {}
        set previous 0
        set n 0
        foreach value [column $columns $name] {
            set high [expr {$value > $threshold}]
            if {$high && !$previous && $n > 0} {
                lappend rises $n
            }
            set previous $high
            incr n
        }
        lappend edges $rises
    }
    lassign $edges starts decisions
    if {[llength $starts] != 5 || [llength $decisions] != 5} {
        bench::fail "the search made [llength $starts] steps and [llength $decisions] strobes, not 5"
    }
    return $edges
}

# change of the X_r step per 1% of replica gm, from the last three trials of the search
proc jolcg::xr_step_per_pct {corner columns} {
    lassign [trial_edges $corner $columns] starts decisions
    set xr [column $columns $bench::xr_node]
    set nfet [column $columns $bench::replica_nfet\[gm\]]
    set pfet [column $columns $bench::replica_pfet\[gm\]]
    set replica {}
    set steps {}
    foreach start [lrange $starts 2 end] decision [lrange $decisions 2 end] {
        lappend replica [expr {[lindex $nfet $start-1] + [lindex $pfet $start-1]}]
        lappend steps [expr {[lindex $xr $decision-1] - [lindex $xr $start-1]}]
    }
    return [measure::step_per_percent $replica $steps]
}

# trial code at which the comparator's input difference at the strobe crosses zero
proc jolcg::balance_code {corner columns} {
    lassign [trial_edges $corner $columns] starts decisions
    set threshold [expr {[dict get $corner vdd] / 2}]
    set codes {}
    set inputs {}
    foreach decision $decisions {
        set sample [expr {$decision - 1}]
        set code 0
        foreach bit {0 1 2 3 4} {
            if {[lindex [column $columns v(lg_code$bit)] $sample] > $threshold} {
                incr code [expr {1 << $bit}]
            }
        }
        lappend codes $code
        lappend inputs [expr {[lindex [column $columns $bench::comparator_inp] $sample] - [lindex [column $columns $bench::comparator_inn] $sample]}]
    }
    return [measure::balance_point $codes $inputs 2.0]
}

# the search of bench::calibrate, which also saves vds and vdsat of the search copies
proc jolcg::search_with_copies {corner stop keep} {
    variable search_copies
    set extra {}
    foreach {name type} $search_copies {
        foreach quantity {vds vdsat} {
            lappend extra @m.xdut.$name.msky130_fd_pr__${type}_01v8\[$quantity\]
        }
    }
    bench::calibrate $corner search $stop "" [concat $keep $extra] $extra
}

# least vds - vdsat of the search copies over the strobes, as the device and its room
proc jolcg::search_headroom {corner columns} {
    variable search_copies
    lassign [trial_edges $corner $columns] starts decisions
    set records {}
    foreach decision $decisions {
        foreach {name type} $search_copies {
            set device @m.xdut.$name.msky130_fd_pr__${type}_01v8
            lappend records [list $name $type [lindex [column $columns $device\[vds\]] $decision-1] \
                [lindex [column $columns $device\[vdsat\]] $decision-1]]
        }
    }
    return [measure::least_headroom $records]
}

# a device line with its widths, areas, perimeters and fingers halved
proc jolcg::halve_sizes {line} {
    set result ""
    while {[regexp -indices {\m(w|ad|as|pd|ps|nf)=([0-9.eE+-]+)} $line whole name value]} {
        set key [string range $line {*}$name]
        set number [string range $line {*}$value]
        set end [lindex $value 1]
        if {$key eq "nf"} {
            # fingers are whole, and only the digits count
            regexp {^\d+} $number number
            set end [expr {[lindex $value 0] + [string length $number] - 1}]
            set number [expr {$number / 2}]
        } else {
            set number [format %g [expr {double($number) / 2}]]
        }
        append result [string range $line 0 [lindex $whole 0]-1] $key= $number
        set line [string range $line $end+1 end]
    }
    return $result$line
}

# a copy of the netlist with both step copies at half their width, for the step nonlinearity
proc jolcg::with_half_step {corner} {
    set lines {}
    set halved 0
    foreach line [split [bench::read_text [dict get $corner netlist]] \n] {
        if {[regexp -nocase {^x(mrp|mrc|mxp|mxc) } $line]} {
            set line [halve_sizes $line]
            incr halved
        }
        lappend lines $line
    }
    if {$halved != 4} {
        bench::fail "found $halved of the four step copies in the netlist"
    }
    set netlist [file join [dict get $corner folder] netlist_half_step.spice]
    bench::write_text $netlist [join $lines \n]
    dict set corner netlist $netlist
    return $corner
}

proc jolcg::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc jolcg::gm {corner} {
    variable mid_scale
    variable saturated
    if {[dict get $corner core] eq "extracted"} {
        bench::fail "the gm rows are judged on the schematic, and this netlist holds the extracted core"
    }
    set vdd [dict get $corner vdd]
    set pair_nfet $bench::pair_nfet\[gm\]
    set pair_pfet $bench::pair_pfet\[gm\]
    set trial [list v(lg_step) v(lg_strobe) v(lg_code0) v(lg_code1) v(lg_code2) v(lg_code3) v(lg_code4) \
        $bench::comparator_inp $bench::comparator_inn]
    set keep [list v(lg_done) {*}$trial $bench::xr_node $pair_nfet $pair_pfet $bench::replica_nfet\[gm\] \
        $bench::replica_pfet\[gm\] $bench::istep_to_rref\[id\] $bench::istep_to_xr\[id\]]
    set search [search_with_copies $corner [expr {$bench::done_by + 0.1e-6}] $keep]
    set columns [dict get $search columns]
    set code [dict get $search code]
    lassign [search_headroom $corner $columns] search_tightest search_headroom
    set trimmed [expr {[lindex [column $columns $pair_nfet] end] + [lindex [column $columns $pair_pfet] end]}]
    set per_pct [xr_step_per_pct $corner $columns]

    # the same circuit held at its code through OVR
    set folder [dict get $corner folder]
    bench::write_text [file join $folder common.spice] [bench::common $corner]
    bench::write_text [file join $folder override_logic.spice] [bench::logic $corner 1 $code]
    bench::place_deck $corner gm_override.sp override
    bench::run_ngspice $corner override
    set table [measure::read_columns [file join $folder override.txt] {gm1 gm2 done}]
    if {[lindex [dict get $table done] end] < $vdd / 2} {
        bench::fail "DONE did not rise with OVR at code $code"
    }
    set again [expr {[lindex [dict get $table gm1] end] + [lindex [dict get $table gm2] end]}]

    # operating points with the logic's outputs held at other codes
    set start [expr {min(max($code - 2, 0), 27)}]
    set codes {}
    for {set value $start} {$value < $start + 5} {incr value} {
        dict set codes code$value $value
    }
    dict set codes mid $mid_scale
    set points {}
    dict for {label value} $codes {
        foreach bit {0 1 2 3 4} {
            lappend points "alter vlg_code$bit dc = [bench::level $corner $value $bit]"
        }
        lappend points op "echo gm_$label = \$&$pair_nfet \$&$pair_pfet"
        if {$label eq "code$code"} {
            foreach {name type} $saturated {
                set device @m.xdut.$name.msky130_fd_pr__${type}_01v8
                lappend points "echo headroom $name $type \$&$device\[vds\] \$&$device\[vdsat\]"
            }
        }
    }
    set text "[bench::common $corner][bench::fixed_logic $corner $code]rsource rfin 0 50\nrload rfout 0 50\n[bench::top]
.control
[join $points \n]
.endc
.end
"
    set log [bench::run_ngspice $corner held_op $text]
    set held {}
    dict for {label value} $codes {
        if {![regexp -line "^gm_$label = (\\S+) (\\S+)\$" $log -> nfet pfet]} {
            bench::fail "the operating point at code $value printed no gm"
        }
        dict set held $label [expr {$nfet + $pfet}]
    }

    set records [measure::headroom_records $log [dict keys $saturated]]
    lassign [measure::least_headroom $records] tightest headroom
    set error [measure::gm_error_pct $trimmed]
    set below [measure::gm_error_pct [dict get $held code[expr {max($code - 1, 0)}]]]
    set above [measure::gm_error_pct [dict get $held code[expr {min($code + 1, 31)}]]]

    puts "code = $code"
    puts [format "gm_sum_ms = %.4f" [expr {$trimmed * 1e3}]]
    puts [format "gm_err_pct = %.4f" [expr {abs($error)}]]
    puts [format "gm_err_signed_pct = %.4f" $error]
    puts [format "gm_err_precal_pct = %.4f" [expr {abs([measure::gm_error_pct [dict get $held mid]])}]]
    puts [format "gm_err_below_pct = %.4f" $below]
    puts [format "gm_err_above_pct = %.4f" $above]
    puts [format "gm_nearest_ratio = %.4f" [measure::nearest_ratio $error $below $above]]
    puts [format "gm_override_check_pct = %.4f" [expr {100 * ($again - $trimmed) / $trimmed}]]
    puts [format "gm_operating_point_check_pct = %.4f" [expr {100 * ([dict get $held code$code] - $trimmed) / $trimmed}]]
    puts [format "xr_step_mv_per_pct = %.4f" [expr {$per_pct * 1e3}]]
    puts [format "bias_headroom_mv = %.1f" [expr {$headroom * 1e3}]]
    # the device that sets it, by name
    puts [format "headroom_%s_mv = %.1f" [string map {. _} $tightest] [expr {$headroom * 1e3}]]
    puts [format "search_headroom_mv = %.1f" [expr {$search_headroom * 1e3}]]
    puts [format "search_headroom_%s_mv = %.1f" [string map {. _} $search_tightest] [expr {$search_headroom * 1e3}]]
    set to_xr {}
    set to_rref {}
    foreach step [column $columns v(lg_step)] xr [column $columns $bench::istep_to_xr\[id\]] \
            rref [column $columns $bench::istep_to_rref\[id\]] {
        if {$step > $vdd / 2} {
            lappend to_xr $xr
            lappend to_rref $rref
        }
    }
    puts [format "istep_ratio = %.5f" [expr {abs([mean $to_xr] / [mean $to_rref])}]]

    # A search that ends at either end of the range has no balance between codes, and gm_err already fails.
    if {$code in {0 31}} {
        puts stderr "note: code $code ends the range, so the balance terms are not printed"
        puts "balance_found = 0"
        return
    }

    # balance between codes, at the step's design size and at half of it
    # A held code carries the half-step cell, so trial code t has the current of held code t - 0.5.
    # The balance terms are diagnostics, so a sample whose comparator offset keeps them out of reach
    # prints balance_found = 0 and a note, and its gm figures stand.
    set neighbours {}
    set gm_held {}
    for {set value $start} {$value < $start + 5} {incr value} {
        lappend neighbours $value
        lappend gm_held [dict get $held code$value]
    }
    set half_columns [bench::search [with_half_step $corner] search_half $bench::last_strobe_by "" $trial]
    set failed [catch {
        set balance [balance_code $corner $columns]
        set half_balance [balance_code $corner $half_columns]
        set gm_balance [measure::interpolate_code $neighbours $gm_held [expr {$balance - 0.5}] 2.0]
        set gm_half_balance [measure::interpolate_code $neighbours $gm_held [expr {$half_balance - 0.5}] 2.0]
    } message options]
    if {$failed} {
        if {[lindex [dict get $options -errorcode] 0] ne "MEASURE"} {
            return -options $options $message
        }
        puts stderr "note: no balance between codes: $message"
        puts "balance_found = 0"
        return
    }
    set balance_error [measure::gm_error_pct $gm_balance]

    # an ideal comparator keeps every trial below the balance, so it holds the floor of the balance
    set ideal [expr {min(max(int(floor($balance)), $start), $start + 4)}]
    set ideal_error [measure::gm_error_pct [dict get $held code$ideal]]
    puts "balance_found = 1"
    puts [format "balance_code = %.3f" $balance]
    puts [format "gm_err_balance_pct = %.4f" $balance_error]
    puts [format "gm_err_decision_pct = %.4f" [expr {$error - $balance_error}]]
    puts [format "gm_err_rounding_pct = %.4f" [expr {$ideal_error - $balance_error}]]
    puts [format "gm_err_comparator_pct = %.4f" [expr {$error - $ideal_error}]]
    puts [format "balance_code_half_step = %.3f" $half_balance]
    puts [format "gm_step_nonlinearity_pct = %.4f" [expr {200 * ($gm_balance - $gm_half_balance) / $gm_half_balance}]]
}

# a copy of the top with a dc resistance in series with L1 and L3, for the recorded sweep
proc jolcg::with_coil_resistance {corner ohms} {
    set text [bench::read_text [dict get $corner top]]
    set changed [string map [list "xl1 s1 vss ind_q8" "rdc1 l1dc vss $ohms\nxl1 s1 l1dc ind_q8" \
        "xl3 vdd s2 ind_q8" "rdc3 vdd l3dc $ohms\nxl3 l3dc s2 ind_q8"] $text]
    if {[regexp -all {rdc} $changed] != 2} {
        bench::fail "L1 and L3 are not where the sweep expects them in the top"
    }
    set top [file join [dict get $corner folder] jolcg_rdc.sp]
    bench::write_text $top $changed
    dict set corner top $top
    return $corner
}

proc jolcg::main {arguments} {
    set usage "usage: jolcg_bench.tcl whole|rf|gm \[--rdc OHMS\]"
    set bench ""
    set ohms 0.0
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {$argument eq "--rdc" && [llength $arguments]} {
            set arguments [lassign $arguments ohms]
        } elseif {[regexp {^--rdc=(.*)$} $argument -> value]} {
            set ohms $value
        } elseif {$argument in {whole rf gm} && $bench eq ""} {
            set bench $argument
        } else {
            puts stderr $usage
            return 2
        }
    }
    if {$bench eq "" || ![string is double -strict $ohms]} {
        puts stderr $usage
        return 2
    }
    if {[catch {
        set corner [bench::corner]
        if {$ohms > 0} {
            set corner [with_coil_resistance $corner $ohms]
        }
        $bench $corner
    } message options]} {
        if {[lindex [dict get $options -errorcode] 0] in {BENCH MEASURE}} {
            puts stderr "error: $message"
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        return 1
    }
    return 0
}

exit [jolcg::main $argv]
