package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
set cases [file join $root tests cases]

# ok, or what was got against what was expected
# abs given alone drops the relative tolerance
proc near {actual expected args} {
    set options [dict merge {-rel 1e-6 -abs 1e-12} $args]
    if {[dict exists $args -abs] && ![dict exists $args -rel]} {
        dict set options -rel 0
    }
    set allowed [expr {max([dict get $options -rel] * abs($expected), [dict get $options -abs])}]
    if {[string is double -strict $actual] && abs($actual - $expected) <= $allowed} {
        return ok
    }
    return "$actual against $expected"
}

# the error code of a script that fails, or ok
proc code {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lindex [dict get $options -errorcode] 0]
    }
    return ok
}

# the error code and message of a script that fails
proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return "[lindex [dict get $options -errorcode] 0]: $message"
    }
    return ok
}

proc linspace {first last count} {
    set step [expr {($last - $first) / double($count - 1)}]
    set values {}
    for {set n 0} {$n < $count - 1} {incr n} {
        lappend values [expr {$first + $n * $step}]
    }
    lappend values [expr {double($last)}]
    return $values
}

# settling

test settle-exponential {within 2% after ln(50) time constants} -body {
    set time [linspace 0 10e-6 20001]
    set signal [lmap t $time {expr {1e-3 * (1 - exp(-$t / 1e-6))}}]
    near [measure::settle_time $time $signal 0 0.02 1e-3] [expr {1e-6 * log(50)}] -rel 1e-3
} -result ok

test settle-from-start {the time counts from start} -body {
    set time [linspace 0 10e-6 20001]
    set signal [lmap t $time {expr {$t < 3e-6 ? 0.0 : 1.0}}]
    near [measure::settle_time $time $signal 1e-6] 2e-6 -abs 1e-9
} -result ok

test settle-late-excursion {a late excursion of either sign is seen} -body {
    set time [linspace 0 10e-6 10001]
    lmap sign {1 -1} {
        set signal [lmap t $time {expr {$t > 6e-6 && $t < 6.5e-6 ? 1 + $sign * 0.1 : 1.0}}]
        near [measure::settle_time $time $signal 0] 6.5e-6 -abs 2e-9
    }
} -result {ok ok}

test settle-never {a signal that never settles fails} -body {
    set time [linspace 0 1e-6 101]
    measure::settle_time $time $time 0 0.02 5
} -returnCodes error -errorCode MEASURE -match glob -result {*still outside its band*}

test settle-garbled {empty, not-a-number and unequal vectors fail} -body {
    list [code {measure::settle_time {} {} 0}] \
        [code {measure::settle_time {0 1 2} {1 nan 1} 0}] \
        [code {measure::settle_time {0 1 2} {1 1} 0}]
} -result {MEASURE MEASURE MEASURE}

test code-final-and-held {the last change of the code, and the code at the end in either bit order} -body {
    set time {0 1 2 3 4 5 6 7 8 9}
    set bit0 {0 1.8 1.8 0 0 0 1.8 1.8 1.8 1.8}
    set bit1 {0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8}
    list [near [measure::code_final_time $time [list $bit0 $bit1] 0.5 0.9] 5.5] \
        [measure::code_at_end [list $bit0 $bit1] 0.9] \
        [measure::code_at_end [list $bit1 $bit0] 0.9] \
        [measure::code_at_end [list $bit0 [lrepeat 10 0]] 0.9]
} -result {ok 3 3 1}

test code-middle-level {a bit that ends between the levels, or no bit, fails} -body {
    list [code {measure::code_at_end {{0.0 0.85}} 0.9}] [code {measure::code_at_end {} 0.9}]
} -result {MEASURE MEASURE}

# band figures

test band-extreme-orders {the worst inside the band, rising and falling} -body {
    set frequency [linspace 1e9 5e9 41]
    set rising [linspace 0 40 41]
    set falling [lreverse $rising]
    list [near [measure::band_extreme $frequency $rising 3.2e9 4.2e9 min] 22] \
        [near [measure::band_extreme $frequency $rising 3.2e9 4.2e9 max] 32] \
        [near [measure::band_extreme $frequency $falling 3.2e9 4.2e9 min] 8] \
        [near [measure::band_extreme $frequency $falling 3.2e9 4.2e9 max] 18]
} -result {ok ok ok ok}

