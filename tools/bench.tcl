# corner, decks and calibration search shared by the bench scripts that signoff runs

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable clock_period [expr {62.5e-9}]
    # not a multiple of the clock period, so EN is asynchronous to CLK
    variable en_rise [expr {101.3e-9}]
    variable done_by [expr {$en_rise + 40 * $clock_period}]
    variable last_strobe_by [expr {$en_rise + 36 * $clock_period}]
    variable tone_frequency [expr {3.7e9}]
    # available from 50 ohm, below compression
    variable tone_dbm -40.0
    variable tone_cycles 24
    variable tone_points 16
    # compression sweep after the small tone, one level every level_cycles, judged over the last level_window
    variable sweep_levels_dbm {-26 -22 -19 -16 -13}
    variable level_cycles 20
    variable level_window 12
    # precision resistor on RREF, from the coupling ratio k = 0.98 and the step nonlinearity at 6 units
    variable rext 101.6

    # probe points inside the top, as the schematic names them
    variable pair_nfet @m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8
    variable pair_pfet @m.xdut.xcore.xpair.xm2.msky130_fd_pr__pfet_01v8
    variable replica_nfet @m.xdut.xcore.xreplica.xm1r.msky130_fd_pr__nfet_01v8
    variable replica_pfet @m.xdut.xcore.xreplica.xm2r.msky130_fd_pr__pfet_01v8
    # currents taken outside the core, which extraction flattens and renumbers
    variable pair_current {@l.xdut.xl1.l1[i]}
    variable bias_currents {
        @m.xdut.xidac.xmv1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmsink.msky130_fd_pr__nfet_01v8[id]
        @m.xdut.xidac.xm3c.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8[id]
    }
    variable istep_to_rref @m.xdut.xidac.xmrc.msky130_fd_pr__pfet_01v8
    variable istep_to_xr @m.xdut.xidac.xmxc.msky130_fd_pr__pfet_01v8
    variable xr_node v(xdut.xr)
    variable comparator_inp v(xdut.inp)
    variable comparator_inn v(xdut.inn)
    variable logic_outputs {code4 code3 code2 code1 code0 half cal track rst step strobe done}
}

# errors of a bench carry the error code BENCH
proc bench::fail {message} {
    return -code error -level 2 -errorcode {BENCH} $message
}

proc bench::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set: this bench runs under signoff"
    }
    return $env(SIGNOFF_$name)
}

proc bench::read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the corner that signoff sets, as a dict: folder header netlist vdd temp name top core
proc bench::corner {} {
    variable root
    set corner [dict create folder [setting DIR] header [setting HEADER] netlist [setting NETLIST]]
    foreach {key name} {vdd VDD temp TEMP} {
        set value [setting $name]
        if {![string is double -strict $value]} {
            fail "SIGNOFF_$name is '$value', not a number"
        }
        dict set corner $key [expr {double($value)}]
    }
    dict set corner name [setting CORNER]
    dict set corner top [file join $root ip jolcg.sp]
    dict set corner core [core_form [dict get $corner netlist]]

    # ngspice lowers the case of some paths, so the library is reached through a link here
    set cosim [file join $root build cosim cal_cosim.so]
    if {![file isfile $cosim]} {
        fail "$cosim is missing: run make cosim first"
    }
    set link [file join [dict get $corner folder] cal_cosim.so]
    file delete $link
    file link -symbolic $link $cosim
    return $corner
}

# how the netlist holds the core: extracted (drawn and flat), schematic (its blocks) or absent
# The netlist is read line by line, since one pattern across the whole extracted netlist takes seconds.
proc bench::core_form {netlist} {
    set inside 0
    set form extracted
    foreach line [split [read_text $netlist] \n] {
        if {!$inside} {
            set inside [regexp -nocase {^\.subckt core\M} $line]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            return $form
        } elseif {[regexp -nocase {^x\S*\s.*\minput_pair\s*$} $line]} {
            set form schematic
        }
    }
    return absent
}

# runs ngspice on stem.sp in the run folder, writing text there first where it is given, and returns the log
# A line that speaks of an error, a too small time step, an abort or a singular matrix fails the run.
proc bench::run_ngspice {corner stem {text ""}} {
    set folder [dict get $corner folder]
    set deck [file join $folder $stem.sp]
    set log [file join $folder $stem.log]
    set errors [file join $folder $stem.err]
    if {$text ne ""} {
        write_text $deck $text
    }
    set here [pwd]
    cd $folder
    # stderr has its own log, since a model warning written there can land inside a printed value
    set status [catch {exec ngspice -b $stem.sp > $log 2> $errors} message options]
    cd $here
    set output [read_text $log]
    set trouble [regexp -all -inline -nocase -line {^.*(?:error|timestep too small|simulation\(s\) aborted|singular matrix).*$} "$output\n[read_text $errors]"]
    if {$status || [llength $trouble]} {
        set reason [expr {[llength $trouble] ? [join [lrange $trouble 0 1] "; "] : $message}]
        fail "ngspice failed in $deck: $reason"
    }
    return $output
}

