package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set patches [lsort [glob -nocomplain -directory [file join $root tests faults] *.patch]]

test faults-found {tests/faults holds at least one planted fault} -body {
    llength $patches
} -match regexp -result {^[1-9][0-9]*$}

# each patch says what it is and still applies to the sources it names
foreach patch $patches {
    test fault-[file rootname [file tail $patch]] "[file tail $patch] says it is a deliberate test bug and applies" -body {
        set channel [open $patch r]
        set head [join [lrange [split [read $channel] \n] 0 2] \n]
        close $channel
        set applies [catch {exec -ignorestderr patch -p1 --dry-run --force -d $root -i $patch 2>@1} output]
        list [string match "*deliberate test bug*" $head] [expr {$applies ? $output : "applies"}]
    } -result {1 applies}
}

cleanupTests
