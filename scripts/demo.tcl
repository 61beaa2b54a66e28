# Print the sixteen conversions of one convert16 run

source [file join [file dirname [info script]] code_error.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh demo.tcl RUN_LOG"
    exit 2
}
if {[catch {code_error::read_log [lindex $argv 0]} columns]} {
    puts stderr "demo: $columns"
    exit 1
}

puts [format "%8s  %10s  %10s  %6s" "Iph/Iref" "level/LSB" "ideal code" "code"]
foreach level [dict get $columns level] code [dict get $columns code] {
    puts [format "%8.4f  %10.2f  %10d  %6d" [expr {$level / 64.0}] $level [expr {int(floor($level))}] [expr {int($code)}]]
}
puts [format "code error after an endpoint fit: %.2f LSB" \
    [expr {abs([code_error::endpoint [dict get $columns level] [dict get $columns code]])}]]
