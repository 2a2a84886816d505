#!/usr/bin/env tclsh
# core_s21, the rf rows and the gm ratio of replica to pair on the core extracted with wire resistance

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools summary.tcl]
source [file join $root tools rc_record.tcl]
cd $root

# signoff sim exits non-zero where a row is missed, so a run is judged by its summary line,
# and a run that prints none stops the record
proc run {config bench corner} {
    catch {exec signoff sim $config $bench --corner $corner --samples 0 2>@1} output
    return [summary::figures $output $bench $corner]
}

set corners {tt ss_cold ss_hot ff_cold ff_hot}
set core_min 7.0
set rf_rows {s21_min_db 7 min s11_max_db -7 max nf_db 6 max mu_min 1 min}

puts "# written by make rc-record: signoff sim benches/core_rc.toml core at each corner, signoff sim benches/jolcg_rc.toml rf at tt and ss_hot,"
puts "# and signoff sim benches/core_c.toml gm_ratio and benches/core_rc.toml gm_ratio at tt, one run each with --samples 0"

puts ""
puts "# core_s21 on the resistance extraction (dB), target at least $core_min"
puts "corner s21_min_db verdict"
foreach corner $corners {
    set value [summary::figure [run benches/core_rc.toml core $corner] s21_min_db]
    puts "$corner $value [rc_record::verdict $value $core_min min]"
}

puts ""
puts "# rf bench on the resistance extraction, each figure against its row in signoff/jolcg.limits.toml"
set headings {corner}
foreach {name bound kind} $rf_rows {
    lappend headings $name [expr {$kind eq "min" ? "at_least_$bound" : "at_most_$bound"}]
}
puts [join $headings " "]
foreach corner {tt ss_hot} {
    set figures [run benches/jolcg_rc.toml rf $corner]
    set row [list $corner]
    foreach {name bound kind} $rf_rows {
        set value [summary::figure $figures $name]
        lappend row $value [rc_record::verdict $value $bound $kind]
    }
    puts [join $row " "]
}

puts ""
puts "# gm of the pair over that of the replica at one fixed dc bias (benches/gm_ratio.sp, tt), target $rc_record::ratio_target within $rc_record::ratio_tolerance_pct%"
puts "# nfet is m1 over m1r, pfet m2 over m2r, sum (m1 + m2) over (m1r + m2r); each deviation from the target in %"
puts "extraction nfet deviation verdict pfet deviation verdict sum deviation verdict"
foreach {extraction config} {c benches/core_c.toml rc benches/core_rc.toml} {
    set ratios [rc_record::ratios [run $config gm_ratio tt]]
    set row [list $extraction]
    foreach key {nfet pfet sum} {
        set ratio [dict get $ratios $key]
        lappend row [format %.4f $ratio] [format %+.2f [rc_record::deviation_pct $ratio]] [rc_record::ratio_verdict $ratio]
    }
    puts [join $row " "]
}
