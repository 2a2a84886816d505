#!/usr/bin/env tclsh
# StrongARM input offset under fixed-seed mismatch, from the decision flip on slow ramps

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools offset.tcl]
source [file join $root tools kit.tcl]

set usage "comparator_offset.tcl ?-corner tt? ?-first 1? ?-samples 20? ?-amplitude 8e-3? ?-strobes 60? ?-out folder? ?-record file?"
if {[catch {
    set options [kit::options [dict create -corner tt -first 1 -samples 20 -amplitude 8e-3 -strobes 60 \
        -out [file join $root build comparator_offset] -record ""] $usage $argv]
    set corner [dict get $options -corner]
    lassign [kit::corner $corner] process vdd temp rescap parameters
    set inverter [kit::inverter]
} message]} {
    puts stderr $message
    exit 2
}
set first [dict get $options -first]
set samples [dict get $options -samples]
if {![string is integer -strict $first] || ![string is integer -strict $samples] || $first < 1 || $samples < $first + 1} {
    puts stderr "fewer than two samples from the first"
    exit 2
}

# timing
set period 62.5e-9
set release 250e-9
set amplitude [dict get $options -amplitude]
set strobes [dict get $options -strobes]
if {![offset::finite $amplitude] || $amplitude <= 0 || ![string is integer -strict $strobes] || $strobes < 10} {
    puts stderr "the ramp needs a positive amplitude and at least 10 strobes"
    exit 2
}
set rise_start [expr {$release + 2 * $period}]
set rise_end [expr {$rise_start + $strobes * $period}]
set fall_end [expr {$rise_end + $strobes * $period}]
set stop [expr {$fall_end + 2 * $period}]
set xr_level 0.9
set vcm 1.2

proc deck {root header inverter vdd} {
    global period release amplitude rise_start rise_end fall_end stop xr_level vcm
    set low [expr {$xr_level - $amplitude}]
    set high [expr {$xr_level + $amplitude}]
    return "$header
$inverter
.include $root/ip/strongarm.sp
.include $root/ip/gm_sense.sp

* supplies, vcm and the held calibration controls
vdd vdd 0 $vdd
vss vss 0 0
vvcm vcm 0 $vcm
vtrack track 0 0
vtrack_b track_b 0 $vdd
vstep step 0 0
vstep_b step_b 0 $vdd
vcal cal 0 0
vcal_b cal_b 0 $vdd
vvb1 vb1 0 0.8
rrref rref 0 100

* clock and input reset through kit inverters, for real edges
vclk clk_drive 0 pulse(0 $vdd [expr {$period / 2}] 200p 200p [expr {$period / 2 - 200e-12}] $period)
xclk_b clk_drive vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk clk_b vss vss vdd vdd strobe sky130_fd_sc_hd__inv_2
vrst rst_drive 0 pwl(0 $vdd $release $vdd [expr {$release + 200e-12}] 0)
xrst_b rst_drive vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_2
xrst rst_b vss vss vdd vdd rst sky130_fd_sc_hd__inv_2

* x_r ramps up and down behind the output resistance of the held replica
vxr xr_drive 0 pwl(0 $xr_level [expr {$release + $period}] $xr_level $rise_start $low $rise_end $high $fall_end $low)
rxr xr_drive xr 1.2k

xsense vb1 g1r g2r xr rref istep_ref istep_xr vcm inp inn track track_b rst rst_b step step_b cal cal_b vdd vss gm_sense
xcomparator inp inn strobe out vdd vss strongarm

.control
save v(strobe) v(inp) v(inn) v(out)
tran 50p $stop 0 1n
wrdata ramps.txt v(strobe) v(inp) v(inn) v(out)
.endc
.end
"
}

# indices of the samples inside a time window
proc window {times from to} {
    set first -1
    set last -1
    set index 0
    foreach time $times {
        if {$time >= $from && $first < 0} {
            set first $index
        }
        if {$time <= $to} {
            set last $index
        }
        incr index
    }
    return [list $first $last]
}

file mkdir [dict get $options -out]
set offsets {}
set hystereses {}
set report {}
for {set sample $first} {$sample <= $samples} {incr sample} {
    set folder [file join [dict get $options -out] ${corner}_sample_$sample]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel [deck $root [kit::header "strongarm offset, mismatch seed $sample" $corner $sample 1e-4] $inverter $vdd]
    close $channel
    if {[catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]} {
        puts stderr "ngspice failed in $folder: $message"
        exit 1
    }
    set columns [offset::read_columns [file join $folder ramps.txt] {strobe inp inn out}]
    set difference [lmap p [dict get $columns inp] n [dict get $columns inn] {expr {$p - $n}}]
    set flips {}
    foreach {from to} [list $rise_start $rise_end $rise_end $fall_end] {
        lassign [window [dict get $columns x] $from $to] low high
        set pairs [offset::decisions [lrange [dict get $columns strobe] $low $high] \
            [lrange $difference $low $high] [lrange [dict get $columns out] $low $high] [expr {$vdd / 2}]]
        lappend flips [offset::flip $pairs]
    }
    lassign [offset::from_ramps {*}$flips] value hysteresis
    lappend offsets $value
    lappend hystereses $hysteresis
    lappend report [format "sample %2d  offset %+.3f mV  hysteresis %+.3f mV" $sample [expr {$value * 1e3}] [expr {$hysteresis * 1e3}]]
}

set mean [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
lassign [offset::worst $offsets] worst index
lappend report [format "offset_sigma_mv = %.3f" [expr {[offset::sigma $offsets] * 1e3}]]
lappend report [format "offset_mean_mv = %+.3f" [expr {$mean * 1e3}]]
lappend report [format "offset_worst_mv = %+.3f (sample %d)" [expr {$worst * 1e3}] [expr {$index + 1}]]
lappend report [format "hysteresis_worst_mv = %+.3f" [expr {[lindex [offset::worst $hystereses] 0] * 1e3}]]
puts [join $report \n]

if {[dict get $options -record] ne ""} {
    set channel [open [dict get $options -record] w]
    puts $channel "# written by make comparator-offset (tclsh benches/comparator_offset.tcl -corner $corner -first $first -samples $samples), schematic"
    puts $channel "# StrongARM with the input coupling and reset of gm_sense, VCM $vcm V, clock and reset through kit inverters,"
    puts $channel "# $corner ($process, $vdd V, $temp C), kit mismatch with seeds $first to $samples, ramps of [format %.2f [expr {2e3 * $amplitude / $strobes}]] mV a strobe at X_r, rising then falling"
    puts $channel [join $report \n]
    close $channel
}
