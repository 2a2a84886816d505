#!/usr/bin/env tclsh
# the model bench at tt on the project and on a copy with the gain-stage capacitor unit slip

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools summary.tcl]
cd $root

set patch tests/faults/gain_stage_cap_unit.patch
set copy [file join $root build fault_cap_unit]
set names {code s21_blocks_db s21_model_db s21_chain_db s21_err_db p1db_dbm p1db_transistors_dbm}

# the copy holds the tracked files and shares the built cosim library, model and layout,
# which the patch does not touch
file delete -force $copy
file mkdir [file join $copy build]
foreach path [split [string trim [exec git ls-files]] \n] {
    file mkdir [file join $copy [file dirname $path]]
    file copy $path [file join $copy $path]
}
foreach folder {cosim model layout} {
    if {![file isdirectory [file join $root build $folder]]} {
        puts stderr "error: build/$folder is missing: run make cosim model layout first"
        exit 1
    }
    file link -symbolic [file join $copy build $folder] [file join $root build $folder]
}
if {[catch {exec patch -p1 -d $copy -i [file join $root $patch]} message]} {
    puts stderr "error: $patch does not apply: $message"
    exit 1
}

# signoff sim exits non-zero where a row is missed, so each run is judged by its summary line
set rows {}
foreach {label folder} [list project $root "with the slip" $copy] {
    cd $folder
    catch {exec signoff sim signoff/jolcg.toml model --corner tt --samples 0 --out build/sim_fault_record 2>@1} output
    set figures [summary::figures $output model tt]
    lappend rows [list $label {*}[lmap name $names {summary::figure $figures $name}]]
}
cd $root

puts "# written by make fault-record: signoff sim signoff/jolcg.toml model --corner tt --samples 0, on the project"
puts "# and on a copy with $patch applied (the side of C7 entered in millimetres in ip/gain_stage.sp)"
puts "# the model and the blocks take the schematic's C7, the chain is the drawn core, which keeps 1.5 pF"
puts "run [join $names { }]"
foreach row $rows {
    puts [join [lmap value $row {string map {{ } _} $value}] " "]
}
