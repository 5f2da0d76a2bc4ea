# Sense amplifier layout

namespace eval sa_layout {
    variable width 7.2
}

# Set the box to a rectangle given in um, in either corner order
proc sa_layout::area {x1 y1 x2 y2} {
    set x1 [expr $x1]
    set y1 [expr $y1]
    set x2 [expr $x2]
    set y2 [expr $y2]
    set left [format %.3fum [expr {min($x1, $x2)}]]
    set right [format %.3fum [expr {max($x1, $x2)}]]
    set bottom [format %.3fum [expr {min($y1, $y2)}]]
    set top [format %.3fum [expr {max($y1, $y2)}]]
    box values $left $bottom $right $top
}

proc sa_layout::rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Reflect an x coordinate about the cell's vertical centre line for the right side
proc sa_layout::at {side x} {
    variable width
    set x [expr $x]
    if {$side eq "left"} {
        return $x
    }
    return [expr {$width - $x}]
}

# Paint Via1 with its Metal1 pad along h or v and its Metal2 pad along v
proc sa_layout::via1 {x y {pad h}} {
    set x [expr $x]
    set y [expr $y]
    if {$pad eq "h"} {
        rect m1 $x-0.145 $y-0.105 $x+0.145 $y+0.105
    } else {
        rect m1 $x-0.105 $y-0.145 $x+0.105 $y+0.145
    }
    rect m2 $x-0.1 $y-0.145 $x+0.1 $y+0.145
    rect v1 $x-0.1 $y-0.1 $x+0.1 $y+0.1
}

proc sa_layout::via2 {x y} {
    rect m2 $x-0.1 $y-0.145 $x+0.1 $y+0.145
    rect m3 $x-0.145 $y-0.1 $x+0.145 $y+0.1
    rect v2 $x-0.1 $y-0.1 $x+0.1 $y+0.1
}

# Contact a poly pad centred at (x, y), Metal1 extended along x
proc sa_layout::gate_contact {x y} {
    rect m1 $x-0.13 $y-0.08 $x+0.13 $y+0.08
    rect pc $x-0.08 $y-0.08 $x+0.08 $y+0.08
}

# Join a gate contact to a vertical Metal2 bus on a Metal1 bar
proc sa_layout::gate_to_bus {x bus y} {
    gate_contact $x $y
    rect m1 [expr {min($x, $bus - 0.145)}] $y-0.08 [expr {max($x, $bus + 0.145)}] $y+0.08
    via1 $bus $y
}

# Draw a diffusion column with horizontal gates, listed bottom to top as
# {s name length} for a contacted region or {g name length} for a gate.
# Every gate runs on by reach beyond both diffusion edges to end in a pad.
proc sa_layout::column {diff contact x1 x2 y0 reach items} {
    set total 0
    foreach item $items {
        set total [expr {$total + [lindex $item 2]}]
    }
    rect $diff $x1 $y0 $x2 $y0+$total

    set centres [dict create]
    set last [expr {[llength $items] - 1}]
    set index 0
    set y $y0
    foreach item $items {
        lassign $item kind name length
        set top [expr {$y + $length}]
        if {$kind eq "g"} {
            rect poly $x1-$reach $y $x2+$reach $top
            dict set centres $name [expr {($y + $top) / 2}]
        } else {
            if {$index == 0} {
                set centre [expr {$top - 0.19}]
            } elseif {$index == $last} {
                set centre [expr {$y + 0.19}]
            } else {
                set centre [expr {($y + $top) / 2}]
            }
            rect m1 $x1+0.02 $centre-0.08 $x2-0.02 $centre+0.08
            rect $contact $x1+0.07 $centre-0.08 $x2-0.07 $centre+0.08
            dict set centres $name $centre
        }
        set y $top
        incr index
    }
    return $centres
}

