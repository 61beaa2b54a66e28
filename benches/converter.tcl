# tafslope converter bench: DC levels over parallel ngspice runs
#
# tclsh benches/converter.tcl COUNT FIRST STEP
# Converts COUNT photocurrents of FIRST + STEP*k LSB (1 LSB = Iref/64) on the
# whole converter and prints each code and the code error after an endpoint
# fit. The levels are split into pairs, one ngspice run each, so that
# the sixteen-level run fits the CI time. Each run starts the macro from
# power-up, as a deck bench would.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts code_error.tcl]

set group_size 2
set parallel [expr {[info exists env(TAFSLOPE_JOBS)] ? $env(TAFSLOPE_JOBS) : 4}]
set t0 12e-6
set period 50e-6
set max_step [expr {[info exists env(TAFSLOPE_MAX_STEP)] ? $env(TAFSLOPE_MAX_STEP) : 10e-9}]

proc fail {message} {
    puts stderr "converter: $message"
    exit 1
}

# Check the arguments and the signoff environment
if {[llength $argv] != 3} {
    fail "usage: tclsh benches/converter.tcl COUNT FIRST STEP"
}
lassign $argv count first step
foreach value $argv {
    if {![string is double -strict $value]} {
        fail "not a number: $value"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}

proc read_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Write the macro once: the top level with its logic library, the rig without
# the lines that include cells, since the cells come from signoff's netlist
set cosim [file join $root build rtl tafslope_cosim.so]
if {![file exists $cosim]} {
    fail "no $cosim; run make rtl first"
}
set top [string map [list {$ROOT} $root] [read_text [file join $root analog tafslope.spice]]]
set rig {}
foreach line [split [read_text [file join $root benches rig.spice]] \n] {
    if {![string match .include* $line]} {
        lappend rig $line
    }
}
set rig [join $rig \n]
set readout [read_text [file join $root benches readout.spice]]

# Write one deck for each group of levels
set groups {}
for {set start 0} {$start < $count} {incr start $group_size} {
    set levels {}
    for {set k $start} {$k < min($start + $group_size, $count)} {incr k} {
        lappend levels [expr {$first + $step * $k}]
    }
    set folder [file join $env(SIGNOFF_DIR) group[llength $groups]]
    file mkdir $folder

    set pwl "iph pdin 0 pwl(0 0"
    set previous 0
    foreach level $levels index [lsearch -all $levels *] {
        set current [expr {0.5e-6 * $level / 64}]
        append pwl "\n+ [expr {$t0 + $index * $period - 4e-6}] $previous [expr {$t0 + $index * $period - 3.9e-6}] $current"
        set previous $current
    }
    append pwl ")"

    set deck [open [file join $folder run.sp] w]
    puts $deck "* tafslope converter group [llength $groups]"
    puts $deck ".include \"$env(SIGNOFF_HEADER)\""
    puts $deck ".include \"$env(SIGNOFF_NETLIST)\""
    puts $deck $top
    puts $deck $rig
    puts $deck ".param t0=$t0 period=$period levels=[llength $levels] first=[lindex $levels 0] step=$step"
    puts $deck ".csparam t0={t0}\n.csparam period={period}\n.csparam vdd={vdd}\n.csparam levels={levels}"
    puts $deck ".csparam first={first}\n.csparam step={step}\n.csparam tstop={t0+levels*period}"
    puts $deck ".csparam max_step=$max_step"
    puts $deck "cpd pdin 0 5p\nrpd pdin 0 1g"
    puts $deck $pwl
    puts $deck "vstart start_src 0 pulse(0 {vdd} {t0+0.2u} 1n 1n 1u {period})"
    puts $deck "rstart start_src start 1k\ncstart start 0 20f"
    puts $deck "vpd pd_src 0 0\nrpd_in pd_src pd 1k\ncpd_in pd 0 20f"
    puts $deck $readout
    puts $deck ".end"
    close $deck
    lappend groups [list $folder $levels]
}

# Run the decks, a few at a time, one thread each
set running {}
set finished 0
proc start_run {folder} {
    global running
    set command [list sh -c "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1"]
    set pipe [open "|$command" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list end_run $pipe $folder]
    lappend running $pipe
    puts "converter: started [file tail $folder]"
}
proc end_run {pipe folder} {
    global running finished failures
    if {![eof $pipe]} {
        read $pipe
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend failures "[file tail $folder]: ngspice failed ($message)"
    }
    set index [lsearch -exact $running $pipe]
    set running [lreplace $running $index $index]
    incr finished
    puts "converter: finished [file tail $folder]"
}

set failures {}
set queue $groups
while {[llength $queue] > 0 || [llength $running] > 0} {
    while {[llength $queue] > 0 && [llength $running] < $parallel} {
        start_run [lindex $queue 0 0]
        set queue [lrange $queue 1 end]
    }
    vwait finished
}
if {[llength $failures] > 0} {
    fail [join $failures "; "]
}

# Gather the codes in order and fit
set all_levels {}
set all_codes {}
set index 0
foreach group $groups {
    lassign $group folder levels
    set log [file join $folder run.log]
    set text [read_text $log]
    if {[regexp -line {^(Error|.*simulation\(s\) aborted).*$} $text line]} {
        fail "[file tail $folder]: $line"
    }
    if {[catch {code_error::read_log $log} columns]} {
        fail "[file tail $folder]: $columns"
    }
    if {[llength [dict get $columns code]] != [llength $levels]} {
        fail "[file tail $folder]: [llength [dict get $columns code]] codes for [llength $levels] levels"
    }
    foreach level $levels code [dict get $columns code] {
        puts "level_$index = $level"
        puts "code_$index = $code"
        puts "done_$index = 1"
        lappend all_levels $level
        lappend all_codes $code
        incr index
    }
}
set worst [code_error::endpoint $all_levels $all_codes]
puts [format "code_error_lsb = %.4f" [expr {abs($worst)}]]
puts [format "code_error_signed_lsb = %.4f" $worst]
