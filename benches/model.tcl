#!/usr/bin/env tclsh
# model bench: block parameters at the held code, the model against the extracted chain

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools coupling.tcl]
source [file join $root tools bench.tcl]

namespace eval model {
    variable root $::root
    variable frequency 3.7e9
    # levels of the compression sweeps, available from 50 ohm, the first below compression
    variable levels {-40 -26 -22 -19 -16 -13 -10}
    variable level_cycles 20
    variable level_window 12
    variable points_per_cycle 16
    # two tones, each at the same available power, and the window that holds whole cycles of both and of their products
    variable two_tone {3.70e9 3.71e9}
    variable two_tone_dbm -30
    variable two_tone_settle 20e-9
    variable two_tone_window 100e-9
    # nets of the extracted core that are nodes of the model, by model name
    variable nodes {
        rfin rfin s1 s1 s2 s2 d1 d1 d2 d2 x x g3 xgain_g3 g4 xgain_g4 y y
        g6 xbuffer_g6 d6 xbuffer_d6 g5 xbuffer_g5 out xbuffer_out rfout rfout
    }
    # the same nodes in the block decks
    variable block_nets {
        rfin rfin s1 s1 s2 s2 d1 d1 d2 d2 x x g3 xgain.g3 g4 xgain.g4 y y
        g6 xbuffer.g6 d6 xbuffer.d6 g5 xbuffer.g5 out xbuffer.out rfout rfout
    }
}

# a plain deck of benches/ run in the run folder, with the decks it includes beside it
proc model::run_deck {corner stem name {includes ""}} {
    foreach include $includes {
        bench::place_deck $corner $include [file rootname $include]
    }
    bench::place_deck $corner $name $stem
    bench::run_ngspice $corner $stem
}

# the corner's includes and the held code, for the block decks
proc model::write_setup {corner code} {
    set lines [list ".include \"[dict get $corner header]\"" ".include \"[dict get $corner netlist]\""]
    set parameters "vdd=[dict get $corner vdd]"
    for {set bit 0} {$bit < 5} {incr bit} {
        append parameters " code$bit=[expr {($code >> $bit) & 1}]"
    }
    lappend lines ".param $parameters"
    bench::write_text [file join [dict get $corner folder] setup.sp] [join $lines \n]\n
}

# coils of the top, as its netlist gives them
proc model::coils {} {
    variable root
    set text [bench::read_text [file join $root ip jolcg.sp]]
    set coils {}
    foreach name {l1 l2 l3 l4} {
        if {![regexp -line "^x$name \\S+ \\S+ ind_q8 l=(\\S+)\$" $text -> value]} {
            bench::fail "coil $name is not in the top"
        }
        dict set coils $name [coupling::value $value]
    }
    return $coils
}

# device parameters from ngspice's show, in the order of the devices named
proc model::read_devices {log names} {
    set devices {}
    set blocks [regexp -all -inline -indices {BSIM4v5: Berkeley} $log]
    if {[llength $blocks] != [llength $names]} {
        bench::fail "the block run showed [llength $blocks] devices, not [llength $names]"
    }
    set starts [lmap block $blocks {lindex $block 0}]
    lappend starts [string length $log]
    foreach name $names start [lrange $starts 0 end-1] stop [lrange $starts 1 end] {
        set text [string range $log $start $stop]
        if {![regexp "device\\s+m\\.$name\\." $text]} {
            bench::fail "the block run showed another device where $name was expected"
        }
        set values {}
        foreach key {gm gmbs gds cgs cgd cgb cgso cgdo capbs capbd cbs cbd} {
            if {![regexp -line "^\\s+$key\\s+(\\S+)\$" $text -> value] || ![measure::finite $value]} {
                bench::fail "no $key for $name in the block run"
            }
            dict set values $key $value
        }
        if {[regexp -line "^\\s+id\\s+(\\S+)\$" $text -> value] && [measure::finite $value]} {
            dict set values id $value
        }
        dict set devices $name $values
    }
    return $devices
}

