# Periphery block: timing, predecode and input latches

source [file join [file dirname [file normalize [info script]]] draw.tcl]
snap internal
units microns

namespace eval periphery {
    variable pitch 6.40

    # Latch row along the bottom edge, on VDD, from left to right
    variable latches {lA1 A1 lWE WE lCE CE lA0 A0 lA3 A3 lA2 A2}

    # Gate rows on VDDP above the latches, instance and leaf from left to
    # right. Row B is upside down, so A and B share a VDDP rail and B and C a
    # ground rail; row A shares the latches' ground rail.
    variable rows {
        A 0 {
            clkb inv_4 clki inv_4
            d1 dly_1 d2 dly_1 d3 dly_1 d4 dly_1 d5 dly_1 d6 dly_1 d7 dly_1 d8 dly_1
            sn nand3_1 sb1 inv_1 sb2 inv_4 sb3 inv_16
        }
        B v {
            ln nand2_4 lb inv_8 wn nand3_1 wb inv_4
            do nor2_1 di inv_1 dn nand3_1 db inv_8
            pn nor2_1 pb inv_8 ceb inv_1 rd nor2_1
        }
        C 0 {
            na1 inv_1 na2 inv_4 wr1 inv_1 wr2 inv_4
            ai0 inv_1 ai1 inv_1 pl0 nor2_1 pl1 nor2_1 pl2 nor2_1 pl3 nor2_1
            ai2 inv_1 ai3 inv_1 ph0 nor2_1 ph1 nor2_1 ph2 nor2_1 ph3 nor2_1
        }
    }

    # Metal4 verticals: net, the pin whose x it takes, and the two levels it
    # joins. A level is a row and track (B4), top (the block's top edge), Q
    # (the latch's output via) or LOPEN (the latch row's LOPEN line).
    variable risers {
        CLKB clkb.Y A4 B1
        CLKI wn.A A5 B3
        T2 wn.B A4 B1
        T4 d4.Y A4 B5
        T6 pn.B A6 B1
        RDEN rd.Y A7 B1
        SAE sb3.Y A4 top
        WLEN wb.Y B5 top
        NA na2.Y C8 top
        WR wr2.Y C8 top
        PL0 pl0.Y C8 top
        PL1 pl1.Y C8 top
        PL2 pl2.Y C8 top
        PL3 pl3.Y C8 top
        PH0 ph0.Y C8 top
        PH1 ph1.Y C8 top
        PH2 ph2.Y C8 top
        PH3 ph3.Y C8 top
        LOPEN lb.Y B8 LOPEN
        A1_L lA1.Q Q C4
        WE_L lWE.Q Q C2
        CE_L lCE.Q Q B4
        A0_L lA0.Q Q C2
        A3_L lA3.Q Q C4
        A2_L lA2.Q Q C2
    }