test band-extreme-outside {a band beyond the sweep, unequal vectors and an unknown sense fail} -body {
    set frequency [linspace 1e9 4e9 31]
    list [code {measure::band_extreme $frequency $frequency 3.2e9 4.2e9 min}] \
        [code {measure::band_extreme $frequency [lrange $frequency 0 end-1] 1e9 2e9 min}] \
        [code {measure::band_extreme $frequency $frequency 1e9 2e9 least}]
} -result {MEASURE MEASURE MEASURE}

test mu-known {a matched 6 dB pad, a unilateral amplifier and an unstable output} -body {
    # the pad has mu = 1 / 0.25, the unilateral amplifier mu = 1 / |S22| whatever S11 and S21
    list [near [lindex [measure::mu_edwards_sinsky {0} {0.5} {0.5} {0}] 0] 4.0] \
        [near [lindex [measure::mu_edwards_sinsky {0.3} {0} {4} {0.5}] 0] 2.0] \
        [expr {[lindex [measure::mu_edwards_sinsky {0.3} {0} {4} {1.2}] 0] < 1}]
} -result {ok ok 1}

test mu-garbled {unequal lengths and not-a-number fail} -body {
    list [code {measure::mu_edwards_sinsky {0 0} {0.5} {0.5} {0}}] \
        [code {measure::mu_edwards_sinsky {nan} {0.5} {0.5} {0}}]
} -result {MEASURE MEASURE}

test worst-orders {the least and the largest in both orders, and no figure or a bad one fails} -body {
    list [measure::worst {3.0 1.0 2.0} min] [measure::worst {1.0 3.0 2.0} min] \
        [measure::worst {3.0 1.0} max] [measure::worst {1.0 3.0} max] \
        [code {measure::worst {} min}] [code {measure::worst {1.0 nan} max}]
} -result {1.0 1.0 3.0 3.0 MEASURE MEASURE}

# tones and gain

test tone-uneven-grid {the tone's amplitude on an uneven grid with an offset and a harmonic} -body {
    expr {srand(7)}
    set time [list 0 5e-9]
    for {set n 0} {$n < 4000} {incr n} {
        lappend time [expr {rand() * 5e-9}]
    }
    set time [lsort -real $time]
    set pi [expr {acos(-1)}]
    set signal [lmap t $time {expr {0.9 + 0.012 * sin(2 * $pi * 3.7e9 * $t + 0.4) + 0.003 * sin(2 * $pi * 7.4e9 * $t)}}]
    near [measure::tone_amplitude $time $signal 3.7e9 0 5e-9] 0.012 -rel 2e-3
} -result ok

test tone-window {too few periods, or a window beyond the run, fails} -body {
    set time [linspace 0 1e-9 1000]
    set signal [lmap t $time {expr {sin($t)}}]
    list [code {measure::tone_amplitude $time $signal 3.7e9 0 0.5e-9}] \
        [code {measure::tone_amplitude $time $signal 3.7e9 0 2e-9}]
} -result {MEASURE MEASURE}

test transducer-gain {a matched through is 0 dB, twice the voltage +6 dB, a loss negative} -body {
    list [near [measure::transducer_gain_db 1.0 0.5] 0.0 -abs 1e-12] \
        [near [measure::transducer_gain_db 1.0 1.0] 6.0206 -abs 1e-3] \
        [near [measure::transducer_gain_db 1.0 0.25] -6.0206 -abs 1e-3] \
        [code {measure::transducer_gain_db 0.0 1.0}]
} -result {ok ok ok MEASURE}

# noise and gm

test noise-figure-known {as much noise as the source is 3 dB, three times 6 dB, and the source resistance counts} -body {
    set source [expr {sqrt(4 * $measure::boltzmann * $measure::t0 * 50)}]
    list [near [measure::noise_figure_db $source] 3.0103 -abs 1e-3] \
        [expr {[measure::noise_figure_db 0.0] == 0.0}] \
        [near [measure::noise_figure_db [expr {$source * sqrt(3)}]] 6.0206 -abs 1e-3] \
        [near [measure::noise_figure_db $source 100.0] [expr {10 * log10(1.5)}] -abs 1e-6]
} -result {ok 1 ok ok}

test noise-figure-missing {not-a-number, a negative density and no source resistance fail} -body {
    list [code {measure::noise_figure_db nan}] [code {measure::noise_figure_db -1e-9}] \
        [code {measure::noise_figure_db 1e-9 0.0}]
} -result {MEASURE MEASURE MEASURE}

