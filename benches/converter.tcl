# tafslope converter bench: DC levels over parallel ngspice runs
#
# tclsh benches/converter.tcl COUNT FIRST STEP ?-ends? ?-vddd OFFSET,...? ?-model?
# Converts COUNT photocurrents of FIRST + STEP*k LSB (1 LSB = Iref/64, with
# Iref the IREF pin current of the same run) on the whole converter and prints
# each code and, for three levels or more, the code error after an endpoint
# fit. -ends also converts a dark input and 4 Iref, outside the fit, and COUNT
# may then be 0. -vddd converts the same levels again with VDDD moved by
# each offset in volts from VDDA, and prints the largest code shift. -model
# also runs the block benches at the same corner, converts the same levels on
# the real-number model with their parameters, and prints the largest
# difference between the two codes. The
# conversions run back to back in groups of up to five, one ngspice run each
# from power-up.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts code_error.tcl]
source [file join $root scripts runs.tcl]
source [file join $root scripts linearity.tcl]
source [file join $root benches model_blocks.tcl]

# sequence.spice counts DONE edges on three bits, so a group holds seven levels at most
set group_most 5
# signoff already runs benches side by side on every core, so take a quarter of them
if {[info exists env(TAFSLOPE_JOBS)]} {
    set parallel $env(TAFSLOPE_JOBS)
} else {
    set parallel [expr {max(1, [exec nproc] / 4)}]
}
set t0 12e-6
# a conversion takes at most 47 clock periods, and each one waits 6 us for its START
set longest 60e-6
set max_step [expr {[info exists env(TAFSLOPE_MAX_STEP)] ? $env(TAFSLOPE_MAX_STEP) : 10e-9}]

proc fail {message} {
    puts stderr "converter: $message"
    exit 1
}

