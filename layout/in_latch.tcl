# Input latch

source [file join [file dirname [file normalize [info script]]] draw.tcl]
snap internal

# The devices stand in two columns with horizontal gates, NMOS on the left
# and PMOS on the right in the n-well. Gate rows and contact rows alternate
# 0.40 um apart. Metal2 keeps x 0.70 and 2.90 free over the whole height,
# because the columns block runs the even columns' bitlines over the cell.
namespace eval in_latch_layout {
    variable width 3.6
    variable height 9.30
    variable first_row 1.00
    variable pitch 0.40

    # diffusion bands and contact centres of the two columns
    variable n_band {0.90 1.20}
    variable p_band {2.40 2.70}
    variable n_contact 1.05
    variable p_contact 2.55

    # Metal2 tracks
    variable track_left 0.25
    variable track_data 1.25
    variable track_ground 1.80
    variable track_right 2.35
    variable track_supply 3.35

    # poly loops joining LOPEN on the left and XB on the right
    variable loop_left 0.475
    variable loop_right 3.125

    # ends of the gates that no loop takes, and the n-well's left edge
    variable gate_left 0.72
    variable gate_right 2.88
    variable well_edge 1.65
}

proc in_latch_layout::row {index} {
    variable first_row
    variable pitch
    return [expr {$first_row + $pitch * $index}]
}