test gm-error-sign {the error keeps its sign and size, and a negative gm fails} -body {
    list [near [measure::gm_error_pct 22e-3] 10.0] [near [measure::gm_error_pct 18e-3] -10.0] \
        [code {measure::gm_error_pct -1e-3}]
} -result {ok ok MEASURE}

test average-ramp {the mean of a ramp over a window, and a reversed window fails} -body {
    set time {0.0 1.0 3.0 4.0}
    list [near [measure::average $time $time 1.0 3.0] 2.0] \
        [near [measure::average $time [lmap t $time {expr {2 * $t + 1}}] 0.5 3.5] 5.0] \
        [code {measure::average $time $time 3.0 1.0}]
} -result {ok ok MEASURE}

test read-columns {a wrdata file by name, and a wrong count, a missing file or a garbled row fails} -body {
    set path [file join $cases wrdata_pairs.txt]
    list [dict get [measure::read_columns $path {a b}] b] \
        [code {measure::read_columns $path {a}}] \
        [code {measure::read_columns [file join $cases no_such_wrdata.txt] {a}}] \
        [code {measure::read_columns [file join $cases wrdata_garbled.txt] {a}}]
} -result {{5 6 7} MEASURE MEASURE MEASURE}

test read-complex-columns {complex vectors as pairs, and a wrong count fails} -body {
    set path [file join $cases wrdata_complex.txt]
    set columns [measure::read_complex_columns $path {s11 s21}]
    list [lindex [dict get $columns s11] 0] [lindex [dict get $columns s21] 1] \
        [code {measure::read_complex_columns $path {s11}}]
} -result {{0.5 -0.5} {3 1} MEASURE}

set summary {onoise.m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8 = 3e-09
onoise.m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8.id = 2.9e-09
onoise.m.xdut.xcore.xgain.xm3.msky130_fd_pr__nfet_01v8 = 1e-09
onoise_r.xdut.xl2.r1 = 2e-09
onoise_r.xdut.xl2.r1_thermal = 2e-09
onoise_r.xdut.xl2.r1_1overf = 0.0
onoise_rref = 1e-09
onoise_spectrum = SPECTRUM
}
set spectrum [expr {sqrt(15) * 1e-9}]

test noise-shares-once {each device counts once, in the first group that matches} -body {
    set groups {pair {xpair\.xm[12]\.} tanks {\.xl[24]\.r1$} later {xgain\.}}
    set shares [measure::noise_shares [string map [list SPECTRUM $spectrum] $summary] $groups]
    list [dict keys $shares] [near [dict get $shares pair] 60.0] [near [dict get $shares tanks] [expr {800 / 30.0}]] \
        [near [dict get $shares later] [expr {100 / 15.0}]] [near [dict get $shares rest] [expr {100 / 15.0}]]
} -result {{pair tanks later rest} ok ok ok ok}

test noise-shares-incomplete {parts that do not add up, no contribution or no output noise fail} -body {
    list [code {measure::noise_shares [string map {SPECTRUM 2e-9} $summary] {pair xpair}}] \
        [code {measure::noise_shares "onoise_spectrum = 1e-9\n" {pair xpair}}] \
        [code {measure::noise_shares [string map {onoise_spectrum total} $summary] {pair xpair}}]
} -result {MEASURE MEASURE MEASURE}

test noise-shares-empty-group {a group that matches no device fails and is named} -body {
    # the extracted core is flat and renumbered, so the schematic's group names find nothing there
    set flat [string map [list xcore.xpair.xm1. xcore.m7. xcore.xgain.xm3. xcore.m31. SPECTRUM $spectrum] $summary]
    set groups {pair {xcore\.xpair\.xm[12]\.} tanks {\.xl[24]\.r1$} later {xcore\.x(gain|buffer)\.}}
    list [failure {measure::noise_shares $flat $groups}] \
        [failure {measure::noise_shares [string map [list SPECTRUM $spectrum] $summary] {pair xpair later xbuffer}}]
} -match glob -result {{MEASURE: *group pair, later} {MEASURE: *group later}}

test step-per-percent-sign {2 mV per 1% of 10 mS from a falling or a rising line, and one gm fails} -body {
    set gm {9.0e-3 10.0e-3 11.0e-3}
    set falling [lmap value $gm {expr {-20.0 * ($value - 10e-3)}}]
    set reversed [lreverse $gm]
    set rising [lmap value $reversed {expr {20.0 * ($value - 10e-3)}}]
    list [near [measure::step_per_percent $gm $falling] 2e-3] [near [measure::step_per_percent $reversed $rising] 2e-3] \
        [code {measure::step_per_percent {10e-3 10e-3} {1e-3 2e-3}}] [code {measure::step_per_percent {10e-3} {1e-3}}]
} -result {ok ok MEASURE MEASURE}

