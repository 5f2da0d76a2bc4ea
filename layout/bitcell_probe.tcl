# Bitcell with its storage nodes as ports

source [file join [file dirname [file normalize [info script]]] draw.tcl]

units microns

namespace eval bitcell_probe_layout {
    variable labels {BL metal2 BLB metal2 WL metal3 VDD metal1 VSS metal1 Q metal1 QB metal1}
}

proc bitcell_probe_layout::draw {} {
    variable labels
    set offset $bitcell_layout::strip_width

    # Find the bitcell's own labels
    # Each patch repeats a label's rectangle, which lies on the bitcell's metal,
    # so the probe adds no wire and the extracted devices stay the cell's.
    set patches {}
    foreach {name layer} $labels {
        lassign [draw::label_box bitcell $name] x1 y1 x2 y2
        lappend patches $name $layer [expr {$x1 + $offset}] $y1 [expr {$x2 + $offset}] $y2
    }

    # Place the bitcell as column 0 of the row
    draw::clear bitcell_probe
    draw::place bitcell $offset 0 cell

    # Tie the wells with the row's own strip
    # A lone bitcell has no tie, which fails LU.a and LU.b and leaves its
    # wells open in LVS. The strip's diffusions stay apart from the cell's.
    bitcell_layout::tie_strip 0 0

    # Label the ports in the netlist's order
    set index 1
    foreach {name layer x1 y1 x2 y2} $patches {
        draw::tag $name $layer $x1 $y1 $x2 $y2 $index
        incr index
    }

    box 0 0 0 0
    writeall force bitcell_probe
}

bitcell_probe_layout::draw
