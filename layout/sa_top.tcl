# Odd columns' amplifiers above the array

source [file join [file dirname [file normalize [info script]]] draw.tcl]
snap internal
units microns

# x = 0 is the left edge of the array's rows. The amplifiers are turned 180
# degrees, so their inputs face the array below, and BL steps right on Metal3
# in the gap under them.
namespace eval sa_top_layout {
    variable left -2.4
    variable right 64.1
    variable straps {
        VSS -2.2 -1.4  VDDP -1.0 -0.2
        VSS 62.1 62.9  VDDP 63.3 64.1
    }
    variable amplifier_offset -0.5
    variable gap 1.0

    # Metal2 tracks inside sa (x from its left edge before turning), not
    # labelled in the cell: the VSS lines at both sides and the VDD feed
    variable sa_ground {0.3 6.9}
    variable sa_supply 3.6
    variable sa_ground_tap 35.1
    variable sa_well {2.95 14.43}
    variable band 0.8

    # VDDP risers from the band to the top edge, one per amplifier beside its feed (x from the
    # amplifier's left edge after turning), for macro.tcl to join to the ring, each also tied down
    # to the VDD rail where the amplifier has no Metal2
    variable riser_x 2.5
    variable riser_width 1.0
    variable risers
}

proc sa_top_layout::column_x {column} {
    if {$column < 8} {
        return [expr {0.6 + 3.6 * $column}]
    }
    return [expr {1.2 + 3.6 * $column}]
}

