# Bitcell and row of sixteen

namespace eval bitcell_layout {
    variable cell_width 3.6
    variable cell_height 3.2
    variable strip_width 0.6
    variable column_x {}
    variable bl_x {}
    variable blb_x {}
}

proc bitcell_layout::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a shape and its copy turned 180 degrees about the cell centre
proc bitcell_layout::pair {layer x1 y1 x2 y2} {
    variable cell_width
    variable cell_height
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$cell_width - $x2}] [expr {$cell_height - $y2}] \
        [expr {$cell_width - $x1}] [expr {$cell_height - $y1}]
}

proc bitcell_layout::tag {text layer x1 y1 x2 y2 {index ""}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $text c $layer
    if {$index ne ""} {
        port make $index
    }
}

# Open an empty cell, never a stale copy from disk
proc bitcell_layout::clear {name} {
    if {[cellname list exists $name] eq "0"} {
        cellname create $name
    }
    load $name
    box -10um -10um 70um 20um
    select area
    delete
    select clear
    box 0 0 0 0
}

proc bitcell_layout::draw_cell {} {
    variable cell_width
    variable cell_height

    clear bitcell

    # Draw the left inverter and its access device, turned copies included
    pair ndiff 0.27 0.00 0.77 0.72
    pair ndiff 0.47 0.72 0.77 1.34
    pair pdiff 1.39 0.88 1.69 1.18
    pair pdiff 1.465 1.18 1.615 1.45
    pair pdiff 1.39 1.45 1.69 1.75

    # Draw the gates
    # Each inverter's gate rises through the gap between its n and p diffusions
    # to a contact beside the other inverter's drain, so no metal crosses the VDD rail.
    pair poly 0.09 0.36 1.26 0.49
    pair poly 1.13 0.36 1.26 2.32
    pair poly 1.045 2.02 1.345 2.32
    pair poly 1.26 1.25 1.795 1.38
    pair poly 0.40 0.87 0.95 1.00
    pair poly 0.10 0.79 0.40 1.09

    # Place the contacts
    # The ground contact sits 0.09 above the cell edge, so that rows mirrored
    # about the ground rail share the source diffusion and keep Cnt.b.
    pair ndiffc 0.44 0.09 0.60 0.25
    pair ndiffc 0.54 0.60 0.70 0.76
    pair ndiffc 0.54 1.11 0.70 1.27
    pair pdiffc 1.46 0.95 1.62 1.11
    pair pdiffc 1.46 1.52 1.62 1.68
    pair polycont 0.17 0.86 0.33 1.02
    pair polycont 1.115 2.09 1.275 2.25

    # Draw the n-well around both pull-ups, out to both side edges
    pair nwell 0.00 1.65 1.08 3.20
    rect nwell 1.08 0.00 2.52 3.20

    # Wire the storage nodes and the bitline and wordline pads
    pair metal1 0.54 0.55 1.62 0.81
    pair metal1 1.41 0.55 1.62 1.11
    pair metal1 1.46 0.95 2.535 1.11
    pair metal1 0.54 1.06 0.92 1.32
    pair metal1 0.145 0.66 0.355 1.10

    # Draw the rails
    pair metal1 0.00 0.00 $cell_width 0.31
    rect metal1 0.00 1.50 $cell_width 1.70

    # Stack the bitlines and wordline up to their metals
    pair via1 0.60 1.09 0.80 1.29
    pair via1 0.15 0.84 0.35 1.04
    pair metal2 0.60 0.00 0.80 $cell_height
    pair metal2 0.15 0.795 0.35 1.745
    pair via2 0.15 1.50 0.35 1.70
    rect metal3 0.00 1.45 $cell_width 1.75

    # Join the two ground rails
    # A Metal2 strap at the centre gives a lone cell one VSS net. Its vias sit
    # 0.11 above the edge to keep V1.b to the next row's.
    pair via1 1.70 0.105 1.90 0.305
    pair metal2 1.655 0.00 1.945 0.305
    rect metal2 1.70 0.00 1.90 $cell_height

    # Label the ports and the storage nodes
    tag BL metal2 0.60 2.50 0.80 2.70 1
    tag BLB metal2 2.80 0.50 3.00 0.70 2
    tag WL metal3 1.70 1.50 1.90 1.70 3
    tag VDD metal1 0.90 1.50 1.10 1.70 4
    tag VSS metal1 0.90 0.02 1.10 0.20 5
    tag Q metal1 2.00 0.97 2.20 1.09
    tag QB metal1 1.40 2.11 1.60 2.23
    save bitcell
}

