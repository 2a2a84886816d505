package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tools kit.tcl]

test corner-known {a corner of the limits file} -body {
    kit::corner ss_hot
} -result {ss 1.7 125 high high}

test corner-unknown {a corner that no limits file names fails} -body {
    kit::corner nokit
} -returnCodes error -result {unknown corner nokit}

test options-override {given options replace their defaults, the rest stay} -body {
    kit::options {-corner tt -code 16} usage {-code 9}
} -result {-corner tt -code 9}

test options-unknown {a name the defaults lack fails} -body {
    kit::options {-corner tt} usage {-corners ff_hot}
} -returnCodes error -result {usage: usage}

test options-odd {an option without its value fails} -body {
    kit::options {-corner tt} usage {-corner}
} -returnCodes error -result {usage: usage}

test header-mismatch {a seed turns mismatch on, and its absence leaves it off} -body {
    list [regexp {MC_MM_SWITCH=1.*seed=3 reltol=1e-4\n\.temp -40} [kit::header t ff_cold 3 1e-4]] \
        [regexp {MC_MM_SWITCH=0.*\.option reltol=1e-3\n\.temp 125} [kit::header t ss_hot "" 1e-3]]
} -result {1 1}

cleanupTests