    # Metal3 tracks: row, track, net and the points it joins. A point is a
    # pin (via2), riser (via3 to the net's vertical), left or right (block edge).
    variable wires {
        A 4 CLK {left clkb.A}
        A 4 CLKB {clkb.Y clki.A riser}
        A 4 D1 {d1.Y d2.A}
        A 4 T2 {d2.Y d3.A riser}
        A 4 D3 {d3.Y d4.A}
        A 4 T4 {d4.Y d5.A riser}
        A 4 D5 {d5.Y d6.A}
        A 4 T6 {d6.Y d7.A}
        A 4 D7 {d7.Y d8.A}
        A 4 T8 {d8.Y sn.B}
        A 4 SAE_N {sn.Y sb1.A}
        A 4 SAE_X {sb1.Y sb2.A}
        A 4 SAE_Y {sb2.Y sb3.A}
        A 4 SAE {sb3.Y riser right}
        A 5 CLKI {clki.Y d1.A riser sn.A}
        A 6 T6 {d6.Y riser}
        A 7 RDEN {sn.C riser}

        B 1 CLKB {riser ln.A}
        B 1 LOPEN_N {ln.Y lb.A}
        B 1 T2 {riser wn.B}
        B 1 WLEN_N {wn.Y wb.A}
        B 1 DEN_N {do.Y di.A}
        B 1 WDEN_N {dn.Y db.A}
        B 1 T6 {riser pn.B}
        B 1 CE_N {ceb.Y rd.A}
        B 1 RDEN {rd.Y riser}
        B 2 PCH_N {ln.B pn.Y pb.A}
        B 3 CLKI {riser wn.A do.A pn.A}
        B 4 CE_L {riser wn.C dn.B ceb.A}
        B 5 WLEN {wb.Y riser}
        B 5 T4 {riser do.B}
        B 5 PCH_B {pb.Y right}
        B 6 DEN {di.Y dn.C}
        B 6 WDEN {db.Y right}
        B 7 WE_L {riser dn.A rd.B}
        B 8 LOPEN {lb.Y riser right}

        C 1 TM_NOASSIST {left na1.A}
        C 1 NA_N {na1.Y na2.A}
        C 1 WR_N {wr1.Y wr2.A}
        C 2 WE_L {riser wr1.A}
        C 2 A0_L {riser ai0.A pl0.A pl2.A}
        C 2 A2_L {riser ai2.A ph0.A ph2.A}
        C 3 A0B {ai0.Y pl1.A pl3.A}
        C 3 A2B {ai2.Y ph1.A ph3.A}
        C 4 A1_L {riser ai1.A pl0.B pl1.B}
        C 4 A3_L {riser ai3.A ph0.B ph1.B}
        C 5 A1B {ai1.Y pl2.B pl3.B}
        C 5 A3B {ai3.Y ph2.B ph3.B}
        C 8 NA {na2.Y riser}
        C 8 WR {wr2.Y riser}
        C 8 PL0 {pl0.Y riser}
        C 8 PL1 {pl1.Y riser}
        C 8 PL2 {pl2.Y riser}
        C 8 PL3 {pl3.Y riser}
        C 8 PH0 {ph0.Y riser}
        C 8 PH1 {ph1.Y riser}
        C 8 PH2 {ph2.Y riser}
        C 8 PH3 {ph3.Y riser}
    }

    # Inputs cross the latch row on Metal3 at these heights and drop to D on
    # Metal4: four lines below the D pads and two above the LOPEN line
    variable inputs {A1 1.00 WE 1.50 CE 2.00 A0 2.50 A3 6.00 A2 6.50}

    # The latch output leaves its Metal2 bar this far below the bar's top
    variable q_drop 1.60

    # Supply straps on Metal4 right of the rows: net and left edge
    variable strap_width 0.80
    variable straps {VSS 30.20 VDDP 31.40 VDD 32.60}
    variable width 33.80

    # Ports in the netlist's order and where each is labelled
    variable ports {
        CLK {left A4}
        CE {input} WE {input} A0 {input} A1 {input} A2 {input} A3 {input}
        TM_NOASSIST {left C1}
        PCH_B {right B5}
        LOPEN {right B8}
        WLEN {top}
        WDEN {right B6}
        SAE {right A4}
        WR {top}
        NA {top}
        PL0 {top} PL1 {top} PL2 {top} PL3 {top}
        PH0 {top} PH1 {top} PH2 {top} PH3 {top}
        VDDP {strap} VDD {strap} VSS {strap}
    }

    variable size
    variable pin_x
    variable pin_box
    variable row_y
    variable at
    variable riser_x
    variable level_y
}

# Read each leaf's size, the centre of its pin bars, and the latch's pins
proc periphery::read_leaves {} {
    variable rows
    variable size
    variable pin_x
    variable pin_box
    foreach {row orient members} $rows {
        foreach {instance cell} $members {
            if {[info exists size($cell)]} continue
            lassign [draw::bounds $cell] x1 y1 x2 y2
            set size($cell) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
            set names {A Y}
            if {[string match n* $cell]} {lappend names B}
            if {$cell eq "nand3_1"} {lappend names C}
            foreach name $names {
                lassign [draw::label_box $cell $name] a - c
                set pin_x($cell,$name) [expr {($a + $c) / 2.0 - $x1}]
            }
        }
    }

    lassign [draw::bounds in_latch] x1 y1 x2 y2
    set size(in_latch) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    foreach name {LOPEN D Q VDD VSS} {
        lassign [draw::label_box in_latch $name] a b c d
        set pin_box($name) [list [expr {$a - $x1}] [expr {$b - $y1}] [expr {$c - $x1}] [expr {$d - $y1}]]
        set pin_x(in_latch,$name) [expr {($a + $c) / 2.0 - $x1}]
    }
}