# every resistor and capacitor of the signal-path blocks, copied from the netlist with a source across it
# A capacitor gets 1 V of ac and a resistor 1 V of dc, so the sources' currents give their values.
proc model::write_passives {corner} {
    set text [bench::read_text [dict get $corner netlist]]
    set lines {}
    set names {}
    foreach block {input_pair gain_stage buffer} {
        if {![regexp -nocase "\\n\\.subckt $block .*?\\n\\.ends" $text body]} {
            bench::fail "the netlist holds no $block"
        }
        foreach line [split $body \n] {
            set fields [regexp -all -inline {\S+} [string tolower $line]]
            set device [lsearch -inline -regexp $fields {^sky130_fd_pr__(cap_mim_m3_1|res_high_po)$}]
            if {$device eq ""} {
                continue
            }
            set instance [lindex $fields 0]
            set sizes [lrange $fields [lsearch -exact $fields $device]+1 end]
            set name ${block}_$instance
            if {[string match *cap* $device]} {
                lappend lines "vp_$name p_$name 0 dc 0 ac 1" "xp_$name p_$name 0 $device $sizes"
            } else {
                lappend lines "vp_$name p_$name 0 dc 1 ac 0" "xp_$name p_$name 0 0 $device $sizes"
            }
            lappend names $name
        }
    }
    bench::write_text [file join [dict get $corner folder] passives.sp] [join $lines \n]\n
    return $names
}

# the value of each vector that one analysis's print all gave, by name
proc model::print_all {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = ([^,\s]+)(?:,(\S+))?$} $line -> name re im]} {
            dict set values $name [expr {$im eq "" ? $re : [list $re $im]}]
        }
    }
    return $values
}

# operating points and passives of the signal-path blocks, and the schematic chain's drains
proc model::blocks {corner code} {
    variable frequency
    variable block_nets
    write_setup $corner $code
    write_block_wiring $corner wiring.sp [dict keys $block_nets]
    set names [write_passives $corner]
    set log [run_deck $corner blocks model_blocks.sp model_bias.sp]
    set devices [read_devices $log {xpair.xm1 xpair.xm2 xgain.xm3 xgain.xm4 xbuffer.xm5 xbuffer.xm6}]

    # the op's print comes before the devices' show and the ac's after it
    set split [string first "BSIM4v5: Berkeley" $log]
    set dc [print_all [string range $log 0 $split]]
    set ac [print_all [string range $log $split end]]
    set w [expr {2 * acos(-1) * $frequency}]
    set passives {}
    foreach name $names {
        set key vp_$name#branch
        if {![dict exists $dc $key] || ![dict exists $ac $key]} {
            bench::fail "the block run printed no current for $name"
        }
        if {[string match *_xc* $name]} {
            lassign [dict get $ac $key] re im
            dict set passives $name [expr {-$im / $w}]
        } else {
            set current [dict get $dc $key]
            if {$current == 0} {
                bench::fail "no current in the resistor $name"
            }
            dict set passives $name [expr {abs(1.0 / $current)}]
        }
    }
    set chain {}
    foreach node {d1 d2 rfout} {
        if {![dict exists $ac $node]} {
            bench::fail "the block run printed no ac voltage at $node"
        }
        dict set chain $node [dict get $ac $node]
    }
    list $devices $passives $chain
}

# the extracted core alone, written into folder
proc model::core_only {netlist folder} {
    set text [bench::read_text $netlist]
    if {![regexp -nocase {\n\.subckt core .*?\n\.ends} $text core]} {
        bench::fail "the netlist holds no core"
    }
    set path [file join $folder core_only.spice]
    bench::write_text $path $core
    return $path
}

# the estimated routes to the coils, as a list of net and farads to vss, from the netlist's route_loads
proc model::route_loads {netlist folder} {
    variable nodes
    set text [bench::read_text $netlist]
    if {![regexp -nocase {\n\.subckt route_loads .*?\n\.ends} $text routes]} {
        bench::fail "the netlist holds no route_loads"
    }
    set path [file join $folder route_loads.spice]
    bench::write_text $path $routes
    lassign [coupling::read_capacitors $path] capacitors
    set loads {}
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        set net [expr {$a eq "vss" ? $b : $a}]
        if {"vss" ni [list $a $b] || ![dict exists $nodes $net]} {
            bench::fail "the route load from $a to $b does not join a node of the model to vss"
        }
        lappend loads $net $farads
    }
    return $loads
}

