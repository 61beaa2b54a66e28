# tafslope parallel ngspice runs

namespace eval runs {
    variable running {}
    variable finished 0
    variable failures {}
    variable started [dict create]
    variable tag runs
}

# Start ngspice on the run.sp of one folder, its log beside it
proc runs::start {folder} {
    variable running
    variable started
    variable tag
    set command [list sh -c "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1"]
    set pipe [open "|$command" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list [namespace current]::finish $pipe $folder]
    lappend running $pipe
    dict set started $folder [clock milliseconds]
    puts "$tag: started [file tail $folder]"
    flush stdout
}

proc runs::finish {pipe folder} {
    variable running
    variable finished
    variable failures
    variable started
    variable tag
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
    set seconds [expr {([clock milliseconds] - [dict get $started $folder]) / 1000.0}]
    puts [format "%s: finished %s in %.1f s" $tag [file tail $folder] $seconds]
    flush stdout
    incr finished
}

# Run the folders' decks, at most jobs at once; fail if any ngspice run fails
proc runs::all {folders jobs {name runs}} {
    variable running
    variable failures
    variable tag
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a whole number of at least 1, not '$jobs'"
    }
    set tag $name
    set running {}
    set failures {}
    set queue $folders
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $queue] > 0 && [llength $running] < $jobs} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait [namespace current]::finished
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
}
