# tafslope model sweep and its linearity

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts linearity.tcl]

if {[llength $argv] < 1 || [llength $argv] > 3} {
    puts stderr "usage: tclsh model/sweep.tcl PARAMS_FILE \[WORK_DIR \[STEP_LSB\]\]"
    exit 2
}
set params [file normalize [lindex $argv 0]]
set step [expr {1.0 / 16}]
if {[llength $argv] == 3} {
    set step [lindex $argv 2]
    if {![string is double -strict $step] || $step <= 0 || $step > 1.0 / 16} {
        puts stderr "sweep: the step must be a number of LSB above 0 and at most 1/16, not '$step'"
        exit 2
    }
}
if {[llength $argv] >= 2} {
    set work [file normalize [lindex $argv 1]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build model]
}
file mkdir $work
set image [file join $work sweep.vvp]
set sweep [file join $work sweep.txt]
file delete -force $image $sweep

# Compile the control logic with the model and its sweep bench
puts "sweep: compiling into $work"
set sources [list [file join $root rtl tafslope_ctrl.sv] [file join $root model tafslope_model.sv] \
    [file join $root model tafslope_sweep_tb.sv]]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    # Icarus prints its "sorry" notes on stderr, so only a missing image fails
    if {![file exists $image]} {
        puts stderr "sweep: iverilog failed\n$message"
        exit 1
    }
}

# Run the sweep
puts "sweep: parameters from $params"
if {[catch {exec vvp -n $image +params=$params +out=$sweep +step_lsb=$step >@stdout 2>@stderr} message]} {
    puts stderr "sweep: vvp failed: $message"
    exit 1
}

# Figures
if {[catch {linearity::report $sweep} text]} {
    puts stderr "sweep: $text"
    exit 1
}
puts $text