# wiring capacitance of the extracted core between nodes of the model, and from each node to ac ground
# Every net that is not a node of the model (the rails, bias and replica nets) is an ac ground here.
proc model::wiring {netlist folder} {
    variable nodes
    lassign [coupling::read_capacitors [core_only $netlist $folder]] capacitors
    set names {}
    dict for {name net} $nodes {
        dict set names $net $name
    }
    set wiring {}
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        set ends [lsort [lmap net [list $a $b] {expr {[dict exists $names $net] ? [dict get $names $net] : ""}}]]
        lassign $ends first second
        if {$first eq "" && $second eq ""} {
            continue
        }
        set key [expr {$first eq "" ? "cw_$second" : "cw_${first}_$second"}]
        if {$first eq $second} {
            continue
        }
        set before [expr {[dict exists $wiring $key] ? [dict get $wiring $key] : 0.0}]
        dict set wiring $key [expr {$before + $farads}]
    }

    # the routes to the coils lie outside the extracted cell
    foreach {net farads} [route_loads $netlist $folder] {
        set key cw_$net
        set before [expr {[dict exists $wiring $key] ? [dict get $wiring $key] : 0.0}]
        dict set wiring $key [expr {$before + $farads}]
    }
    return $wiring
}

# the extracted core's wiring capacitors placed on the nets of the block decks
# Nets that a deck leaves out (the replica's, and the input's in the output stage) go to vss with the
# other ac grounds.
proc model::write_block_wiring {corner file present} {
    variable nodes
    variable block_nets
    lassign [coupling::read_capacitors [core_only [dict get $corner netlist] [dict get $corner folder]]] capacitors
    set names {}
    dict for {name net} $nodes {
        dict set names $net $name
    }
    set lines {}
    set n 0
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        set ends {}
        foreach net [list $a $b] {
            if {[dict exists $names $net] && [dict get $names $net] in $present} {
                set net [dict get $block_nets [dict get $names $net]]
            } elseif {$net ni {vdd vss vb1 ib3 ib5 vb6}} {
                set net vss
            }
            lappend ends $net
        }
        if {[lindex $ends 0] ne [lindex $ends 1]} {
            lappend lines [format "cwire%d %s %s %.6e" [incr n] {*}$ends $farads]
        }
    }
    bench::write_text [file join [dict get $corner folder] $file] [join $lines \n]\n
}

# the model's parameters from the blocks, the coils and the wiring
# BSIM4 gives each intrinsic capacitance as a derivative of the gate or bulk charge, so a capacitance
# between two terminals is the negative of its entry, and the overlaps are added to the gate's.
proc model::parameters {devices passives coils wiring} {
    set p [dict merge $coils $wiring]
    foreach {name device} {1 xpair.xm1 2 xpair.xm2 3 xgain.xm3 4 xgain.xm4 5 xbuffer.xm5 6 xbuffer.xm6} {
        set d [dict get $devices $device]
        set gs [expr {[dict get $d cgso] - [dict get $d cgs]}]
        set gb [expr {-[dict get $d cgb]}]
        dict set p gm$name [dict get $d gm]
        dict set p gds$name [dict get $d gds]
        dict set p cgd$name [expr {[dict get $d cgdo] - [dict get $d cgd]}]
        dict set p cdb$name [expr {[dict get $d capbd] - [dict get $d cbd]}]
        switch $name {
            1 - 2 - 6 {
                dict set p gmb$name [dict get $d gmbs]
                dict set p csb$name [expr {[dict get $d capbs] - [dict get $d cbs]}]
                dict set p cgs$name $gs
            }
            3 - 4 - 5 {
                # source and bulk on one rail, so the gate's capacitance to both goes to ac ground
                dict set p cgs$name [expr {$gs + $gb}]
            }
        }
    }
    if {![dict exists $devices xpair.xm1 id]} {
        bench::fail "the block run showed no current for the pair"
    }
    # A square-law common-gate device cuts off at a signal current of twice its bias, and tanh falls by
    # 1 dB at 0.66 of its limit, so the limit is three times the branch current.
    dict set p ipair [expr {3 * [dict get $devices xpair.xm1 id]}]

    # the blocks' own passives, parallel copies summed
    dict set p cgb6 [expr {-[dict get $devices xbuffer.xm6 cgb]}]
    foreach {parameter names} {
        c1 input_pair_xc1 c2 input_pair_xc2 c5 {input_pair_xc5a input_pair_xc5b} rin input_pair_xrin
        c4 gain_stage_xc4 c7 gain_stage_xc7 cy gain_stage_xcy r3 gain_stage_xr3 r4 gain_stage_xr4
        c8 buffer_xc8 cf buffer_xcf r6 buffer_xr6 r5 buffer_xr5 cout {buffer_xcouta buffer_xcoutb}
        rout buffer_xrout
    } {
        set sum 0.0
        foreach name $names {
            if {![dict exists $passives $name]} {
                bench::fail "the blocks have no passive $name"
            }
            set sum [expr {$sum + [dict get $passives $name]}]
        }
        dict set p $parameter $sum
    }
    set conductance 0.0
    foreach name {buffer_xrd1 buffer_xrd2 buffer_xrd3 buffer_xrd4} {
        if {![dict exists $passives $name]} {
            bench::fail "the blocks have no passive $name"
        }
        set conductance [expr {$conductance + 1.0 / [dict get $passives $name]}]
    }
    dict set p rd [expr {1.0 / $conductance}]

    # m2's gate to bulk lies across c5
    dict set p c5 [expr {[dict get $p c5] - [dict get $devices xpair.xm2 cgb]}]
    return $p
}

