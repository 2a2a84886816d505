package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools plots.tcl]
set cases [file join $here cases]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {abs($have - $want) > 1e-4 + 1e-6 * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch near near

# a run folder of the given name, each file taken from a case
proc run_folder {name files} {
    set out [file join $::scratch $name]
    file delete -force $out
    foreach {target case} $files {
        file mkdir [file join $out [file dirname $target]]
        file copy [file join $::cases $case] [file join $out $target]
    }
    return $out
}

# noise of the five corners, each from a case
proc noise_folder {name tt ss_cold ss_hot ff_cold ff_hot} {
    set files {}
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        set case [set $corner]
        if {$case ne ""} {
            lappend files spec/rf/$corner/noise.txt $case
        }
    }
    run_folder $name $files
}

# s-parameters
test sp-known {magnitudes in dB, s11 and s21 apart} -body {
    set data [plots::read_sparameters [file join $cases plots_sp_known.txt]]
    concat [dict get $data frequency] [dict get $data s11] [dict get $data s21]
} -match near -result {1e9 2e9 3e9 -20.0 -6.0206 -40.0 13.9794 20.0 0.0}

test sp-garbled {a value that is not a number fails} -body {
    plots::read_sparameters [file join $cases plots_sp_garbled.txt]
} -returnCodes error -match glob -result {*line 2: -nan is not a number}

test sp-short {a row with a field missing fails} -body {
    plots::read_sparameters [file join $cases plots_sp_short.txt]
} -returnCodes error -match glob -result {*line 2: 11 fields, not 12}

test sp-frequency {vectors on different frequencies fail} -body {
    plots::read_sparameters [file join $cases plots_sp_frequency.txt]
} -returnCodes error -match glob -result {*the frequency of s21 differs from that of s11}