proc periphery::track {row k} {
    variable row_y
    return [expr {$row_y($row) + 0.95 + 0.5 * $k}]
}

# Height of a riser's end
proc periphery::level {name} {
    variable level_y
    if {[regexp {^([ABC])([0-9])$} $name - row k]} {
        return [track $row $k]
    }
    return $level_y($name)
}

proc periphery::pin {name} {
    variable at
    variable pin_x
    lassign [split $name .] instance pin
    lassign $at($instance) x cell
    return [expr {$x + $pin_x($cell,$pin)}]
}

# Place the latches side by side from the origin
proc periphery::place_latches {} {
    variable latches
    variable size
    variable at
    set x 0
    foreach {instance net} $latches {
        draw::place in_latch $x 0 $instance
        set at($instance) [list $x in_latch]
        set x [expr {$x + [lindex $size(in_latch) 0]}]
    }
    return $x
}

# Place the gate rows from y and note every instance's x and leaf
proc periphery::place_rows {y} {
    variable rows
    variable pitch
    variable size
    variable row_y
    variable at
    foreach {row orient members} $rows {
        set row_y($row) $y
        set x 0
        foreach {instance cell} $members {
            draw::place $cell $x $y $instance $orient
            set at($instance) [list $x $cell]
            set x [expr {$x + [lindex $size($cell) 0]}]
        }
        set y [expr {$y + $pitch}]
    }
}

# Fill each row from its last gate to the block's right edge with rails and
# n-well, so that the straps reach them
proc periphery::fill_rows {} {
    variable rows
    variable row_y
    variable at
    variable size
    variable width
    variable pitch
    foreach {row orient members} $rows {
        lassign $at([lindex $members end-1]) x cell
        set x [expr {$x + [lindex $size($cell) 0]}]
        set y $row_y($row)
        set top [expr {$y + $pitch}]
        if {$orient eq "0"} {
            draw::rect metal1 $x $y $width [expr {$y + 0.40}]
            draw::rect metal1 $x [expr {$top - 0.52}] $width $top
            draw::rect nwell $x [expr {$y + 3.60}] $width $top
        } else {
            draw::rect metal1 $x $y $width [expr {$y + 0.52}]
            draw::rect metal1 $x [expr {$top - 0.40}] $width $top
            draw::rect nwell $x $y $width [expr {$top - 3.60}]
        }
    }
}

# Take each latch output from its Metal2 bar up to Metal4
proc periphery::latch_outputs {} {
    variable latches
    variable pin_box
    variable q_drop
    variable level_y
    lassign $pin_box(Q) - - - top
    set level_y(Q) [expr {$top - $q_drop}]
    foreach {instance net} $latches {
        set x [pin $instance.Q]
        draw::via2 $x $level_y(Q)
        draw::hwire metal3 [expr {$x - 0.36}] [expr {$x + 0.36}] $level_y(Q)
    }
}

# Bring each input from the left edge across the latch row to its latch's D
proc periphery::latch_inputs {} {
    variable latches
    variable inputs
    variable pin_box
    variable at
    variable pin_x
    lassign $pin_box(D) - d1 - d2
    set dy [expr {($d1 + $d2) / 2.0}]
    foreach {instance net} $latches {
        set x [expr {[lindex $at($instance) 0] + $pin_x(in_latch,D)}]
        set y [dict get $inputs $net]
        draw::hwire metal3 0 [expr {$x + 0.145}] $y
        draw::via3 $x $y
        draw::vwire metal4 $x [expr {min($y, $dy) - 0.145}] [expr {max($y, $dy) + 0.145}]
        draw::via3 $x $dy
    }
}

# Draw the Metal4 verticals
proc periphery::draw_risers {} {
    variable risers
    variable riser_x
    foreach {net pin from to} $risers {
        set x [pin $pin]
        set riser_x($net) $x
        set y1 [level $from]
        set y2 [level $to]
        set high [expr {$to eq "top" ? $y2 : max($y1, $y2) + 0.145}]
        draw::vwire metal4 $x [expr {min($y1, $y2) - 0.145}] $high
        foreach end [list $from $to] y [list $y1 $y2] {
            if {$end in {Q LOPEN}} {draw::via3 $x $y}
        }
    }
}