# names of the model's parameters, from its source
proc model::declared {} {
    variable root
    set text [bench::read_text [file join $root model jolcg.va]]
    set names {}
    foreach {- name} [regexp -all -inline {parameter real (\w+)} $text] {
        lappend names $name
    }
    return $names
}

proc model::write_card {corner parameters} {
    variable root
    set known [declared]
    set lines [list ".model lna jolcg_lna"]
    foreach name [lsort [dict keys $parameters]] {
        if {$name ni $known} {
            bench::fail "the model has no parameter $name"
        }
        set value [dict get $parameters $name]
        if {![measure::finite $value]} {
            bench::fail "the model's parameter $name is $value"
        }
        lappend lines [format "+ %s=%.6g" $name $value]
    }
    bench::write_text [file join [dict get $corner folder] card.sp] [join $lines \n]\n
}

# sampled sines as a pwl, one or more tones summed: each segment is {cycles amplitude ...}, one amplitude a tone
# The samples force ngspice's step to 1/points of the first tone's period, and each segment starts where
# the first tone passes zero.
proc model::pwl {name node frequencies segments points {phases ""}} {
    variable frequency
    if {$phases eq ""} {
        set phases [lrepeat [llength $frequencies] 0.0]
    }
    set pi [expr {acos(-1)}]
    set step [expr {1.0 / ($points * [lindex $frequencies 0])}]
    set values {0 0}
    set n 0
    foreach segment $segments {
        set amplitudes [lassign $segment cycles]
        if {[llength $amplitudes] != [llength $frequencies] || ![string is integer -strict $cycles]} {
            bench::fail "the segment '$segment' does not give whole cycles and one amplitude a tone"
        }
        for {set k 0} {$k < $cycles * $points} {incr k} {
            incr n
            set time [expr {$n * $step}]
            set value 0.0
            foreach f $frequencies a $amplitudes phase $phases {
                set value [expr {$value + $a * sin(2 * $pi * $f * $time + $phase)}]
            }
            lappend values [format %.6e $time] [format %.6e $value]
        }
    }
    list "$name $node 0 pwl($values)" [expr {$n * $step}]
}

# gain of each level of a sweep, from the end of its segment
proc model::sweep_gains {columns source output} {
    variable frequency
    variable levels
    variable level_cycles
    variable level_window
    set time [dict get $columns x]
    set gains {}
    set elapsed 0
    foreach level $levels {
        incr elapsed $level_cycles
        set start [expr {($elapsed - $level_window) / $frequency}]
        set stop [expr {$elapsed / $frequency}]
        set in [measure::tone_amplitude $time [dict get $columns $source] $frequency $start $stop]
        set out [measure::tone_amplitude $time [dict get $columns $output] $frequency $start $stop]
        lappend gains [measure::transducer_gain_db $in $out]
    }
    return $gains
}

