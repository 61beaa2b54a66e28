# tafslope_core layout

# Device sizes, one line a device (name, kit model, w, l, fingers, nets of the
# even and odd strips from the left, gate, bulk)
set devices {
    XMR1  nfet_01v8      4    0.5  1  {c1 VSS}       rst1  VSS
    XMS1  pfet_01v8_lvt  8    1    1  {c1 steer}     gu1   VDDA
    XMK1  pfet_01v8_lvt  8    1    1  {c1 icopy}     gc1   VDDA
    XUD1  pfet_01v8      0.8  8    1  {VDDA VDDA}    VDDA  VDDA
    XMU1  pfet_01v8      0.8  8    1  {VDDA unit}    vbp   VDDA
    XMU2  pfet_01v8      0.8  8    1  {unit VDDA}    vbp   VDDA
    XMP   pfet_01v8      0.8  8    1  {VDDA ped}     vbp   VDDA
    XMU3  pfet_01v8      0.8  8    1  {unit VDDA}    vbp   VDDA
    XMU4  pfet_01v8      0.8  8    1  {VDDA unit}    vbp   VDDA
    XUD2  pfet_01v8      0.8  8    1  {VDDA VDDA}    VDDA  VDDA
    XMB1  pfet_01v8      8    4    1  {VDDA f1}      vbf   VDDA
    XMF1a pfet_01v8_lvt  1    4    1  {VSS f1}       c1    f1
    XMF2a pfet_01v8_lvt  1    4    1  {VSS f2}       c2    f2
    XMF2b pfet_01v8_lvt  1    4    1  {f2 VSS}       c2    f2
    XMF1b pfet_01v8_lvt  1    4    1  {f1 VSS}       c1    f1
    XMB2  pfet_01v8      8    4    1  {f2 VDDA}      vbf   VDDA
    XM1a  nfet_01v8_lvt  6    0.5  2  {tail d1}      f1    VSS
    XM2a  nfet_01v8_lvt  6    0.5  2  {tail d2}      f2    VSS
    XM2b  nfet_01v8_lvt  6    0.5  2  {tail d2}      f2    VSS
    XM1b  nfet_01v8_lvt  6    0.5  2  {tail d1}      f1    VSS
    XMC   pfet_01v8_lvt  4    2    1  {unit steer}   vbpc  VDDA
    XMPC  pfet_01v8_lvt  1    2    1  {ped icopy}    vbpc  VDDA
    XMSD  pfet_01v8_lvt  8    1    1  {steer VSS}    gud   VDDA
    XMKD  pfet_01v8_lvt  8    1    1  {icopy VSS}    gcd   VDDA
    XMK2  pfet_01v8_lvt  8    1    1  {icopy c2}     VDDA  VDDA
    XMS2  pfet_01v8_lvt  8    1    1  {steer c2}     gu2   VDDA
    XMR2  nfet_01v8      4    0.5  1  {VSS c2}       rst2  VSS
}

# Device row, from the left: C1 side, left of the follower quad, the quad,
# right of the quad, C2 side. The two sides sit at mirrored places.
set row_c1     {XMR1 XMS1 XMK1}
set row_left   {XUD1 XMU1 XMU2 XMP XMU3 XMU4 XUD2 XMB1}
set row_quad   {XMF1a XMF2a XMF2b XMF1b}
set row_right  {XMB2 XM1a XM2a XM2b XM1b XMC XMPC XMSD XMKD}
set row_c2     {XMK2 XMS2 XMR2}

# Capacitor units, the first line at the bottom: C1 and C2 in a common
# centroid in the two inner rows, with a ring of dummies on VSS
set cap_w 19.22
set cap_l 19.22
set cap_rows {
    {dummy dummy dummy dummy dummy dummy}
    {dummy c2    c1    c1    c2    dummy}
    {dummy c1    c2    c2    c1    dummy}
    {dummy dummy dummy dummy dummy dummy}
}

# Channel tracks on metal3, from the top. C1 and C2 lie between the two
# supplies, which run the full width, so each sees the same neighbours, and
# a VSS shield runs between them.
set tracks {VSS c1 shield c2 VDDA vbpc vbp vbf f1 f2 tail d1 d2 unit ped steer icopy
    gu1 gu2 gud gc1 gcd rst1 rst2}

