# tafslope model block runs

source [file join [file dirname [info script]] .. scripts model_params.tcl]
source [file join [file dirname [info script]] .. scripts runs.tcl]

namespace eval model_blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Block runs: folder, bench, lines put ahead of the bench, file put after it
    # The residue deck is run in one pass, since its half-step rerun belongs to the residue rows,
    # and its reset pulses give the reset time with the real loads.
    variable runs {
        {residue residue.sp ".control\nset no_step_check\n.endc" model_reset.spice}
        {core model_core.sp "" ""}
        {copy model_copy.sp "" ""}
        {noise comparator_noise.sp "" ""}
    }

    # A residue run gives about 40 short reset pulses, so fewer than this means a broken sequence
    variable least_pulses 8

    # The same simulator settings as signoff gives its own decks, one thread a run
    variable spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
}

proc model_blocks::read_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Write one deck: the corner header, the netlist of the cells, then the bench without its cells
proc model_blocks::write_deck {folder name bench preamble appendix header netlist} {
    variable root
    variable spiceinit
    set body {}
    set dropped 0
    foreach line [split [read_text [file join $root benches $bench]] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?\.\./analog/tafslope\w*\.spice"?\s*$} $line]} {
            incr dropped
            continue
        }
        if {[regexp -nocase {^\s*\.(include|lib)\M} $line]} {
            error "$bench includes a file that the netlist does not replace: $line"
        }
        lappend body $line
    }
    if {$dropped == 0} {
        error "$bench includes no cell, so it would not use the netlist"
    }

    # Put the appendix ahead of the closing .end
    if {$appendix ne ""} {
        set last [lindex [lsearch -all -regexp -nocase $body {^\s*\.end\s*$}] end]
        if {$last eq ""} {
            error "$bench has no .end line"
        }
        set extra [split [string trimright [read_text [file join $root benches $appendix]]] \n]
        set body [concat [lrange $body 0 [expr {$last - 1}]] $extra [lrange $body $last end]]
    }

    file mkdir $folder
    set deck [open [file join $folder run.sp] w]
    puts $deck "* tafslope model blocks, $name"
    puts $deck ".include \"$header\""
    puts $deck ".include \"$netlist\""
    if {$preamble ne ""} {
        puts $deck $preamble
    }
    puts $deck [join $body \n]
    close $deck
    set stream [open [file join $folder .spiceinit] w]
    puts -nonewline $stream $spiceinit
    close $stream
}

# Simulate every block at the corner of the header, write model.params in dir, return the dict
proc model_blocks::measure {header netlist dir {jobs 2}} {
    variable runs
    variable least_pulses
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a whole number of at least 1, not '$jobs'"
    }

    # Write and run the decks
    file mkdir $dir
    set folders {}
    foreach run $runs {
        lassign $run name bench preamble appendix
        set folder [file join [file normalize $dir] $name]
        write_deck $folder $name $bench $preamble $appendix $header $netlist
        lappend folders $folder
    }
    runs::all $folders $jobs model_blocks
    foreach name {residue core copy noise} {
        set log($name) [file join [file normalize $dir] $name run.log]
    }

    # Residue gain each way and reset time, only from a run with every stage in order
    set residue [model_params::read_figures $log(residue) {gain_12 gain_21 order_errors}]
    if {[dict get $residue order_errors] != 0} {
        error "residue: [dict get $residue order_errors] stages out of order"
    }
    set params [dict create gain_12 [dict get $residue gain_12] gain_21 [dict get $residue gain_21]]
    dict set params d_reset [model_params::reset_time [model_params::read_series $log(residue) reset_pulse] $least_pulses]

    # Capacitors, unit, pedestal and comparator from the core deck
    set core [model_params::read_figures $log(core) {
        test_current_a span_v test_c1_s test_c2_s test_c1_low_s unit_c2_s pedestal_c1_s
        delay_0 delay_0p1 delay_0p3 delay_0p75 offset_rise_v offset_fall_v
    }]
    set params [dict merge $params [model_params::core_terms $core]]
    dict set params offset_v [model_params::offset [dict get $core offset_rise_v] [dict get $core offset_fall_v]]
    set seconds_per_volt [expr {[dict get $params cap] * [dict get $params cap_ratio] / [dict get $params iref]}]
    foreach level {0 0p1 0p3 0p75} {
        dict set params delay_$level [model_params::ramp_delay [dict get $core delay_$level] \
            [dict get $params offset_v] $seconds_per_volt]
    }

    # Copy gain and error at the photocurrents that the copy deck applied
    set levels {}
    set copies {}
    foreach level [model_params::read_series $log(copy) level_ua 5] copy [model_params::read_series $log(copy) copy_ua 5] {
        lappend levels [expr {$level * 1e-6}]
        lappend copies [expr {$copy * 1e-6}]
    }
    set pedestal [expr {[dict get [model_params::read_figures $log(copy) pedestal_ua] pedestal_ua] * 1e-6}]
    set params [dict merge $params [model_params::copy_terms $levels $copies $pedestal [expr {0.5e-6 / 64}]]]

    # Noise from the comparator's .noise run
    dict set params noise_v [expr {[dict get [model_params::read_figures $log(noise) vnoise_uv] vnoise_uv] * 1e-6}]

    # Write the parameter file
    set text [model_params::format $params]
    set stream [open [file join $dir model.params] w]
    puts $stream $text
    close $stream
    return [model_params::read_file [file join $dir model.params]]
}
