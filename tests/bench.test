package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools bench.tcl]
set cases [file join $root tests cases]

proc code {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lindex [dict get $options -errorcode] 0]
    }
    return ok
}

test core-form {a core on its blocks, a flat one, and none where only a longer name matches} -body {
    lmap name {netlist_schematic_core netlist_extracted_core netlist_no_core} {
        bench::core_form [file join $cases $name.spice]
    }
} -result {schematic extracted absent}

test core-form-missing {a netlist that is not there fails} -body {
    bench::core_form [file join $cases no_such_netlist.spice]
} -returnCodes error -errorCode BENCH -match glob -result {cannot read*}

test search-deck-extra {extra vectors are saved and written after the usual ones, and the flat core drops none of them} -body {
    set corner [dict create name tt core extracted header h.spice netlist n.spice top jolcg.sp vdd 1.8 temp 27]
    lassign [bench::search_deck $corner search 1e-6 "" {@m.xdut.xidac.xmrp.msky130_fd_pr__pfet_01v8[vds]}] text saves
    list [lindex $saves end] [regexp -all -line {^(save|wrdata search\.txt) .*\[vds\]$} $text] \
        [expr {[lsearch -glob $saves *.xcore.*] < 0}]
} -result {{@m.xdut.xidac.xmrp.msky130_fd_pr__pfet_01v8[vds]} 2 1}

test corner-unset {outside signoff the corner is not set, which fails} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
} -body {
    bench::corner
} -cleanup {
    array set env $saved
} -returnCodes error -errorCode BENCH -result {SIGNOFF_DIR is not set: this bench runs under signoff}

test fixed-logic-code {code 17 sets bits 0 and 4 only, the half-step cell is on and DONE is not driven} -body {
    set text [bench::fixed_logic {vdd 1.8} 17]
    lmap name {code0 code1 code2 code3 code4 half step} {
        regexp -line "^vlg_$name lg_$name 0 (\\S+)\$" $text -> level
        set level
    }
} -result {1.8 0 0 0 1.8 1.8 0}

test held-code {the code of the bits at the end, LSB first, and DONE low fails} -body {
    set columns [dict create v(lg_done) {0 1.8} v(lg_code0) {0 1.8} v(lg_code1) {0 0} v(lg_code2) {0 0} \
        v(lg_code3) {1.8 0} v(lg_code4) {0 1.8}]
    set low [dict replace $columns v(lg_done) {1.8 0}]
    list [bench::held_code {vdd 1.8} $columns] [code {bench::held_code {vdd 1.8} $low}]
} -result {17 BENCH}

test tone-levels {-40 dBm available from 50 ohm is 6.32 mV of source amplitude, and 6 dB more doubles it} -body {
    set segments [bench::tone_segments]
    list [format %.4e [lindex $segments 0]] [lindex $segments 1] [expr {[llength $segments] / 2}] \
        [format %.4f [expr {[bench::available_emf -34] / [bench::available_emf -40]}]]
} -result {6.3246e-03 24 6 1.9953}

# ngspice runs in a folder of its own under TMPDIR
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench_test_[pid]]

test ngspice-error {a deck that ngspice cannot read fails the run} -setup {
    file mkdir $folder
} -body {
    bench::run_ngspice [dict create folder $folder] broken "* broken\nr1 a 0 notanumber\nv1 a 0 1\n.op\n.end\n"
} -cleanup {
    file delete -force $folder
} -returnCodes error -errorCode BENCH -match glob -result {ngspice failed in *broken.sp*}

test ngspice-runs {a sound deck runs and its log is returned} -setup {
    file mkdir $folder
} -body {
    set log [bench::run_ngspice [dict create folder $folder] divider "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"]
    regexp -line {^v\(b\) = (\S+)} $log -> level
    format %.3f $level
} -cleanup {
    file delete -force $folder
} -result 1.000

cleanupTests
