# Write driver

source [file join [file dirname [file normalize [info script]]] draw.tcl]
snap internal

# One NMOS strip with W = 1.5 um along y holds both pull-down stacks, in the
# order BL, WDEN, NL, DB, VSS, D, NR, WDEN, BLB from left to right. The WDEN
# gates meet on a poly bar below the strip. The D gate runs on up through the
# inverter that makes DB, whose PMOS sits in the n-well at the top.
namespace eval wrdrv_layout {
    variable width 3.6
    variable height 5.75
    variable bl 0.70
    variable blb 2.90
    variable ground 1.80
    variable data 1.25
    variable track 2.35

    # strip columns and gate lines
    variable strip {0.80 2.80 1.36 2.86}
    variable bl_contact 0.95
    variable blb_contact 2.65
    variable enable_gates {1.205 2.395}
    variable db_gate 1.515
    variable d_gate 2.085

    # heights of the bar, the contacts on the gates and the inverter
    variable bar 0.85
    variable d_pad 3.10
    variable db_pad 3.88
    variable nmos {3.34 3.64}
    variable pmos {4.26 4.86}
    variable inverter {1.65 2.49}
    variable drain 2.34
    variable well_bottom 3.95
}

proc wrdrv_layout::via1 {x y} {
    draw::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    draw::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    draw::rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

proc wrdrv_layout::poly_contact {x y} {
    draw::rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    draw::rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    draw::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# Contacts along a column of the strip at x, with a Metal1 bar over them
proc wrdrv_layout::strip_contacts {x} {
    foreach y {1.52 1.86 2.20 2.54} {
        draw::rect ndiffc [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$y + 0.16}]
    }
    draw::rect metal1 [expr {$x - 0.08}] 1.47 [expr {$x + 0.08}] 2.75
}

proc wrdrv_layout::draw {} {
    variable width
    variable height
    variable bl
    variable blb
    variable ground
    variable data
    variable track
    variable strip
    variable bl_contact
    variable blb_contact
    variable enable_gates
    variable db_gate
    variable d_gate
    variable bar
    variable d_pad
    variable db_pad
    variable nmos
    variable pmos
    variable inverter
    variable drain
    variable well_bottom

    draw::clear wrdrv

    # draw the VSS rail with its substrate tie and the VDD rail with its n-well tie
    draw::rect metal1 0 0 $width 0.52
    draw::rect psd 0.15 0.15 3.45 0.45
    draw::rect psc 0.22 0.22 3.38 0.38
    draw::rect metal1 0 [expr {$height - 0.52}] $width $height
    draw::rect nsd 0.30 [expr {$height - 0.55}] 3.30 [expr {$height - 0.25}]
    draw::rect nsc 0.37 [expr {$height - 0.48}] 3.23 [expr {$height - 0.32}]
    draw::rect nwell 0 $well_bottom $width $height

    # draw the strip and contact its three source and drain columns
    lassign $strip x1 x2 y1 y2
    draw::rect ndiff $x1 $y1 $x2 $y2
    foreach x [list $bl_contact $ground $blb_contact] {
        strip_contacts $x
    }

    # join the bitline columns to BL and BLB, the middle one to VSS
    foreach y {1.77 2.45} {
        via1 $bl $y
        draw::hwire metal1 [expr {$bl - 0.145}] [expr {$bl_contact + 0.08}] $y 0.21
        via1 $blb $y
        draw::hwire metal1 [expr {$blb_contact - 0.08}] [expr {$blb + 0.145}] $y 0.21
    }
    via1 $ground 2.11

    # draw the WDEN gates down to their bar and take WDEN up to Metal3
    foreach x $enable_gates {
        draw::vwire poly $x [expr {$bar - 0.15}] [expr {$y2 + 0.18}] 0.13
    }
    draw::rect poly [expr {[lindex $enable_gates 0] - 0.065}] [expr {$bar - 0.15}] \
        [expr {[lindex $enable_gates 1] + 0.065}] [expr {$bar + 0.15}]
    draw::rect polycont [expr {$ground - 0.08}] [expr {$bar - 0.08}] [expr {$ground + 0.08}] [expr {$bar + 0.08}]
    draw::hwire metal1 [expr {$ground - 0.13}] $track $bar 0.16
    via1 $track $bar
    draw::rect metal2 [expr {$track - 0.1}] [expr {$bar - 0.145}] [expr {$track + 0.1}] [expr {$bar + 0.575}]
    draw::via2 $track $bar
    draw::hwire metal3 0 $width $bar 0.3

    # draw the D and DB gates up from the strip, D on through the inverter
    draw::vwire poly $db_gate [expr {$y1 - 0.18}] $db_pad 0.13
    poly_contact $db_gate $db_pad
    draw::vwire poly $d_gate [expr {$y1 - 0.18}] [expr {[lindex $pmos 1] + 0.18}] 0.13

    # bring D up from the bottom edge to its gate
    draw::rect poly 1.85 [expr {$d_pad - 0.15}] 2.15 [expr {$d_pad + 0.15}]
    draw::rect polycont 1.92 [expr {$d_pad - 0.08}] 2.08 [expr {$d_pad + 0.08}]
    draw::hwire metal1 $data 2.13 $d_pad 0.16
    via1 $data $d_pad
    draw::vwire metal2 $data 0 [expr {$d_pad + 0.145}]

    # draw the inverter, sources on the left and DB on the right
    lassign $inverter x1 x2
    foreach {diff cut rows} [list ndiff ndiffc $nmos pdiff pdiffc $pmos] {
        lassign $rows y1 y2
        draw::rect $diff $x1 $y1 $x2 $y2
        set y [expr {($y1 + $y2) / 2.0}]
        foreach x [list $ground $drain] {
            draw::rect $cut [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        }
    }
    set n_middle [expr {([lindex $nmos 0] + [lindex $nmos 1]) / 2.0}]
    set p_middle [expr {([lindex $pmos 0] + [lindex $pmos 1]) / 2.0}]
    draw::rect metal1 [expr {$drain - 0.08}] [expr {$n_middle - 0.13}] \
        [expr {$drain + 0.08}] [expr {$p_middle + 0.13}]
    draw::hwire metal1 [expr {$db_gate - 0.13}] [expr {$drain + 0.08}] $db_pad 0.16
    draw::rect metal1 [expr {$ground - 0.08}] [expr {$p_middle - 0.13}] \
        [expr {$ground + 0.08}] [expr {$height - 0.52}]
    via1 $ground $n_middle
    draw::hwire metal1 1.50 1.97 $n_middle 0.21

    # run VSS on Metal2 from the rail to the inverter's source
    via1 $ground 0.26
    draw::vwire metal2 $ground 0 [expr {$n_middle + 0.145}]

    # run the bitlines through the whole cell
    draw::vwire metal2 $bl 0 $height
    draw::vwire metal2 $blb 0 $height

    # label the ports in the schematic's order
    draw::tag WDEN metal3 0 [expr {$bar - 0.15}] 0.4 [expr {$bar + 0.15}] 1 input signal
    draw::tag D metal2 [expr {$data - 0.1}] 0 [expr {$data + 0.1}] 0.3 2 input signal
    draw::tag BL metal2 [expr {$bl - 0.1}] [expr {$height - 0.3}] [expr {$bl + 0.1}] $height 3 inout signal
    draw::tag BLB metal2 [expr {$blb - 0.1}] [expr {$height - 0.3}] [expr {$blb + 0.1}] $height 4 inout signal
    draw::tag VDD metal1 0 [expr {$height - 0.52}] 0.5 $height 5 inout power
    draw::tag VSS metal1 0 0 0.5 0.52 6 inout ground

    box 0 0 0 0
    writeall force wrdrv
}

wrdrv_layout::draw