set device_gap 2.0
set track_pitch 0.8
set cap_gap_x 2.0
set cap_gap_y 4.6
set lane_width 0.5
set shield_width 0.4

# Magic internal units are 5 nm
snap internal
proc grid {value} { return [expr {round($value / 0.005)}] }
proc um {value} { return [expr {$value * 0.005}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Draw a generator's device at the origin and return its outline
proc generate {model parameters} {
    set type sky130_fd_pr__$model
    set parameters [dict merge [sky130::${type}_defaults] $parameters]
    set parameters [sky130::${type}_check $parameters]
    box values 0 0 0 0
    sky130::${type}_draw $parameters
    box values [grid -200] [grid -200] [grid 200] [grid 200]
    select area
    set outline {}
    foreach value [select bbox] { lappend outline [um $value] }
    return $outline
}

# Move the selected device so that its outline starts at left and ends at top
proc place {outline left top} {
    lassign $outline x0 y0 x1 y1
    set dx [expr {$left - $x0}]
    set dy [expr {$top - $y1}]
    shift $dx $dy
    select clear
    clear_origin
    return [list $dx $dy]
}

# Erase the well that the selection leaves behind at the origin
proc clear_origin {} {
    box values [grid -200] [grid -200] [grid 200] [grid 200]
    erase pwell
}

proc shift {dx dy} {
    if {$dx >= 0} { move e [grid $dx] } else { move w [grid [expr {-$dx}]] }
    if {$dy >= 0} { move n [grid $dy] } else { move s [grid [expr {-$dy}]] }
}

proc device {name} {
    global devices
    set index [lsearch -exact $devices $name]
    return [lrange $devices $index [expr {$index + 7}]]
}

# Measure every device once, drawing it at the origin and deleting it
array set device_width {}
proc measure {name} {
    global device_width
    lassign [device $name] name model w l fingers
    lassign [generate $model [list w $w l $l nf $fingers guard 1]] x0 y0 x1 y1
    delete
    clear_origin
    set device_width($name) [expr {$x1 - $x0}]
}

proc group_width {names} {
    global device_width device_gap
    set total [expr {-$device_gap}]
    foreach name $names {
        set total [expr {$total + $device_width($name) + $device_gap}]
    }
    return $total
}

# Record where a stub lands on its net's track
set taps [dict create]
proc stub {layer x y net} {
    global track_y taps
    set top $track_y($net)
    if {$layer eq "metal1"} {
        rect metal1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $top
        via1 $x $top
    } else {
        rect metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $top
    }
    via2 $x $top
    dict lappend taps $net $x
}

# Draw one device with its stubs up to the channel
proc draw_device {name left} {
    global row_top
    lassign [device $name] name model w l fingers strips gate bulk
    set outline [generate $model [list w $w l $l nf $fingers guard 1]]
    lassign [place $outline $left $row_top] x y
    set width [expr {[lindex $outline 2] - [lindex $outline 0]}]
    puts "layout: placed $name ($model w=$w l=$l nf=$fingers) at [format %.3f $x] [format %.3f $y]"

    # Take sources and drains up on metal2
    set pitch [expr {$l + 0.29}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$x + ($strip - $fingers / 2.0) * $pitch}]
        via1 $sx $y
        stub metal2 $sx $y [lindex $strips [expr {$strip % 2}]]
    }

    # Join the top gate pads and take them up on metal1. The pads start 0.16
    # (nfet) to 0.205 um (pfet) above the diffusion, so a bar at 0.21 hits both.
    set pad_y [expr {$y + $w / 2.0 + 0.21}]
    set first [expr {$x + (0.5 - $fingers / 2.0) * $pitch}]
    set last [expr {$x + ($fingers / 2.0 - 0.5) * $pitch}]
    rect metal1 [expr {$first - 0.1}] $pad_y [expr {$last + 0.1}] [expr {$pad_y + 0.17}]
    stub metal1 $first $pad_y $gate

    # Tap the guard ring on its left side, 0.265 um inside the well's outline
    set ring_x [expr {$x - $width / 2.0 + 0.265}]
    rect viali [expr {$ring_x - 0.085}] [expr {$y - 0.085}] [expr {$ring_x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$ring_x - 0.115}] [expr {$y - 0.145}] [expr {$ring_x + 0.115}] [expr {$y + 0.145}]
    stub metal1 $ring_x $y $bulk
    return $width
}

