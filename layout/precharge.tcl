# Bitline precharge

source [file join [file dirname [file normalize [info script]]] draw.tcl]
snap internal

# MPL and MPR share the VDD contact in the lower strip and MEQ has the upper
# strip to itself. The three gates meet on a poly bar between the strips.
namespace eval precharge_layout {
    variable width 3.6
    variable height 3.20
    variable bl 0.70
    variable blb 2.90
    variable supply 1.80
    variable gates {1.25 2.35}
    variable equalizer 1.80
    variable lower {0.90 1.50}
    variable upper {1.94 2.54}
    variable bar 1.72
    variable bar_contact 2.00
    variable track 2.35
}

proc precharge_layout::via1 {x y} {
    draw::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    draw::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    draw::rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# Contact the strip between y1 and y2 at x, with its Metal1
proc precharge_layout::contact {x y1 y2} {
    set y [expr {($y1 + $y2) / 2.0}]
    draw::rect pdiffc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    draw::rect metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    return $y
}

proc precharge_layout::draw {} {
    variable width
    variable height
    variable bl
    variable blb
    variable supply
    variable gates
    variable equalizer
    variable lower
    variable upper
    variable bar
    variable bar_contact
    variable track

    draw::clear precharge

    # draw the VDD rail, its n-well tie and the well
    draw::rect metal1 0 0 $width 0.52
    draw::rect nsd 0.30 0.24 3.30 0.54
    draw::rect nsc 0.37 0.31 3.23 0.47
    draw::rect nwell 0 0 $width [expr {[lindex $upper 1] + 0.31}]

    # draw both strips, bitline contacts at the ends
    foreach strip [list $lower $upper] {
        lassign $strip y1 y2
        draw::rect pdiff [expr {$bl - 0.15}] $y1 [expr {$blb + 0.15}] $y2
        foreach x [list $bl $blb] {
            set y [contact $x $y1 $y2]
            via1 $x $y
            draw::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
        }
    }

    # tie the shared source of MPL and MPR to the rail
    lassign $lower y1 y2
    contact $supply $y1 $y2
    draw::rect metal1 [expr {$supply - 0.13}] 0.52 [expr {$supply + 0.13}] [expr {($y1 + $y2) / 2.0 + 0.08}]

    # draw the gates and the bar that joins them
    foreach x $gates {
        draw::vwire poly $x [expr {$y1 - 0.18}] [expr {$bar + 0.15}] 0.13
    }
    lassign $upper y1 y2
    draw::vwire poly $equalizer [expr {$bar - 0.15}] [expr {$y2 + 0.18}] 0.13
    draw::rect poly [expr {[lindex $gates 0] - 0.065}] [expr {$bar - 0.15}] \
        [expr {[lindex $gates 1] + 0.065}] [expr {$bar + 0.15}]

    # bring PCH_B from its Metal3 line down to the bar
    draw::rect polycont [expr {$bar_contact - 0.08}] [expr {$bar - 0.08}] \
        [expr {$bar_contact + 0.08}] [expr {$bar + 0.08}]
    draw::hwire metal1 [expr {$bar_contact - 0.13}] $track $bar 0.16
    via1 $track $bar
    draw::rect metal2 [expr {$track - 0.1}] [expr {$bar - 0.36}] [expr {$track + 0.1}] [expr {$bar + 0.36}]
    draw::via2 $track $bar
    draw::hwire metal3 0 $width $bar 0.3

    # run the bitlines through the whole cell
    draw::vwire metal2 $bl 0 $height
    draw::vwire metal2 $blb 0 $height

    # label the ports in the schematic's order
    draw::tag PCH_B metal3 0 [expr {$bar - 0.15}] 0.4 [expr {$bar + 0.15}] 1 input signal
    draw::tag BL metal2 [expr {$bl - 0.1}] [expr {$height - 0.3}] [expr {$bl + 0.1}] $height 2 inout signal
    draw::tag BLB metal2 [expr {$blb - 0.1}] [expr {$height - 0.3}] [expr {$blb + 0.1}] $height 3 inout signal
    draw::tag VDD metal1 0 0 0.5 0.52 4 inout power

    box 0 0 0 0
    writeall force precharge
}

precharge_layout::draw
