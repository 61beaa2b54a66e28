# Tests of the endpoint-fit code error

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [info script]] .. scripts code_error.tcl]
set cases [file join [file dirname [info script]] cases code_error]

# Known answers
test endpoint-known "one code a whole LSB above the line" -body {
    code_error::endpoint {0 10 20 30} {0 10 21 30}
} -result 1.0

test endpoint-gain "a gain of two leaves the same error in codes of twice the size" -body {
    code_error::endpoint {0 10 20 30} {0 20 42 60}
} -result 2.0

test endpoint-sign "a code below the line is negative" -body {
    code_error::endpoint {0 10 20 30} {0 10 19 30}
} -result -1.0

test endpoint-offset "an offset and a gain are removed" -body {
    code_error::endpoint {8.5 23.5 38.5 53.5} {13 28 43 58}
} -result 0.0

test endpoint-fraction "a fractional slope" -body {
    format %.4f [code_error::endpoint {0 1 2 3 4} {0 1 3 3 5}]
} -result -0.7500

# The worst in either order
test endpoint-worst-first "the larger error stands first" -body {
    code_error::endpoint {0 10 20 30} {0 8.5 20.5 30}
} -result -1.5

test endpoint-worst-last "the larger error stands last" -body {
    code_error::endpoint {0 10 20 30} {0 10.5 18.5 30}
} -result -1.5

# Missing and garbled input
test endpoint-short "two points are refused" -body {
    code_error::endpoint {0 30} {0 30}
} -returnCodes error -match glob -result "*three points*"

test endpoint-unequal "unequal lists are refused" -body {
    code_error::endpoint {0 10 20} {0 10}
} -returnCodes error -match glob -result "*differ*"

test endpoint-garbled "a word for a number is refused" -body {
    code_error::endpoint {0 10 20} {0 ten 20}
} -returnCodes error -match glob -result "*not a number*"

test log-good "a whole log gives its columns" -body {
    dict get [code_error::read_log [file join $cases good.log]] code
} -result {13 28 44 58}

test log-absent "a missing log is refused" -body {
    code_error::read_log [file join $cases absent.log]
} -returnCodes error -match glob -result "*no run log*"

test log-gap "a missing code is refused" -body {
    code_error::read_log [file join $cases gap.log]
} -returnCodes error -match glob -result "*code_1 is missing*"

test log-unfinished "a conversion with no DONE is refused" -body {
    code_error::read_log [file join $cases unfinished.log]
} -returnCodes error -match glob -result "*conversion 2 did not finish*"

test log-empty "a log with no codes is refused" -body {
    code_error::read_log [file join $cases empty.log]
} -returnCodes error -match glob -result "*no line level_N*"

test script-garbled "the script fails on a garbled code" -body {
    exec tclsh [file join [file dirname [info script]] .. scripts code_error.tcl] [file join $cases garbled.log]
} -returnCodes error -match glob -result "*not a number*"

test script-figure "the script prints the figure" -body {
    exec tclsh [file join [file dirname [info script]] .. scripts code_error.tcl] [file join $cases good.log]
} -match glob -result "code_error_lsb = 1.0000*"

# Largest shift between two runs
test shift-known "a code two above its reference" -body {
    code_error::largest_shift {10 20 30} {10 22 30}
} -result 2

test shift-sign "a code below its reference counts by its size" -body {
    code_error::largest_shift {10 20 30} {7 20 30}
} -result 3

test shift-worst-first "the larger shift stands first" -body {
    code_error::largest_shift {10 20 30} {14 21 30}
} -result 4

test shift-worst-last "the larger shift stands last" -body {
    code_error::largest_shift {10 20 30} {11 20 26}
} -result 4

test shift-unequal "runs of unequal length are refused" -body {
    code_error::largest_shift {10 20} {10}
} -returnCodes error -match glob -result "*2 codes*"

test shift-empty "an empty run is refused" -body {
    code_error::largest_shift {} {}
} -returnCodes error -match glob -result "*0 codes*"

test shift-garbled "a word for a code is refused" -body {
    code_error::largest_shift {10 20} {10 x}
} -returnCodes error -match glob -result "*not a code*"

# Solver check over whole run logs
set solver [file join [file dirname [info script]] .. scripts solver_check.tcl]

test solver-agree "equal codes at two steps pass" -body {
    exec tclsh $solver 10e-9 [file join $cases good.log] 5e-9 [file join $cases good.log]
} -match glob -result "*codes agree*"

test solver-shift "a code one apart fails" -body {
    exec tclsh $solver 10e-9 [file join $cases good.log] 5e-9 [file join $cases shifted.log]
} -returnCodes error -match glob -result "*moved by 1*"

test solver-shift-first "the shifted run first fails too" -body {
    exec tclsh $solver 10e-9 [file join $cases shifted.log] 5e-9 [file join $cases good.log]
} -returnCodes error -match glob -result "*moved by 1*"

test solver-one-run "a single run is refused" -body {
    exec tclsh $solver 10e-9 [file join $cases good.log]
} -returnCodes error -match glob -result "*usage*"

test solver-gap "a log with a missing code fails" -body {
    exec tclsh $solver 10e-9 [file join $cases good.log] 5e-9 [file join $cases gap.log]
} -returnCodes error -match glob -result "*code_1 is missing*"

# Summary line
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
