# Tests of the model parameter code

package require tcltest
namespace import ::tcltest::test
set here [file dirname [info script]]
source [file join $here .. scripts model_params.tcl]
source [file join $here .. benches model_blocks.tcl]
set cases [file join $here cases model_params]
file mkdir [file join $here .. build tests]
::tcltest::configure -tmpdir [file join $here .. build tests]

proc case {name} {
    return [file join $::cases $name]
}

proc rounded {values} {
    set result {}
    foreach value $values {
        lappend result [format %.6g $value]
    }
    return $result
}

# Core terms: known answers
set core_names {test_current_a span_v test_c1_s test_c2_s test_c1_low_s unit_c2_s pedestal_c1_s}

test core-cap "C1 from the test current and its ramp time" -body {
    rounded [dict get [model_params::core_terms [model_params::read_figures [case core.log] $core_names]] cap]
} -result 3e-12

test core-ratio "C2/C1 is the ramp time on C2 over that on C1" -body {
    rounded [dict get [model_params::core_terms [model_params::read_figures [case core.log] $core_names]] cap_ratio]
} -result 1.025

test core-ratio-swapped "swapping the capacitors inverts the ratio" -body {
    set figures [model_params::read_figures [case core.log] $core_names]
    dict set figures test_c1_s 2.46e-6
    dict set figures test_c2_s 2.4e-6
    rounded [dict get [model_params::core_terms $figures] cap_ratio]
} -result 0.97561

test core-iref "the unit is faster than the test current by its ratio" -body {
    rounded [dict get [model_params::core_terms [model_params::read_figures [case core.log] $core_names]] iref]
} -result 5.1e-07

test core-pedestal "a quarter of the test current over a 0.51 uA unit" -body {
    rounded [dict get [model_params::core_terms [model_params::read_figures [case core.log] $core_names]] pedestal_lsb]
} -result 15.6863

test core-negative "a failed ramp time is refused" -body {
    set figures [model_params::read_figures [case core.log] $core_names]
    dict set figures unit_c2_s -1
    model_params::core_terms $figures
} -returnCodes error -match glob -result "*unit_c2_s must be a positive number*"

test core-lacking "a missing figure is refused" -body {
    model_params::core_terms [dict create test_current_a 5e-7]
} -returnCodes error -match glob -result "*lack span_v*"

# Copy terms: known answers
test ramp-delay "a 1 mV offset on a 6.5 us a volt ramp takes 6.5 ns off the delay" -body {
    format %.4g [model_params::ramp_delay 50e-9 1e-3 6.5e-6]
} -result 4.35e-08

test ramp-delay-sign "a negative offset adds to the delay" -body {
    format %.4g [model_params::ramp_delay 50e-9 -1e-3 6.5e-6]
} -result 5.65e-08

test ramp-delay-falling "a ramp that falls is refused" -body {
    model_params::ramp_delay 50e-9 1e-3 -6.5e-6
} -returnCodes error -match glob -result "the ramp must rise*"

test ramp-delay-garbled "a word for a delay is refused" -body {
    model_params::ramp_delay fast 1e-3 6.5e-6
} -returnCodes error -match glob -result "not a number*"

proc copy_case {name} {
    set levels {}
    set copies {}
    foreach level [model_params::read_series [case $name] level_ua 5] copy [model_params::read_series [case $name] copy_ua 5] {
        lappend levels [expr {$level * 1e-6}]
        lappend copies [expr {$copy * 1e-6}]
    }
    return [model_params::copy_terms $levels $copies 0.125e-6 [expr {0.5e-6 / 64}]]
}

test copy-gain "the gain through the end points" -body {
    rounded [dict get [copy_case copy.log] copy_gain]
} -result 0.9375

test copy-errors "the errors after the gain, with their signs" -body {
    set terms [copy_case copy.log]
    set errors {}
    foreach index {0 1 2 3 4} {
        lappend errors [format %.4f [dict get $terms copy_error_$index]]
    }
    set errors
} -result {-4.0000 2.0000 -5.0000 -4.5000 -4.0000}

test copy-pedestal "without the deck's pedestal the dark copy sits 16 LSB higher" -body {
    set terms [model_params::copy_terms {0 2e-6} {0.125e-6 2e-6} 0 [expr {0.5e-6 / 64}]]
    format %.4f [dict get $terms copy_error_0]
} -result 16.0000

test copy-unequal "unequal lists are refused" -body {
    model_params::copy_terms {0 1e-6 2e-6} {0 1e-6} 0 1e-8
} -returnCodes error -match glob -result "*differ*"

test copy-falling "levels that fall are refused" -body {
    model_params::copy_terms {2e-6 0} {2e-6 0} 0 1e-8
} -returnCodes error -match glob -result "*rise*"

test copy-garbled "a word for a copy is refused" -body {
    model_params::copy_terms {0 2e-6} {0 two} 0 1e-8
} -returnCodes error -match glob -result "*not a number*"

test copy-short "a copy log with a level missing is refused" -body {
    model_params::read_series [case copy_short.log] copy_ua 5
} -returnCodes error -match glob -result "*printed 4 times*"

# Reset time: the shortest pulse wherever it stands
test reset-log "the shortest pulse of a residue log" -body {
    model_params::reset_time [model_params::read_series [case residue.log] reset_pulse] 8
} -result 2.95e-08

