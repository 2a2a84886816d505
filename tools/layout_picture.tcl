# a picture of a GDS layout, drawn by Magic from LAYOUT_GDS into LAYOUT_PICTURE (png), LAYOUT_WIDTH pixels wide,
# with the matched rows of LAYOUT_PLACES labelled and a scale bar below, both drawn by gnuplot
# Magic's plot is blank without a display, so this runs under a virtual one (xvfb-run) with Tk loaded.

proc picture_fail {message} {
    puts stderr "layout_picture: $message"
    exit 1
}

foreach name {LAYOUT_GDS LAYOUT_PICTURE LAYOUT_PLACES} {
    if {![info exists env($name)]} {
        picture_fail "$name is not set"
    }
}
set gds $env(LAYOUT_GDS)
set picture $env(LAYOUT_PICTURE)
set width [expr {[info exists env(LAYOUT_WIDTH)] ? $env(LAYOUT_WIDTH) : 800}]
foreach path [list $gds $env(LAYOUT_PLACES)] {
    if {![file isfile $path]} {
        picture_fail "$path is missing"
    }
}
if {[catch {package present Tk}]} {
    picture_fail "Tk is not loaded: run Magic with a display, e.g. magic -d XR under xvfb-run"
}

# places: one line "cell x1 y1 x2 y2" and lines "rows {label} x1 y1 x2 y2", in um
set channel [open $env(LAYOUT_PLACES)]
set rows {}
set cell {}
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq ""} {
        continue
    }
    if {[catch {llength $line} count] || [lindex $line 0] ni {cell rows} || $count != ([lindex $line 0] eq "cell" ? 5 : 6)} {
        picture_fail "unreadable line in $env(LAYOUT_PLACES): $line"
    }
    foreach value [lrange $line end-3 end] {
        if {![string is double -strict $value]} {
            picture_fail "unreadable line in $env(LAYOUT_PLACES): $line"
        }
    }
    if {[lindex $line 0] eq "cell"} {
        set cell [lrange $line 1 end]
    } else {
        lappend rows [lrange $line 1 end]
    }
}
close $channel
if {$cell eq "" || [llength $rows] == 0} {
    picture_fail "$env(LAYOUT_PLACES) names no cell or no rows"
}

# every level, with the mim capacitors left out so that the metal below them shows
gds read $gds
load [file rootname [file tail $gds]]
select top cell
expand
set bounds [lmap value [box values] {magic::i2u $value}]
set pnm [file join [file dirname $gds] [file rootname [file tail $picture]].pnm]
set plain [file join [file dirname $gds] [file rootname [file tail $picture]]_plain.png]
file delete $pnm
plot pnm $pnm $width "*,-mimcap,-mimcc"
if {![file isfile $pnm]} {
    picture_fail "Magic wrote no $pnm"
}

# a blank plot is one colour, so a grid of samples must show several
set image [image create photo -file $pnm]
set colours {}
for {set x 0} {$x < [image width $image]} {incr x 20} {
    for {set y 0} {$y < [image height $image]} {incr y 20} {
        dict set colours [$image get $x $y] 1
    }
}
if {[dict size $colours] < 4} {
    picture_fail "the plot of $gds is blank"
}
$image write $plain -format png
file delete $pnm

# labels and scale bar: the plot fills the cell's bounds, with a band below for the bar
lassign $bounds left bottom right top
set pixels_x [image width $image]
set pixels_y [image height $image]
set band 16.0
set script [file join [file dirname $gds] [file rootname [file tail $picture]].gp]
set out [open $script w]
puts $out "set terminal pngcairo size $pixels_x,[expr {int($pixels_y * ($top - $bottom + $band) / ($top - $bottom))}] font 'sans,11'"
puts $out "set output '$picture'"
puts $out "set margins 0,0,0,0"
puts $out "unset border; unset tics; unset key"
puts $out "set xrange \[$left:$right\]"
puts $out "set yrange \[[expr {$bottom - $band}]:$top\]"
set number 1
foreach row $rows {
    lassign $row label x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    puts $out "set object $number rectangle from $x1,$y1 to $x2,$y2 front fillstyle empty border lc rgb 'red' lw 2"
    puts $out "set label $number '$label' at [expr {$x1 - 3.0}],$y right front boxed textcolor rgb 'black'"
    incr number
}
puts $out "set style textbox opaque fillcolor rgb 'white' border lc rgb 'red'"
set bar_left [expr {$right - 50.0}]
puts $out "set arrow 1 from $bar_left,[expr {$bottom - $band / 2.0}] to [expr {$bar_left + 20.0}],[expr {$bottom - $band / 2.0}] nohead lw 4 lc rgb 'black' front"
puts $out "set label $number '20 um' at [expr {$bar_left + 22.0}],[expr {$bottom - $band / 2.0}] left front"
puts $out "plot '$plain' binary filetype=png dx=[expr {($right - $left) / $pixels_x}] dy=[expr {($top - $bottom) / $pixels_y}] origin=($left,$bottom) with rgbimage"
close $out
if {[catch {exec gnuplot $script 2>@1} message]} {
    picture_fail "gnuplot: $message"
}
file delete $plain $script
quit -noprompt
