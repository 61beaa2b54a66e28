# tafslope model parameters

namespace eval model_params {
    # Keys of the parameter file, in the order written
    # cap and iref are C1 and the unit current at the corner (F, A). The copy errors are in LSB
    # of the input (Iref/64 of the bench's 0.5 uA) at 0 to 4 Iref, after the copy gain and
    # without the pedestal. Delays are in seconds and offset_v and noise_v in volts at the
    # capacitors.
    variable keys {
        gain_12 gain_21 cap_ratio iref cap pedestal_lsb copy_gain
        copy_error_0 copy_error_1 copy_error_2 copy_error_3 copy_error_4
        delay_0 delay_0p1 delay_0p3 delay_0p75 offset_v noise_v d_reset
    }
}

# Plain decimal number, so nan, inf and hexadecimal are refused
proc model_params::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc model_params::read_text {path} {
    if {![file readable $path]} {
        error "no run log at $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream

    # Refuse a run that ngspice aborted or flagged
    if {[regexp -line {^(Error.*|.*simulation\(s\) aborted.*)$} $text line]} {
        error "[file tail [file dirname $path]]: $line"
    }
    return $text
}

# All values printed as "name = value" in a log, in order
proc model_params::read_series {path name {count {}}} {
    if {![regexp {^\w+$} $name]} {
        error "not a figure name: '$name'"
    }
    set text [read_text $path]
    set values {}
    foreach {all value} [regexp -all -inline -line "^$name\\s*=(.*)$" $text] {
        set value [string trim $value]
        if {![is_number $value]} {
            error "$name is not a number in $path: '$value'"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "no line $name = value in $path"
    }
    if {$count ne "" && [llength $values] != $count} {
        error "$name is printed [llength $values] times in $path, not $count"
    }
    return $values
}

# One value for each name, each printed exactly once
proc model_params::read_figures {path names} {
    set figures [dict create]
    foreach name $names {
        dict set figures $name [lindex [read_series $path $name 1] 0]
    }
    return $figures
}

# Capacitance, ratio, unit current and pedestal from the timed ramps of the core deck
# Each ramp is timed across the same levels as its test-current ramp on the same
# capacitor, so the voltage dependence of the node capacitance cancels.
proc model_params::core_terms {figures} {
    foreach name {test_current_a span_v test_c1_s test_c2_s test_c1_low_s unit_c2_s pedestal_c1_s} {
        if {![dict exists $figures $name]} {
            error "core figures lack $name"
        }
        set value [dict get $figures $name]
        if {![is_number $value] || $value <= 0} {
            error "$name must be a positive number, not '$value'"
        }
        set $name $value
    }
    set cap [expr {$test_current_a * $test_c1_s / $span_v}]
    set iref [expr {$test_current_a * $test_c2_s / $unit_c2_s}]
    set pedestal [expr {$test_current_a * $test_c1_low_s / $pedestal_c1_s}]
    return [dict create \
        cap $cap \
        cap_ratio [expr {$test_c2_s / $test_c1_s}] \
        iref $iref \
        pedestal_lsb [expr {64.0 * $pedestal / $iref}]]
}

# Comparator delay behind the static offset: the raw delay runs from C2 reaching C1
# to cmp rising while C2 ramps, so it holds the offset's share, offset times the
# ramp's seconds a volt, which the model adds on its own
proc model_params::ramp_delay {raw offset seconds_per_volt} {
    foreach value [list $raw $offset $seconds_per_volt] {
        if {![is_number $value]} {
            error "not a number: '$value'"
        }
    }
    if {$seconds_per_volt <= 0} {
        error "the ramp must rise, not take $seconds_per_volt s a volt"
    }
    return [expr {$raw - $offset * $seconds_per_volt}]
}

# Copy gain through the end points, and the error left at each level in LSB
# The copy deck adds its own fixed pedestal to every level, so that is taken off first.
proc model_params::copy_terms {levels copies pedestal lsb} {
    set count [llength $levels]
    if {$count != [llength $copies]} {
        error "levels and copies differ in number ($count and [llength $copies])"
    }
    if {$count < 2} {
        error "a copy gain needs two levels or more, not $count"
    }
    foreach value [concat $levels $copies [list $pedestal $lsb]] {
        if {![is_number $value]} {
            error "not a number: '$value'"
        }
    }
    if {$lsb <= 0} {
        error "the LSB must be positive, not $lsb"
    }
    set span [expr {double([lindex $levels end]) - [lindex $levels 0]}]
    if {$span <= 0} {
        error "the levels must rise from first to last"
    }
    set gain [expr {([lindex $copies end] - [lindex $copies 0]) / $span}]
    set terms [dict create copy_gain $gain]
    set index 0
    foreach level $levels copy $copies {
        dict set terms copy_error_$index [expr {($copy - $pedestal - $gain * $level) / $lsb}]
        incr index
    }
    return $terms
}

# Reset time as the shortest reset pulse, from a run with enough of them
proc model_params::reset_time {widths least} {
    if {[llength $widths] < $least} {
        error "[llength $widths] reset pulses, fewer than $least"
    }
    set shortest {}
    foreach width $widths {
        if {![is_number $width] || $width <= 0} {
            error "a reset pulse must be a positive number, not '$width'"
        }
        if {$shortest eq "" || $width < $shortest} {
            set shortest $width
        }
    }
    return $shortest
}

# Comparator offset as the middle of the rising and falling trips
proc model_params::offset {rise fall} {
    foreach value [list $rise $fall] {
        if {![is_number $value]} {
            error "not a number: '$value'"
        }
    }
    if {$rise < $fall} {
        error "the rising trip ($rise V) lies below the falling one ($fall V)"
    }
    return [expr {($rise + $fall) / 2.0}]
}

# Check a parameter dict against the keys: all there, nothing more, every value a number
proc model_params::check {params} {
    variable keys
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "parameter $key is missing"
        }
        if {![is_number [dict get $params $key]]} {
            error "parameter $key is not a number: '[dict get $params $key]'"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            error "unknown parameter $key"
        }
    }
    return $params
}

# Parameter lines in key order
proc model_params::format {params} {
    variable keys
    check $params
    set lines {}
    foreach key $keys {
        lappend lines [::format "%s = %.8g" $key [dict get $params $key]]
    }
    return [join $lines \n]
}

# Read a parameter file back into a dict
proc model_params::read_file {path} {
    if {![file readable $path]} {
        error "no parameter file at $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set params [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line all key value]} {
            error "not a key = value line in $path: '$line'"
        }
        if {[dict exists $params $key]} {
            error "$key is given twice in $path"
        }
        dict set params $key $value
    }
    return [check $params]
}