# Draw one side of the output stage, two inverters and a NAND. The left side
# takes OUTR and makes RESET, RESETB and DOUTB, the right side OUTL, SET, SETB
# and DOUT.
proc sa_layout::output_half {side} {
    # set rows and gate tracks
    set nbottom 0.75
    set ntop 2.25
    set pbottom 3.65
    set ptop 5.65
    set track1 2.54
    set track2 2.93
    set track3 3.32

    # draw the two inverters, the first one narrower at both ends
    rect ndiff [at $side 0.585] $ntop-0.8 [at $side 1.905] $ntop
    rect ndiff [at $side 1.125] $nbottom [at $side 1.905] $ntop
    rect pdiff [at $side 0.585] $pbottom [at $side 1.905] $pbottom+1.6
    rect pdiff [at $side 1.125] $pbottom [at $side 1.905] $ptop
    rect poly [at $side 0.925] $ntop-0.8-0.18 [at $side 1.055] $pbottom+1.6+0.18
    rect poly [at $side 1.435] $nbottom-0.18 [at $side 1.565] $ptop+0.18

    # draw the NAND
    rect ndiff [at $side 2.155] $nbottom [at $side 3.475] $ntop
    rect pdiff [at $side 2.155] $pbottom [at $side 3.475] $ptop
    rect poly [at $side 2.495] $nbottom-0.18 [at $side 2.625] $ptop+0.18
    rect poly [at $side 3.005] $nbottom-0.18 [at $side 3.135] $ptop+0.18

    # contact sources to the rails
    foreach {x nlow phigh} {1.245 1.52 5.18  2.305 0.82 5.58} {
        rect m1 [at $side $x-0.08] 0.48 [at $side $x+0.08] $ntop-0.02
        rect ndc [at $side $x-0.08] $nlow [at $side $x+0.08] $ntop-0.07
        rect m1 [at $side $x-0.08] $pbottom+0.02 [at $side $x+0.08] 5.89
        rect pdc [at $side $x-0.08] $pbottom+0.07 [at $side $x+0.08] $phigh
    }
    rect m1 [at $side 3.245] $pbottom+0.02 [at $side 3.405] 5.89
    rect pdc [at $side 3.245] $pbottom+0.07 [at $side 3.405] $ptop-0.07

    # contact the drains that leave on Metal2
    foreach {x nlow phigh} {0.735 1.52 5.18  1.755 0.82 5.58} {
        rect m1 [at $side $x-0.08] $nlow-0.05 [at $side $x+0.08] $ntop-0.02
        rect ndc [at $side $x-0.08] $nlow [at $side $x+0.08] $ntop-0.07
        rect m1 [at $side $x-0.08] $pbottom+0.02 [at $side $x+0.08] $phigh+0.05
        rect pdc [at $side $x-0.08] $pbottom+0.07 [at $side $x+0.08] $phigh
    }
    rect m1 [at $side 3.245] 0.77 [at $side 3.405] $ntop-0.02
    rect ndc [at $side 3.245] 0.82 [at $side 3.405] $ntop-0.07
    rect m1 [at $side 2.735] $pbottom+0.02 [at $side 2.895] $ptop-0.02
    rect pdc [at $side 2.735] $pbottom+0.07 [at $side 2.895] $ptop-0.07

    # join the first inverter's drains and take them to the second gate
    rect m2 [at $side 0.635] 1.935 [at $side 0.835] 3.965
    via1 [at $side 0.735] 2.08 v
    via1 [at $side 0.735] 3.82 v
    via1 [at $side 0.735] $track3
    rect m1 [at $side 0.59] $track3-0.08 [at $side 1.63] $track3+0.08
    rect poly [at $side 1.35] $track3-0.15 [at $side 1.65] $track3+0.15
    gate_contact [at $side 1.5] $track3

    # join the second inverter's drains and take them to the NAND's outer gate
    rect m2 [at $side 1.655] 1.935 [at $side 1.855] 3.965
    via1 [at $side 1.755] 2.08 v
    via1 [at $side 1.755] 3.82 v
    via1 [at $side 1.755] $track2
    rect m1 [at $side 1.61] $track2-0.08 [at $side 2.69] $track2+0.08
    rect poly [at $side 2.41] $track2-0.15 [at $side 2.71] $track2+0.15
    gate_contact [at $side 2.56] $track2

    # bring the latch output down to the first gate
    via1 [at $side 1.2] $track1
    rect m1 [at $side 0.86] $track1-0.08 [at $side 1.345] $track1+0.08
    rect poly [at $side 0.84] $track1-0.15 [at $side 1.14] $track1+0.15
    gate_contact [at $side 0.99] $track1
}

# Contact a dummy gate at both ends and tie it to the regions between low and high
proc sa_layout::tie {x1 x2 pad gate low high} {
    gate_contact [expr {$x1 - $pad}] $gate
    gate_contact [expr {$x2 + $pad}] $gate
    rect m1 $x1-$pad-0.13 $low-0.08 $x1+0.025 $high+0.08
    rect m1 $x2-0.025 $low-0.08 $x2+$pad+0.13 $high+0.08
}

