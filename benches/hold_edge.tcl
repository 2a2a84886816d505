#!/usr/bin/env tclsh
# X_r around the hold edge: the residue that the comparator still sees after its reset release

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools offset.tcl]
source [file join $root tools hold.tcl]
source [file join $root tools kit.tcl]

set usage "hold_edge.tcl ?-corner ff_hot? ?-code 16? ?-rext 101.6? ?-out folder? ?-record file?"
if {[catch {
    set options [kit::options [dict create -corner ff_hot -code 16 -rext 101.6 -out [file join $root build hold_edge] -record ""] \
        $usage $argv]
    set corner [dict get $options -corner]
    lassign [kit::corner $corner] process vdd temp rescap parameters
    set inverter [kit::inverter]
} message]} {
    puts stderr $message
    exit 2
}
set code [dict get $options -code]
if {![string is integer -strict $code] || $code < 0 || $code > 30} {
    puts stderr "a code outside 0 to 30"
    exit 2
}

# one trial is six clock cycles as cal_fsm runs it
# Trial 0 settles the replica, trial 1 has no step and shows the residue alone,
# trials 2 and 3 step at the code and the code above it for the signal per 1% of gm.
set period 62.5e-9
set start 400e-9
set edge 100e-12
set trials {{0 1} {0 0} {0 1} {1 1}}

proc level {on vdd} {
    expr {$on ? $vdd : 0}
}

# a pwl source from a list of times and levels, with edges of $edge
proc pwl {name node changes vdd} {
    global edge
    set points [list 0 [level [lindex $changes 1] $vdd]]
    set previous [lindex $changes 1]
    foreach {time on} [lrange $changes 2 end] {
        if {$on != $previous} {
            lappend points $time [level $previous $vdd] [expr {$time + $edge}] [level $on $vdd]
            set previous $on
        }
    }
    return "$name $node 0 pwl([join $points { }])"
}

set changes [dict create track {0 0} rst {0 0} step {0 0} strobe {0 0}]
foreach bit {0 1 2 3 4} {
    dict set changes code$bit {0 0}
}
set index 0
foreach trial $trials {
    lassign $trial offset stepped
    set begin [expr {$start + 6 * $index * $period}]
    set value [expr {$code + $offset}]
    foreach bit {0 1 2 3 4} {
        dict lappend changes code$bit $begin [expr {($value >> $bit) & 1}]
    }
    dict lappend changes track $begin 1 [expr {$begin + 3 * $period}] 0
    dict lappend changes rst $begin 1 [expr {$begin + 3.5 * $period}] 0
    dict lappend changes step [expr {$begin + 4 * $period}] $stepped [expr {$begin + 6 * $period}] 0
    dict lappend changes strobe [expr {$begin + 5 * $period}] 1 [expr {$begin + 6 * $period}] 0
    incr index
}
set stop [expr {$start + 6 * [llength $trials] * $period}]

set sources {}
dict for {name list} $changes {
    lappend sources [pwl vlg_$name lg_$name $list $vdd]
}

set header [kit::header "x_r around the hold edge at $corner, code $code" $corner "" 1e-3]
set includes {}
foreach block {input_pair replica gain_stage buffer inductor bias idac gm_sense strongarm core wire_loads route_loads jolcg} {
    lappend includes ".include $root/ip/$block.sp"
}

set replica_nfet "@m.xdut.xcore.xreplica.xm1r.msky130_fd_pr__nfet_01v8\[gm\]"
set replica_pfet "@m.xdut.xcore.xreplica.xm2r.msky130_fd_pr__pfet_01v8\[gm\]"
set vectors [list v(xdut.xr) v(xdut.inp) v(xdut.inn) v(lg_track) v(lg_rst) v(lg_step) v(lg_strobe) $replica_nfet $replica_pfet]
set deck "$header
$inverter
[join $includes \n]

vdd vdd 0 $vdd
vss vss 0 0
iiref 0 iref 20u
riref iref 0 1meg
rref rref 0 [dict get $options -rext]
rsource rfin 0 50
rload rfout 0 50
ven en 0 $vdd
vlg_half lg_half 0 0
vlg_cal lg_cal 0 pwl(0 0 200n 0 [expr {200e-9 + $edge}] $vdd)
[join $sources \n]
ccmp cmp 0 5f
xdut vdd vss rfin rfout iref rref en lg_code0 lg_code1 lg_code2 lg_code3 lg_code4 lg_half lg_cal lg_track lg_rst lg_step lg_strobe cmp jolcg