# a tone swept through the levels from 50 ohm, into the model or the extracted chain
proc model::tone_sweep {corner stem deck output} {
    variable levels
    variable level_cycles
    variable frequency
    variable points_per_cycle
    set segments [lmap level $levels {list $level_cycles [bench::available_emf $level]}]
    lassign [pwl vtone tone [list $frequency] $segments $points_per_cycle] source stop
    bench::write_text [file join [dict get $corner folder] tone.sp] "$source\n.csparam stop=[expr {$stop + 0.25 / $frequency}]\n"
    run_deck $corner $stem $deck
    set columns [measure::read_columns [file join [dict get $corner folder] $output] {tone rfout}]
    sweep_gains $columns tone rfout
}

# the gain stage and follower driven on d1 and d2 as the schematic chain drives them at each level
# Its gains are referred to the available power that gives the drains those amplitudes.
proc model::output_stage {corner chain} {
    variable levels
    variable level_cycles
    variable frequency
    variable points_per_cycle
    lassign [dict get $chain d1] re1 im1
    lassign [dict get $chain d2] re2 im2
    # the block run's source is 2 V
    set per_emf [expr {hypot($re1, $im1) / 2.0}]
    set ratio [expr {hypot($re2, $im2) / hypot($re1, $im1)}]
    set phase1 [expr {atan2($im1, $re1)}]
    set phase2 [expr {atan2($im2, $re2)}]
    set segments1 [lmap level $levels {list $level_cycles [expr {$per_emf * [bench::available_emf $level]}]}]
    set segments2 [lmap level $levels {list $level_cycles [expr {$per_emf * $ratio * [bench::available_emf $level]}]}]
    lassign [pwl vd1 d1 [list $frequency] $segments1 $points_per_cycle] drive1 stop
    lassign [pwl vd2 d2 [list $frequency] $segments2 $points_per_cycle [list [expr {$phase2 - $phase1}]]] drive2
    # the reference tone carries the available emf, so the gains read as the chain's from the source
    set segments0 [lmap level $levels {list $level_cycles [bench::available_emf $level]}]
    lassign [pwl vtone tone [list $frequency] $segments0 $points_per_cycle] reference
    bench::write_text [file join [dict get $corner folder] drive.sp] \
        "$drive1\n$drive2\n$reference\nrtone tone 0 1k\n.csparam stop=[expr {$stop + 0.25 / $frequency}]\n"
    write_block_wiring $corner wiring_output.sp {d1 d2 g3 g4 y g6 d6 g5 out rfout}
    run_deck $corner output model_output.sp model_bias.sp
    set columns [measure::read_columns [file join [dict get $corner folder] output.txt] {tone rfout}]
    sweep_gains $columns tone rfout
}

# s21 at the bench frequency from an sp table
proc model::s21_at {path} {
    variable frequency
    set table [measure::read_complex_columns $path {s11 s12 s21 s22}]
    set n 0
    foreach f [dict get $table x] {
        if {abs($f - $frequency) < 1.0} {
            return [lindex [measure::db20 [list [lindex [dict get $table s21] $n]]] 0]
        }
        incr n
    }
    bench::fail "$path holds no point at [format %g $frequency] Hz"
}

# two equal tones into the model
proc model::two_tone {corner} {
    variable two_tone
    variable two_tone_dbm
    variable two_tone_settle
    variable two_tone_window
    variable points_per_cycle
    set amplitude [bench::available_emf $two_tone_dbm]
    set first [lindex $two_tone 0]
    set cycles [expr {int(ceil(($two_tone_settle + $two_tone_window) * $first))}]
    lassign [pwl vtone tone $two_tone [list [list $cycles $amplitude $amplitude]] [expr {2 * $points_per_cycle}]] source stop
    bench::write_text [file join [dict get $corner folder] tone.sp] "$source\n.csparam stop=$stop\n"
    run_deck $corner two_tone model_tone.sp
    set columns [measure::read_columns [file join [dict get $corner folder] model_tone.txt] {tone rfout}]
    set time [dict get $columns x]
    set output [dict get $columns rfout]
    set stop [expr {$two_tone_settle + $two_tone_window}]
    lassign $two_tone f1 f2
    set fundamentals {}
    foreach f [list $f1 $f2] {
        lappend fundamentals [measure::tone_amplitude $time $output $f $two_tone_settle $stop]
    }
    set products {}
    foreach f [list [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}]] {
        lappend products [measure::tone_amplitude $time $output $f $two_tone_settle $stop]
    }
    measure::iip3_dbm $two_tone_dbm $fundamentals $products
}

