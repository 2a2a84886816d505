#!/usr/bin/env tclsh
# noise shares of the pair, the drain tanks and the later stages, from rf runs on the extracted core

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools summary.tcl]
cd $root

set corners {tt ss_cold ss_hot ff_cold ff_hot}
set names {nf_db noise_pair_pct noise_tanks_pct noise_later_pct noise_rest_pct noise_m3_pct noise_m4_pct noise_m5_pct noise_m6_pct noise_rd_pct}
set rows {}
# signoff sim exits non-zero where a row is missed, so the run is judged by its summary lines
catch {exec signoff sim signoff/jolcg.toml rf --corner [join $corners ,] --samples 0 -j 2 --out build/noise_shares 2>@1} output
foreach corner $corners {
    set figures [summary::figures $output rf $corner]
    set row [list $corner]
    foreach name $names {
        lappend row [summary::figure $figures $name]
    }
    lappend rows $row
}

puts "# written by make noise-shares: signoff sim signoff/jolcg.toml rf --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0, extracted core with the route loads"
puts "# shares of the output noise power at 3.7 GHz, in percent; the extracted devices are grouped by the nets that they connect"
puts "# m3 to rd split the later stages: m3 with its diode and r3, m4 with r4, m5 with its diode and r5, m6 with r6, and the drain resistors"
puts "corner [join $names { }]"
foreach row $rows {
    puts [join $row " "]
}
