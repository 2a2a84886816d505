# figures of one bench run, from the summary line that signoff sim prints

namespace eval summary {}

# a line such as "rf tt: code=10, s21_min_db=21.589" gives {code 10 s21_min_db 21.589}
proc summary::figures {text bench corner} {
    set pattern "^[regsub -all {\W} $bench {\\&}] [regsub -all {\W} $corner {\\&}]: (.*)$"
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern [string trim $line] -> body]} {
            lappend found $body
        }
    }
    if {[llength $found] != 1} {
        error "expected one summary line of $bench at $corner, found [llength $found]"
    }
    set figures [dict create]
    foreach pair [split [lindex $found 0] ,] {
        set pair [string trim $pair]
        if {![regexp {^(\w+)=(\S+)$} $pair -> name value] || ![string is double -strict $value]} {
            error "unreadable figure '$pair' in the summary of $bench at $corner"
        }
        if {[dict exists $figures $name]} {
            error "figure $name is printed twice in the summary of $bench at $corner"
        }
        dict set figures $name $value
    }
    return $figures
}

# the figure, or an error when the run did not print it
proc summary::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the run printed no $name"
    }
    return [dict get $figures $name]
}