# a plain deck of benches/ copied into the run folder, so that its includes find the files written there
proc bench::place_deck {corner name stem} {
    variable root
    file copy -force [file join $root benches $name] [file join [dict get $corner folder] $stem.sp]
}

# includes of the corner, the supplies and the parts of the bench around the top
proc bench::common {corner} {
    variable root
    variable rext
    # the extracted core carries its own capacitance, and a second core.sp would be ignored as a redefinition
    set includes [dict get {
        absent {ip/core.sp ip/wire_loads.sp}
        schematic {ip/wire_loads.sp}
        extracted {}
    } [dict get $corner core]]
    set lines [list "* jolcg bench at [dict get $corner name], [dict get $corner core] core" \
        ".include \"[dict get $corner header]\"" ".include \"[dict get $corner netlist]\""]
    foreach path $includes {
        lappend lines ".include \"[file join $root $path]\""
    }
    lappend lines ".include \"[dict get $corner top]\"" "" "* supplies and bench parts" \
        "vdd vdd 0 [dict get $corner vdd]" "vss vss 0 0" "iiref 0 iref 20u" "riref iref 0 1meg" "rref rref 0 $rext"
    return "[join $lines \n]\n"
}

proc bench::level {corner code bit} {
    expr {$code >> $bit & 1 ? [dict get $corner vdd] : 0}
}

# clock, EN, OVR and TRIM from the bench, the logic in d_cosim, and bridges into the top's logic ports
proc bench::logic {corner {override 0} {trim 0}} {
    variable clock_period
    variable en_rise
    variable logic_outputs
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2}]
    set trims {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend trims "vtrim$bit trim${bit}_a 0 [level $corner $trim $bit]"
    }
    set digital [join [lmap name $logic_outputs {string cat d $name}]]
    set analog [join [lmap name $logic_outputs {string cat lg_ $name}]]
    return "
* clock, enable and override
vclk clk_drive 0 pulse(0 $vdd 0 200p 200p [expr {$clock_period / 2 - 200e-12}] $clock_period)
rclk clk_drive clk_a 50
cclk clk_a 0 20f
ven en_drive 0 pwl(0 0 $en_rise 0 [expr {$en_rise + 200e-12}] $vdd)
ren en_drive en 50
vovr ovr_a 0 [expr {$override ? $vdd : 0}]
[join $trims \n]

* calibration logic
aadc \[clk_a en ovr_a trim4_a trim3_a trim2_a trim1_a trim0_a cmp\]
+ \[dclk den dovr dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcmp\] to_digital
.model to_digital adc_bridge in_low=$half in_high=$half rise_delay=1p fall_delay=1p
afsm \[dclk den dovr dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcmp\]
+ \[$digital\] fsm
.model fsm d_cosim simulation=\"./cal_cosim.so\" delay=10p
adac \[$digital\]
+ \[$analog\] to_analog
.model to_analog dac_bridge out_low=0 out_high=$vdd out_undef=$half input_load=1f t_rise=100p t_fall=100p
"
}

proc bench::top {} {
    set ports [join [lmap name {code0 code1 code2 code3 code4 half cal track rst step strobe} {string cat lg_ $name}]]
    return "xdut vdd vss rfin rfout iref rref en $ports cmp jolcg\n"
}

# the logic's outputs while it holds a code, as levels on the top's logic ports
proc bench::fixed_logic {corner code} {
    variable logic_outputs
    set vdd [dict get $corner vdd]
    set lines [list "* logic holding its code" "ven en 0 $vdd"]
    foreach name $logic_outputs {
        if {[regexp {^code(\d)$} $name -> bit]} {
            set value [level $corner $code $bit]
        } elseif {$name eq "half"} {
            set value $vdd
        } elseif {$name eq "done"} {
            continue
        } else {
            set value 0
        }
        lappend lines "vlg_$name lg_$name 0 $value"
    }
    lappend lines "ccmp cmp 0 5f" ""
    return [join $lines \n]
}

proc bench::saved_currents {} {
    variable pair_current
    variable bias_currents
    return [list $pair_current {*}$bias_currents]
}

