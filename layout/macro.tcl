# Whole macro of sram16x16

set layout_dir [file dirname [file normalize [info script]]]

# Draw the leaves, then the four blocks
foreach script {draw bitcell mlwd sa gates precharge wrdrv in_latch bitcell_probe array16 columns sa_top periphery} {
    source [file join $layout_dir $script.tcl]
}
snap internal
units microns

namespace eval macro_layout {
    # rings outside the blocks: VDD outer on Metal4 and Metal5 all round, VSS inner with Metal4
    # sides and Metal5 top and bottom
    variable margin 3.0
    variable ring_width 1.0
    variable vdd_ring 0.2
    variable vss_ring 1.6
    variable ring_clear 0.3

    # channel between the periphery and the array block for the decode and mode lines
    # Tracks run bottom to top in this order. WR sits under NA and NA under the predecode lines,
    # because their Metal4 drops lie within a spacing of those nets' risers.
    variable channel 7.0
    variable channel_nets {WR NA WLEN PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 SAE}

    # Metal4 jogs from the periphery's right edge to the columns block's left edge
    variable jogs {SAE 39.0 PCH_B 40.0 WDEN 41.0 LOPEN 42.0}

    # SAE leaves the periphery's top edge unlabelled on its own riser, and climbs to the top
    # amplifiers in the free Metal4 track at the array block's left edge
    variable sae_riser 0.65

    # blocks stacked with a gap, so that their end straps keep the Metal4 spacing at the corners;
    # the bitlines cross it on Metal2
    variable stack_gap 0.30

    # Metal5 stripes, 1.6 wide, clear of the blocks' own Metal5 bands and of every driver's Cb
    variable stripe_width 1.6
    variable stripes_low {VSS 26.0 VDD 30.0 VSS 43.0 VDD 47.0}
    variable stripes_top {VDD 128.0 VSS 136.0}

    # Metal4 drops from the ring's bottom to the lower VDD stripe over the columns, centred between
    # each amplifier's two DIN lines (x from the array's left edge), which hold no other Metal4
    # below the stripe
    variable drop_width 1.0
    variable drops {7.7 14.9 22.1 29.6 37.1 44.3 51.5}
    variable drop_stripe 30.0
    variable strap_overlap 0.5

    variable origin
    variable size
}

# Return a placed block's label box in macro coordinates
proc macro_layout::box_of {cell name} {
    variable origin
    lassign [draw::bounds $cell] bx by
    lassign [draw::label_box $cell $name] x1 y1 x2 y2
    lassign $origin($cell) ox oy
    load sram16x16 -silent
    return [list [expr {$ox + $x1 - $bx}] [expr {$oy + $y1 - $by}] [expr {$ox + $x2 - $bx}] [expr {$oy + $y2 - $by}]]
}

