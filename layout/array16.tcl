# Array block with wordline drivers, row gates and buses

snap internal
units microns

namespace eval array16_layout {
    # The gap keeps the driver's n-well (VDDW), which stops 0.30 short of its WL
    # side, 1.80 from the row's n-well (VDDA) for NW.b1.
    variable gap 1.50
    variable bottom 5.50
    variable top_margin 1.60
    variable strip 0.60
    variable strap 0.60
    variable line_pitch 0.50
    variable sae_track 1.00

    # Metal3 tracks over a slot, counted from the bottom of an upright slot
    variable track_base 0.95
    variable track_pitch 0.50
    variable tracks {A 1 WR 2 B 3 WLIN 4 WB 5 NA 6 C 7}

    # Bus lines from left to right, where PL1 and PL3 are only port stubs on the left
    variable left_bus {PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 WLEN WR NA}
    variable right_bus {NA WR WLEN PH3 PH2 PH1 PH0 PL3 PL1}
    variable stubs {PL1 PL3}
    variable cross {PL1 PL3 PH0 PH1 PH2 PH3 WLEN WR NA}
    variable vss_columns {3 12}

    # VDDW joints along each driver's VDD rail, from the driver's edge at its gates, each a via
    # array up to a Metal4 pad under the VDD stripe that macro.tcl lays over the rail
    variable rail_joints {1.5 11.5 21.5 31.5 41.3}
    variable joint_columns 3
    variable joint_rows 2
    variable joint_pad 1.7
    variable via_pitch 0.42

    variable size
    variable pins
    variable bus_x
    variable joint_pads
}