proc sa_layout::draw {} {
    variable width

    # start from an empty cell
    load sa
    area -5 -5 60 60
    erase *
    erase labels

    # place the bottom rails, the substrate tie and the n-well tie
    rect m1 0 0 $width 0.48
    rect ptap 0.3 0.09 $width-0.3 0.39
    rect ptapc 0.37 0.16 $width-0.37 0.32
    rect m1 0 5.89 $width 6.37
    rect ntap 0.3 5.98 $width-0.3 6.28
    rect ntapc 0.37 6.05 $width-0.37 6.21

    # draw the output stage
    output_half left
    output_half right

    # join DOUTB's drains on Metal2 and take it to the right NAND on Metal1
    rect m2 2.715 2.44 2.915 3.965
    via1 2.815 3.82 v
    rect m2 2.715 2.44 3.425 2.64
    rect m2 3.225 1.935 3.425 3.075
    via1 3.325 2.08 v
    via1 3.325 2.93
    rect m1 3.18 2.85 4.26 3.01
    rect poly 3.98 2.78 4.28 3.08
    gate_contact 4.13 2.93

    # join DOUT's drains on Metal2, take it to the left NAND and down to the bottom edge
    rect m2 4.285 2.44 4.485 3.965
    via1 4.385 3.82 v
    rect m2 3.775 2.44 4.485 2.64
    rect m2 3.775 0 3.975 3.465
    via1 3.875 2.08 v
    via1 3.875 3.32
    rect m1 2.94 3.24 4.02 3.40
    rect poly 2.92 3.17 3.22 3.47
    gate_contact 3.07 3.32

    # draw the PMOS latch pair as one row, X Y Y X with a dummy at each end.
    # X is MPLR, so the outer drains are OUTR, and each dummy has gate, source
    # and drain on OUTR so that LVS drops it.
    set base 6.65
    set latch [column pdiff pdc 2.6 4.6 $base 0.44 {
        {s e5 0.34} {g dummy_bottom 0.3} {s d4 0.38} {g x_bottom 0.3}
        {s d3 0.38} {g y_bottom 0.3} {s d2 0.38} {g y_top 0.3}
        {s d1 0.38} {g x_top 0.3} {s d0 0.38} {g dummy_top 0.3} {s e0 0.34}
    }]
    dict with latch {
        tie 2.6 4.6 0.29 $dummy_bottom $e5 $d4
        tie 2.6 4.6 0.29 $dummy_top $d0 $e0
        foreach y [list $d4 $d0] {
            rect m1 1.055 $y-0.08 2.62 $y+0.08
            via1 1.2 $y
        }
        foreach y [list $y_bottom $y_top] {
            gate_to_bus 2.31 1.2 $y
        }
        foreach y [list $x_bottom $x_top] {
            gate_to_bus 4.89 6.0 $y
        }
        rect m1 4.58 $d2-0.08 6.145 $d2+0.08
        via1 6.0 $d2
        set vdd_taps [list $d3 $d1]
    }

    # give OUTL a copy of the load that the dummies and outer drains put on OUTR.
    # The offset moves by about 15 mV for each fF of imbalance on OUTL/OUTR or
    # PL/PR, so every load on one side of the latch is repeated on the other.
    set base [expr {$base + 4.38 + 0.21}]
    set copy [column pdiff pdc 2.6 4.6 $base 0.44 {
        {s low 0.34} {g gate_low 0.3} {s middle 0.38} {g gate_high 0.3} {s high 0.34}
    }]
    dict with copy {
        tie 2.6 4.6 0.29 $gate_low $low $middle
        tie 2.6 4.6 0.29 $gate_high $middle $high
        rect m1 4.58 $middle-0.08 6.145 $middle+0.08
        via1 6.0 $middle
    }

    # feed VDD up the centre to the latch sources and the resets, the bar as far
    # from the copy as the rail is from the latch
    set bar [expr {$base + 1.66 + 0.28}]
    rect m1 2.02 $bar $width-2.02 $bar+0.21
    rect m2 3.5 5.985 3.7 $bar+0.25
    foreach y [list 6.13 {*}$vdd_taps $bar+0.105] {
        via1 3.6 $y
    }

    # draw the resets, MPRR and MPDL sharing VDD on the left, mirrored on the right
    set base [expr {$bar + 0.44}]
    set sae_low [expr {$base + 0.79}]
    foreach side {left right} {
        rect pdiff [at $side 1.05] $base [at $side 3.15] $base+0.5
        foreach x {1.39 2.68} {
            rect poly [at $side $x] $base-0.18 [at $side $x+0.13] $base+0.64
            rect poly [at $side $x-0.085] $base+0.64 [at $side $x+0.215] $base+0.94
            gate_contact [at $side $x+0.065] $sae_low
        }
        foreach x {1.2 2.1 3.0} {
            rect m1 [at $side $x-0.105] $base+0.02 [at $side $x+0.105] $base+0.48
            rect pdc [at $side $x-0.08] $base+0.07 [at $side $x+0.08] $base+0.43
        }
        rect m1 [at $side 2.02] $bar [at $side 2.18] $base+0.02
        via1 [at $side 1.2] $base+0.25 v
        via1 [at $side 3.0] $base+0.25 v
    }
    set bus_low [expr {$base + 0.105}]
    rect nwell 0 2.95 $width $base+0.81

    # give PR a copy of the load that the dummies and outer drains put on PL.
    # It faces the lower SAE line as the pair's top faces the upper one.
    set base [expr {$sae_low + 0.485 - 0.15}]
    set copy [column ndiff ndc 2.475 4.725 $base 0.44 {
        {s low 0.34} {g gate_low 0.4} {s middle 0.38} {g gate_high 0.4} {s high 0.34}
    }]
    dict with copy {
        tie 2.475 4.725 0.29 $gate_low $low $gate_low
        tie 2.475 4.725 0.29 $gate_high $gate_high $high
        foreach y [list $low $middle $high] {
            via1 4.2 $y
        }
    }

    # draw the NMOS latch pair as single-finger islands, A B B A A B B A with
    # a dummy island at each end. A is MNLL and B is MNLR. The islands are
    # alike, so every finger sees the same edges, and each device has two of
    # each orientation, chosen so that both sides of the latch face the same
    # nets. The end islands of A face the dummies with PL, so the lower dummy
    # is tied to PR and the upper one to PL, which also loads both alike.
    set base [expr {$base + 1.86 + 0.3}]
    set out_high 0
    foreach {kind source_side} {
        PR top A bottom B top B bottom A bottom A top B bottom B top A top PL bottom
    } {
        if {$source_side eq "bottom"} {
            set items {{s source 0.34} {g gate 0.3} {s drain 0.34}}
        } else {
            set items {{s drain 0.34} {g gate 0.3} {s source 0.34}}
        }
        set island [column ndiff ndc 2.1 5.1 $base 0.44 $items]
        dict with island {
            switch $kind {
                A {
                    gate_contact 1.81 $gate
                    rect m1 1.055 $gate-0.08 1.81 $gate+0.08
                    via1 1.2 $gate
                    rect m1 5.08 $drain-0.08 6.145 $drain+0.08
                    via1 6.0 $drain
                    via1 3.0 $source
                    set out_high [expr {max($out_high, $gate + 0.145, $drain + 0.145)}]
                }
                B {
                    gate_contact 5.39 $gate
                    rect m1 5.39 $gate-0.08 6.145 $gate+0.08
                    via1 6.0 $gate
                    rect m1 1.055 $drain-0.08 2.12 $drain+0.08
                    via1 1.2 $drain
                    via1 4.2 $source
                    set out_high [expr {max($out_high, $gate + 0.145, $drain + 0.145)}]
                }
                PR - PL {
                    tie 2.1 5.1 0.29 $gate [expr {min($source, $drain)}] [expr {max($source, $drain)}]
                    foreach y [list $source $drain] {
                        via1 [expr {$kind eq "PL" ? 3.0 : 4.2}] $y
                    }
                }
            }
        }
        set base [expr {$base + 1.19}]
    }

    # draw the input pair as one row, A B B A with a dummy at each end.
    # A is MNIL on BL and B is MNIR on BLB. Each dummy has gate, source and
    # drain on PL, the only net it can share, so that LVS drops it.
    set base [expr {$base - 0.21 + 0.3}]
    set pair [column ndiff ndc 2.475 4.725 $base 0.44 {
        {s e5 0.34} {g dummy_bottom 0.4} {s d4 0.38} {g a_bottom 0.4}
        {s d3 0.38} {g b_bottom 0.4} {s d2 0.38} {g b_top 0.4}
        {s d1 0.38} {g a_top 0.4} {s d0 0.38} {g dummy_top 0.4} {s e0 0.34}
    }]
    dict with pair {
        tie 2.475 4.725 0.29 $dummy_bottom $e5 $dummy_bottom
        tie 2.475 4.725 0.29 $dummy_top $dummy_top $e0
        foreach y [list $e5 $d4 $d0 $e0] {
            via1 3.0 $y
        }
        foreach y [list $d3 $d1] {
            via1 3.6 $y
        }
        via1 4.2 $d2
        foreach y [list $a_bottom $a_top] {
            gate_to_bus 2.185 1.2 $y
        }
        foreach y [list $b_bottom $b_top] {
            gate_to_bus 5.015 6.0 $y
        }
        set tail_low [expr {$d3 - 0.145}]
        set bus_high [expr {$e0 + 0.145}]
        set bl_low [expr {$a_bottom - 0.145}]
    }

    # draw the tail switch, its two gates joined by a poly bar below it
    set base [expr {$base + 4.98}]
    set sae_high [expr {$base + 0.335}]
    set top [expr {$base + 2.13}]
    rect ndiff 2.92 $base+0.68 4.28 $base+1.38
    rect poly 3.26 $sae_high-0.15 3.39 $base+1.56
    rect poly 3.81 $sae_high-0.15 3.94 $base+1.56
    rect poly 3.26 $sae_high-0.15 3.94 $sae_high+0.15
    foreach x {3.07 4.13} {
        rect m1 $x-0.08 $base+0.70 $x+0.08 $top-0.48
        rect ndc $x-0.08 $base+0.75 $x+0.08 $base+1.31
    }
    rect m1 3.52 $base+0.70 3.68 $base+1.36
    rect ndc 3.52 $base+0.75 3.68 $base+1.31
    via1 3.6 $base+1.03 v
    rect pc 3.52 $sae_high-0.08 3.68 $sae_high+0.08
    set tail_high [expr {$base + 1.175}]

    # place the top rail and its substrate tie
    rect m1 0 $top-0.48 $width $top
    rect ptap 0.3 $top-0.39 $width-0.3 $top-0.09
    rect ptapc 0.37 $top-0.32 $width-0.37 $top-0.16

    # run SAE on Metal1 along both gate rows, joined by Metal2 at the sides and
    # brought out on Metal3 across the whole width at both rows
    foreach y [list $sae_low $sae_high] {
        rect m1 0.645 $y-0.105 $width-0.645 $y+0.105
        rect m3 0 $y-0.15 $width $y+0.15
        foreach x [list 0.75 $width-0.75] {
            via1 $x $y
            via2 $x $y
        }
    }
    foreach x [list 0.75 $width-0.75] {
        rect m2 $x-0.1 $sae_low-0.145 $x+0.1 $sae_high+0.145
    }

    # run the vertical buses on Metal2
    rect m2 2.9 $bus_low 3.1 $bus_high
    rect m2 4.1 $bus_low 4.3 $bus_high
    rect m2 3.5 $tail_low 3.7 $tail_high
    rect m2 1.1 2.395 1.3 $out_high
    rect m2 5.9 2.395 6.1 $out_high
    rect m2 1.1 $bl_low 1.3 $top
    rect m2 5.9 $bl_low 6.1 $top
    foreach x [list 0.3 $width-0.3] {
        rect m2 $x-0.1 0.095 $x+0.1 $top-0.095
        via1 $x 0.24
        via1 $x $top-0.24
    }

    # label the ports in the schematic's order
    set ports [list \
        SAE metal3 input signal [list 0 $sae_high-0.15 0.4 $sae_high+0.15] \
        BL metal2 input signal [list 1.1 $top-0.3 1.3 $top] \
        BLB metal2 input signal [list 5.9 $top-0.3 6.1 $top] \
        DOUT metal2 output signal [list 3.775 0 3.975 0.3] \
        VDD metal1 inout power [list 0 5.89 0.5 6.37] \
        VSS metal1 inout ground [list 0 0 0.5 0.48]]
    set index 1
    foreach {name layer class use bounds} $ports {
        lassign $bounds x1 y1 x2 y2
        area $x1 $y1 $x2 $y2
        label $name c $layer
        port make $index
        port class $class
        port use $use
        incr index
    }

    # save the cell
    box 0 0 0 0
    writeall force sa
}

sa_layout::draw
