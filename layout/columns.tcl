# Column periphery under the array

source [file join [file dirname [file normalize [info script]]] draw.tcl]
snap internal
units microns

# x = 0 is the left edge of the array's rows. The supply straps sit outside
# the sixteen columns at both ends, so the block reaches from x -3.6 to 62.8.
namespace eval columns_layout {
    variable left -3.6
    variable right 62.8
    variable straps {
        VSS -3.4 -2.6  VDDP -2.2 -1.4  VDD -1.0 -0.2
        VSS 59.6 60.4  VDDP 60.8 61.6  VDD 62.0 62.8
    }

    # the amplifier sits 0.50 left of its column, the latches 1.0 above it
    variable amplifier_offset -0.5
    variable gap 1.0
    variable column_end 59.4
    variable middle_strip {29.4 30.0}

    # Metal2 tracks inside sa (x from its left edge), not labelled in the cell:
    # the VSS lines at both sides and the VDD feed above the VDD rail
    variable sa_ground {0.3 6.9}
    variable sa_supply 3.6
    variable sa_ground_tap 35.1

    # n-wells that the middle strip has to bridge, from each cell's bottom:
    # the amplifier's, the driver's (on up to its top) and the precharge's
    variable sa_well {2.95 14.43}
    variable driver_well 3.95
    variable precharge_well 2.85

    # Metal5 bands over the amplifiers, half height
    variable band 0.8

    # VDDP risers from the band to the bottom edge, one per amplifier between its feed and its
    # right DIN line (x from the amplifier's left edge), for macro.tcl to join to the ring, each
    # also tied down to the VDD rail where the amplifier has no Metal2
    variable riser_x 4.7
    variable riser_width 1.0
    variable risers
}

proc columns_layout::column_x {column} {
    if {$column < 8} {
        return [expr {0.6 + 3.6 * $column}]
    }
    return [expr {1.2 + 3.6 * $column}]
}

# Middle of a label box along x or y
proc columns_layout::middle {bounds axis} {
    lassign $bounds x1 y1 x2 y2
    if {$axis eq "x"} {
        return [expr {($x1 + $x2) / 2.0}]
    }
    return [expr {($y1 + $y2) / 2.0}]
}