# Paint a tie strip whose outer side is at x0, facing right, or facing left when flipped
# The substrate tie keeps 0.15 from both sides for pSD.j against the neighbours'
# pull-down gates, and the n-well tie keeps 0.24 from the outer side for NW.e at the row ends.
proc bitcell_layout::tie_strip {x0 flipped} {
    variable strip_width
    set shapes {
        nwell 0.00 1.65 0.60 3.20
        psd 0.15 0.105 0.45 0.805
        psc 0.22 0.175 0.38 0.335
        nsd 0.24 1.89 0.54 2.39
        nsc 0.31 2.06 0.47 2.22
        metal1 0.00 0.00 0.60 0.31
        metal1 0.00 1.50 0.60 1.70
        metal1 0.00 2.89 0.60 3.20
        metal1 0.17 0.00 0.43 0.385
        metal1 0.26 1.70 0.52 2.27
        metal3 0.00 1.45 0.60 1.75
    }
    foreach {layer x1 y1 x2 y2} $shapes {
        if {$flipped} {
            rect $layer [expr {$x0 + $strip_width - $x2}] $y1 [expr {$x0 + $strip_width - $x1}] $y2
        } else {
            rect $layer [expr {$x0 + $x1}] $y1 [expr {$x0 + $x2}] $y2
        }
    }
}

proc bitcell_layout::draw_row {} {
    variable cell_width
    variable strip_width
    variable column_x
    variable bl_x
    variable blb_x

    clear cell_row

    # Place the sixteen bitcells
    # Odd columns are flipped, so every tie strip faces the left side of a cell.
    set column_x {}
    set x $strip_width
    for {set column 0} {$column < 16} {incr column} {
        if {$column == 8} {
            set x [expr {$x + $strip_width}]
        }
        set x [format %.3f $x]
        lappend column_x $x
        box ${x}um 0um ${x}um 0um
        getcell bitcell
        if {$column % 2} {
            sideways
        }
        identify bit$column
        set x [expr {$x + $cell_width}]
    }

    # Add the tie strips at both ends and between columns 7 and 8
    tie_strip 0 0
    tie_strip [expr {$strip_width + 8 * $cell_width}] 0
    tie_strip $x 1

    # Label the bitlines, wordline and rails as ports
    set bl_x {}
    set blb_x {}
    for {set column 0} {$column < 16} {incr column} {
        set x [lindex $column_x $column]
        set near [format %.3f [expr {$x + 0.70}]]
        set far [format %.3f [expr {$x + $cell_width - 0.70}]]
        if {$column % 2} {
            lassign [list $far $near] bl blb
        } else {
            lassign [list $near $far] bl blb
        }
        lappend bl_x $bl
        lappend blb_x $blb
        rect metal2 [expr {$bl - 0.10}] 2.50 [expr {$bl + 0.10}] 2.70
        tag BL$column metal2 [expr {$bl - 0.10}] 2.50 [expr {$bl + 0.10}] 2.70 [expr {$column + 1}]
        rect metal2 [expr {$blb - 0.10}] 0.50 [expr {$blb + 0.10}] 0.70
        tag BLB$column metal2 [expr {$blb - 0.10}] 0.50 [expr {$blb + 0.10}] 0.70 [expr {$column + 17}]
    }
    tag WL metal3 0.10 1.50 0.50 1.70 33
    tag VDD metal1 0.10 1.52 0.50 1.68 34
    tag VSS metal1 0.10 0.03 0.50 0.20 35
    save cell_row
}

snap internal
bitcell_layout::draw_cell
bitcell_layout::draw_row