proc sa_top_layout::draw {} {
    variable left
    variable right
    variable straps
    variable amplifier_offset
    variable gap
    variable sa_ground
    variable sa_supply
    variable sa_ground_tap
    variable sa_well
    variable band
    variable riser_x
    variable riser_width
    variable risers

    # read the amplifier, turning every y of its own about its height
    lassign [draw::bounds sa] - - width height
    lassign [draw::label_box sa BL] x1 - x2 -
    set sa_bl [expr {$width - ($x1 + $x2) / 2.0}]
    lassign [draw::label_box sa BLB] x1 - x2 -
    set sa_blb [expr {$width - ($x1 + $x2) / 2.0}]
    lassign [draw::label_box sa SAE] - y1 - y2
    set sae [list [expr {$gap + $height - $y2}] [expr {$gap + $height - $y1}]]
    lassign [draw::label_box sa DOUT] x1 y1 x2 y2
    set dout [list [expr {$width - $x2}] [expr {$gap + $height - $y2}] [expr {$width - $x1}] [expr {$gap + $height - $y1}]]
    lassign [draw::label_box sa VDD] - y1 - y2
    set vdd_rail [list [expr {$gap + $height - $y2}] [expr {$gap + $height - $y1}]]
    lassign [draw::label_box sa VSS] - y1 - y2
    set vss_width [expr {$y2 - $y1}]
    set top [expr {$gap + $height}]
    set jog_y [expr {$gap / 2.0}]

    draw::clear sa_top

    # place the odd columns' amplifiers turned 180 degrees
    for {set column 1} {$column < 16} {incr column 2} {
        set x [expr {[column_x $column] + $amplifier_offset}]
        if {abs($x + $sa_blb - [column_x $column] - 0.7) > 0.001} {
            error "amplifier's BLB input is off BLB$column"
        }
        draw::place sa $x $gap xsa$column 180
    }

    # bridge the n-well across the middle strip
    set sa_left [expr {[column_x 7] + $amplifier_offset + $width}]
    set sa_right [expr {[column_x 9] + $amplifier_offset}]
    draw::rect nwell $sa_left [expr {$top - [lindex $sa_well 1]}] $sa_right [expr {$top - [lindex $sa_well 0]}]

    # run every rail the whole width and tie it to its straps
    set rail_left [expr {$left + 0.2}]
    foreach {net y1 y2} [list \
        VSS $gap [expr {$gap + $vss_width}] \
        VDDP {*}$vdd_rail \
        VSS [expr {$top - $vss_width}] $top] {
        draw::rect metal1 $rail_left $y1 $right $y2
        draw::strap_tap $straps $net [expr {($y1 + $y2) / 2.0}] 0 $top
    }

    # run SAE from the left edge across all amplifiers
    lassign $sae sae_low sae_high
    draw::rect metal3 $left $sae_low [expr {[column_x 15] + $amplifier_offset + $width}] $sae_high

    # draw the supply straps on Metal4
    foreach {net x1 x2} $straps {
        draw::rect metal4 $x1 0 $x2 $top
    }

    # strap the amplifiers' rails on Metal5, VDDP over the VDD rail and VSS
    # beside the tail, through the VDD feed and both VSS lines of each amplifier
    set vdd_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    set vss_y [expr {$top - $sa_ground_tap}]
    draw::rect metal5 $rail_left [expr {$vdd_y - $band}] $right [expr {$vdd_y + $band}]
    draw::rect metal5 $rail_left [expr {$vss_y - $band}] $right [expr {$vss_y + $band}]
    draw::strap_band $straps VDDP $vdd_y
    draw::strap_band $straps VSS $vss_y
    for {set column 1} {$column < 16} {incr column 2} {
        set sa_x [expr {[column_x $column] + $amplifier_offset}]
        set x [expr {$sa_x + $width - $sa_supply}]
        draw::rect metal3 [expr {$x - 0.15}] [expr {$vdd_y - 0.73}] [expr {$x + 0.15}] [expr {$vdd_y + 0.26}]
        draw::rect metal4 [expr {$x - 0.1}] [expr {$vdd_y - 0.73}] [expr {$x + 0.1}] [expr {$vdd_y + 0.26}]
        foreach y [list $vdd_y [expr {$vdd_y - 0.47}]] {
            draw::stack $x $y 2 5
        }
        foreach dx $sa_ground {
            set x [expr {$sa_x + $width - $dx}]
            draw::rect metal3 [expr {$x - 0.15}] [expr {$vss_y - 0.26}] [expr {$x + 0.15}] [expr {$vss_y + 0.26}]
            draw::rect metal4 [expr {$x - 0.1}] [expr {$vss_y - 0.375}] [expr {$x + 0.1}] [expr {$vss_y + 0.375}]
            draw::stack $x $vss_y 2 5
        }
    }

    # raise the band to the top edge on Metal4 beside every feed
    set risers {}
    for {set column 1} {$column < 16} {incr column 2} {
        set x [expr {[column_x $column] + $amplifier_offset + $riser_x}]
        set x1 [expr {$x - $riser_width / 2.0}]
        set x2 [expr {$x + $riser_width / 2.0}]
        draw::rect metal4 $x1 [expr {$vdd_y - $band}] $x2 $top
        draw::riser_tie $x $vdd_y
        lappend risers VDDP $x1 $x2
    }

    # bring the bitlines up from the bottom edge, BL stepping right on Metal3.
    # The BL stub runs on above its via to hold the Metal2 area alone.
    for {set column 1} {$column < 16} {incr column 2} {
        set x [column_x $column]
        set blb [expr {$x + 0.7}]
        set bl [expr {$x + 2.9}]
        set bl_sa [expr {$x + $amplifier_offset + $sa_bl}]
        draw::vwire metal2 $blb 0 $gap
        draw::vwire metal2 $bl 0 [expr {$jog_y + 0.25}]
        draw::via2 $bl $jog_y
        draw::hwire metal3 [expr {$bl - 0.145}] [expr {$bl_sa + 0.145}] $jog_y 0.3
        draw::via2 $bl_sa $jog_y
        draw::vwire metal2 $bl_sa [expr {$jog_y - 0.145}] $gap
    }

    # label the ports in the schematic's order
    draw::tag SAE metal3 $left $sae_low [expr {$left + 0.4}] $sae_high 1 input signal
    set index 2
    for {set column 1} {$column < 16} {incr column 2} {
        set x [column_x $column]
        foreach {name dx} {BL 2.9 BLB 0.7} {
            set x0 [expr {$x + $dx}]
            draw::tag $name$column metal2 [expr {$x0 - 0.1}] 0 [expr {$x0 + 0.1}] 0.3 $index inout signal
            incr index
        }
    }
    lassign $dout x1 y1 x2 y2
    for {set column 1} {$column < 16} {incr column 2} {
        set x [expr {[column_x $column] + $amplifier_offset}]
        draw::tag DOUT$column metal2 [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2 $index output signal
        incr index
    }
    foreach {name x1 x2} [lrange $straps 0 5] {
        set use [expr {$name eq "VSS" ? "ground" : "power"}]
        draw::tag $name metal4 $x1 0 $x2 0.4 [expr {$index + [lsearch {VDDP VSS} $name]}] inout $use
    }

    box 0 0 0 0
    writeall force sa_top
}

sa_top_layout::draw