# Return the centre of a placed block's label in macro coordinates
proc macro_layout::at {cell name} {
    lassign [box_of $cell $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Return a box given from a child cell's lower left corner in its parent's coordinates, for
# the instance of that name turned as orient says (0, h or v)
proc macro_layout::inside {parent instance orient box} {
    load $parent -silent
    select clear
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    select clear
    lassign $box b1 c1 b2 c2
    if {$orient eq "h"} {
        lassign [list [expr {$x2 - $b2}] [expr {$x2 - $b1}]] left right
    } else {
        lassign [list [expr {$x1 + $b1}] [expr {$x1 + $b2}]] left right
    }
    if {$orient eq "v"} {
        lassign [list [expr {$y2 - $c2}] [expr {$y2 - $c1}]] bottom top
    } else {
        lassign [list [expr {$y1 + $c1}] [expr {$y1 + $c2}]] bottom top
    }
    load sram16x16 -silent
    return [list $left $bottom $right $top]
}

# Return a label's box from its cell's lower left corner
proc macro_layout::local {cell name} {
    lassign [draw::bounds $cell] bx by
    lassign [draw::label_box $cell $name] x1 y1 x2 y2
    load sram16x16 -silent
    return [list [expr {$x1 - $bx}] [expr {$y1 - $by}] [expr {$x2 - $bx}] [expr {$y2 - $by}]]
}

# Return a box in the array block's coordinates in macro coordinates
proc macro_layout::from_array {box} {
    variable origin
    lassign [draw::bounds array16] bx by
    lassign $origin(array16) ox oy
    lassign $box x1 y1 x2 y2
    load sram16x16 -silent
    return [list [expr {$ox + $x1 - $bx}] [expr {$oy + $y1 - $by}] [expr {$ox + $x2 - $bx}] [expr {$oy + $y2 - $by}]]
}

# Fill a crossing of a Metal4 strap and a Metal5 stripe with via4
proc macro_layout::via4_array {x1 y1 x2 y2} {
    set pitch 0.42
    set columns [expr {int(($x2 - $x1 - 0.30) / $pitch) + 1}]
    set rows [expr {int(($y2 - $y1 - 0.30) / $pitch) + 1}]
    set x0 [expr {($x1 + $x2) / 2.0 - ($columns - 1) * $pitch / 2.0}]
    set y0 [expr {($y1 + $y2) / 2.0 - ($rows - 1) * $pitch / 2.0}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$x0 + $i * $pitch}]
            set y [expr {$y0 + $j * $pitch}]
            draw::rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

# Return the stretches of lo to hi outside the blocked intervals, each kept clear of them
proc macro_layout::gaps {lo hi blocked} {
    variable ring_clear
    set result {}
    set start $lo
    foreach {a b} [lsort -real -stride 2 $blocked] {
        if {$a - $ring_clear > $start} {
            lappend result $start [expr {$a - $ring_clear}]
        }
        set start [expr {max($start, $b + $ring_clear)}]
    }
    if {$hi > $start} {
        lappend result $start $hi
    }
    set kept {}
    foreach {a b} $result {
        if {$b - $a >= 0.5} {
            lappend kept $a $b
        }
    }
    return $kept
}

# Join every strap of the listed nets that crosses a stripe of its own net, stripes being
# stripe_width wide unless given
proc macro_layout::join_straps {straps stripes {width ""}} {
    variable stripe_width
    if {$width eq ""} {
        set width $stripe_width
    }
    foreach {net x1 x2 y1 y2} $straps {
        foreach {stripe_net y} $stripes {
            if {$stripe_net ne [string map {VDDA VDD VDDW VDD VDDP VDD} $net]} continue
            set s1 [expr {$y - $width / 2.0}]
            set s2 [expr {$y + $width / 2.0}]
            if {$s1 < $y1 - 0.001 || $s2 > $y2 + 0.001} continue
            via4_array $x1 $s1 $x2 $s2
        }
    }
}

# Return the Metal4 straps of a placed block as net x1 x2 y1 y2, from its supply labels
# Each block labels a strap once; the others of the same net are found by the script's list.
proc macro_layout::straps_of {cell list} {
    variable origin
    lassign [draw::bounds $cell] bx by bx2 by2
    lassign $origin($cell) ox oy
    set result {}
    foreach {net x1 x2} $list {
        lappend result $net [expr {$ox + $x1 - $bx}] [expr {$ox + $x2 - $bx}] $oy [expr {$oy + $by2 - $by}]
    }
    load sram16x16 -silent
    return $result
}

proc macro_layout::draw {} {
    variable margin
    variable ring_width
    variable vdd_ring
    variable vss_ring
    variable channel
    variable channel_nets
    variable jogs
    variable sae_riser
    variable stack_gap
    variable stripe_width
    variable stripes_low
    variable stripes_top
    variable drop_width
    variable drops
    variable drop_stripe
    variable strap_overlap
    variable origin
    variable size

    # Place the blocks: columns at the bottom, the array on them, the odd amplifiers on top,
    # the periphery in the lower left corner under the left drivers
    # The array's rows start at x = 0 in every block but the periphery.
    lassign [draw::bounds array16] ax1 ay1 ax2 ay2
    lassign [draw::bounds columns] cx1 cy1 cx2 cy2
    lassign [draw::bounds sa_top] tx1 ty1 tx2 ty2
    lassign [draw::bounds periphery] px1 py1 px2 py2
    set row_x [expr {$margin - $ax1}]
    set array_y [expr {$margin + $cy2 - $cy1 + $stack_gap}]
    set top_y [expr {$array_y + $ay2 - $ay1 + $stack_gap}]
    set periphery_y [expr {$array_y - $channel - ($py2 - $py1)}]
    set origin(columns) [list [expr {$row_x + $cx1}] $margin]
    set origin(array16) [list $margin $array_y]
    set origin(sa_top) [list [expr {$row_x + $tx1}] $top_y]
    set origin(periphery) [list $margin $periphery_y]
    draw::clear sram16x16
    foreach cell {columns array16 sa_top periphery} {
        draw::place $cell {*}$origin($cell) x$cell
    }
    set width [expr {$ax2 - $ax1 + 2 * $margin}]
    set height [expr {$top_y + $ty2 - $ty1 + $margin}]
    set size [list $width $height]
    puts "macro: blocks placed, [format %.2f $width] x [format %.2f $height] um"

    # Bridge the bitlines over the gaps between the blocks
    for {set column 0} {$column < 16} {incr column} {
        foreach name [list BL$column BLB$column] {
            lassign [box_of columns $name] x1 - x2 y2
            draw::rect metal2 $x1 [expr {$y2 - 0.3}] $x2 [expr {$array_y + 0.3}]
            if {$column % 2} {
                lassign [box_of sa_top $name] x1 y1 x2
                draw::rect metal2 $x1 [expr {$top_y - $stack_gap - 0.3}] $x2 [expr {$y1 + 0.3}]
            }
        }
    }

    # Run the decode and mode lines and SAE from the periphery's top edge through the channel
    set periphery_top [expr {$periphery_y + $py2 - $py1}]
    set track [expr {$periphery_top + 0.6}]
    foreach net $channel_nets {
        if {$net eq "SAE"} {
            set xp [expr {$margin + $periphery::riser_x(SAE)}]
            set xa [expr {$margin + $sae_riser}]
        } else {
            lassign [at periphery $net] xp
            lassign [at array16 $net] xa
        }
        draw::vwire metal4 $xp [expr {$periphery_top - 0.3}] [expr {$track + 0.145}]
        draw::via3 $xp $track
        draw::hwire metal3 [expr {min($xp, $xa) - 0.145}] [expr {max($xp, $xa) + 0.145}] $track
        draw::via3 $xa $track
        if {$net ne "SAE"} {
            draw::vwire metal4 $xa [expr {$track - 0.145}] [expr {$array_y + 0.3}]
        }
        set channel_y($net) $track
        set track [expr {$track + 0.5}]
    }

    # Take SAE up the array block's free left track to the top amplifiers
    lassign [at sa_top SAE] tsx tsy
    set xa [expr {$margin + $sae_riser}]
    draw::vwire metal4 $xa [expr {$channel_y(SAE) - 0.145}] [expr {$tsy + 0.145}]
    draw::via3 $xa $tsy
    draw::hwire metal3 [expr {$xa - 0.145}] [expr {$tsx + 0.1}] $tsy

    # Jog the column control lines from the periphery's right edge to the columns block
    foreach {net x} $jogs {
        lassign [at periphery $net] - ys
        lassign [at columns $net] xd yd
        set xs [expr {$margin + $px2 - $px1 - 0.2}]
        draw::hwire metal3 $xs [expr {$x + 0.145}] $ys
        draw::via3 $x $ys
        draw::vwire metal4 $x [expr {min($ys, $yd) - 0.145}] [expr {max($ys, $yd) + 0.145}]
        draw::via3 $x $yd
        draw::hwire metal3 [expr {$x - 0.145}] [expr {$xd + 0.1}] $yd
    }

    # Draw the supply ring: Metal4 sides, Metal5 top and bottom, joined at the corners
    foreach {net offset} [list VDD $vdd_ring VSS $vss_ring] {
        set x1 $offset
        set x2 [expr {$width - $offset - $ring_width}]
        set y1 $offset
        set y2 [expr {$height - $offset - $ring_width}]
        foreach x [list $x1 $x2] {
            draw::rect metal4 $x $y1 [expr {$x + $ring_width}] [expr {$y2 + $ring_width}]
        }
        foreach y [list $y1 $y2] {
            draw::rect metal5 $x1 $y [expr {$x2 + $ring_width}] [expr {$y + $ring_width}]
        }
        foreach x [list $x1 $x2] {
            foreach y [list $y1 $y2] {
                via4_array $x $y [expr {$x + $ring_width}] [expr {$y + $ring_width}]
            }
        }
        set ring($net) [list $x1 [expr {$x2 + $ring_width}]]
    }

    # Lay the Metal5 stripes: at the driver rows' shared rails over the array, where no Cb is,
    # and over the columns, the periphery and the top amplifiers between the blocks' own bands
    set stripes {}
    set slot_y [expr {$array_y + 5.50}]
    for {set k 0} {$k <= 8} {incr k} {
        lappend stripes [expr {$k % 2 ? "VDD" : "VSS"}] [expr {$slot_y + 6.40 * $k}]
    }
    foreach {net y} $stripes_low {
        lappend stripes $net [expr {$margin + $y - 3.0}]
    }
    foreach {net y} $stripes_top {
        lappend stripes $net [expr {$margin + $y - 3.0}]
    }
    foreach {net y} $stripes {
        lassign $ring($net) x1 x2
        draw::rect metal5 $x1 [expr {$y - $stripe_width / 2.0}] $x2 [expr {$y + $stripe_width / 2.0}]
        via4_array $x1 [expr {$y - $stripe_width / 2.0}] [expr {$x1 + $ring_width}] [expr {$y + $stripe_width / 2.0}]
        via4_array [expr {$x2 - $ring_width}] [expr {$y - $stripe_width / 2.0}] $x2 [expr {$y + $stripe_width / 2.0}]
    }

    # Carry the end straps and band risers of the columns out to the ring's bottom and of the top
    # amplifiers out to its top on Metal4, each to the ring of its own net
    # Each reaches into its block, because the blocks' straps stop short of their bounding boxes.
    set reach {}
    foreach {cell list side} [list \
        columns [concat {VSS -3.4 -2.6 VDDP -2.2 -1.4 VDD -1.0 -0.2 VSS 59.6 60.4 VDDP 60.8 61.6 VDD 62.0 62.8} \
            $columns_layout::risers] bottom \
        sa_top [concat {VSS -2.2 -1.4 VDDP -1.0 -0.2 VSS 62.1 62.9 VDDP 63.3 64.1} $sa_top_layout::risers] top] {
        foreach {net x1 x2 y1 y2} [straps_of $cell $list] {
            set edge [expr {$net eq "VSS" ? $vss_ring : $vdd_ring}]
            if {$side eq "bottom"} {
                lassign [list $edge $y1] y1 y2
                draw::rect metal4 $x1 $y1 $x2 [expr {$y2 + $strap_overlap}]
            } else {
                lassign [list $y2 [expr {$height - $edge}]] y1 y2
                draw::rect metal4 $x1 [expr {$y1 - $strap_overlap}] $x2 $y2
            }
            lappend reach $net $x1 $x2 $y1 $y2
            if {$net ne "VSS"} {
                lappend cuts($side) $x1 $x2
            }
        }
    }

    # Drop the lower VDD stripe to the ring's bottom between the DIN lines
    set top [expr {$margin + $drop_stripe - 3.0 + $stripe_width / 2.0}]
    foreach x $drops {
        set x1 [expr {$row_x + $x - $drop_width / 2.0}]
        set x2 [expr {$row_x + $x + $drop_width / 2.0}]
        draw::rect metal4 $x1 $vdd_ring $x2 $top
        lappend reach VDD $x1 $x2 $vdd_ring $top
        lappend cuts(bottom) $x1 $x2
    }

    # Double the VDD ring on the other metal, Metal5 over the sides and Metal4 under the top and
    # bottom, with via4 between them wherever no corner or stripe array is
    # The Metal4 under the bottom steps around the DIN pins. The VSS ring stays single, because
    # the VDD stripes cross its sides on Metal5.
    lassign $ring(VDD) x1 x2
    set y1 $vdd_ring
    set y2 [expr {$height - $vdd_ring}]
    set blocked [list $y1 [expr {$y1 + $ring_width}] [expr {$y2 - $ring_width}] $y2]
    foreach {net y} $stripes {
        if {$net eq "VDD"} {
            lappend blocked [expr {$y - $stripe_width / 2.0}] [expr {$y + $stripe_width / 2.0}]
        }
    }
    foreach x [list $x1 [expr {$x2 - $ring_width}]] {
        draw::rect metal5 $x $y1 [expr {$x + $ring_width}] $y2
        foreach {a b} [gaps $y1 $y2 $blocked] {
            via4_array $x $a [expr {$x + $ring_width}] $b
        }
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        lassign [box_of columns DIN$bit] a - b
        lappend cuts(bottom) $a $b
    }
    set corners [list $x1 [expr {$x1 + $ring_width}] [expr {$x2 - $ring_width}] $x2]
    foreach y [list $y1 [expr {$y2 - $ring_width}]] side {bottom top} {
        foreach {a b} [gaps $x1 $x2 $cuts($side)] {
            draw::rect metal4 $a $y $b [expr {$y + $ring_width}]
        }
        foreach {a b} [gaps $x1 $x2 [concat $corners $cuts($side)]] {
            via4_array $a $y $b [expr {$y + $ring_width}]
        }
    }

    # Join each domain's straps to the stripes of its net: VDDA, VDDW, VDDP and the latches' VDD
    # to VDD, each at its own straps
    set straps {}
    lappend straps {*}[straps_of array16 {
        VDDA 0.00 0.60 VDDA 29.40 30.00 VDDA 58.80 59.40
        VDDW -51.05 -50.45 VDDW 109.85 110.45
        VSS -52.05 -51.45 VSS 12.90 13.50 VSS 45.90 46.50 VSS 110.85 111.45}]
    foreach {net x1 x2 y1 y2} $array16_layout::joint_pads {
        lassign [from_array [list $x1 $y1 $x2 $y2]] x1 y1 x2 y2
        lappend straps $net $x1 $x2 $y1 $y2
    }
    lappend straps {*}[straps_of columns {
        VSS -3.4 -2.6 VDDP -2.2 -1.4 VDD -1.0 -0.2
        VSS 59.6 60.4 VDDP 60.8 61.6 VDD 62.0 62.8}]
    lappend straps {*}[straps_of sa_top {
        VSS -2.2 -1.4 VDDP -1.0 -0.2 VSS 62.1 62.9 VDDP 63.3 64.1}]
    lappend straps {*}[straps_of periphery {VSS 30.2 31.0 VDDP 31.4 32.2 VDD 32.6 33.4}]
    join_straps $straps $stripes
    set sides {}
    foreach {net offset} [list VDD $vdd_ring VSS $vss_ring] {
        lappend sides $net [expr {$offset + $ring_width / 2.0}] $net [expr {$height - $offset - $ring_width / 2.0}]
    }
    join_straps $reach $sides $ring_width
    join_straps [lrange $reach end-[expr {5 * [llength $drops] - 1}] end] $stripes

    # Bring the pins out to the macro's edge on their own metal, and label them in port order
    set index 1
    foreach name {CLK CE WE A0 A1 A2 A3} {
        lassign [box_of periphery $name] - y1 - y2
        draw::rect metal3 0 $y1 [expr {$margin + 0.3}] $y2
        draw::tag $name metal3 0 $y1 0.4 $y2 $index input signal
        incr index
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        lassign [box_of columns DIN$bit] x1 - x2
        draw::rect metal4 $x1 0 $x2 [expr {$margin + 0.3}]
        draw::tag DIN$bit metal4 $x1 0 $x2 0.4 $index input signal
        incr index
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        if {$bit % 2} {
            lassign [box_of sa_top DOUT$bit] x1 - x2
            draw::rect metal2 $x1 [expr {$height - $margin - 0.3}] $x2 $height
            draw::tag DOUT$bit metal2 $x1 [expr {$height - 0.4}] $x2 $height $index output signal
        } else {
            lassign [box_of columns DOUT$bit] x1 - x2
            draw::rect metal2 $x1 0 $x2 [expr {$margin + 0.3}]
            draw::tag DOUT$bit metal2 $x1 0 $x2 0.4 $index output signal
        }
        incr index
    }
    lassign [box_of periphery TM_NOASSIST] - y1 - y2
    draw::rect metal3 0 $y1 [expr {$margin + 0.3}] $y2
    draw::tag TM_NOASSIST metal3 0 $y1 0.4 $y2 $index input signal
    incr index
    draw::tag VDD metal5 [expr {$width / 2.0 - 1.0}] $vdd_ring [expr {$width / 2.0 + 1.0}] [expr {$vdd_ring + $ring_width}] \
        $index inout power
    incr index
    draw::tag VSS metal5 [expr {$width / 2.0 - 1.0}] $vss_ring [expr {$width / 2.0 + 1.0}] [expr {$vss_ring + $ring_width}] \
        $index inout ground

    # Label the nets that the benches probe on patches over the blocks' own metal
    foreach {cell name label layer} {
        array16 WL0 WL0 metal3
        array16 WL1 WL1 metal3
        columns SAE SAE metal3
        columns PCH_B PCH_B metal3
        columns WDEN WDEN metal3
        columns LOPEN LOPEN metal3
    } {
        draw::tag $label $layer {*}[box_of $cell $name]
    }
    for {set column 0} {$column < 16} {incr column} {
        draw::tag BL$column metal2 {*}[box_of columns BL$column]
        draw::tag BLB$column metal2 {*}[box_of columns BLB$column]
    }
    # The drivers of rows 0 and 1 sit upright at the left and sideways at the right; the first
    # cell of row 0 upright and of row 1 upside down.
    foreach {instance orient row} {mlwd0 0 0 mlwd1 h 1} {
        foreach name {CUTOFF SHAPE BST} {
            set box [inside array16 $instance $orient [local mlwd $name]]
            draw::tag $name$row metal1 {*}[from_array $box]
        }
    }
    foreach {instance orient row} {row0 0 0 row1 v 1} {
        foreach name {Q QB} {
            set box [inside cell_row bit0 0 [local bitcell $name]]
            set box [inside array16 $instance $orient [list [expr {[lindex $box 0] - [lindex [draw::bounds cell_row] 0]}] \
                [expr {[lindex $box 1] - [lindex [draw::bounds cell_row] 1]}] \
                [expr {[lindex $box 2] - [lindex [draw::bounds cell_row] 0]}] \
                [expr {[lindex $box 3] - [lindex [draw::bounds cell_row] 1]}]]]
            draw::tag ${name}${row}_0 metal1 {*}[from_array $box]
        }
    }

    save sram16x16
}

macro_layout::draw

# Write the databases, the GDS, the LEF abstract and a flat CIF for the own rule script
load sram16x16
writeall force
gds write sram16x16
lef write sram16x16 -hide -pinonly
flatten sram16x16_flat
load sram16x16_flat
cif write sram16x16
quit -noprompt