test reset-first "the shortest pulse stands first" -body {
    model_params::reset_time {2.9e-08 3.1e-08 3.0e-08} 3
} -result 2.9e-08

test reset-last "the shortest pulse stands last" -body {
    model_params::reset_time {3.1e-08 3.0e-08 2.9e-08} 3
} -result 2.9e-08

test reset-few "too few pulses are refused" -body {
    model_params::reset_time {3.1e-08 3.0e-08} 3
} -returnCodes error -match glob -result "*fewer than 3*"

test reset-garbled "a negative pulse is refused" -body {
    model_params::reset_time {3.1e-08 -1 3.0e-08} 3
} -returnCodes error -match glob -result "*positive number*"

# Offset
test offset-middle "the middle of the two trips" -body {
    format %.5f [model_params::offset 0.0016 -0.0021]
} -result -0.00025

test offset-order "a rising trip below the falling one is refused" -body {
    model_params::offset -0.0021 0.0016
} -returnCodes error -match glob -result "*lies below*"

# Reading logs
test log-delays "delays are read as printed" -body {
    dict get [model_params::read_figures [case core.log] {delay_0 delay_0p75}] delay_0p75
} -result 4.83e-08

test log-absent "a missing log is refused" -body {
    model_params::read_figures [case absent.log] delay_0
} -returnCodes error -match glob -result "*no run log*"

test log-gap "a missing figure is refused" -body {
    model_params::read_figures [case core_gap.log] {delay_0 delay_0p3}
} -returnCodes error -match glob -result "*no line delay_0p3 = value*"

test log-garbled "a value with a unit after it is refused" -body {
    model_params::read_figures [case core_garbled.log] test_c1_s
} -returnCodes error -match glob -result "*not a number*"

test log-nan "nan is refused" -body {
    model_params::read_figures [case core_nan.log] unit_c2_s
} -returnCodes error -match glob -result "*not a number*"

test log-twice "a figure printed twice is refused" -body {
    model_params::read_figures [case core_twice.log] delay_0p1
} -returnCodes error -match glob -result "*printed 2 times*"

test log-aborted "an aborted simulation fails the whole log" -body {
    model_params::read_figures [case core_aborted.log] delay_0
} -returnCodes error -match glob -result "*aborted*"

test log-error "an error line fails the whole log" -body {
    model_params::read_figures [case core_error.log] delay_0
} -returnCodes error -match glob -result "*Error: measure*"

# Parameter file
test params-round-trip "a written file reads back with every key" -body {
    set params [model_params::read_file [case good.params]]
    set path [file join [::tcltest::temporaryDirectory] round.params]
    set stream [open $path w]
    puts $stream [model_params::format $params]
    close $stream
    expr {[model_params::read_file $path] eq $params}
} -result 1

test params-missing "a missing key is refused" -body {
    model_params::read_file [case missing.params]
} -returnCodes error -match glob -result "*d_reset is missing*"

test params-garbled "a dash for a value is refused" -body {
    model_params::read_file [case garbled.params]
} -returnCodes error -match glob -result "*noise_v is not a number*"

test params-extra "an unknown key is refused" -body {
    set params [model_params::read_file [case good.params]]
    dict set params gain 2
    model_params::check $params
} -returnCodes error -match glob -result "*unknown parameter gain*"

# Decks written from the benches
set decks [file join [::tcltest::temporaryDirectory] decks]
foreach run $model_blocks::runs {
    lassign $run name bench preamble appendix
    model_blocks::write_deck [file join $decks $name] $name $bench $preamble $appendix /corner.spice /cells.spice
}

proc deck_text {name} {
    set stream [open [file join $::decks $name run.sp]]
    set text [read $stream]
    close $stream
    return $text
}

test decks-cells "every deck takes its cells from the netlist alone" -body {
    set found {}
    foreach run $model_blocks::runs {
        set includes [regexp -all -inline -line {^\.include .*$} [deck_text [lindex $run 0]]]
        lappend found [expr {$includes eq {{.include "/corner.spice"} {.include "/cells.spice"}}}]
    }
    set found
} -result {1 1 1 1}

test decks-one-pass "the residue deck runs once" -body {
    regexp -line {^set no_step_check$} [deck_text residue]
} -result 1

test decks-appendix "the reset pulses are timed before the residue deck ends" -body {
    set text [deck_text residue]
    set appendix [string first "reset_pulse" $text]
    set end [lindex [regexp -all -indices -inline -line {^\.end$} $text] end 0]
    expr {$appendix > 0 && $appendix < $end}
} -result 1

test decks-one-thread "each run folder sets one thread" -body {
    set stream [open [file join $decks core .spiceinit]]
    set text [read $stream]
    close $stream
    regexp -line {^set num_threads=1$} $text
} -result 1

test measure-no-header "a missing header fails before any run" -body {
    model_blocks::measure [case absent.spice] [case absent.spice] [::tcltest::temporaryDirectory]
} -returnCodes error -match glob -result "*cannot read*"

# Summary line
file delete -force [file join [::tcltest::temporaryDirectory] decks] [file join [::tcltest::temporaryDirectory] round.params]
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