# Draw the Metal3 tracks with their vias, each at least 0.72 long for the
# minimum Metal3 area
proc periphery::draw_wires {} {
    variable wires
    variable riser_x
    variable width
    foreach {row k net points} $wires {
        set y [track $row $k]
        set xs {}
        foreach point $points {
            switch -- $point {
                left {lappend xs 0}
                right {lappend xs $width}
                riser {
                    set x $riser_x($net)
                    draw::via3 $x $y
                    lappend xs [expr {$x - 0.145}] [expr {$x + 0.145}]
                }
                default {
                    set x [pin $point]
                    draw::via2 $x $y
                    lappend xs [expr {$x - 0.145}] [expr {$x + 0.145}]
                }
            }
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        set short [expr {0.72 - ($x2 - $x1)}]
        if {$short > 0} {
            set x1 [expr {$x1 - $short / 2.0}]
            set x2 [expr {$x2 + $short / 2.0}]
        }
        draw::hwire metal3 $x1 $x2 $y
    }
}

# Run the supply straps over the block and tie them to their rails
proc periphery::draw_straps {top rails} {
    variable straps
    variable strap_width
    foreach {net x} $straps {
        draw::rect metal4 $x 0 [expr {$x + $strap_width}] $top
        set centre [expr {$x + $strap_width / 2.0}]
        foreach {rail y} $rails {
            if {$rail ne $net} continue
            foreach dx {-0.25 0.25} {
                draw::stack [expr {$centre + $dx}] $y 1 4
            }
            draw::hwire metal2 [expr {$centre - 0.395}] [expr {$centre + 0.395}] $y 0.29
            draw::hwire metal3 [expr {$centre - 0.395}] [expr {$centre + 0.395}] $y 0.29
        }
    }
}

proc periphery::draw {} {
    variable pitch
    variable row_y
    variable width
    variable straps
    variable strap_width
    variable riser_x
    variable ports
    variable inputs
    variable pin_box
    variable size
    variable level_y

    read_leaves
    draw::clear periphery

    # Place the latches and the gate rows on top of them
    set latch_end [place_latches]
    set base [lindex $size(in_latch) 1]
    place_rows $base
    set top [expr {$base + 3 * $pitch}]
    fill_rows

    # Carry the latches' VDD rail to the straps
    lassign $pin_box(VDD) - v1 - v2
    draw::rect metal1 $latch_end $v1 $width $v2

    # Wire the latches and the rows
    lassign $pin_box(LOPEN) - l1 - l2
    set level_y(LOPEN) [expr {($l1 + $l2) / 2.0}]
    set level_y(top) $top
    latch_outputs
    latch_inputs
    draw_risers
    draw_wires

    # Tie the straps to the rails
    set rails [list VDD [expr {($v1 + $v2) / 2.0}] VSS [expr {$row_y(A) + 0.20}] \
        VDDP $row_y(B) VSS $row_y(C) VDDP [expr {$top - 0.26}]]
    draw_straps $top $rails

    # Label the ports in the netlist's order
    set index 1
    foreach {name place} $ports {
        lassign $place side level
        switch -- $side {
            left - right {
                set y [level $level]
                set x [expr {$side eq "left" ? 0 : $width - 0.30}]
                draw::tag $name metal3 $x [expr {$y - 0.1}] [expr {$x + 0.30}] [expr {$y + 0.1}] \
                    $index [expr {$side eq "left" ? "input" : "output"}] signal
            }
            input {
                set y [dict get $inputs $name]
                draw::tag $name metal3 0 [expr {$y - 0.1}] 0.30 [expr {$y + 0.1}] $index input signal
            }
            top {
                set x $riser_x($name)
                draw::tag $name metal4 [expr {$x - 0.1}] [expr {$top - 0.30}] [expr {$x + 0.1}] $top \
                    $index output signal
            }
            strap {
                set x [dict get $straps $name]
                draw::tag $name metal4 $x [expr {$top - 0.30}] [expr {$x + $strap_width}] $top \
                    $index inout [expr {$name eq "VSS" ? "ground" : "power"}]
            }
        }
        incr index
    }

    select clear
    writeall force periphery
}

periphery::draw