proc draw_group {names left} {
    global device_width device_gap
    foreach name $names {
        draw_device $name $left
        set left [expr {$left + $device_width($name) + $device_gap}]
    }
}

load tafslope_core
puts "layout: drawing tafslope_core"

# Set the channel tracks well away from the origin, where devices are drawn first
set channel_y 1000.0
array set track_y {}
set index 0
foreach net $tracks {
    set track_y($net) [expr {$channel_y - $index * $track_pitch}]
    incr index
}
set row_top [expr {$track_y([lindex $tracks end]) - 1.5}]

# Place the follower quad at the centre and the two sides at mirrored places
foreach name [concat $row_c1 $row_left $row_quad $row_right $row_c2] {
    measure $name
}
set quad [group_width $row_quad]
set side [expr {max([group_width $row_left], [group_width $row_right])}]
set edge [expr {$quad / 2.0 + $device_gap + $side + $device_gap}]
draw_group $row_quad [expr {-$quad / 2.0}]
draw_group $row_left [expr {-$quad / 2.0 - $device_gap - [group_width $row_left]}]
draw_group $row_right [expr {$quad / 2.0 + $device_gap}]
draw_group $row_c1 [expr {-$edge - [group_width $row_c1]}]
draw_group $row_c2 $edge

# Capacitor units, each drawn at the origin and moved to its place
set unit [generate cap_mim_m3_1 [list w $cap_w l $cap_l]]
delete
lassign $unit ux0 uy0 ux1 uy1
set unit_width [expr {$ux1 - $ux0}]
set unit_height [expr {$uy1 - $uy0}]
set pitch_x [expr {$unit_width + $cap_gap_x}]
set pitch_y [expr {$unit_height + $cap_gap_y}]
set columns [llength [lindex $cap_rows 0]]
set rows [llength $cap_rows]
set array_x0 [expr {-($columns * $pitch_x - $cap_gap_x) / 2.0}]
set array_y0 [expr {$channel_y + 3.5}]
set array_x1 [expr {-$array_x0}]
set array_y1 [expr {$array_y0 + $rows * $pitch_y - $cap_gap_y}]

# Unit geometry: top plate, plate centre and the bottom plate's metal4 strip
array set plate {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$array_x0 + $column * $pitch_x}]
        set bottom [expr {$array_y0 + $row * $pitch_y}]
        generate cap_mim_m3_1 [list w $cap_w l $cap_l]
        place $unit $left [expr {$bottom + $unit_height}]
        set cap_x0 [expr {$left + 0.2}]
        set cap_y0 [expr {$bottom + ($unit_height - $cap_l) / 2.0}]
        set plate($row,$column) [list [expr {$cap_x0 + 0.195}] [expr {$cap_y0 + 0.195}] \
            [expr {$cap_x0 + $cap_w - 0.195}] [expr {$cap_y0 + $cap_l - 0.195}]]
        set centre($row,$column) [expr {$left + $unit_width / 2.0}]

        # Tie a dummy's top plate to its own bottom plate strip
        if {[lindex $cap_rows $row $column] eq "dummy"} {
            lassign $plate($row,$column) px0 py0 px1 py1
            rect metal4 [expr {$px1 - 0.5}] $py0 [expr {$left + $unit_width - 0.1}] $py1
        }
    }
}
puts "layout: placed [expr {$rows * $columns}] capacitor units"

# Join every bottom plate into one sheet and strap it to the VSS track. The
# sheet stops short of the track so that C1's track sees a track above it,
# as C2's track sees the VDDA track below.
set sheet_y0 [expr {$array_y0 - 1.0}]
rect metal3 $array_x0 $sheet_y0 $array_x1 $array_y1
for {set column 0} {$column <= $columns} {incr column} {
    set x [expr {$array_x0 + $column * $pitch_x - $cap_gap_x / 2.0}]
    set x [expr {min(max($x, $array_x0 + 0.5), $array_x1 - 0.5)}]
    rect metal3 [expr {$x - 0.5}] $track_y(VSS) [expr {$x + 0.5}] $sheet_y0
}
dict lappend taps VSS $array_x0 $array_x1

