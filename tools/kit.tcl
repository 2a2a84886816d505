# corners, model headers and the inverter cell of the kit, for the record scripts that run ngspice alone

namespace eval kit {
    # process, vdd, temperature, rescap corner and passive parameter set, as in signoff/jolcg.limits.toml
    variable corners {
        tt      {tt 1.8 27 typical nom}
        ss_cold {ss 1.7 -40 high high}
        ss_hot  {ss 1.7 125 high high}
        ff_cold {ff 1.9 -40 low low}
        ff_hot  {ff 1.9 125 low low}
    }
}

proc kit::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name"
    }
    return [dict get $corners $name]
}

proc kit::root {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A]
}

# the options of a script from its defaults, refusing any name the defaults lack
proc kit::options {defaults usage arguments} {
    if {[llength $arguments] % 2} {
        error "usage: $usage"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "usage: $usage"
        }
        dict set defaults $name $value
    }
    return $defaults
}

# the continuous models at a corner, with mismatch on where seed is given
proc kit::header {title corner seed reltol} {
    lassign [corner $corner] process vdd temp rescap parameters
    set models [file join [root] libs.tech combined]
    set mismatch [expr {$seed eq "" ? 0 : 1}]
    set lines [list "* $title" ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach part [list parameters_fet_$process parameters_res_$parameters parameters_cap_$parameters \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $models/continuous/$part.spice"
    }
    lappend lines ".include $models/corners/$process.spice" ".include $models/corners/$process/specialized_cells.spice" \
        ".include $models/rescap/res_${rescap}__cap_${rescap}.spice" ".include $models/rescap/res_${rescap}__cap_${rescap}__lin.spice"
    lappend lines [expr {$seed eq "" ? ".option reltol=$reltol" : ".option seed=$seed reltol=$reltol"}] ".temp $temp"
    return [join $lines \n]
}

proc kit::inverter {} {
    set library [open [file join [root] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] r]
    set cells [read $library]
    close $library
    if {![regexp {(?s)\.subckt sky130_fd_sc_hd__inv_2 .*?\.ends} $cells inverter]} {
        error "the kit has no sky130_fd_sc_hd__inv_2"
    }
    return $inverter
}