proc columns_layout::draw {} {
    variable left
    variable right
    variable straps
    variable amplifier_offset
    variable gap
    variable column_end
    variable middle_strip
    variable sa_ground
    variable sa_supply
    variable sa_ground_tap
    variable band
    variable sa_well
    variable driver_well
    variable precharge_well
    variable riser_x
    variable riser_width
    variable risers

    # read the leaves
    lassign [draw::bounds sa] - - sa_width sa_height
    lassign [draw::bounds in_latch] - - - latch_height
    lassign [draw::bounds wrdrv] - - - driver_height
    lassign [draw::bounds precharge] - - - precharge_height
    set sa_bl [middle [draw::label_box sa BL] x]
    set sa_blb [middle [draw::label_box sa BLB] x]
    set sa_sae [draw::label_box sa SAE]
    set sa_dout [draw::label_box sa DOUT]
    lassign [draw::label_box sa VDD] - sa_vdd_low - sa_vdd_high
    lassign [draw::label_box sa VSS] - sa_vss_low - sa_vss_high
    set din_x [middle [draw::label_box in_latch D] x]
    set din_y [middle [draw::label_box in_latch D] y]
    set lopen_y [middle [draw::label_box in_latch LOPEN] y]
    lassign [draw::label_box in_latch VDD] - latch_vdd_low - latch_vdd_high
    lassign [draw::label_box in_latch VSS] - latch_vss_low - -
    set wden_y [middle [draw::label_box wrdrv WDEN] y]
    lassign [draw::label_box wrdrv VSS] - - - driver_vss_high
    lassign [draw::label_box wrdrv VDD] - driver_vdd_low - -
    set pch_y [middle [draw::label_box precharge PCH_B] y]
    lassign [draw::label_box precharge VDD] - - - precharge_vdd_high

    # stack the rows from the bottom
    set latch_y [expr {$sa_height + $gap}]
    set jog_y [expr {$sa_height + $gap / 2.0}]
    set driver_y [expr {$latch_y + $latch_height}]
    set precharge_y [expr {$driver_y + $driver_height}]
    set top [expr {$precharge_y + $precharge_height}]

    draw::clear columns

    # place the even columns' amplifiers, then the three leaves of every column
    for {set column 0} {$column < 16} {incr column 2} {
        set x [expr {[column_x $column] + $amplifier_offset}]
        if {abs($x + $sa_bl - [column_x $column] - 0.7) > 0.001} {
            error "amplifier's BL input is off BL$column"
        }
        draw::place sa $x 0 xsa$column
    }
    for {set column 0} {$column < 16} {incr column} {
        set x [column_x $column]
        set orient [expr {$column % 2 ? "h" : "0"}]
        draw::place in_latch $x $latch_y xlD$column $orient
        draw::place wrdrv $x $driver_y xwd$column $orient
        draw::place precharge $x $precharge_y xpre$column $orient
    }

    # bridge the n-wells across the middle strip, 0.60 being under NW.b
    lassign $middle_strip strip_left strip_right
    set sa_left [expr {[column_x 6] + $amplifier_offset + $sa_width}]
    set sa_right [expr {[column_x 8] + $amplifier_offset}]
    draw::rect nwell $sa_left [lindex $sa_well 0] $sa_right [lindex $sa_well 1]
    draw::rect nwell $strip_left [expr {$driver_y + $driver_well}] \
        $strip_right [expr {$precharge_y + $precharge_well}]

    # run every rail the whole width and tie it to its straps
    set rail_left [expr {$left + 0.2}]
    foreach {net y1 y2} [list \
        VSS $sa_vss_low $sa_vss_high \
        VDDP $sa_vdd_low $sa_vdd_high \
        VSS [expr {$sa_height - ($sa_vss_high - $sa_vss_low)}] $sa_height \
        VDD [expr {$latch_y + $latch_vdd_low}] [expr {$latch_y + $latch_vdd_high}] \
        VSS [expr {$latch_y + $latch_vss_low}] [expr {$driver_y + $driver_vss_high}] \
        VDDP [expr {$driver_y + $driver_vdd_low}] [expr {$precharge_y + $precharge_vdd_high}]] {
        draw::rect metal1 $rail_left $y1 $right $y2
        draw::strap_tap $straps $net [expr {($y1 + $y2) / 2.0}] 0 $top
    }

    # run the control lines from the left edge across all columns
    set sae_low [lindex $sa_sae 1]
    set sae_high [lindex $sa_sae 3]
    foreach {y1 y2} [list \
        $sae_low $sae_high \
        [expr {$latch_y + $lopen_y - 0.15}] [expr {$latch_y + $lopen_y + 0.15}] \
        [expr {$driver_y + $wden_y - 0.15}] [expr {$driver_y + $wden_y + 0.15}] \
        [expr {$precharge_y + $pch_y - 0.15}] [expr {$precharge_y + $pch_y + 0.15}]] {
        draw::rect metal3 $left $y1 $column_end $y2
    }

    # draw the supply straps on Metal4
    foreach {net x1 x2} $straps {
        draw::rect metal4 $x1 0 $x2 $top
    }

    # strap the amplifiers' rails on Metal5, VDDP over the VDD rail and VSS
    # beside the tail, through the VDD feed and both VSS lines of each amplifier
    set vdd_y [expr {($sa_vdd_low + $sa_vdd_high) / 2.0}]
    draw::rect metal5 $rail_left [expr {$vdd_y - $band}] $right [expr {$vdd_y + $band}]
    draw::rect metal5 $rail_left [expr {$sa_ground_tap - $band}] $right [expr {$sa_ground_tap + $band}]
    draw::strap_band $straps VDDP $vdd_y
    draw::strap_band $straps VSS $sa_ground_tap
    for {set column 0} {$column < 16} {incr column 2} {
        set sa_x [expr {[column_x $column] + $amplifier_offset}]
        set x [expr {$sa_x + $sa_supply}]
        draw::rect metal3 [expr {$x - 0.15}] [expr {$vdd_y - 0.26}] [expr {$x + 0.15}] [expr {$vdd_y + 0.73}]
        draw::rect metal4 [expr {$x - 0.1}] [expr {$vdd_y - 0.26}] [expr {$x + 0.1}] [expr {$vdd_y + 0.73}]
        foreach y [list $vdd_y [expr {$vdd_y + 0.47}]] {
            draw::stack $x $y 2 5
        }
        foreach dx $sa_ground {
            set x [expr {$sa_x + $dx}]
            draw::rect metal3 [expr {$x - 0.15}] [expr {$sa_ground_tap - 0.26}] \
                [expr {$x + 0.15}] [expr {$sa_ground_tap + 0.26}]
            draw::rect metal4 [expr {$x - 0.1}] [expr {$sa_ground_tap - 0.375}] \
                [expr {$x + 0.1}] [expr {$sa_ground_tap + 0.375}]
            draw::stack $x $sa_ground_tap 2 5
        }
    }

    # drop the band to the bottom edge on Metal4 beside every feed
    set risers {}
    for {set column 0} {$column < 16} {incr column 2} {
        set x [expr {[column_x $column] + $amplifier_offset + $riser_x}]
        set x1 [expr {$x - $riser_width / 2.0}]
        set x2 [expr {$x + $riser_width / 2.0}]
        draw::rect metal4 $x1 0 $x2 [expr {$vdd_y + $band}]
        draw::riser_tie $x $vdd_y
        lappend risers VDDP $x1 $x2
    }

    # run the even columns' bitlines down to their amplifier, BLB stepping
    # right on Metal3 in the gap under the latches
    for {set column 0} {$column < 16} {incr column 2} {
        set x [column_x $column]
        set bl [expr {$x + 0.7}]
        set blb [expr {$x + 2.9}]
        set blb_sa [expr {$x + $amplifier_offset + $sa_blb}]
        draw::vwire metal2 $bl $sa_height $driver_y
        draw::vwire metal2 $blb [expr {$jog_y - 0.145}] $driver_y
        draw::via2 $blb $jog_y
        draw::hwire metal3 [expr {$blb - 0.145}] [expr {$blb_sa + 0.145}] $jog_y 0.3
        draw::via2 $blb_sa $jog_y
        draw::vwire metal2 $blb_sa $sa_height [expr {$jog_y + 0.145}]
    }

    # bring each DIN up on Metal4 to its latch's D pad
    set din_top [expr {$latch_y + $din_y}]
    set din_lines {}
    for {set column 0} {$column < 16} {incr column} {
        set x [column_x $column]
        if {$column % 2} {
            set x [expr {$x + 3.6 - $din_x}]
        } else {
            set x [expr {$x + $din_x}]
        }
        lappend din_lines $x
        draw::vwire metal4 $x 0 [expr {$din_top + 0.145}]
        draw::via3 $x $din_top
    }

    # label the ports in the schematic's order
    set index 1
    foreach {name y} [list \
        PCH_B [expr {$precharge_y + $pch_y}] \
        WDEN [expr {$driver_y + $wden_y}] \
        LOPEN [expr {$latch_y + $lopen_y}]] {
        draw::tag $name metal3 $left [expr {$y - 0.15}] [expr {$left + 0.4}] [expr {$y + 0.15}] $index input signal
        incr index
    }
    draw::tag SAE metal3 $left $sae_low [expr {$left + 0.4}] $sae_high $index input signal
    incr index
    for {set column 0} {$column < 16} {incr column} {
        set x [lindex $din_lines $column]
        draw::tag DIN$column metal4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.3 $index input signal
        incr index
    }
    lassign $sa_dout dout_x1 dout_y1 dout_x2 dout_y2
    for {set column 0} {$column < 16} {incr column 2} {
        set x [expr {[column_x $column] + $amplifier_offset}]
        draw::tag DOUT$column metal2 [expr {$x + $dout_x1}] $dout_y1 [expr {$x + $dout_x2}] $dout_y2 \
            $index output signal
        incr index
    }
    foreach {name near far} {BL 0.7 2.9 BLB 2.9 0.7} {
        for {set column 0} {$column < 16} {incr column} {
            set x [expr {[column_x $column] + ($column % 2 ? $far : $near)}]
            draw::tag $name$column metal2 [expr {$x - 0.1}] [expr {$top - 0.3}] [expr {$x + 0.1}] $top \
                $index inout signal
            incr index
        }
    }
    foreach {name x1 x2} [lrange $straps 0 8] {
        set use [expr {$name eq "VSS" ? "ground" : "power"}]
        draw::tag $name metal4 $x1 0 $x2 0.4 [expr {$index + [lsearch {VDDP VDD VSS} $name]}] inout $use
    }

    box 0 0 0 0
    writeall force columns
}

columns_layout::draw