# Lanes between the rows (gap centre) and between the columns (x centre)
proc row_gap {row} {
    global array_y0 pitch_y cap_gap_y
    return [expr {$array_y0 + $row * $pitch_y - $cap_gap_y / 2.0}]
}
proc column_gap {column} {
    global array_x0 pitch_x cap_gap_x
    return [expr {$array_x0 + $column * $pitch_x - $cap_gap_x + 0.63}]
}
proc lane {x0 y0 x1 y1} {
    global lane_width
    set half [expr {$lane_width / 2.0}]
    rect metal4 [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}
proc exit_plate {row column lane_y} {
    global plate centre
    lassign $plate($row,$column) px0 py0 px1 py1
    set x $centre($row,$column)
    if {$lane_y > $py1} {
        rect metal4 [expr {$x - 1.0}] [expr {$py1 - 0.5}] [expr {$x + 1.0}] $lane_y
    } else {
        rect metal4 [expr {$x - 1.0}] $lane_y [expr {$x + 1.0}] [expr {$py0 + 0.5}]
    }
}

# Shield every lane from the other capacitor with VSS lines in metal4,
# strapped to the sheet below. A coupling between C1 and C2 raises the
# residue gain both ways by about twice its ratio to C, because the twin is
# held in reset while a capacitor charges.
set shields {}
proc shield {x0 y0 x1 y1} {
    global shields
    lappend shields [list $x0 $y0 $x1 $y1]
    rect metal4 $x0 $y0 $x1 $y1
}
proc shield_row {y} {
    global array_x0 array_x1 shield_width
    set half [expr {$shield_width / 2.0}]
    shield $array_x0 [expr {$y - $half}] $array_x1 [expr {$y + $half}]
}

# Cut the shields where a lane or an exit crosses them
proc cross {x0 y0 x1 y1} {
    global shields
    foreach line $shields {
        lassign $line sx0 sy0 sx1 sy1
        if {$sy1 < min($y0, $y1) || $sy0 > max($y0, $y1)} { continue }
        if {$sx1 < $x0 - 0.4 || $sx0 > $x1 + 0.4} { continue }
        box values [grid [expr {$x0 - 0.4}]] [grid $sy0] [grid [expr {$x1 + 0.4}]] [grid $sy1]
        erase metal4
    }
}

# Route C1 and C2 as images of each other under a half turn of the array.
# Each unit leaves its plate for the lane of its net beside its row.
set middle [row_gap 2]
set lane_y(1,c1) [expr {$middle - 0.85}]
set lane_y(2,c2) [expr {$middle + 0.85}]
set lane_y(2,c1) [row_gap 3]
set lane_y(3,c1) $lane_y(2,c1)
set lane_y(1,c2) [row_gap 1]
set lane_y(0,c2) $lane_y(1,c2)
set c1_lane $lane_y(1,c1)
set c2_lane $lane_y(2,c2)
set upper $lane_y(2,c1)
set lower $lane_y(1,c2)
foreach y [list $middle [expr {$middle - 1.7}] [expr {$middle + 1.7}] \
        [expr {$upper - 0.85}] [expr {$upper + 0.85}] [expr {$lower - 0.85}] [expr {$lower + 0.85}]] {
    shield_row $y
}
set c1_rise [column_gap 2]
set c2_fall [column_gap 4]
set half [expr {$shield_width / 2.0}]
foreach {x row} [list $c1_rise 2 $c2_fall 1] {
    lassign $plate($row,0) px0 py0 px1 py1
    shield [expr {$x + 0.85 - $half}] $py0 [expr {$x + 0.85 + $half}] $py1
}

# Open the shields, then draw the exits and lanes
set exits {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set net [lindex $cap_rows $row $column]
        if {$net eq "dummy"} { continue }
        lappend exits [list $row $column $lane_y($row,$net)]
        set x $centre($row,$column)
        lassign $plate($row,$column) px0 py0 px1 py1
        cross [expr {$x - 1.0}] $lane_y($row,$net) [expr {$x + 1.0}] [expr {($py0 + $py1) / 2.0}]
    }
}
cross [expr {$c1_rise - 0.25}] $c1_lane [expr {$c1_rise + 0.25}] $upper
cross [expr {$c2_fall - 0.25}] $c2_lane [expr {$c2_fall + 0.25}] $lower
foreach exit $exits { exit_plate {*}$exit }
lane $centre(2,1) $upper $centre(2,4) $upper
lane $c1_rise $c1_lane $c1_rise $upper
set c1_exit [expr {$array_x0 - 2.0}]
lane $c1_exit $c1_lane $centre(1,3) $c1_lane
lane $centre(1,1) $lower $centre(1,4) $lower
lane $c2_fall $c2_lane $c2_fall $lower
set c2_exit [expr {$array_x1 + 2.0}]
lane $centre(2,2) $c2_lane $c2_exit $c2_lane