test nearest-ratio-orders {the nearer neighbour on either side, and a neighbour on target or nan fails} -body {
    # half a step low rounds the wrong way, and the upper neighbour is nearer
    list [near [measure::nearest_ratio 1.0 -2.0 4.0] 0.5] [near [measure::nearest_ratio 1.0 4.0 -2.0] 0.5] \
        [near [measure::nearest_ratio -1.5 -4.5 1.0] 1.5] [near [measure::nearest_ratio -1.5 1.0 -4.5] 1.5] \
        [code {measure::nearest_ratio 1.0 0.0 2.0}] [code {measure::nearest_ratio nan 1.0 2.0}]
} -result {ok ok ok ok MEASURE MEASURE}

# compression

test compression-orders {1 dB down between levels given in either order, and 3 dB down} -body {
    # 0.5 dB down at -20 dBm and 1.5 dB down at -16 dBm, so 1 dB down at -18 dBm
    set levels {-40.0 -30.0 -20.0 -16.0 -12.0}
    set gains {17.0 16.9 16.5 15.5 12.0}
    list [near [measure::compression_point $levels $gains] -18.0] \
        [near [measure::compression_point [lreverse $levels] [lreverse $gains]] -18.0] \
        [near [measure::compression_point $levels $gains 3.0] [expr {-16.0 + 4 * 1.5 / 3.5}]]
} -result {ok ok ok}

test compression-first-crossing {a gain that recovers above the first 1 dB drop still compresses there} -body {
    set levels {-40.0 -20.0 -10.0 -5.0}
    set gains {10.0 8.0 9.5 7.0}
    list [near [measure::compression_point $levels $gains] -30.0] \
        [near [measure::compression_point [lreverse $levels] [lreverse $gains]] -30.0]
} -result {ok ok}

test compression-never {a sweep that never compresses fails} -body {
    list [code {measure::compression_point {-40.0 -20.0 -10.0} {17.0 16.5 16.2}}] \
        [code {measure::compression_point {-40.0 -20.0 -10.0} {17.0 17.5 18.0}}]
} -result {MEASURE MEASURE}

