# tafslope converter bench: DC levels over parallel ngspice runs
#
# tclsh benches/converter.tcl COUNT FIRST STEP ?-ends? ?-vddd OFFSET,...?
# Converts COUNT photocurrents of FIRST + STEP*k LSB (1 LSB = Iref/64) on the
# whole converter and prints each code and, for three levels or more, the code
# error after an endpoint fit. -ends also converts a dark input and 4 Iref,
# outside the fit. -vddd converts the same levels again with VDDD moved by
# each offset in volts from VDDA, and prints the largest code shift. The
# levels are split into pairs, one ngspice run each from power-up.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts code_error.tcl]

set group_size 2
# signoff already runs benches side by side on every core, so take a quarter of them
if {[info exists env(TAFSLOPE_JOBS)]} {
    set parallel $env(TAFSLOPE_JOBS)
} else {
    set parallel [expr {max(1, [exec nproc] / 4)}]
}
set t0 12e-6
set period 50e-6
set max_step [expr {[info exists env(TAFSLOPE_MAX_STEP)] ? $env(TAFSLOPE_MAX_STEP) : 10e-9}]

proc fail {message} {
    puts stderr "converter: $message"
    exit 1
}

# Check the arguments and the signoff environment
set usage "usage: tclsh benches/converter.tcl COUNT FIRST STEP ?-ends? ?-vddd OFFSET,...?"
if {[llength $argv] < 3} {
    fail $usage
}
lassign $argv count first step
foreach value [list $count $first $step] {
    if {![string is double -strict $value]} {
        fail "not a number: $value"
    }
}
if {![string is integer -strict $count] || $count < 1} {
    fail "COUNT must be a whole number of at least 1, not $count"
}
set ends 0
set offsets {}
set options [lrange $argv 3 end]
while {[llength $options] > 0} {
    set options [lassign $options option]
    switch -- $option {
        -ends {
            set ends 1
        }
        -vddd {
            if {[llength $options] == 0} {
                fail $usage
            }
            set options [lassign $options list]
            foreach offset [split $list ,] {
                if {![string is double -strict $offset] || $offset == 0} {
                    fail "a VDDD offset must be a non-zero number of volts, not '$offset'"
                }
                lappend offsets $offset
            }
        }
        default {
            fail "unknown option $option; $usage"
        }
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
# the lines that include cells, since the cells come from signoff's netlist,
# and without its VDDD offset, which each deck sets
set cosim [file join $root build rtl tafslope_cosim.so]
if {![file exists $cosim]} {
    fail "no $cosim; run make rtl first"
}
set top [string map [list {$ROOT} $root] [read_text [file join $root analog tafslope.spice]]]
set rig {}
set offset_lines 0
foreach line [split [read_text [file join $root benches rig.spice]] \n] {
    if {[string match .include* $line]} {
        continue
    }
    if {[regexp {^\.param vddd_offset=} $line]} {
        incr offset_lines
        continue
    }
    lappend rig $line
}
if {$offset_lines != 1} {
    fail "benches/rig.spice must set vddd_offset once, not $offset_lines times"
}
set rig [join $rig \n]
set readout [read_text [file join $root benches readout.spice]]

# Collect the groups: the fitted levels in pairs, the ends, each VDDD offset
set levels {}
for {set k 0} {$k < $count} {incr k} {
    lappend levels [expr {$first + $step * $k}]
}
set plan {}
foreach offset [concat 0 $offsets] {
    for {set start 0} {$start < $count} {incr start $group_size} {
        lappend plan [list fit $offset [lrange $levels $start [expr {$start + $group_size - 1}]]]
    }
}
if {$ends} {
    lappend plan [list ends 0 {0 256}]
}

# Write one deck for each group
set groups {}
foreach entry $plan {
    lassign $entry role offset group_levels
    set folder [file join $env(SIGNOFF_DIR) group[llength $groups]]
    file mkdir $folder

    set pwl "iph pdin 0 pwl(0 0"
    set previous 0
    set index 0
    foreach level $group_levels {
        set current [expr {0.5e-6 * $level / 64}]
        append pwl "\n+ [expr {$t0 + $index * $period - 4e-6}] $previous [expr {$t0 + $index * $period - 3.9e-6}] $current"
        set previous $current
        incr index
    }
    append pwl ")"

    set deck [open [file join $folder run.sp] w]
    puts $deck "* tafslope converter group [llength $groups]"
    puts $deck ".include \"$env(SIGNOFF_HEADER)\""
    puts $deck ".include \"$env(SIGNOFF_NETLIST)\""
    puts $deck $top
    puts $deck $rig
    puts $deck ".param vddd_offset=$offset"
    puts $deck ".param t0=$t0 period=$period levels=[llength $group_levels] first=[lindex $group_levels 0]"
    puts $deck ".param step=[expr {[llength $group_levels] > 1 ? [lindex $group_levels 1] - [lindex $group_levels 0] : 0}]"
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
    lappend groups [list $folder $role $offset $group_levels]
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

# Gather the codes of each group in order
set codes [dict create]
foreach group $groups {
    lassign $group folder role offset group_levels
    set log [file join $folder run.log]
    set text [read_text $log]
    if {[regexp -line {^(Error|.*simulation\(s\) aborted).*$} $text line]} {
        fail "[file tail $folder]: $line"
    }
    if {[catch {code_error::read_log $log} columns]} {
        fail "[file tail $folder]: $columns"
    }
    if {[llength [dict get $columns code]] != [llength $group_levels]} {
        fail "[file tail $folder]: [llength [dict get $columns code]] codes for [llength $group_levels] levels"
    }
    foreach level $group_levels code [dict get $columns code] done [dict get $columns done] {
        if {$done != 1} {
            fail "[file tail $folder]: no DONE at level $level"
        }
        dict lappend codes [list $role $offset] $code
    }
}

# Print the fitted levels and their endpoint-fit error
set fitted [dict get $codes [list fit 0]]
set index 0
foreach level $levels code $fitted {
    puts "level_$index = $level"
    puts "code_$index = $code"
    puts "done_$index = 1"
    incr index
}
if {$count >= 3} {
    set worst [code_error::endpoint $levels $fitted]
    puts [format "code_error_lsb = %.4f" [expr {abs($worst)}]]
    puts [format "code_error_signed_lsb = %.4f" $worst]
}

# Print the ends
if {$ends} {
    lassign [dict get $codes [list ends 0]] dark full
    puts "dark_code = $dark"
    puts "full_scale_code = $full"
}

# Print the codes with VDDD apart from VDDA and the largest shift
if {[llength $offsets] > 0} {
    set shift 0
    set number 0
    foreach offset $offsets {
        set moved [dict get $codes [list fit $offset]]
        puts [format "vddd_offset_%d_mv = %.0f" $number [expr {$offset * 1e3}]]
        set index 0
        foreach code $moved {
            puts "code_vddd_${number}_$index = $code"
            incr index
        }
        set shift [expr {max($shift, [code_error::largest_shift $fitted $moved])}]
        incr number
    }
    puts "supply_shift_lsb = $shift"
}