# Via1 with its Metal1 pad stretched along x, for rows 0.40 apart
proc in_latch_layout::via1 {x y} {
    draw::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    draw::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    draw::rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# Poly pad with its contact and Metal1
proc in_latch_layout::poly_contact {x y} {
    draw::rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    draw::rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    draw::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# Draw one column of devices. Items are listed by row: c for a contact, g
# for a gate and u for a bare diffusion, each with its width, or - for a
# row the column leaves empty. A narrow device keeps a 0.30 pad at each
# contact.
proc in_latch_layout::column {type band contact items} {
    variable pitch
    if {$type eq "n"} {
        lassign {ndiff ndiffc} diff cut
    } else {
        lassign {pdiff pdiffc} diff cut
    }
    lassign $band x1 x2
    set middle [expr {($x1 + $x2) / 2.0}]
    set index 0
    foreach {kind w} $items {
        set y [row $index]
        switch -- $kind {
            c {
                if {$w > 0.3} {
                    set left [expr {$x2 - $w}]
                } else {
                    set left $x1
                }
                draw::rect $diff $left [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
                draw::rect $cut [expr {$contact - 0.08}] [expr {$y - 0.08}] \
                    [expr {$contact + 0.08}] [expr {$y + 0.08}]
                draw::rect metal1 [expr {$contact - 0.13}] [expr {$y - 0.08}] \
                    [expr {$contact + 0.13}] [expr {$y + 0.08}]
            }
            g - u {
                if {$w > 0.3} {
                    set left [expr {$x2 - $w}]
                    set right $x2
                } else {
                    set left [expr {$middle - $w / 2.0}]
                    set right [expr {$middle + $w / 2.0}]
                }
                draw::rect $diff $left [expr {$y - $pitch}] $right [expr {$y + $pitch}]
            }
        }
        incr index
    }
}

proc in_latch_layout::draw {} {
    variable width
    variable height
    variable n_band
    variable p_band
    variable n_contact
    variable p_contact
    variable track_left
    variable track_data
    variable track_ground
    variable track_right
    variable track_supply
    variable loop_left
    variable loop_right
    variable gate_left
    variable gate_right
    variable well_edge

    draw::clear in_latch

    # draw the rails, the n-well tie and the substrate tie
    draw::rect metal1 0 0 $width 0.52
    draw::rect nsd 2.00 0.24 3.30 0.54
    draw::rect nsc 2.07 0.31 3.23 0.47
    draw::rect metal1 0 [expr {$height - 0.48}] $width $height
    draw::rect psd 0.15 [expr {$height - 0.40}] 3.45 [expr {$height - 0.10}]
    draw::rect psc 0.22 [expr {$height - 0.33}] 3.38 [expr {$height - 0.17}]
    draw::rect nwell $well_edge 0 $width [expr {[row 18] + 0.46}]

    # draw the NMOS column: LOPEN inverter, pass device, keeper, X inverter, output
    column n $n_band $n_contact {
        c 0.3  g 0.15 c 0.3  - 0    c 0.3  g 0.3  c 0.3  g 0.15 u 0.15 g 0.15
        c 0.3  g 0.15 c 0.3  - 0    c 0.3  g 0.3  c 0.3  g 0.3  c 0.3
    }

    # draw the PMOS column, its output device folded in two fingers
    column p $p_band $p_contact {
        c 0.3  g 0.3  c 0.3  g 0.15 u 0.15 g 0.15 c 0.3  g 0.3  c 0.3  - 0
        c 0.3  g 0.3  c 0.3  - 0    c 0.6  g 0.6  c 0.6  g 0.6  c 0.6
    }

    # run the gates across the columns
    foreach {index x1 x2} [list \
        1 [expr {$loop_left - 0.065}] $gate_right \
        3 2.22 [expr {$loop_right + 0.065}] \
        5 [expr {$loop_left - 0.065}] $gate_right \
        7 $gate_left $gate_right \
        9 $gate_left [expr {$loop_right + 0.065}] \
        11 $gate_left $gate_right \
        15 $gate_left [expr {$loop_right + 0.065}] \
        17 $gate_left [expr {$loop_right + 0.065}]] {
        draw::hwire poly $x1 $x2 [row $index] 0.13
    }

    # join the LOPEN gates on the left and the XB gates on the right
    draw::vwire poly $loop_left [expr {[row 1] - 0.065}] [expr {[row 10] + 0.15}] 0.13
    draw::vwire poly $loop_right [expr {[row 3] - 0.065}] [expr {[row 17] + 0.065}] 0.13

    # bring LOPEN in from its Metal3 line to the left loop
    set y [row 10]
    poly_contact $loop_left $y
    draw::hwire metal1 $track_left $loop_left $y 0.16
    via1 $track_left $y
    draw::rect metal2 [expr {$track_left - 0.1}] [expr {$y - 0.145}] \
        [expr {$track_left + 0.1}] [expr {$y + 0.655}]
    draw::via2 $track_left $y
    draw::hwire metal3 0 $width $y 0.3

    # take LOPENB from the inverter's drains up to the pass and keeper gates
    set y [row 0]
    draw::hwire metal1 $track_left $p_contact $y 0.16
    via1 $track_left $y
    set y [row 7]
    poly_contact 1.45 $y
    draw::hwire metal1 $track_left 1.45 $y 0.16
    via1 $track_left $y
    draw::vwire metal2 $track_left [expr {[row 0] - 0.145}] [expr {$y + 0.145}]

    # join D at the NMOS and PMOS pass devices and give it a Metal3 pad
    via1 $track_data [row 4]
    draw::hwire metal1 $track_data $p_contact [row 8] 0.16
    via1 $track_data [row 8]
    draw::vwire metal2 $track_data [expr {[row 4] - 0.145}] [expr {[row 8] + 0.145}]
    set y [row 6]
    draw::via2 $track_data $y
    draw::rect metal3 [expr {$track_data - 0.15}] [expr {$y - 0.25}] \
        [expr {$track_data + 0.15}] [expr {$y + 0.25}]

    # take X from the pass devices to the X inverter's gate
    set y [row 6]
    draw::hwire metal1 $n_contact $p_contact $y 0.16
    via1 $track_right $y
    set y [row 11]
    poly_contact 2.15 $y
    draw::hwire metal1 2.15 $track_right $y 0.16
    via1 $track_right $y
    draw::vwire metal2 $track_right [expr {[row 6] - 0.145}] [expr {$y + 0.145}]

    # take XB from the X inverter's drains into the right loop
    set y [row 12]
    draw::hwire metal1 $n_contact $loop_right $y 0.16
    poly_contact $loop_right $y

    # join the output drains and run Q up to the top edge
    foreach index {14 18} {
        set y [row $index]
        draw::hwire metal1 $n_contact $p_contact $y 0.16
        via1 $track_data $y
    }
    draw::vwire metal2 $track_data [expr {[row 14] - 0.145}] $height

    # tie the sources to VSS on Metal2 and to VDD on the right track
    foreach index {2 10 16} {
        set y [row $index]
        draw::hwire metal1 $n_contact $track_ground $y 0.16
        via1 $track_ground $y
        draw::hwire metal1 $p_contact $track_supply $y 0.16
        via1 $track_supply $y
    }
    via1 $track_ground [expr {$height - 0.24}]
    draw::vwire metal2 $track_ground [expr {[row 2] - 0.145}] $height
    via1 $track_supply 0.24
    draw::vwire metal2 $track_supply 0.095 [expr {[row 16] + 0.145}]

    # label the ports in the schematic's order
    set y [row 10]
    draw::tag LOPEN metal3 0 [expr {$y - 0.15}] 0.4 [expr {$y + 0.15}] 1 input signal
    set y [row 6]
    draw::tag D metal3 [expr {$track_data - 0.15}] [expr {$y - 0.25}] \
        [expr {$track_data + 0.15}] [expr {$y + 0.25}] 2 input signal
    draw::tag Q metal2 [expr {$track_data - 0.1}] [expr {$height - 0.3}] \
        [expr {$track_data + 0.1}] $height 3 output signal
    draw::tag VDD metal1 0 0 0.5 0.52 4 inout power
    draw::tag VSS metal1 0 [expr {$height - 0.48}] 0.5 $height 5 inout ground

    box 0 0 0 0
    writeall force in_latch
}

in_latch_layout::draw