# Strap the shields to the sheet away from the crossings
foreach line $shields {
    lassign $line sx0 sy0 sx1 sy1
    if {$sx1 - $sx0 > $sy1 - $sy0} {
        for {set column 0} {$column < $columns} {incr column} {
            foreach offset {-6.0 6.0} {
                via3 [expr {$centre(0,$column) + $offset}] [expr {($sy0 + $sy1) / 2.0}]
            }
        }
    } else {
        foreach offset {-6.0 6.0} {
            via3 [expr {($sx0 + $sx1) / 2.0}] [expr {($sy0 + $sy1) / 2.0 + $offset}]
        }
    }
}

# Bring C1 and C2 down to their tracks outside the array
lane $c1_exit $c1_lane $c1_exit $track_y(c1)
via3 $c1_exit $track_y(c1)
dict lappend taps c1 $c1_exit
lane $c2_exit $c2_lane $c2_exit $track_y(c2)
via3 $c2_exit $track_y(c2)
dict lappend taps c2 $c2_exit

# Give C1 and C2 tracks of equal length
set c1_span [dict get $taps c1]
set c2_span [dict get $taps c2]
set reach [expr {max(-[tcl::mathfunc::min {*}$c1_span], [tcl::mathfunc::max {*}$c2_span])}]
set inner [expr {max([tcl::mathfunc::max {*}$c1_span], -[tcl::mathfunc::min {*}$c2_span])}]
dict lappend taps c1 [expr {-$reach}] $inner
dict lappend taps c2 [expr {-$inner}] $reach
foreach net {VSS VDDA shield} {
    dict lappend taps $net [expr {-$reach - 1.0}] [expr {$reach + 1.0}]
}
foreach x [list [expr {-$reach - 0.9}] [expr {$reach + 0.9}]] {
    rect metal3 [expr {$x - 0.17}] $track_y(shield) [expr {$x + 0.17}] $track_y(VSS)
}

# Draw each track and label its port at the left end
foreach net $tracks {
    set xs [dict get $taps $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x0 + 1.0)}]
    rect metal3 $x0 [expr {$track_y($net) - 0.17}] $x1 [expr {$track_y($net) + 0.17}]
    if {$net in {unit ped steer shield}} { continue }
    box values [grid $x0] [grid [expr {$track_y($net) - 0.17}]] \
        [grid [expr {$x0 + 0.3}]] [grid [expr {$track_y($net) + 0.17}]]
    label $net c metal3
    port make
}
puts "layout: drew [llength $tracks] tracks"

# Move the cell to the origin and write it
box values [grid -2000] [grid -2000] [grid 2000] [grid 2000]
select area
lassign [select bbox] x0 y0 x1 y1
shift [expr {-[um $x0]}] [expr {-[um $y0]}]
select clear

# Set the boundary, which the capacitor generator left on its last unit
property FIXED_BBOX "0 0 [expr {$x1 - $x0}] [expr {$y1 - $y0}]"
puts "layout: outline [format %.2f [um [expr {$x1 - $x0}]]] x [format %.2f [um [expr {$y1 - $y0}]]] um"
file mkdir build/layout
gds write build/layout/tafslope_core.gds
puts "layout: wrote build/layout/tafslope_core.gds"
quit -noprompt
