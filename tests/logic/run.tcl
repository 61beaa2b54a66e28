# tafslope logic testbench run

set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work
set image [file join $work logic.vvp]
set params [file join $root tests cases logic quiet.params]
file delete -force $image

# Compile the product logic with the model and the bench
puts "logic: compiling into $work"
set sources [list [file join $root rtl tafslope_ctrl.sv] [file join $root model tafslope_model.sv] \
    [file join $root tests logic tafslope_logic_tb.sv]]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    # Icarus prints its "sorry" notes on stderr, so only a missing image fails
    if {![file exists $image]} {
        puts stderr "logic: iverilog failed\n$message"
        exit 1
    }
}

# Run, passing each line on as it comes
set figures [dict create]
set stream [open |[list vvp -n $image +params=$params 2>@1]]
while {[gets $stream line] >= 0} {
    puts $line
    if {[regexp {^(failures|reset_unknowns|cycles_max) = (\d+)$} $line all name value]} {
        dict set figures $name $value
    }
}
if {[catch {close $stream} message]} {
    puts stderr "logic: vvp failed: $message"
    exit 1
}

# Every figure must be printed
foreach name {failures reset_unknowns cycles_max} {
    if {![dict exists $figures $name]} {
        puts stderr "logic: the bench printed no $name"
        exit 1
    }
}