test compression-garbled {no level, one level, unequal vectors, nan, a repeated level or no drop fails} -body {
    list [code {measure::compression_point {} {}}] [code {measure::compression_point {-40.0} {17.0}}] \
        [code {measure::compression_point {-40.0 -20.0} {17.0}}] [code {measure::compression_point {-40.0 nan} {17.0 10.0}}] \
        [code {measure::compression_point {-40.0 -20.0 -20.0} {17.0 16.0 10.0}}] \
        [code {measure::compression_point {-40.0 -20.0} {17.0 10.0} 0.0}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE}

test balance-orders {the crossing of trials given in either order, falling or rising} -body {
    set codes {16.0 8.0 4.0 6.0 5.0}
    set steps [lmap code $codes {expr {-2e-3 * ($code - 5.25)}}]
    list [near [measure::balance_point $codes $steps] 5.25] \
        [near [measure::balance_point [lreverse $codes] [lreverse $steps]] 5.25] \
        [near [measure::balance_point $codes [lmap step $steps {expr {-$step}}]] 5.25]
} -result {ok ok ok}

test balance-around-crossing {the trials around the crossing set it, not a fit that the far trial pulls} -body {
    near [measure::balance_point {2.0 3.0 16.0} {1e-3 -3e-3 -100e-3}] 2.25
} -result ok

test balance-beyond-ends {a crossing just beyond the trials at either end} -body {
    # the trial at 8 was kept on -1 mV, so every step is negative, and the mirrored case crosses above the trials
    list [near [measure::balance_point {16.0 8.0 12.0 10.0 9.0} {-45e-3 -1e-3 -24e-3 -12.6e-3 -7e-3}] 7.833 -abs 1e-3] \
        [near [measure::balance_point {0.0 8.0 4.0 6.0 7.0} {45e-3 1e-3 24e-3 12e-3 7e-3}] 8.1667 -abs 1e-3]
} -result {ok ok}

test balance-garbled {a crossing far beyond, two sign changes, a repeated position, nan or unequal vectors fail} -body {
    list [code {measure::balance_point {3.0 4.0 5.0} {1e-3 1.5e-3 2e-3}}] \
        [code {measure::balance_point {3.0 4.0 5.0} {1e-3 -1e-3 1e-3}}] \
        [code {measure::balance_point {4.0 4.0} {1e-3 -1e-3}}] \
        [code {measure::balance_point {3.0 nan} {1e-3 -1e-3}}] \
        [code {measure::balance_point {3.0 4.0} {1e-3}}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE}

test interpolate-inside-beyond {between held codes in either order and just beyond them} -body {
    set codes {4 5 6}
    set values {19.0e-3 20.0e-3 22.0e-3}
    list [near [measure::interpolate_code $codes $values 4.5] 19.5e-3] \
        [near [measure::interpolate_code [lreverse $codes] [lreverse $values] 5.25] 20.5e-3] \
        [near [measure::interpolate_code $codes $values 3.5] 18.5e-3] \
        [near [measure::interpolate_code $codes $values 7.0] 24.0e-3]
} -result {ok ok ok ok}

test interpolate-garbled {a code far outside, repeated codes, unequal vectors or nan fail} -body {
    list [code {measure::interpolate_code {4 5 6} {19e-3 20e-3 22e-3} 7.5}] \
        [code {measure::interpolate_code {4 4 6} {19e-3 20e-3 22e-3} 5.0}] \
        [code {measure::interpolate_code {4 5 6} {19e-3 20e-3} 5.0}] \
        [code {measure::interpolate_code {4 5 6} {19e-3 20e-3 22e-3} nan}]
} -result {MEASURE MEASURE MEASURE MEASURE}

test iip3-known {two tones of -30 dBm whose products lie 40 dB below give -10 dBm} -body {
    format %.4f [measure::iip3_dbm -30 {1.0 1.0} {0.01 0.01}]
} -result -10.0000

test iip3-worst-first {the weaker tone and the stronger product are taken, in this order} -body {
    format %.4f [measure::iip3_dbm -30 {0.5 1.0} {0.02 0.01}]
} -result -16.0206

test iip3-worst-second {and in the other order} -body {
    format %.4f [measure::iip3_dbm -30 {1.0 0.5} {0.01 0.02}]
} -result -16.0206

test iip3-compressed {products as strong as the tones fail} -body {
    measure::iip3_dbm -10 {0.1 0.1} {0.2 0.1}
} -returnCodes error -match glob -result {the products are as strong*}

test iip3-garbled {a product that is not a number fails} -body {
    measure::iip3_dbm -30 {1.0 1.0} {0.01 nan}
} -returnCodes error -match glob -result {products holds*}

test iip3-missing {no products fail} -body {
    measure::iip3_dbm -30 {1.0 1.0} {}
} -returnCodes error -match glob -result {products is empty}

test db20-known {a magnitude of 10 is 20 dB, a complex pair by its magnitude} -body {
    lmap value [measure::db20 {10 {0 -0.1} 1}] {format %.4f $value}
} -result {20.0000 -20.0000 0.0000}

# bias headroom

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test headroom-known {the gain-stage copy sets the least room at tt, 0.27569 - 0.147726 V} -body {
    set names {xbias.xmp6 xidac.xmpd xidac.xm3p xidac.xm3c xidac.xmcs}
    lassign [measure::least_headroom [measure::headroom_records [read_case headroom_tt.log] $names]] name margin
    list $name [near $margin 0.127964 -abs 1e-6]
} -result {xidac.xm3p ok}

test headroom-orders {the least room in both orders, and a pfet by magnitude in either sign} -body {
    set records {{a nfet 0.30 0.18} {b pfet 0.25 0.20} {c pfet -0.40 -0.21}}
    set found {}
    foreach order [list $records [lreverse $records] {{c pfet -0.25 -0.21} {a nfet 0.30 0.18}} {{a nfet 0.30 0.18} {c pfet -0.25 -0.21}}] {
        lassign [measure::least_headroom $order] name margin
        lappend found $name [near $margin [expr {$name eq "b" ? 0.05 : 0.04}]]
    }
    return $found
} -result {b ok b ok c ok c ok}

test headroom-nfet-sign {an nfet below its vdsat, or with its drain under its source, has negative room} -body {
    list [near [lindex [measure::least_headroom {{a nfet 0.10 0.18}}] 1] -0.08] \
        [near [lindex [measure::least_headroom {{a nfet -0.10 0.05} {b nfet 0.5 0.1}}] 1] -0.15]
} -result {ok ok}

test headroom-garbled {a device missing, cut short, not a number, given twice or of no known type fails} -body {
    set log [read_case headroom_garbled.log]
    list [code {measure::headroom_records $log {xidac.xm3p}}] \
        [code {measure::least_headroom [measure::headroom_records $log {xidac.xmpd}]}] \
        [code {measure::headroom_records $log {xidac.xmnone}}] \
        [code {measure::headroom_records "$log\nheadroom xidac.xmcs nfet 0.4 0.1" {xidac.xmcs}}] \
        [code {measure::least_headroom {{a bjt 0.3 0.1}}}] \
        [code {measure::least_headroom {}}] [code {measure::headroom_records $log {}}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE}

test headroom-near-names {a name is matched whole, so xmb1 does not take the line of xmb10} -body {
    measure::headroom_records "headroom xidac.xmb10 nfet 0.5 0.1\nheadroom xidac.xmb1 nfet 0.6 0.1" {xidac.xmb1}
} -result {{xidac.xmb1 nfet 0.6 0.1}}

cleanupTests

# net groups of a flat netlist

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test subckt-devices-nets {each device of the subcircuit with its nets, a continuation joined, others left out} -body {
    set devices [measure::subckt_devices [read_case netlist_net_groups.spice] core]
    list [dict size $devices] [dict get $devices x0] [dict get $devices x1] [dict get $devices x2] \
        [dict get $devices x3] [dict get $devices cw0]
} -result {8 {out g5 vss vss} {vss g5 out vss} {vdd d6 vss} {d6 g5} {g5 vss}}

test subckt-devices-garbled {an unknown element, a missing or unclosed subcircuit fails} -body {
    list [failure {measure::subckt_devices [read_case netlist_net_groups_source.spice] core}] \
        [code {measure::subckt_devices [read_case netlist_net_groups.spice] buffer}] \
        [code {measure::subckt_devices [read_case netlist_net_groups_open.spice] core}] \
        [code {measure::subckt_devices "" core}]
} -match glob -result {{MEASURE: 'vbad a vss 0' in core is no device*} MEASURE MEASURE MEASURE}

test net-groups-first {a device joins the first group that one of its nets matches, in either order} -body {
    set devices [measure::subckt_devices [read_case netlist_net_groups.spice] core]
    set sink_first [measure::net_groups $devices {sink {g5 ib5} follower {d6 g6}}]
    set follower_first [measure::net_groups $devices {follower {d6 g6} sink {g5 ib5}}]
    list [dict get $sink_first sink] [dict get $sink_first follower] \
        [dict get $follower_first follower] [dict get $follower_first sink]
} -result {{x0 x1 x3 x5 cw0} {x2 x4} {x2 x3 x4} {x0 x1 x5 cw0}}

test net-groups-glob {net patterns are globs, and a device on no group's net is left out} -body {
    set devices [dict create xa {xbuffer_g5 vss} xb {y vss} xc {vdd vss}]
    dict get [measure::net_groups $devices {later {xbuffer_* y}}] later
} -result {xa xb}

test net-groups-resistance {the nodes of a net split by a resistance extraction join the net's group} -body {
    set devices [dict create xa {d1__label3xt9 x__label2xt19 vdd} xb {xbuffer_g5__a_31716_2097t67 vss__label14xt73} xc {vss__label14xt1 vdd}]
    set groups [measure::net_groups $devices {pair {d1 x} later {xbuffer_*}}]
    list [dict get $groups pair] [dict get $groups later]
} -result {xa xb}

test move-gates-resistance {the gates on the nodes of a split net move, and those on a net that only begins alike stay} -body {
    set text ".subckt core a b\nX1 out g5__a_1t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3\nX2 out g5__a_1t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3\nX3 out g50 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3\n.ends\n"
    lassign [measure::move_gates $text core g5 g5_gate] moved_text moved
    list $moved [regexp -all -inline {g5_gate|g50} $moved_text]
} -result {2 {g5_gate g5_gate g50}}

test net-groups-empty {a group that no device reaches fails and is named, as do rules that are not pairs} -body {
    set devices [measure::subckt_devices [read_case netlist_net_groups.spice] core]
    list [failure {measure::net_groups $devices {sink g5 pair {s1 s2}}}] [code {measure::net_groups $devices {sink}}] \
        [code {measure::net_groups $devices {}}]
} -match glob -result {{MEASURE: *group pair} MEASURE MEASURE}

test device-patterns-names {a group's pattern finds its devices' noise names under the instance, and no longer name} -body {
    set patterns [measure::device_patterns {sink {x1 x5}} xdut.xcore]
    set pattern [dict get $patterns sink]
    lmap name {m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8 r.xdut.xcore.x5.x0.rbody m.xdut.xcore.x15.msky130_fd_pr__nfet_01v8
        m.xdut.xcore.xbuffer.x1.msky130_fd_pr__nfet_01v8 r.xdut.xl1.r1} {regexp -- $pattern $name}
} -result {1 1 0 0 0}

test noise-shares-net-groups {shares by net groups of the flat core, and the tanks by name} -body {
    set devices [measure::subckt_devices [read_case netlist_net_groups.spice] core]
    set patterns [measure::device_patterns [measure::net_groups $devices {sink {g5 ib5} follower {d6 g6}}] xdut.xcore]
    set summary "onoise.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8 = 1e-09
onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8 = 1e-09
onoise_r.xdut.xcore.x2.x0.rbody = 2e-09
onoise.m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8 = 1e-09
onoise_r.xdut.xl2.r1 = 3e-09
onoise_spectrum = 4e-09
"
    set shares [measure::noise_shares $summary [dict merge $patterns [list tanks {\.xl[24]\.r1$}]]]
    list [near [dict get $shares sink] 12.5] [near [dict get $shares follower] 31.25] [near [dict get $shares tanks] 56.25] \
        [near [dict get $shares rest] 0.0]
} -result {ok ok ok ok}

# loop probe

test move-gates-sink {the gates on g5 move and the probe goes in before the end, other nets and subcircuits stay} -body {
    lassign [measure::move_gates [read_case netlist_net_groups.spice] core g5 g5_gate {{vprobe g5_gate g5 dc 0}}] text moved
    set devices [measure::subckt_devices [string map {"vprobe g5_gate g5 dc 0" "* probe"} $text] core]
    list $moved [dict get $devices x0] [dict get $devices x1] [dict get $devices x5] [dict get $devices x3] \
        [lindex [measure::subckt_devices $text other] 1 1] [regexp {vprobe g5_gate g5 dc 0\n\.ends core} $text]
} -result {2 {out g5_gate vss vss} {vss g5_gate out vss} {g5 ib5 vss} {d6 g5} g5 1}

test move-gates-garbled {a gate on a continuation line or a subcircuit that is never closed fails} -body {
    set text "* core\n.subckt core a g vss\nX0 a\n+ g vss vss sky130_fd_pr__nfet_01v8 w=1\n.ends core\n"
    list [code {measure::move_gates $text core g g_gate}] \
        [code {measure::move_gates [read_case netlist_net_groups_open.spice] core a a_gate}]
} -result {MEASURE MEASURE}

# a two-port with admittances y11 y12 y21 y22 between the forward side (1) and the return side (2),
# as the probe's two runs see it
proc probe_runs {y11 y12 y21 y22} {
    set sum1 [list [expr {[lindex $y11 0] + [lindex $y21 0]}] [expr {[lindex $y11 1] + [lindex $y21 1]}]]
    set sum2 [list [expr {[lindex $y12 0] + [lindex $y22 0]}] [expr {[lindex $y12 1] + [lindex $y22 1]}]]
    set ratio [measure::complex_divide $sum1 $sum2]
    set ratio [list [expr {-[lindex $ratio 0]}] [expr {-[lindex $ratio 1]}]]
    set forward [measure::complex_divide {1 0} [list [expr {1 - [lindex $ratio 0]}] [expr {-[lindex $ratio 1]}]]]
    set return [measure::complex_multiply $ratio $forward]
    set into_return [list [expr {[lindex $y21 0] + [lindex $y22 0]}] [expr {[lindex $y21 1] + [lindex $y22 1]}]]
    set into_forward [list [expr {[lindex $y11 0] + [lindex $y12 0]}] [expr {[lindex $y11 1] + [lindex $y12 1]}]]
    list $return $forward $into_return $into_forward
}

test loop-gain-known {y21 / (y11 + y22) without a reverse path, (y21 - y12) / (y11 + 2 y12 + y22) with one} -body {
    set results {}
    foreach {y11 y12 y21 y22 re im} {
        {1e-3 0} {0 0} {20e-3 0} {4e-3 0} 4.0 0.0
        {0 1e-3} {0 0} {20e-3 0} {4e-3 0} 4.705882352941 -1.176470588235
        {1e-3 0} {1e-3 0} {20e-3 0} {4e-3 0} 2.714285714286 0.0
        {1e-3 0} {0 0} {-20e-3 0} {4e-3 0} -4.0 0.0
    } {
        lassign [probe_runs $y11 $y12 $y21 $y22] va vb ia ib
        set gain [lindex [measure::loop_gain [list $va] [list $vb] [list $ia] [list $ib]] 0]
        lappend results [near [lindex $gain 0] $re -abs 1e-9] [near [lindex $gain 1] $im -abs 1e-9]
    }
    set results
} -result {ok ok ok ok ok ok ok ok}

test loop-gain-garbled {vectors of unequal length, empty ones and a value that is no number fail} -body {
    list [code {measure::loop_gain {{1 0}} {{1 0} {1 0}} {{1 0}} {{1 0}}}] [code {measure::loop_gain {} {} {} {}}] \
        [code {measure::loop_gain {{1 x}} {{1 0}} {{1 0}} {{1 0}}}] [code {measure::loop_gain {{1 0}} {{0 0}} {{1 0}} {{1 0}}}]
} -result {MEASURE MEASURE MEASURE MEASURE}

# a loop gain 4 min(f / 1 GHz, 1 GHz / f), crossing 1 at 0.25 and 4 GHz, with its phase linear in log f
proc band_loop {scale phase_at_100mhz degrees_per_decade} {
    set frequency {}
    set gain {}
    for {set n 0} {$n <= 80} {incr n} {
        set f [expr {1e7 * 10 ** ($n / 20.0)}]
        set size [expr {$scale * min($f / 1e9, 1e9 / $f)}]
        set angle [expr {($phase_at_100mhz + $degrees_per_decade * log10($f / 1e8)) * acos(-1) / 180}]
        lappend frequency $f
        lappend gain [list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]
    }
    list $frequency $gain
}

test phase-margin-worst-crossing {the least margin of the two crossings, whichever comes first} -body {
    # high crossing worst: 45 - 80 log10(40) = -83.165 degrees; low crossing worst: 150 - 80 log10(2.5) = 118.165
    lassign [band_loop 4 45 -80] frequency gain
    set high [measure::phase_margin $frequency $gain]
    lassign [band_loop 4 150 -80] frequency gain
    set low [measure::phase_margin $frequency $gain]
    list [near [dict get $high margin] 96.835 -abs 1e-3] [near [dict get $high crossing] 4e9 -rel 1e-6] \
        [near [dict get $high peak] 4.0] [near [dict get $low margin] 61.835 -abs 1e-3] [near [dict get $low crossing] 2.5e8 -rel 1e-6]
} -result {ok ok ok ok ok}

test phase-margin-sign {the same loop with its sign turned, positive feedback, keeps 180 less the margin} -body {
    lassign [band_loop 4 45 -80] frequency gain
    set turned [lmap value $gain {list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]}]
    near [dict get [measure::phase_margin $frequency $turned] margin] [expr {180 - 166.835}] -abs 1e-3
} -result ok

test phase-margin-near-180 {a crossing where the phase passes -180 between samples} -body {
    # -115.96 - 40 log10(40) = -180.0424 degrees at 4 GHz; the samples lie either side of -180
    lassign [band_loop 4 -115.96 -40] frequency gain
    near [dict get [measure::phase_margin $frequency $gain] margin] 0.0424 -abs 1e-3
} -result ok

test phase-margin-no-crossing {a loop gain below 1 everywhere gives 180 degrees, no crossing and its peak} -body {
    lassign [band_loop 0.8 45 -80] frequency gain
    set margin [measure::phase_margin $frequency $gain]
    list [dict get $margin margin] [dict get $margin crossing] [near [dict get $margin peak] 0.8]
} -result {180.0 {} ok}

test phase-margin-garbled {a sweep that ends above 1, falling or unequal frequencies, or a gain that is no number fails} -body {
    lassign [band_loop 4 45 -80] frequency gain
    list [failure {measure::phase_margin [lrange $frequency 30 end] [lrange $gain 30 end]}] \
        [code {measure::phase_margin [lreverse $frequency] [lreverse $gain]}] \
        [code {measure::phase_margin $frequency [lrange $gain 1 end]}] \
        [code {measure::phase_margin $frequency [lreplace $gain 3 3 {nan 0}]}] \
        [code {measure::phase_margin {1e9} {{0.5 0}}}]
} -match glob -result {{MEASURE: *at or above 1 at an end*} MEASURE MEASURE MEASURE MEASURE}
