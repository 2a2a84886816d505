package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $scratch

proc rounded {values {digits 4}} {
    lmap value $values {format %.${digits}g $value}
}

# the model's source

test continuous-time {the model uses none of the functions that OpenVAF gets wrong} -body {
    set text [bench::read_text [file join $root model jolcg.va]]
    regexp -all -inline {\m(cross|timer|transition|idtmod|absdelay|last_crossing)\M|@} $text
} -result {}

test declared {every parameter of the model is found in its source} -body {
    set names [model::declared]
    list [expr {"isat" in $names}] [expr {"cw_d2_s2" in $names}] [expr {[llength $names] > 60}]
} -result {1 1 1}

# wiring from the extracted core

test wiring-known {capacitors to ac grounds and between nodes are summed, each pair in either order} -body {
    set wiring [model::wiring [file join $cases model_core.spice] $scratch]
    lmap key [lsort [dict keys $wiring]] {list $key [format %.2f [expr {[dict get $wiring $key] * 1e15}]]}
} -result {{cw_d1 5.00} {cw_d1_s1 2.00} {cw_g3_y 4.00} {cw_s1 20.00} {cw_x 7.00}}

test wiring-garbled {a capacitor without a value fails} -body {
    model::wiring [file join $cases model_core_garbled.spice] $scratch
} -returnCodes error -match glob -result {not a capacitance*}

test wiring-no-core {a netlist without the core fails} -body {
    model::wiring [file join $cases offset_ramp.txt] $scratch
} -returnCodes error -result {the netlist holds no core}

test routes-known {each route load is added to its node's capacitance to ac ground, either end on vss} -body {
    set loads [model::route_loads [file join $cases model_core.spice] $scratch]
    lmap {net farads} $loads {list $net [format %.2f [expr {$farads * 1e15}]]}
} -result {{s1 20.00} {x 7.00}}

test routes-between {a route load between two nodes fails} -body {
    model::route_loads [file join $cases model_routes_between.spice] $scratch
} -returnCodes error -result {the route load from d1 to x does not join a node of the model to vss}

test routes-missing {a netlist without the routes fails} -body {
    model::wiring [file join $cases model_core_no_routes.spice] $scratch
} -returnCodes error -result {the netlist holds no route_loads}

# tones

test pwl-known {a sampled sine at four points a period} -body {
    lassign [model::pwl vtone tone {1e9} {{2 1.0}} 4] line stop
    regexp {pwl\((.*)\)} $line -> values
    list [lmap value [lrange $values 0 9] {format %.4g [expr {abs($value) < 1e-12 ? 0 : $value}]}] [format %.3g $stop]
} -result {{0 0 2.5e-10 1 5e-10 0 7.5e-10 -1 1e-09 0} 2e-09}

test pwl-two-tones {two tones add, and each segment keeps its own amplitudes} -body {
    lassign [model::pwl vtone tone {1e9 2e9} {{1 1.0 0.5} {1 2.0 0.0}} 8] line
    regexp {pwl\((.*)\)} $line -> values
    # a quarter period of the first tone: sin(pi/2) + 0.5 sin(pi), then the second segment's quarter
    list [format %.4f [lindex $values 5]] [format %.4f [lindex $values 21]]
} -result {1.0000 2.0000}

test pwl-garbled {a segment with an amplitude missing fails} -body {
    model::pwl vtone tone {1e9 2e9} {{1 1.0}} 8
} -returnCodes error -match glob -result {the segment*}

test emf-known {the emf of 0 dBm available from 50 ohm} -body {
    format %.4f [bench::available_emf 0]
} -result 0.6325

# ngspice's printed values

test print-all {real and complex values are read by name} -body {
    model::print_all "v(d1) = 8.0e+00,7.5e+00\nvp_x#branch = -5.0e-05\nnoise = text here"
} -result {v(d1) {8.0e+00 7.5e+00} vp_x#branch -5e-5}

test s21-known {s21 at 3.7 GHz in dB, from the row at that frequency} -body {
    format %.4f [model::s21_at [file join $cases model_sp.txt]]
} -result 9.5424

test s21-missing {a table without 3.7 GHz fails} -body {
    model::s21_at [file join $cases model_sp_without_mid.txt]
} -returnCodes error -match glob -result {*holds no point at 3.7e+09 Hz}

# parameters from the blocks

proc device {values} {
    set device [dict create gm 0 gmbs 0 gds 0 cgs 0 cgd 0 cgb 0 cgso 0 cgdo 0 capbs 0 capbd 0 cbs 0 cbd 0 id 1e-3]
    dict merge $device $values
}

proc devices {} {
    set devices {}
    foreach name {xpair.xm1 xpair.xm2 xgain.xm3 xgain.xm4 xbuffer.xm5 xbuffer.xm6} {
        dict set devices $name [device {}]
    }
    dict set devices xpair.xm1 [device {gm 0.011 cgs -27e-15 cgso 12e-15 capbs 33e-15 cbs -7e-15 cgd 1e-15 cgdo 12e-15}]
    dict set devices xgain.xm3 [device {cgs -28e-15 cgso 12e-15 cgb -10e-15}]
    return $devices
}

proc passives {} {
    set passives {}
    foreach name {input_pair_xc1 input_pair_xc2 input_pair_xc5a input_pair_xc5b input_pair_xrin
            gain_stage_xc4 gain_stage_xc7 gain_stage_xcy gain_stage_xr3 gain_stage_xr4 buffer_xc8 buffer_xcf
            buffer_xr6 buffer_xr5 buffer_xcouta buffer_xcoutb buffer_xrout} {
        dict set passives $name 1e-12
    }
    foreach name {buffer_xrd1 buffer_xrd2 buffer_xrd3 buffer_xrd4} {
        dict set passives $name 160.0
    }
    dict set passives gain_stage_xc7 1.5e-12
    return $passives
}

test parameters-signs {capacitances are the negatives of BSIM4's entries plus the overlaps} -body {
    set p [model::parameters [devices] [passives] {} {}]
    rounded [list [dict get $p cgs1] [dict get $p csb1] [dict get $p cgd1] [dict get $p cgs3] [dict get $p gm1]]
} -result {3.9e-14 4e-14 1.1e-14 5e-14 0.011}

test parameters-passives {parallel copies add, and the four drain resistors make one quarter} -body {
    set p [model::parameters [devices] [passives] {} {}]
    rounded [list [dict get $p c5] [dict get $p cout] [dict get $p rd] [dict get $p c7]]
} -result {2e-12 2e-12 40 1.5e-12}

test parameters-missing {a passive that the blocks lack fails} -body {
    model::parameters [devices] [dict remove [passives] gain_stage_xc7] {} {}
} -returnCodes error -result {the blocks have no passive gain_stage_xc7}

test devices-garbled {a device whose show lacks an entry fails} -body {
    set log " BSIM4v5: Berkeley Short Channel IGFET Model-4\n     device m.xpair.xm1.msky130_f\n         gm 0.01\n"
    model::read_devices $log {xpair.xm1}
} -returnCodes error -result {no gmbs for xpair.xm1 in the block run}

test devices-order {a device shown where another was expected fails} -body {
    set log " BSIM4v5: Berkeley Short Channel IGFET Model-4\n     device m.xgain.xm3.msky130_f\n"
    model::read_devices $log {xpair.xm1}
} -returnCodes error -result {the block run showed another device where xpair.xm1 was expected}

file delete -force $scratch
cleanupTests
