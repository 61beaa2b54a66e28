# tafslope datasheet plots
#
# tclsh scripts/datasheet_plots.tcl OUT.png LABEL SWEEP ?LABEL SWEEP ...?
# Draws the DNL and INL of each model sweep against code, one colour a sweep,
# with ImageMagick.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts linearity.tcl]

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
    fail "usage: tclsh scripts/datasheet_plots.tcl OUT.png LABEL SWEEP ?LABEL SWEEP ...?"
}
set out [lindex $argv 0]
set colours {#1f5fa8 #c0392b #2e8b57}
set font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
if {![file exists $font]} {
    fail "no font at $font"
}

# Read each sweep's curves
set curves {}
foreach {label path} [lrange $argv 1 end] {
    puts "datasheet_plots: reading $path"
    if {[catch {
        set data [linearity::read_sweep $path]
        set result [linearity::figures [dict get $data inputs] [dict get $data codes]]
    } message]} {
        fail "$path: $message"
    }
    lappend curves $label [dict get $result dnl_curve] [dict get $result inl_curve]
}

# Draw one panel: frame, grid at every half LSB, one line a curve, in ImageMagick's drawing language
proc panel {top title curves which} {
    global colours
    set left 70
    set width 560
    set height 170
    set limit 1.0
    set right [expr {$left + $width}]
    set bottom [expr {$top + $height}]
    set draw ""
    foreach level {-1.0 -0.5 0.0 0.5 1.0} {
        set y [expr {$top + $height / 2.0 - $level / $limit * $height / 2.0}]
        set shade [expr {$level == 0.0 ? "#808080" : "#d8d8d8"}]
        append draw "fill none stroke '$shade' stroke-width 1 line $left,$y $right,$y\n"
        append draw "fill black stroke none font-size 11 text [expr {$left - 30}],[expr {$y + 4}] '[format %4.1f $level]'\n"
    }
    foreach code {0 64 128 192 256} {
        set x [expr {$left + $code / 256.0 * $width}]
        append draw "fill none stroke black stroke-width 1 line $x,$bottom $x,[expr {$bottom + 4}]\n"
        append draw "fill black stroke none font-size 11 text [expr {$x - 3 * [string length $code]}],[expr {$bottom + 17}] '$code'\n"
    }
    append draw "fill none stroke black stroke-width 1 rectangle $left,$top $right,$bottom\n"
    append draw "fill black stroke none font-size 12 text $left,[expr {$top - 6}] '$title (LSB)'\n"
    set index 0
    foreach {label dnl inl} $curves {
        set points [expr {$which eq "dnl" ? $dnl : $inl}]
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set line ""
        foreach {code value} $points {
            set clipped [expr {max(-$limit, min($limit, $value))}]
            set x [expr {$left + $code / 256.0 * $width}]
            set y [expr {$top + $height / 2.0 - $clipped / $limit * $height / 2.0}]
            append line [format " %.1f,%.1f" $x $y]
        }
        append draw "fill none stroke '$colour' stroke-width 1 polyline$line\n"
        incr index
    }
    return $draw
}

# Both panels, the axis name and a legend
set draw [panel 30 DNL $curves dnl]
append draw [panel 255 INL $curves inl]
append draw "fill black stroke none font-size 12 text 335,466 'code'\n"
set index 0
foreach {label dnl inl} $curves {
    set colour [lindex $colours [expr {$index % [llength $colours]}]]
    set x [expr {250 + 130 * $index}]
    append draw "fill none stroke '$colour' stroke-width 2 line $x,20 [expr {$x + 20}],20\n"
    append draw "fill black stroke none font-size 11 text [expr {$x + 26}],24 '$label'\n"
    incr index
}

# Render it
puts "datasheet_plots: writing $out"
if {[catch {exec magick -size 660x475 xc:white -font $font -draw $draw $out} message] || ![file exists $out]} {
    fail "ImageMagick could not draw $out: $message"
}