# the model at its parameters: s21 at the bench frequency and the compression sweep's gains
proc model::run_model {corner parameters} {
    write_card $corner $parameters
    run_deck $corner model_ac model_ac.sp
    set s21 [s21_at [file join [dict get $corner folder] model_sp.txt]]
    list $s21 [tone_sweep $corner model_tone model_tone.sp model_tone.txt]
}

# output power at the compression point of a sweep, dBm
proc model::compressed_output {gains} {
    variable levels
    set p1db [measure::compression_point $levels $gains]
    expr {$p1db + [lindex $gains 0] - 1.0}
}

proc model::run {corner code} {
    variable levels
    if {[dict get $corner core] ne "extracted"} {
        bench::fail "the model is compared with the extracted chain, and this netlist holds no extracted core"
    }

    # block parameters at the held code
    lassign [blocks $corner $code] devices passives chain
    set parameters [parameters $devices $passives [coils] [wiring [dict get $corner netlist] [dict get $corner folder]]]

    # the inverter's limit, scaled so that the model's output stage compresses at the transistors' output power
    # With the pair made linear for the trial, the compressed output power moves with isat alone.
    set stage_gains [output_stage $corner $chain]
    set trial 1e-3
    set linear [dict replace $parameters isat $trial ipair 1.0]
    lassign [run_model $corner $linear] - trial_gains
    set shift [expr {[compressed_output $stage_gains] - [compressed_output $trial_gains]}]
    dict set parameters isat [expr {$trial * 10 ** ($shift / 20.0)}]
    lassign [run_model $corner $parameters] s21 gains
    set p1db [measure::compression_point $levels $gains]
    set iip3 [two_tone $corner]

    # the extracted chain at the same code
    set folder [dict get $corner folder]
    bench::write_text [file join $folder common.spice] [bench::common $corner]
    bench::write_text [file join $folder held_logic.spice] [bench::fixed_logic $corner $code]
    run_deck $corner chain model_chain.sp
    set chain_s21 [s21_at [file join [dict get $corner folder] chain_sp.txt]]
    set chain_gains [tone_sweep $corner chain_tone model_chain_tone.sp chain_tone.txt]
    set chain_p1db [measure::compression_point $levels $chain_gains]

    # output power of each level, kept for the datasheet's curve
    set lines [list "# pin_dbm model_pout_dbm transistors_pout_dbm, held code $code"]
    foreach level $levels gain $gains chain_gain $chain_gains {
        lappend lines [format "%g %.4f %.4f" $level [expr {$level + $gain}] [expr {$level + $chain_gain}]]
    }
    bench::write_text [file join [dict get $corner folder] compression.txt] [join $lines \n]\n

    lassign [dict get $chain rfout] re im
    puts "code = $code"
    puts [format "s21_blocks_db = %.4f" [expr {20 * log10(hypot($re, $im))}]]
    puts [format "s21_model_db = %.4f" $s21]
    puts [format "s21_chain_db = %.4f" $chain_s21]
    puts [format "s21_err_db = %.4f" [expr {abs($s21 - $chain_s21)}]]
    puts [format "p1db_dbm = %.4f" $p1db]
    puts [format "iip3_dbm = %.4f" $iip3]
    puts [format "p1db_transistors_dbm = %.4f" $chain_p1db]
    puts [format "p1db_vs_transistors_db = %.4f" [expr {$p1db - $chain_p1db}]]
    puts [format "output_stage_p1db_dbm = %.4f" [measure::compression_point $levels $stage_gains]]
    puts [format "isat_ma = %.4f" [expr {[dict get $parameters isat] * 1e3}]]
}

proc model::main {} {
    variable done_by
    if {[catch {
        set corner [bench::corner]
        set keep [list v(lg_done) {*}[lmap bit {0 1 2 3 4} {set name "v(lg_code$bit)"}]]
        set search [bench::calibrate $corner search [expr {$bench::done_by + 0.1e-6}] "" $keep]
        run $corner [dict get $search code]
    } message options]} {
        puts stderr "error: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    model::main
}
