# tafslope linearity from a model sweep

namespace eval linearity {}

# Read a sweep file of "input_lsb code cycles" lines into a dict of three lists
proc linearity::read_sweep {path} {
    if {![file readable $path]} {
        error "no sweep file at $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream

    set inputs {}
    set codes {}
    set cycles {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} words] || $words != 3} {
            error "line $number of $path is not input, code and cycles: '$line'"
        }
        lassign $line input code count
        if {![string is double -strict $input]} {
            error "line $number of $path: input '$input' is not a number"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "line $number of $path: code '$code' is not 0 to 255"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "line $number of $path: cycles '$count' is not a positive count"
        }
        lappend inputs $input
        lappend codes $code
        lappend cycles $count
    }
    if {[llength $inputs] == 0} {
        error "no conversions in $path"
    }
    return [dict create inputs $inputs codes $codes cycles $cycles]
}

# DNL, INL and missing codes by code density over an evenly stepped input sweep.
# Each conversion stands for one input step, so a code's width is its count times
# the step, and the transition into code k lies below every conversion under k.
proc linearity::figures {inputs codes} {
    set count [llength $inputs]
    if {$count != [llength $codes]} {
        error "inputs and codes differ in number ($count and [llength $codes])"
    }
    if {$count < 3} {
        error "a sweep needs three conversions or more, not $count"
    }
    foreach value $inputs {
        if {![string is double -strict $value]} {
            error "input '$value' is not a number"
        }
    }
    foreach value $codes {
        if {![string is integer -strict $value] || $value < 0 || $value > 255} {
            error "code '$value' is not 0 to 255"
        }
    }

    # Check the even step
    set first_input [lindex $inputs 0]
    set step [expr {double([lindex $inputs end] - $first_input) / ($count - 1)}]
    if {$step <= 0} {
        error "the inputs do not rise"
    }
    for {set index 1} {$index < $count} {incr index} {
        set difference [expr {[lindex $inputs $index] - [lindex $inputs [expr {$index - 1}]]}]
        if {abs($difference - $step) > 1e-3 * $step} {
            error "input step [lindex $inputs $index] is uneven, the mean step is $step"
        }
    }

    # Count each code
    for {set code 0} {$code < 256} {incr code} {
        set hits($code) 0
    }
    foreach code $codes {
        incr hits($code)
    }
    set lowest [tcl::mathfunc::min {*}$codes]
    set highest [tcl::mathfunc::max {*}$codes]

    # A code never produced between the lowest and highest codes is missing
    set missing 0
    for {set code [expr {max($lowest + 1, 1)}]} {$code <= min($highest - 1, 254)} {incr code} {
        if {$hits($code) == 0} {
            incr missing
        }
    }

    # Fit the codes whose transitions both lie one LSB or more inside the sweep. A
    # noisy converter gives a stray code at either end, whose transition the sweep
    # never crossed, and that transition would tilt the endpoint fit.
    set margin [expr {int(ceil(1.0 / $step - 1e-9))}]
    set below 0
    set bottom -1
    for {set code 0} {$code < 255} {incr code} {
        if {$code >= 1 && $below >= $margin} {
            set bottom $code
            break
        }
        incr below $hits($code)
    }
    set above 0
    set top -1
    for {set code 255} {$code > 0} {incr code -1} {
        if {$code <= 254 && $above >= $margin} {
            set top $code
            break
        }
        incr above $hits($code)
    }
    if {$bottom < 0 || $top < $bottom + 1} {
        error "the sweep crosses fewer than two whole codes ($lowest to $highest)"
    }

    # Transition levels, bottom to top + 1
    set below 0
    for {set code 0} {$code < $bottom} {incr code} {
        incr below $hits($code)
    }
    for {set code $bottom} {$code <= $top + 1} {incr code} {
        set transition($code) [expr {$first_input - $step / 2.0 + $step * $below}]
        incr below $hits($code)
    }

    # Endpoint fit
    set width [expr {($transition([expr {$top + 1}]) - $transition($bottom)) / ($top + 1 - $bottom)}]
    set dnl 0.0
    set dnl_code $bottom
    set dnl_curve {}
    for {set code $bottom} {$code <= $top} {incr code} {
        set value [expr {$hits($code) * $step / $width - 1.0}]
        lappend dnl_curve $code $value
        if {abs($value) > abs($dnl)} {
            set dnl $value
            set dnl_code $code
        }
    }
    set inl 0.0
    set inl_code $bottom
    set inl_curve {}
    for {set code $bottom} {$code <= $top + 1} {incr code} {
        set value [expr {($transition($code) - $transition($bottom)) / $width - ($code - $bottom)}]
        lappend inl_curve $code $value
        if {abs($value) > abs($inl)} {
            set inl $value
            set inl_code $code
        }
    }
    return [dict create dnl $dnl dnl_code $dnl_code inl $inl inl_code $inl_code \
        missing $missing bottom $bottom top $top width $width \
        dnl_curve $dnl_curve inl_curve $inl_curve]
}

# Longest conversion in clock cycles
proc linearity::cycles_max {cycles} {
    if {[llength $cycles] == 0} {
        error "no cycle counts"
    }
    set longest 0
    foreach value $cycles {
        if {![string is integer -strict $value] || $value < 1} {
            error "cycles '$value' is not a positive count"
        }
        set longest [expr {max($longest, $value)}]
    }
    return $longest
}

# Figures of one sweep file as name = value lines
proc linearity::report {path} {
    set sweep [read_sweep $path]
    set result [figures [dict get $sweep inputs] [dict get $sweep codes]]
    set longest [cycles_max [dict get $sweep cycles]]
    set lines {}
    lappend lines "conversions = [llength [dict get $sweep codes]]"
    lappend lines "codes_fitted = [expr {[dict get $result top] - [dict get $result bottom] + 1}]"
    lappend lines [format "dnl_lsb = %.4f" [expr {abs([dict get $result dnl])}]]
    lappend lines [format "dnl_signed_lsb = %.4f" [dict get $result dnl]]
    lappend lines "dnl_code = [dict get $result dnl_code]"
    lappend lines [format "inl_lsb = %.4f" [expr {abs([dict get $result inl])}]]
    lappend lines [format "inl_signed_lsb = %.4f" [dict get $result inl]]
    lappend lines "inl_code = [dict get $result inl_code]"
    lappend lines "missing_codes = [dict get $result missing]"
    lappend lines "cycles_max = $longest"
    return [join $lines \n]
}

# Print the figures of one sweep file
if {[info exists argv0] && [file tail $argv0] eq "linearity.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh linearity.tcl SWEEP_FILE"
        exit 2
    }
    if {[catch {linearity::report [lindex $argv 0]} text]} {
        puts stderr "linearity: $text"
        exit 1
    }
    puts $text
}