# source amplitude whose available power into a matched load is dbm
proc bench::available_emf {dbm {ohms 50.0}} {
    expr {sqrt(8 * $ohms * 1e-3 * 10 ** ($dbm / 10.0))}
}

# the small tone, then the sweep levels, as amplitude and cycles in order
proc bench::tone_segments {} {
    variable tone_dbm
    variable tone_cycles
    variable sweep_levels_dbm
    variable level_cycles
    set segments [list [available_emf $tone_dbm] $tone_cycles]
    foreach level $sweep_levels_dbm {
        lappend segments [available_emf $level] $level_cycles
    }
    return $segments
}

# the tone from 50 ohm into RFIN, silent until start
# A sampled sine, so that its corners force ngspice's step to 1/tone_points of a period. The amplitude
# steps at whole cycles, where the sine passes zero.
proc bench::tone {start} {
    variable tone_frequency
    variable tone_points
    set pi [expr {acos(-1)}]
    set table [list [format "%.6e %.6e" 0.0 0.0] [format "%.6e %.6e" $start 0.0]]
    set n 0
    foreach {amplitude cycles} [tone_segments] {
        for {set sample 0} {$sample < $cycles * $tone_points} {incr sample} {
            incr n
            set time [expr {$start + $n / ($tone_points * $tone_frequency)}]
            lappend table [format "%.6e %.6e" $time [expr {$amplitude * sin(2 * $pi * $tone_frequency * ($time - $start))}]]
        }
    }
    return "vtone tone 0 pwl([join $table " "])\nrsource tone rfin 50\n"
}

# the search deck from EN to stop, with the tone from tone_start where one is given, and its saved vectors
# extra names further vectors to save.
proc bench::search_deck {corner stem stop {tone_start ""} {extra ""}} {
    variable xr_node
    variable comparator_inp
    variable comparator_inn
    variable logic_outputs
    variable pair_nfet
    variable pair_pfet
    variable replica_nfet
    variable replica_pfet
    variable istep_to_rref
    variable istep_to_xr
    set parts [list [common $corner] [logic $corner]]
    if {$tone_start ne ""} {
        lappend parts [tone $tone_start]
    } else {
        lappend parts "rsource rfin 0 50\n"
    }
    lappend parts "rload rfout 0 50\n" [top]
    set saves [list v(en) i(vdd) v(rfout) v(rfin) $xr_node $comparator_inp $comparator_inn]
    foreach name $logic_outputs {
        lappend saves v(lg_$name)
    }
    lappend saves {*}[saved_currents] $pair_nfet\[gm\] $pair_pfet\[gm\] $replica_nfet\[gm\] $replica_pfet\[gm\] \
        $istep_to_rref\[id\] $istep_to_xr\[id\]
    if {$tone_start ne ""} {
        lappend saves v(tone)
    }
    if {[dict get $corner core] eq "extracted"} {
        set saves [lsearch -all -inline -not -glob $saves *.xcore.*]
    }
    lappend saves {*}$extra
    lappend parts "
.control
save [join $saves]
* a 5 ns ceiling on the step, since the logic's edges and the tone's samples set the short steps themselves
tran 20p [format %.6e $stop] 0 5n
wrdata $stem.txt [join $saves]
.endc
.end
"
    return [list [join $parts \n] $saves]
}

# the code that the logic holds at the end of a search, failing where DONE did not rise
proc bench::held_code {corner columns} {
    set vdd [dict get $corner vdd]
    if {[lindex [dict get $columns v(lg_done)] end] < $vdd / 2} {
        fail "DONE did not rise"
    }
    set bits [lmap bit {0 1 2 3 4} {dict get $columns v(lg_code$bit)}]
    return [measure::code_at_end $bits [expr {$vdd / 2}]]
}

# the whole circuit from EN to stop, as the columns of the run
# keep names the vectors to read, by default every saved one, and extra the vectors to save beside the usual.
proc bench::search {corner stem stop {tone_start ""} {keep ""} {extra ""}} {
    lassign [search_deck $corner $stem $stop $tone_start $extra] text saves
    run_ngspice $corner $stem $text
    return [measure::read_columns [file join [dict get $corner folder] $stem.txt] $saves $keep]
}

# the search, as its columns and the held code, failing where DONE did not rise
# keep must then include v(lg_done) and the code bits v(lg_code0) to v(lg_code4).
proc bench::calibrate {corner stem stop {tone_start ""} {keep ""} {extra ""}} {
    set columns [search $corner $stem $stop $tone_start $keep $extra]
    return [dict create columns $columns code [held_code $corner $columns]]
}