.control
save [join $vectors]
tran 20p $stop 0 0.2n
wrdata hold.txt [join $vectors]
.endc
.end
"

file mkdir [dict get $options -out]
set folder [dict get $options -out]
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $channel
set channel [open [file join $folder hold.sp] w]
puts $channel $deck
close $channel
if {[catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b hold.sp > hold.log 2>&1"} message]} {
    puts stderr "ngspice failed in $folder: $message"
    exit 1
}

set columns [offset::read_columns [file join $folder hold.txt] {xr inp inn track rst step strobe gm1 gm2}]
set times [dict get $columns x]
set xr [dict get $columns xr]
set difference [lmap p [dict get $columns inp] n [dict get $columns inn] {expr {$p - $n}}]
set replica [lmap a [dict get $columns gm1] b [dict get $columns gm2] {expr {$a + $b}}]

# edges of each trial, from the start of each trial
set results {}
set index 0
foreach trial $trials {
    set begin [expr {$start + 6 * $index * $period}]
    set hold [expr {$begin + 3 * $period}]
    set release [expr {$begin + 3.5 * $period}]
    set strobe [expr {$begin + 5 * $period}]
    lappend results [dict create \
        before [hold::at $times $xr [expr {$hold - 1e-9}]] \
        after [hold::at $times $xr [expr {$hold + 5e-9}]] \
        release [hold::at $times $xr $release] \
        strobe [hold::at $times $xr [expr {$strobe - 0.2e-9}]] \
        input [hold::at $times $difference [expr {$strobe - 0.2e-9}]] \
        gm [hold::at $times $replica [expr {$hold - 1e-9}]]]
    incr index
}

lassign [lrange $results 1 3] quiet low high
set per_percent [hold::step_per_percent [dict get $low gm] [expr {[dict get $low strobe] - [dict get $low release]}] \
    [dict get $high gm] [expr {[dict get $high strobe] - [dict get $high release]}]]
set residue [expr {[dict get $quiet strobe] - [dict get $quiet release]}]
set report [list \
    [format "xr_hold_jump_mv = %+.3f" [expr {([dict get $quiet after] - [dict get $quiet before]) * 1e3}]] \
    [format "xr_residue_after_release_mv = %+.4f" [expr {$residue * 1e3}]] \
    [format "comparator_input_at_strobe_mv = %+.4f" [expr {[dict get $quiet input] * 1e3}]] \
    [format "xr_step_mv_per_pct = %.4f" [expr {$per_percent * 1e3}]] \
    [format "residue_pct_of_gm = %+.4f" [expr {$residue / $per_percent}]] \
    [format "comparator_input_pct_of_gm = %+.4f" [expr {[dict get $quiet input] / $per_percent}]]]
puts [join $report \n]

if {[dict get $options -record] ne ""} {
    set channel [open [dict get $options -record] w]
    puts $channel "# written by make hold-edge (tclsh benches/hold_edge.tcl -corner $corner -code $code -rext [dict get $options -rext]), schematic"
    puts $channel "# $corner ($process, $vdd V, $temp C), no mismatch, code $code held in four trials of cal_fsm's timing driven from the bench:"
    puts $channel "# a trial without step gives the residue (X_r at the strobe less X_r at the reset release), and trials at codes $code and [expr {$code + 1}] give the signal per 1% of gm"
    puts $channel [join $report \n]
    puts $channel "# X_r, 10 ns before the hold edge to the strobe of the trial without step (ns from the hold edge, mV from X_r before the edge)"
    set hold [expr {$start + 6 * $period + 3 * $period}]
    for {set time -10} {$time <= 125} {incr time 5} {
        set value [hold::at $times $xr [expr {$hold + $time * 1e-9}]]
        puts $channel [format "%5d %+8.3f" $time [expr {($value - [dict get $quiet before]) * 1e3}]]
    }
    close $channel
}
