# Tests of the linearity figures

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [info script]] .. scripts linearity.tcl]
set cases [file join [file dirname [info script]] cases linearity]
set script [file join [file dirname [info script]] .. scripts linearity.tcl]

# Sweep a transfer curve in steps of 1/16 LSB. Code 10 starts at 0.5 LSB and each
# later code is as wide as its entry in widths (in LSB); the top code holds to the end.
proc sweep {widths {end 0.5}} {
    set edges {}
    set level 0.5
    foreach width $widths {
        lappend edges $level
        set level [expr {$level + $width}]
    }
    lappend edges $level
    set inputs {}
    set codes {}
    set last [expr {$level + $end}]
    for {set index 0} {$index / 16.0 <= $last} {incr index} {
        set input [expr {$index / 16.0}]
        set code 9
        foreach edge $edges {
            if {$input >= $edge} {
                incr code
            }
        }
        lappend inputs $input
        lappend codes $code
    }
    return [list $inputs $codes]
}

proc figures {widths} {
    lassign [sweep $widths] inputs codes
    set result [linearity::figures $inputs $codes]
    return [format "%.4f %.4f %d" [dict get $result dnl] [dict get $result inl] [dict get $result missing]]
}

set ideal [lrepeat 20 1.0]

# Known answers
test ideal "an ideal staircase" -body {
    figures $ideal
} -result "0.0000 0.0000 0"

test double-wide "a code twice as wide, its neighbour missing" -body {
    figures [lreplace $ideal 8 9 2.0 0.0]
} -result "1.0000 1.0000 1"

test double-wide-code "the wide code is the one named" -body {
    lassign [sweep [lreplace $ideal 8 9 2.0 0.0]] inputs codes
    dict get [linearity::figures $inputs $codes] dnl_code
} -result 18

test curves "per-code DNL and INL, with the wide code and the step after it" -body {
    lassign [sweep [lreplace $ideal 8 9 0.5 1.5]] inputs codes
    set result [linearity::figures $inputs $codes]
    set dnl [dict get $result dnl_curve]
    set inl [dict get $result inl_curve]
    format "%d %.4f %.4f %.4f %.4f" [expr {[llength $dnl] / 2}] [dict get $dnl 18] [dict get $dnl 19] \
        [dict get $inl 19] [dict get $inl 20]
} -result "18 -0.5000 0.5000 -0.5000 0.0000"

test half-wide "a code half as wide, its neighbour one and a half" -body {
    figures [lreplace $ideal 8 9 0.5 1.5]
} -result "-0.5000 -0.5000 0"

test gain "a gain of two is removed by the endpoint fit" -body {
    figures [lrepeat 20 2.0]
} -result "0.0000 0.0000 0"

test gain-error "a wide code in a converter of gain two" -body {
    figures [lreplace [lrepeat 20 2.0] 8 9 3.0 1.0]
} -result "0.5000 0.5000 0"

test missing-ends "a missing code counts even at the top" -body {
    lassign [sweep $ideal] inputs codes
    set codes [lmap code $codes {expr {$code == 28 ? 29 : $code}}]
    dict get [linearity::figures $inputs $codes] missing
} -result 1

test stray-end "a stray code below the sweep does not open the fit" -body {
    lassign [sweep $ideal] inputs codes
    lset codes 0 8
    set result [linearity::figures $inputs $codes]
    format "%.4f %.4f %d" [dict get $result dnl] [dict get $result inl] [dict get $result missing]
} -result "0.0000 0.0000 0"

# The worst in either order
test dnl-worst-first "the larger DNL stands first" -body {
    figures [lreplace $ideal 4 6 0.5 1.25 1.25]
} -result "-0.5000 -0.5000 0"

test dnl-worst-last "the larger DNL stands last" -body {
    figures [lreplace $ideal 4 6 1.25 1.25 0.5]
} -result "-0.5000 0.5000 0"

test dnl-positive-first "a positive DNL first keeps its sign" -body {
    figures [lreplace $ideal 4 6 1.5 0.75 0.75]
} -result "0.5000 0.5000 0"

test dnl-positive-last "a positive DNL last keeps its sign" -body {
    figures [lreplace $ideal 4 6 0.75 0.75 1.5]
} -result "0.5000 -0.5000 0"

test inl-worst-first "the larger INL stands first" -body {
    figures [lreplace $ideal 3 6 1.5 0.5 0.75 1.25]
} -result "0.5000 0.5000 0"

test inl-worst-last "the larger INL stands last" -body {
    figures [lreplace $ideal 3 6 0.75 1.25 1.5 0.5]
} -result "0.5000 0.5000 0"

test inl-negative "a negative INL keeps its sign" -body {
    figures [lreplace $ideal 3 6 0.75 1.25 0.5 1.5]
} -result "-0.5000 -0.5000 0"

test cycles-first "the longest conversion stands first" -body {
    linearity::cycles_max {47 40 41}
} -result 47

test cycles-last "the longest conversion stands last" -body {
    linearity::cycles_max {40 41 47}
} -result 47

# Missing and garbled input
test file-good "a whole sweep file gives its columns" -body {
    set sweep [linearity::read_sweep [file join $cases good.txt]]
    list [llength [dict get $sweep codes]] [lindex [dict get $sweep codes] end] [lindex [dict get $sweep cycles] 2]
} -result {25 9 42}

test file-absent "a missing file is refused" -body {
    linearity::read_sweep [file join $cases absent.txt]
} -returnCodes error -match glob -result "*no sweep file*"

test file-empty "a file with no conversions is refused" -body {
    linearity::read_sweep [file join $cases empty.txt]
} -returnCodes error -match glob -result "*no conversions*"

test file-garbled "a word for a code is refused" -body {
    linearity::read_sweep [file join $cases garbled.txt]
} -returnCodes error -match glob -result "*code '3x'*"

test file-short "a line without its cycles is refused" -body {
    linearity::read_sweep [file join $cases short_line.txt]
} -returnCodes error -match glob -result "*not input, code and cycles*"

test file-range "a code above 255 is refused" -body {
    linearity::read_sweep [file join $cases code_range.txt]
} -returnCodes error -match glob -result "*not 0 to 255*"

test uneven "a gap in the sweep is refused" -body {
    set sweep [linearity::read_sweep [file join $cases uneven.txt]]
    linearity::figures [dict get $sweep inputs] [dict get $sweep codes]
} -returnCodes error -match glob -result "*uneven*"

test one-code "a sweep inside one code is refused" -body {
    linearity::figures {0 0.1 0.2 0.3} {5 5 5 5}
} -returnCodes error -match glob -result "*fewer than two whole codes*"

test script-figures "the script prints the figures" -body {
    exec tclsh $script [file join $cases good.txt]
} -match glob -result "*dnl_lsb = 0.0000*inl_lsb = 0.0000*missing_codes = 0*cycles_max = 42*"

test script-garbled "the script fails on a garbled file" -body {
    exec tclsh $script [file join $cases garbled.txt]
} -returnCodes error -match glob -result "*code '3x'*"

test script-absent "the script fails on a missing file" -body {
    exec tclsh $script [file join $cases absent.txt]
} -returnCodes error -match glob -result "*no sweep file*"

# Summary line
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