# Check the arguments and the signoff environment
set usage "usage: tclsh benches/converter.tcl COUNT FIRST STEP ?-ends? ?-vddd OFFSET,...? ?-model?"
if {[llength $argv] < 3} {
    fail $usage
}
lassign $argv count first step
foreach value [list $count $first $step] {
    if {![string is double -strict $value]} {
        fail "not a number: $value"
    }
}
if {![string is integer -strict $count] || $count < 0} {
    fail "COUNT must be a whole number, not $count"
}
set ends 0
set model 0
set offsets {}
set options [lrange $argv 3 end]
while {[llength $options] > 0} {
    set options [lassign $options option]
    switch -- $option {
        -ends {
            set ends 1
        }
        -model {
            set model 1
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
if {$count == 0 && !$ends} {
    fail "COUNT 0 converts nothing without -ends"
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
set sequence [read_text [file join $root benches sequence.spice]]

# Readout: stop after the last DONE, then take each code 50 ns after its DONE edge
set readout_head {.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(done) v(index) i(viref)
stop when v(index) > @LAST@
tran 5n $&tstop 0 $&max_step
let half = vdd/2
let t_end = time[length(time) - 1]
meas tran iref_pin avg i(viref) from=$&t0 to=$&t_end
let iref_pin_ua = iref_pin * 1e6
echo iref_pin_ua = $&iref_pin_ua}
set readout_level {
let t_done = -1
meas tran t_done when v(done)=$&half rise=@RISE@ td=$&t0
let code = -1
let valid = 0
if t_done > 0
  let valid = 1
  let at = t_done + 50n
  meas tran b0 find v(code0) at=$&at
  meas tran b1 find v(code1) at=$&at
  meas tran b2 find v(code2) at=$&at
  meas tran b3 find v(code3) at=$&at
  meas tran b4 find v(code4) at=$&at
  meas tran b5 find v(code5) at=$&at
  meas tran b6 find v(code6) at=$&at
  meas tran b7 find v(code7) at=$&at
  let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half)
  let code = code + 16*(b4 gt half) + 32*(b5 gt half) + 64*(b6 gt half) + 128*(b7 gt half)
end
echo level_@INDEX@ = @LEVEL@
echo code_@INDEX@ = $&code
echo done_@INDEX@ = $&valid}

# Collect the conversions of each VDDD offset: the fitted levels, then the ends
set levels {}
for {set k 0} {$k < $count} {incr k} {
    lappend levels [expr {$first + $step * $k}]
}
set plan {}
foreach offset [concat 0 $offsets] {
    set conversions {}
    foreach level $levels {
        lappend conversions [list fit $level]
    }
    if {$ends && $offset == 0} {
        lappend conversions [list ends 0] [list ends 256]
    }

    # Split them into groups of nearly equal size
    set number [expr {int(ceil([llength $conversions] / double($group_most)))}]
    set start 0
    for {set group 0} {$group < $number} {incr group} {
        set size [expr {([llength $conversions] - $start) / ($number - $group)}]
        lappend plan [list $offset [lrange $conversions $start [expr {$start + $size - 1}]]]
        incr start $size
    }
}

# Write one deck for each group
set groups {}
foreach entry $plan {
    lassign $entry offset conversions
    set folder [file join $env(SIGNOFF_DIR) group[llength $groups]]
    file mkdir $folder

    # Photocurrent of each level in units of the IREF pin current, chosen by
    # the count of finished conversions
    set group_levels {}
    foreach conversion $conversions {
        lappend group_levels [lindex $conversion 1]
    }
    set choice "[expr {[lindex $group_levels end] / 64.0}]"
    for {set index [expr {[llength $group_levels] - 2}]} {$index >= 0} {incr index -1} {
        set ratio [expr {[lindex $group_levels $index] / 64.0}]
        set choice "v(index) < [expr {$index + 0.5}] ? $ratio : $choice"
    }
    set tstop [expr {$t0 + [llength $group_levels] * $longest}]

    set deck [open [file join $folder run.sp] w]
    puts $deck "* tafslope converter group [llength $groups]"
    puts $deck ".include \"$env(SIGNOFF_HEADER)\""
    puts $deck ".include \"$env(SIGNOFF_NETLIST)\""
    puts $deck $top
    puts $deck $rig
    puts $deck ".param vddd_offset=$offset"
    puts $deck ".param t0=$t0"
    puts $deck ".csparam t0={t0}\n.csparam vdd={vdd}"
    puts $deck ".csparam tstop=$tstop\n.csparam max_step=$max_step"
    puts $deck "cpd pdin 0 5p\nrpd pdin 0 1g"
    puts $deck "biph pdin 0 i = i(viref) * ($choice)"
    puts $deck "vpd pd_src 0 0\nrpd_in pd_src pd 1k\ncpd_in pd 0 20f"
    puts $deck $sequence
    puts $deck [string map [list @LAST@ [expr {[llength $group_levels] - 0.5}]] $readout_head]
    set index 0
    foreach level $group_levels {
        puts $deck [string map [list @RISE@ [expr {$index + 1}] @INDEX@ $index @LEVEL@ $level] $readout_level]
        incr index
    }
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    lappend groups [list $folder $offset $conversions]
}
# Run the decks, a few at a time, one thread each
set folders {}
foreach group $groups {
    lappend folders [lindex $group 0]
}
if {[catch {runs::all $folders $parallel converter} message]} {
    fail $message
}

# Gather the codes and the IREF pin current of each group in order
set codes [dict create]
set iref_pins {}
foreach group $groups {
    lassign $group folder offset conversions
    set log [file join $folder run.log]
    set text [read_text $log]
    if {[regexp -line {^(Error|.*simulation\(s\) aborted).*$} $text line]} {
        fail "[file tail $folder]: $line"
    }
    if {[catch {code_error::read_log $log} columns]} {
        fail "[file tail $folder]: $columns"
    }
    if {[llength [dict get $columns code]] != [llength $conversions]} {
        fail "[file tail $folder]: [llength [dict get $columns code]] codes for [llength $conversions] levels"
    }
    foreach conversion $conversions level [dict get $columns level] code [dict get $columns code] done [dict get $columns done] {
        lassign $conversion role wanted
        if {$level != $wanted} {
            fail "[file tail $folder]: level $level read where $wanted was converted"
        }
        if {$done != 1} {
            fail "[file tail $folder]: no DONE at level $level"
        }
        dict lappend codes [list $role $offset] $code
    }
    if {![regexp -line {^iref_pin_ua = (\S+)$} $text -> iref_pin] || ![string is double -strict $iref_pin]} {
        fail "[file tail $folder]: no IREF pin current in the log"
    }
    lappend iref_pins $iref_pin
}
puts [format "iref_pin_ua = %.5f" [lindex $iref_pins 0]]

# Print the fitted levels and their endpoint-fit error
set fitted {}
if {$count > 0} {
    set fitted [dict get $codes [list fit 0]]
}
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

# Convert the same levels on the model, with block parameters from this corner
if {$model} {
    set folder [file join $env(SIGNOFF_DIR) model]
    puts "converter: block runs for the model in $folder"
    if {[catch {model_blocks::measure $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $folder blocks] $parallel} params]} {
        fail "model block runs: $params"
    }

    # The transistor runs have no noise, so neither does the model that is held against them
    dict set params noise_v 0
    set quiet [file join $folder quiet.params]
    set stream [open $quiet w]
    puts $stream [model_params::format $params]
    close $stream

    set image [file join $folder sweep.vvp]
    set sweep [file join $folder sweep.txt]
    set sources [list [file join $root rtl tafslope_ctrl.sv] [file join $root model tafslope_model.sv] \
        [file join $root model tafslope_sweep_tb.sv]]
    catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message
    if {![file exists $image]} {
        fail "iverilog failed: $message"
    }
    set last [expr {$first + $step * ($count - 1)}]
    if {[catch {exec vvp -n $image +params=$quiet +out=$sweep +first_lsb=$first +step_lsb=$step +last_lsb=$last} message]} {
        fail "the model failed: $message"
    }
    if {[catch {linearity::read_sweep $sweep} data]} {
        fail "model codes: $data"
    }
    set model_codes [dict get $data codes]
    if {[llength $model_codes] != $count} {
        fail "the model gave [llength $model_codes] codes for $count levels"
    }

    # Largest difference from the transistors' codes
    set index 0
    foreach code $model_codes {
        puts "model_code_$index = $code"
        incr index
    }
    puts "model_error_lsb = [code_error::largest_shift $fitted $model_codes]"
}
