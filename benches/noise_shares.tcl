#!/usr/bin/env tclsh
# noise shares of the pair, the drain tanks and the later stages, from rf runs on the schematic core

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools summary.tcl]
cd $root

# the extracted core is flat, so only the schematic's device names fall into the groups
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set names {nf_db noise_pair_pct noise_tanks_pct noise_later_pct noise_rest_pct}
set rows {}
foreach corner $corners {
    # signoff sim exits non-zero where a row is missed, so the run is judged by its summary line
    catch {exec signoff sim signoff/jolcg.toml rf --corner $corner --samples 0 --schematic 2>@1} output
    set figures [summary::figures $output rf $corner]
    set row [list $corner]
    foreach name $names {
        lappend row [summary::figure $figures $name]
    }
    lappend rows $row
}

puts "# written by make noise-shares: signoff sim signoff/jolcg.toml rf --schematic --samples 0, schematic core with estimated wire loads"
puts "# the coils are those chosen on the extracted core, so the schematic's tanks sit higher in frequency and its nf differs from the extracted one"
puts "# shares of the output noise power at 3.7 GHz, in percent"
puts "corner [join $names { }]"
foreach row $rows {
    puts [join $row " "]
}