# Read a leaf's size and the boxes of its labels, relative to its lower left corner
proc array16_layout::read_cell {cell names} {
    variable size
    variable pins
    lassign [draw::bounds $cell] x0 y0 x1 y1
    set size($cell) [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    foreach name $names {
        lassign [draw::label_box $cell $name] a b c d
        set pins($cell,$name) [list [expr {$a - $x0}] [expr {$b - $y0}] [expr {$c - $x0}] [expr {$d - $y0}]]
    }
}

# Box of a placed leaf's label in block coordinates
proc array16_layout::pin_box {cell name x y orient} {
    variable size
    variable pins
    lassign $size($cell) width height
    lassign $pins($cell,$name) x1 y1 x2 y2
    if {$orient in {h 180}} {
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    }
    if {$orient in {v 180}} {
        lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc array16_layout::pin_x {cell name x y orient} {
    lassign [pin_box $cell $name $x $y $orient] x1 - x2
    return [expr {($x1 + $x2) / 2.0}]
}

proc array16_layout::track_y {slot_y flipped name} {
    variable track_base
    variable track_pitch
    variable tracks
    set k [dict get $tracks $name]
    if {$flipped} {
        set k [expr {9 - $k}]
    }
    return [expr {$slot_y + $track_base + $track_pitch * $k}]
}

# Run a Metal3 track between two via centres
proc array16_layout::track {x1 x2 y} {
    draw::hwire metal3 [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] $y
}

# Run a Metal3 track from a via centre onto a driver pin on the same track
proc array16_layout::track_to_box {x box y} {
    lassign $box x1 y1 x2 y2
    if {abs(($y1 + $y2) / 2.0 - $y) > 0.001} {
        error "driver pin at y [expr {($y1 + $y2) / 2.0}] is off its track at $y"
    }
    draw::hwire metal3 [expr {min($x - 0.145, $x1)}] [expr {max($x + 0.145, $x2)}] $y
}

# Via stack from Metal1 to Metal4 with Metal2 and Metal3 pads large enough for their area rules
proc array16_layout::supply_stack {x y {from 1}} {
    draw::stack $x $y $from 4
    draw::rect metal3 [expr {$x - 0.30}] [expr {$y - 0.20}] [expr {$x + 0.30}] [expr {$y + 0.20}]
    if {$from == 1} {
        draw::rect metal2 [expr {$x - 0.30}] [expr {$y - 0.20}] [expr {$x + 0.30}] [expr {$y + 0.20}]
    }
}

# Via arrays from metal `from` up to Metal4 centred on (x, y), with pads of every metal around them
proc array16_layout::supply_array {x y columns rows {from 1}} {
    variable via_pitch
    set half_x [expr {($columns - 1) * $via_pitch / 2.0}]
    set half_y [expr {($rows - 1) * $via_pitch / 2.0}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            draw::stack [expr {$x - $half_x + $i * $via_pitch}] [expr {$y - $half_y + $j * $via_pitch}] $from 4
        }
    }
    foreach layer [lrange {metal2 metal3} [expr {$from - 1}] end] {
        draw::rect $layer [expr {$x - $half_x - 0.30}] [expr {$y - $half_y - 0.20}] \
            [expr {$x + $half_x + 0.30}] [expr {$y + $half_y + 0.20}]
    }
}

# Place one driver with its gates and wire them to the bus and the row
proc array16_layout::slot {side index positions} {
    variable bottom
    variable bus_x
    variable size
    lassign $size(mlwd) - slot_height
    lassign $size(cell_row) row_width row_height
    lassign $positions driver_x inverter_x nand_x

    set flipped [expr {$index % 2}]
    set y [expr {$bottom + $index * $slot_height}]
    if {$side eq "left"} {
        set row [expr {2 * $index}]
        set orient [expr {$flipped ? "v" : "0"}]
    } else {
        set row [expr {2 * $index + 1}]
        set orient [expr {$flipped ? "180" : "h"}]
    }
    draw::place mlwd $driver_x $y mlwd$row $orient
    draw::place inv_8 $inverter_x $y inv$row $orient
    draw::place nand3_1 $nand_x $y nand$row $orient

    # Tap the bus into the gate inputs
    set inputs [list A PL[expr {$row % 4}] B PH[expr {$row / 4}] C WLEN]
    foreach {pin net} $inputs {
        set ty [track_y $y $flipped $pin]
        set px [pin_x nand3_1 $pin $nand_x $y $orient]
        set bx [dict get $bus_x $side $net]
        track [expr {min($px, $bx)}] [expr {max($px, $bx)}] $ty
        draw::via2 $px $ty
        draw::via3 $bx $ty
    }

    # Join the gate's output to the inverter
    set ty [track_y $y $flipped WB]
    set from [pin_x nand3_1 Y $nand_x $y $orient]
    set to [pin_x inv_8 A $inverter_x $y $orient]
    track [expr {min($from, $to)}] [expr {max($from, $to)}] $ty
    draw::via2 $from $ty
    draw::via2 $to $ty

    # Drive WLIN from the inverter
    set ty [track_y $y $flipped WLIN]
    set from [pin_x inv_8 Y $inverter_x $y $orient]
    track_to_box $from [pin_box mlwd WLIN $driver_x $y $orient] $ty
    draw::via2 $from $ty

    # Run WR and NA from the bus over the gates
    foreach net {WR NA} {
        set ty [track_y $y $flipped $net]
        set bx [dict get $bus_x $side $net]
        track_to_box $bx [pin_box mlwd $net $driver_x $y $orient] $ty
        draw::via3 $bx $ty
    }

    # Join the WL stub to the row's wordline with a jog in the gap
    # The vertical part keeps outside the driver and overlaps 0.30 of the stub.
    lassign [pin_box mlwd WL $driver_x $y $orient] x1 s1 x2 s2
    set centre [expr {$bottom + $row * $row_height + $row_height / 2.0}]
    set low [expr {$centre - 0.15}]
    set high [expr {$centre + 0.15}]
    if {$side eq "left"} {
        set jog_x1 $x2
        set jog_x2 [expr {$x2 + 0.30}]
        set row_edge 0.0
    } else {
        set jog_x1 [expr {$x1 - 0.30}]
        set jog_x2 $x1
        set row_edge $row_width
    }
    draw::rect metal3 $jog_x1 [expr {min($low, $s2 - 0.30)}] $jog_x2 [expr {max($high, $s1 + 0.30)}]
    draw::rect metal3 $jog_x1 $low $row_edge $high

    # Label the first two wordlines for the benches
    if {$row < 2} {
        set label_x [expr {($jog_x1 + $row_edge) / 2.0}]
        draw::tag WL$row metal3 [expr {$label_x - 0.10}] $low [expr {$label_x + 0.10}] $high
    }
}

proc array16_layout::draw {} {
    variable gap
    variable bottom
    variable top_margin
    variable strip
    variable strap
    variable line_pitch
    variable sae_track
    variable left_bus
    variable right_bus
    variable stubs
    variable cross
    variable vss_columns
    variable rail_joints
    variable joint_columns
    variable joint_rows
    variable joint_pad
    variable via_pitch
    variable size
    variable pins
    variable bus_x
    variable joint_pads

    # Read the leaves
    set columns {}
    for {set column 0} {$column < 16} {incr column} {
        lappend columns BL$column BLB$column
    }
    read_cell cell_row $columns
    read_cell mlwd {WLIN WR NA WL VDD VSS}
    read_cell nand3_1 {A B C Y}
    read_cell inv_8 {A Y}
    lassign $size(cell_row) row_width row_height
    lassign $size(mlwd) driver_width slot_height
    lassign $size(inv_8) inverter_width
    lassign $size(nand3_1) nand_width
    set array_top [expr {$bottom + 16 * $row_height}]
    set block_top [expr {$array_top + $top_margin}]
    lassign $pins(mlwd,VSS) - vss_low - vss_high
    set vss_rail [expr {$vss_high - $vss_low}]

    # Find the column lines from the row's labels
    set bl_x {}
    set blb_x {}
    set vss_x {}
    for {set column 0} {$column < 16} {incr column} {
        lassign $pins(cell_row,BL$column) a - b
        lassign $pins(cell_row,BLB$column) c - d
        set bl [expr {($a + $b) / 2.0}]
        set blb [expr {($c + $d) / 2.0}]
        lappend bl_x $bl
        lappend blb_x $blb
        lappend vss_x [expr {($bl + $blb) / 2.0}]
    }
    set column8 [expr {min([lindex $bl_x 8], [lindex $blb_x 8]) - 0.70}]
    set strips [list [expr {$strip / 2.0}] [expr {$column8 - $strip / 2.0}] [expr {$row_width - $strip / 2.0}]]

    # Lay out the driver and gate columns, then the straps and bus lines outside them
    set left_driver [expr {-$gap - $driver_width}]
    set left_inverter [expr {$left_driver - $inverter_width}]
    set left_nand [expr {$left_inverter - $nand_width}]
    set right_driver [expr {$row_width + $gap}]
    set right_inverter [expr {$right_driver + $driver_width}]
    set right_nand [expr {$right_inverter + $inverter_width}]
    set right_outer [expr {$right_nand + $nand_width}]

    set vddw_x [list [expr {$left_nand - 0.70}] [expr {$right_outer + 0.70}]]
    set vss_outer_x [list [expr {$left_nand - 1.70}] [expr {$right_outer + 1.70}]]
    set bus_x [dict create]
    set count [llength $left_bus]
    foreach net $left_bus {
        incr count -1
        dict set bus_x left $net [expr {$left_nand - 2.50 - $count * $line_pitch}]
    }
    set count 0
    foreach net $right_bus {
        dict set bus_x right $net [expr {$right_outer + 2.50 + $count * $line_pitch}]
        incr count
    }
    set outer_line [dict get $bus_x left [lindex $left_bus 0]]
    set block_left [expr {$outer_line - 0.40 - $sae_track}]
    set block_right [expr {[dict get $bus_x right [lindex $right_bus end]] + $line_pitch}]

    draw::clear array16

    # Place the rows, odd ones upside down
    for {set row 0} {$row < 16} {incr row} {
        draw::place cell_row 0 [expr {$bottom + $row * $row_height}] row$row [expr {$row % 2 ? "v" : "0"}]
    }

    # Place the drivers and gates, slot by slot
    for {set index 0} {$index < 8} {incr index} {
        slot left $index [list $left_driver $left_inverter $left_nand]
        slot right $index [list $right_driver $right_inverter $right_nand]
    }

    # Extend the gate rails out to the straps and the block edges
    for {set index 0} {$index < 8} {incr index} {
        set y [expr {$bottom + $index * $slot_height}]
        set orient [expr {$index % 2 ? "v" : "0"}]
        foreach name {VDD VSS} {
            lassign [pin_box mlwd $name 0 $y $orient] - y1 - y2
            draw::rect metal1 $block_left $y1 $left_nand $y2
            draw::rect metal1 $right_outer $y1 $block_right $y2
        }
    }

    # Tie the driver rails to the outer VDDW and VSS straps
    foreach x $vddw_x {
        for {set index 1} {$index < 8} {incr index 2} {
            supply_array $x [expr {$bottom + $index * $slot_height}] 1 $joint_rows
        }
    }

    # Join the driver VDD rails to Metal4 pads along the drivers
    # The pads stay within a stripe's width of the rail, clear of the drivers' own Metal3 and
    # Metal4, and macro.tcl joins them to the VDD stripes as VDDW straps.
    set joint_pads {}
    for {set index 1} {$index < 8} {incr index 2} {
        set y [expr {$bottom + $index * $slot_height}]
        foreach offset $rail_joints {
            foreach x [list [expr {$left_driver + $offset}] [expr {$right_driver + $driver_width - $offset}]] {
                supply_array $x $y $joint_columns $joint_rows
                set half [expr {(($joint_columns - 1) * $via_pitch + 0.30) / 2.0}]
                set x1 [expr {$x - $half}]
                set x2 [expr {$x + $half}]
                set y1 [expr {$y - $joint_pad / 2.0}]
                set y2 [expr {$y + $joint_pad / 2.0}]
                draw::rect metal4 $x1 $y1 $x2 $y2
                lappend joint_pads VDDW $x1 $x2 $y1 $y2
            }
        }
    }
    foreach x $vss_outer_x {
        for {set index 0} {$index <= 8} {incr index 2} {
            set y [expr {$bottom + $index * $slot_height}]
            if {$index == 0} {
                set y [expr {$y + $vss_rail / 2.0}]
            } elseif {$index == 8} {
                set y [expr {$y - $vss_rail / 2.0}]
            }
            supply_stack $x $y
        }
    }

    # Join the driver VSS rails to the rows' across the gaps
    for {set index 0} {$index <= 8} {incr index 2} {
        set y [expr {$bottom + $index * $slot_height}]
        set y1 [expr {max($bottom, $y - 0.31)}]
        set y2 [expr {min($array_top, $y + 0.31)}]
        draw::rect metal1 [expr {-$gap}] $y1 0 $y2
        draw::rect metal1 $row_width $y1 [expr {$row_width + $gap}] $y2
    }

    # Run the bitlines down to the bottom edge, and the odd columns' up to the top edge
    for {set column 0} {$column < 16} {incr column} {
        foreach x [list [lindex $bl_x $column] [lindex $blb_x $column]] {
            draw::vwire metal2 $x 0 $bottom
            if {$column % 2} {
                draw::vwire metal2 $x $array_top $block_top
            }
        }
    }

    # Bar the column VSS lines on Metal3 at both array edges
    set bar_low [expr {$bottom - 0.35}]
    set bar_high [expr {$array_top + 0.35}]
    set vss_left [lindex $vss_outer_x 0]
    set vss_right [lindex $vss_outer_x 1]
    foreach y [list $bar_low $bar_high] {
        draw::hwire metal3 [expr {$vss_left - 0.30}] [expr {$vss_right + 0.30}] $y 0.40
    }
    foreach x $vss_x {
        draw::vwire metal2 $x [expr {$bottom - 0.50}] $bottom
        draw::via2 $x $bar_low
        draw::vwire metal2 $x $array_top [expr {$array_top + 0.50}]
        draw::via2 $x $bar_high
    }
    foreach x $vss_outer_x {
        draw::rect metal3 [expr {$x - 0.30}] [expr {$bar_low - 0.20}] [expr {$x + 0.30}] [expr {$bottom + $vss_rail}]
        draw::rect metal3 [expr {$x - 0.30}] [expr {$array_top - $vss_rail}] [expr {$x + 0.30}] [expr {$bar_high + 0.20}]
        draw::via3 $x $bar_low
        draw::via3 $x $bar_high
    }

    # Join the two VDDW straps above the array
    set vddw_bar [expr {$array_top + 1.05}]
    draw::hwire metal3 [expr {[lindex $vddw_x 0] - 0.30}] [expr {[lindex $vddw_x 1] + 0.30}] $vddw_bar 0.40
    foreach x $vddw_x {
        draw::via3 $x $vddw_bar
    }

    # Tie the rows' VDD rails to VDDA in the three tie strips
    foreach x $strips {
        draw::vwire metal2 $x $bottom $array_top
        for {set row 0} {$row < 16} {incr row} {
            draw::via1 $x [expr {$bottom + ($row + 0.5) * $row_height}]
        }
        for {set row 1} {$row < 16} {incr row} {
            supply_stack $x [expr {$bottom + $row * $row_height}] 2
        }
    }

    # Tie chosen column VSS lines to VSS straps over the array
    set vss_straps {}
    foreach column $vss_columns {
        set x [lindex $vss_x $column]
        lappend vss_straps $x
        for {set row 1} {$row < 16} {incr row} {
            supply_stack $x [expr {$bottom + $row * $row_height}] 2
        }
        draw::via3 $x $bar_low
        draw::via3 $x $bar_high
    }

    # Draw the supply straps from the bottom edge to the top edge
    foreach x [concat $strips $vss_straps $vddw_x $vss_outer_x] {
        draw::vwire metal4 $x 0 $block_top $strap
    }

    # Draw the bus lines and the cross channel under the array
    foreach net $left_bus {
        if {$net ni $stubs} {
            draw::vwire metal4 [dict get $bus_x left $net] 0 $array_top
        }
    }
    set index 0
    foreach net $cross {
        set y [expr {0.50 + 0.50 * $index}]
        set x1 [dict get $bus_x left $net]
        set x2 [dict get $bus_x right $net]
        track $x1 $x2 $y
        draw::via3 $x1 $y
        draw::via3 $x2 $y
        draw::vwire metal4 $x2 [expr {$y - 0.145}] $array_top
        if {$net in $stubs} {
            draw::vwire metal4 $x1 0 [expr {$y + 0.30}]
        }
        incr index
    }

    # Label the ports in the schematic's order
    set index 1
    foreach net {PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 WLEN WR NA} {
        set x [dict get $bus_x left $net]
        draw::tag $net metal4 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] 0.30 $index input signal
        incr index
    }
    foreach name {BL BLB} lines [list $bl_x $blb_x] {
        for {set column 0} {$column < 16} {incr column} {
            set x [lindex $lines $column]
            draw::tag $name$column metal2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] 0.30 $index inout signal
            incr index
        }
    }
    set half [expr {$strap / 2.0}]
    foreach {name x use} [list VDDA [lindex $strips 0] power VDDW [lindex $vddw_x 0] power \
            VSS [lindex $vss_outer_x 0] ground] {
        draw::tag $name metal4 [expr {$x - $half}] 0 [expr {$x + $half}] 0.60 $index inout $use
        incr index
    }

    select clear
    writeall force array16
    puts [format "array16: x %.2f to %.2f, y 0 to %.2f um" $block_left $block_right $block_top]
}

array16_layout::draw
