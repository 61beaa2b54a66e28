# tafslope model bench
#
# tclsh benches/model.tcl
# Runs the block benches at signoff's corner, writes their parameters for the
# real-number model, then sweeps the model from 0 to 4.8 Iref in steps of
# 1/64 LSB and prints its DNL, INL, missing codes and longest conversion.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_blocks.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
set jobs 2
if {[info exists env(TAFSLOPE_JOBS)]} {
    if {![string is integer -strict $env(TAFSLOPE_JOBS)] || $env(TAFSLOPE_JOBS) < 1} {
        fail "TAFSLOPE_JOBS must be a whole number of at least 1"
    }
    set jobs [expr {min(2, $env(TAFSLOPE_JOBS))}]
}

# Measure the blocks at this corner
set blocks [file join $env(SIGNOFF_DIR) blocks]
puts "model: block runs in $blocks"
if {[catch {model_blocks::measure $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $blocks $jobs} params]} {
    fail $params
}
puts [model_params::format $params]

# Sweep the model on them, with the sweep's own fixed noise seed. The comparator's
# noise moves each transition by about 0.3 LSB rms, so a code needs some 64
# conversions before its count settles within 0.1 LSB of its width.
set sweep [file join $env(SIGNOFF_DIR) sweep]
set step [expr {1.0 / 64}]
if {[catch {exec tclsh [file join $root model sweep.tcl] [file join $blocks model.params] $sweep $step 2>@stderr} output]} {
    fail "the sweep failed: $output"
}
puts $output
