# tafslope solver check

source [file join [file dirname [info script]] code_error.tcl]

# Compare the codes of runs made at different maximum steps; any shift fails
proc solver_check {pairs} {
    if {[llength $pairs] < 4 || [llength $pairs] % 2 != 0} {
        error "usage: tclsh solver_check.tcl STEP RUN_LOG STEP RUN_LOG ..."
    }
    set reference {}
    set worst 0
    foreach {step log} $pairs {
        set codes [dict get [code_error::read_log $log] code]
        puts "solver-check: step $step codes $codes"
        if {$reference eq ""} {
            set reference $codes
        } else {
            set worst [expr {max($worst, [code_error::largest_shift $reference $codes])}]
        }
    }
    return $worst
}

if {[info exists argv0] && [file tail $argv0] eq "solver_check.tcl"} {
    if {[catch {solver_check $argv} worst]} {
        puts stderr "solver-check: FAIL, $worst"
        exit 1
    }
    if {$worst != 0} {
        puts "solver-check: FAIL, a code moved by $worst between steps"
        exit 1
    }
    puts "solver-check: the codes agree at every step"
}
