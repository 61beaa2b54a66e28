# tafslope endpoint-fit code error

namespace eval code_error {}

# Largest distance in LSB of a code from the line through the first and last points
proc code_error::endpoint {levels codes} {
    set count [llength $levels]
    if {$count != [llength $codes]} {
        error "levels and codes differ in number ($count and [llength $codes])"
    }
    if {$count < 3} {
        error "an endpoint fit needs three points or more, not $count"
    }
    foreach value [concat $levels $codes] {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
    }
    set first [lindex $levels 0]
    set last [lindex $levels end]
    if {$first == $last} {
        error "the first and last levels are equal"
    }
    set slope [expr {double([lindex $codes end] - [lindex $codes 0]) / ($last - $first)}]
    set worst 0.0
    foreach level $levels code $codes {
        set error [expr {$code - ([lindex $codes 0] + $slope * ($level - $first))}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# Largest code shift between two conversions of the same levels
proc code_error::largest_shift {reference codes} {
    if {[llength $reference] == 0 || [llength $reference] != [llength $codes]} {
        error "the reference has [llength $reference] codes and the shifted run [llength $codes]"
    }
    set largest 0
    foreach base $reference code $codes {
        if {![string is integer -strict $base] || ![string is integer -strict $code]} {
            error "not a code: '$base' or '$code'"
        }
        set largest [expr {max($largest, abs($code - $base))}]
    }
    return $largest
}

# Collect name_N = value lines of one run log into a dict of lists indexed by N
proc code_error::read_log {path} {
    if {![file readable $path]} {
        error "no run log at $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set found [dict create level {} code {} done {}]
    foreach {all name index value} [regexp -all -inline -line {^(level|code|done)_(\d+)\s*=\s*(\S*)\s*$} $text] {
        if {[dict exists $found $name $index]} {
            error "$name\_$index is printed twice"
        }
        dict set found $name $index $value
    }
    set columns {}
    foreach name {level code done} {
        set values {}
        set indices [lsort -integer [dict keys [dict get $found $name]]]
        if {[llength $indices] == 0} {
            error "no line ${name}_N = value in $path"
        }
        for {set index 0} {$index < [llength $indices]} {incr index} {
            if {[lindex $indices $index] != $index} {
                error "${name}_$index is missing in $path"
            }
            lappend values [dict get $found $name $index]
        }
        dict set columns $name $values
    }
    set count [llength [dict get $columns level]]
    foreach name {code done} {
        if {[llength [dict get $columns $name]] != $count} {
            error "$count levels but [llength [dict get $columns $name]] ${name}s in $path"
        }
    }
    foreach value [dict get $columns done] index [lsearch -all [dict get $columns done] *] {
        if {![string is double -strict $value] || $value != 1} {
            error "conversion $index did not finish (done_$index = $value)"
        }
    }
    return $columns
}

# Print the figure for one run log
if {[info exists argv0] && [file tail $argv0] eq "code_error.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh code_error.tcl RUN_LOG"
        exit 2
    }
    if {[catch {
        set columns [code_error::read_log [lindex $argv 0]]
        set worst [code_error::endpoint [dict get $columns level] [dict get $columns code]]
    } message]} {
        puts stderr "code_error: $message"
        exit 1
    }
    puts [format "code_error_lsb = %.4f" [expr {abs($worst)}]]
    puts [format "code_error_signed_lsb = %.4f" $worst]
}
