#!/usr/bin/env tclsh
# tafslope_ctrl through OpenROAD

set root   [file normalize [file join [file dirname [info script]] ..]]
set work   [file join $root build flow]
set orfs   /opt/orfs/flow
set design tafslope_ctrl
set cores  [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 1}]
set log    [file join $work flow.log]

proc fail {message} {
    puts "flow: FAIL, $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc child_cpu_seconds {} {
    set fields [split [string trim [read_text /proc/self/stat]]]
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 15] + [lindex $fields 16]) / double($ticks)}]
}

# Check the tools
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A]} {
    fail "no sky130A under PDK_ROOT"
}
if {![file exists $orfs/Makefile]} {
    fail "no OpenROAD flow under $orfs"
}

# Start from an empty work area
file delete -force $work
file mkdir $work
set start [clock milliseconds]

# Run the flow stage by stage
foreach stage {synth floorplan place cts route finish} {
    puts "flow: $stage"
    flush stdout
    set status [catch {
        exec make -C $orfs FLOW_HOME=$orfs DESIGN_CONFIG=$root/flow/config.mk \
            WORK_HOME=$work TAFSLOPE_ROOT=$root NUM_CORES=$cores $stage >>& $log
    }]
    if {$status} {
        puts [exec tail -n 20 $log]
        fail "stage $stage, log in $log"
    }
}

# Report the cost
set wall_s [expr {([clock milliseconds] - $start) / 1000.0}]
set cpu_s  [child_cpu_seconds]
puts [format "flow_wall_s = %.1f" $wall_s]
puts [format "flow_cpu_s = %.1f" $cpu_s]

set logs    $work/logs/sky130hd/$design/base
set reports $work/reports/sky130hd/$design/base
set results $work/results/sky130hd/$design/base
if {![file exists $results/6_final.gds]} {
    fail "no final GDS"
}

# Read one figure from a metrics file
proc metric {path key} {
    set text [read_text $path]
    set number {-?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "\"$key\": ($number)" $text -> value]} {
        fail "no $key in $path"
    }
    return $value
}

# Routing violations and antennas after detailed routing
set drc_violations     [metric $logs/5_2_route.json detailedroute__route__drc_errors]
set antenna_violations [metric $logs/5_2_route.json detailedroute__antenna__violating__nets]
puts "drc_violations = $drc_violations"
puts "antenna_violations = $antenna_violations"

# Worst slack at each corner
set text [read_text $reports/6_corner_slack.rpt]
foreach corner {slow fast} {
    set pattern "Corner: $corner\\s+worst slack max (-?\[0-9.\]+)\\s+worst slack min (-?\[0-9.\]+)"
    if {![regexp $pattern $text -> setup hold]} {
        fail "no slack for the $corner corner in 6_corner_slack.rpt"
    }
    puts "setup_slack_${corner}_ns = $setup"
    puts "hold_slack_${corner}_ns = $hold"
}

# Area
set die_area  [metric $logs/6_report.json finish__design__die__area]
set cell_area [metric $logs/6_report.json finish__design__instance__area__stdcell]
puts [format "area_um2 = %.1f" $die_area]
puts [format "cell_area_um2 = %.1f" $cell_area]

# Power at 1 MHz from the fast corner's table
set text [read_text $reports/6_finish.rpt]
set number {[-0-9.]+e[-+][0-9]+}
if {![regexp "Corner: fast\\s+Group\[^\\n\]*\\n(?:\[^\\n\]*\\n)*?Total\\s+$number\\s+$number\\s+$number\\s+($number)" \
        $text -> power_w]} {
    fail "no power table for the fast corner in 6_finish.rpt"
}
puts "flow: power at the fast corner (ff, -40 C, 1.95 V) with the flow's default activity"
puts [format "power_uw = %.2f" [expr {$power_w * 1e6}]]