test sp-missing {a missing file fails} -body {
    plots::read_sparameters [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {cannot read *}

test sp-corner-missing {a corner without its run fails} -body {
    plots::sparameter_curves [run_folder sp_partial {spec/rf/tt/sp.txt plots_sp_known.txt}]
} -returnCodes error -match glob -result {cannot read */spec/rf/ss_cold/sp.txt}

test db20-zero {a zero magnitude fails} -body {
    plots::db20 0 0
} -returnCodes error -result {the magnitude is zero}

# noise figure
test nf-double {noise equal to the source's doubles the noise power} -body {
    plots::noise_figure_db 8.9486111772e-10
} -match near -result 3.0103

test nf-tenfold {three times the source's noise density} -body {
    plots::noise_figure_db 2.6845833531e-09
} -match near -result 10.0

test nf-source {a source of 100 ohm halves the circuit's share} -body {
    plots::noise_figure_db 8.9486111772e-10 100.0
} -match near -result 1.7609

test nf-negative {a negative density fails} -body {
    plots::noise_figure_db -1e-9
} -returnCodes error -result {input noise -1e-9 is not a density}

test nf-garbled {a density that is not a number fails} -body {
    plots::noise_figure_db 1e-9V
} -returnCodes error -result {input noise 1e-9V is not a density}

test noise-known {noise figure at each frequency} -body {
    set data [plots::read_noise [file join $cases plots_noise_known.txt]]
    concat [dict get $data frequency] [dict get $data nf]
} -match near -result {3.2e9 3.7e9 4.2e9 0.0 3.0103 10.0}

test noise-garbled {a density with a unit attached fails} -body {
    plots::read_noise [file join $cases plots_noise_garbled.txt]
} -returnCodes error -match glob -result {*line 2: 1.1681137268e-09V is not a number}

test noise-corner-missing {a corner without noise fails} -body {
    plots::noise_curves [noise_folder noise_partial plots_noise_known.txt plots_noise_known.txt \
        plots_noise_flat.txt "" plots_noise_known.txt]
} -returnCodes error -match glob -result {cannot read */spec/rf/ff_cold/noise.txt}

test noise-corner-garbled {a garbled corner fails} -body {
    plots::noise_curves [noise_folder noise_garbled plots_noise_known.txt plots_noise_garbled.txt \
        plots_noise_flat.txt plots_noise_known.txt plots_noise_known.txt]
} -returnCodes error -match glob -result {*ss_cold/noise.txt line 2: *}

# worst corner
test value-at-known {linear between the points around it} -body {
    list [plots::value_at {1 2 4} {10 20 0} 3] [plots::value_at {1 2 4} {10 20 0} 1]
} -match near -result {10.0 10.0}

test value-at-outside {a point outside the curve fails} -body {
    plots::value_at {1 2 4} {10 20 0} 4.5
} -returnCodes error -result {4.5 lies outside 1 to 4}

test worst-folder {the highest at 3.7 GHz, not over the band} -body {
    set curves [plots::noise_curves [noise_folder noise_worst plots_noise_known.txt plots_noise_known.txt \
        plots_noise_flat.txt plots_noise_edges.txt plots_noise_known.txt]]
    plots::worst_corner $curves 3.7e9
} -result ss_hot

test worst-folder-tt {tt itself when it is highest} -body {
    set curves [plots::noise_curves [noise_folder noise_worst_tt plots_noise_flat.txt plots_noise_known.txt \
        plots_noise_edges.txt plots_noise_known.txt plots_noise_known.txt]]
    plots::worst_corner $curves 3.7e9
} -result tt

test worst-forward {unequal values, worst in the middle} -body {
    plots::worst_corner {tt {{3.2e9 4.2e9} {4 4}} ss_hot {{3.2e9 4.2e9} {5 6}} ff_hot {{3.2e9 4.2e9} {6 4.6}}} 3.7e9
} -result ss_hot

test worst-reverse {the same corners in the other order} -body {
    plots::worst_corner {ff_hot {{3.2e9 4.2e9} {6 4.6}} ss_hot {{3.2e9 4.2e9} {5 6}} tt {{3.2e9 4.2e9} {4 4}}} 3.7e9
} -result ss_hot

test worst-first {a worst listed first} -body {
    plots::worst_corner {ff_cold {{3.2e9 4.2e9} {7 7}} ss_hot {{3.2e9 4.2e9} {5 6}} tt {{3.2e9 4.2e9} {4 4}}} 3.7e9
} -result ff_cold

test worst-empty {no corners fail} -body {
    plots::worst_corner {} 3.7e9
} -returnCodes error -result {no corners}

# calibration
set whole_files {spec/whole/tt/whole.sp plots_whole.sp spec/whole/tt/whole.txt plots_whole.txt}

test saved-names {the control section's save line, not the netlist's .save} -body {
    join [plots::saved_names [file join $cases plots_whole.sp]] " "
} -result {v(lg_code1) v(xdut.xr) v(en) v(lg_code0) @l.xdut.xl1.l1[i] v(lg_done) v(lg_code4) v(lg_code2) v(lg_code3)}

test saved-names-two {two save lines fail} -body {
    plots::saved_names [file join $cases plots_whole_two_saves.sp]
} -returnCodes error -match glob -result {*has 2 save lines in its control section, not one}

test saved-names-missing {a missing deck fails} -body {
    plots::saved_names [file join $cases no_such_deck.sp]
} -returnCodes error -match glob -result {cannot read *}

test vectors-by-name {columns found from the deck, rows past the end left out} -body {
    set data [plots::read_vectors [file join $cases plots_whole.txt] [file join $cases plots_whole.sp] \
        {v(xdut.xr) @l.xdut.xl1.l1[i]} 3e-6]
    concat [dict get $data x] [dict get $data v(xdut.xr)] [dict get $data {@l.xdut.xl1.l1[i]}]
} -match near -result {0 1e-6 2e-6 3e-6 1.6 0.9 0.95 1.38 0 1.2e-3 9.6e-4 9.6e-4}

test vectors-not-saved {a vector the deck does not save fails} -body {
    plots::read_vectors [file join $cases plots_whole.txt] [file join $cases plots_whole_no_done.sp] {v(lg_done)} 3e-6
} -returnCodes error -match glob -result {*saves no v(lg_done)}

test vectors-count {a deck with fewer vectors than the data fails} -body {
    plots::read_vectors [file join $cases plots_whole.txt] [file join $cases plots_whole_no_done.sp] {v(xdut.xr)} 3e-6
} -returnCodes error -match glob -result {*line 1: 18 fields, not 16}

test vectors-short {data that end before the calibration does fail} -body {
    plots::read_vectors [file join $cases plots_whole_short.txt] [file join $cases plots_whole.sp] {v(xdut.xr)} 3e-6
} -returnCodes error -match glob -result {*ends at 2.000000e-06, before 3e-6}

test codes-known {bit 0 is the least significant} -body {
    plots::codes {{0 1.8 0 1.8 0} {0 0 1.8 1.8 0} {0 0 0 0 1.8}} 0.9
} -result {0 1 2 3 4}

test codes-unequal {bits of different lengths fail} -body {
    plots::codes {{0 1.8} {0}} 0.9
} -returnCodes error -result {the bits hold different numbers of samples}

test rise-known {interpolated crossing} -body {
    plots::rise_time {0 1 2} {0 0.6 1.8} 0.9
} -match near -result 1.25

test rise-never {a vector that never rises fails} -body {
    plots::rise_time {0 1 2} {1.8 1.8 0} 0.9
} -returnCodes error -result {the vector never rises through 0.9}

test calibration-known {code, X_r, current in mA and the rises of EN and DONE, at tt} -body {
    set data [plots::calibration_data [run_folder whole $whole_files]]
    concat [dict get $data time_us] [dict get $data code] [dict get $data xr_v] [dict get $data pair_ma] \
        [dict get $data enable_us] [dict get $data done_us]
} -match near -result {0 1 2 3 0 16 22 17 1.6 0.9 0.95 1.38 0 1.2 0.96 0.96 0.5 2.5}

test calibration-missing {a run folder without the whole bench fails} -body {
    plots::calibration_data [run_folder whole_missing {spec/whole/tt/whole.sp plots_whole.sp}]
} -returnCodes error -match glob -result {cannot read */spec/whole/tt/whole.txt}

# compression
test compression-known {input and output power where the gain has fallen 1 dB} -body {
    plots::compression_point [plots::read_compression [file join $cases plots_compression_known.txt]]
} -match near -result {-21.0 -7.0}

test compression-flat {a gain that never falls 1 dB fails} -body {
    plots::compression_point [plots::read_compression [file join $cases plots_compression_flat.txt]]
} -returnCodes error -result {the model's gain never falls 1 dB below that of its first row}

test compression-garbled {a row with a field missing fails} -body {
    plots::read_compression [file join $cases plots_compression_garbled.txt]
} -returnCodes error -match glob -result {*line 3: 2 fields, not 3}

test compression-no-header {a file without its header fails} -body {
    plots::read_compression [file join $cases plots_compression_no_header.txt]
} -returnCodes error -match glob -result {*the first line is not a # header}

test compression-order {an input power that does not rise fails} -body {
    plots::read_compression [file join $cases plots_compression_order.txt]
} -returnCodes error -match glob -result {*input power -28 dBm does not rise}

# the script, with gnuplot
test main-compression {a picture from the model's rows} -body {
    set out [run_folder model {spec/model/tt/compression.txt plots_compression_known.txt}]
    set doc [file join $scratch doc_model]
    file mkdir $doc
    set status [plots::main [list -run test -doc $doc -work [file join $scratch work] -only model_compression $out]]
    set channel [open [file join $doc model_compression.png] rb]
    set signature [read $channel 8]
    close $channel
    list $status [expr {$signature eq "\x89PNG\r\n\x1a\n"}]
} -result {0 1} -output "*model_compression.png\n" -match glob

test main-missing-noise {a missing file stops the script with no picture} -body {
    set out [noise_folder main_noise plots_noise_known.txt plots_noise_known.txt plots_noise_flat.txt "" plots_noise_known.txt]
    set doc [file join $scratch doc_noise]
    file mkdir $doc
    list [plots::main [list -run test -doc $doc -work [file join $scratch work] -only nf $out]] [glob -nocomplain -directory $doc *]
} -result {1 {}} -errorOutput "error: nf: cannot read *ff_cold/noise.txt\n" -match glob

test main-no-run {a picture without a run name is refused} -body {
    plots::main [list -only nf [file join $scratch main_noise]]
} -result 2 -errorOutput "usage: *" -match glob

cleanupTests
file delete -force $scratch
