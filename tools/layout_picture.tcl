# a picture of a GDS layout, drawn by Magic from LAYOUT_GDS into LAYOUT_PICTURE (png), LAYOUT_WIDTH pixels wide
# Magic's plot is blank without a display, so this runs under a virtual one (xvfb-run) with Tk loaded.

proc picture_fail {message} {
    puts stderr "layout_picture: $message"
    exit 1
}

foreach name {LAYOUT_GDS LAYOUT_PICTURE} {
    if {![info exists env($name)]} {
        picture_fail "$name is not set"
    }
}
set gds $env(LAYOUT_GDS)
set picture $env(LAYOUT_PICTURE)
set width [expr {[info exists env(LAYOUT_WIDTH)] ? $env(LAYOUT_WIDTH) : 800}]
if {![file isfile $gds]} {
    picture_fail "$gds is missing"
}
if {[catch {package present Tk}]} {
    picture_fail "Tk is not loaded: run Magic with a display, e.g. magic -d XR under xvfb-run"
}

# every level, with the mim capacitors left out so that the metal below them shows
gds read $gds
load [file rootname [file tail $gds]]
select top cell
expand
set pnm [file join [file dirname $gds] [file rootname [file tail $picture]].pnm]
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
$image write $picture -format png
file delete $pnm
quit -noprompt
