# Core of sram16x16

set layout_dir [file dirname [file normalize [info script]]]
snap internal
units microns

# Draw the blocks
source [file join $layout_dir bitcell.tcl]
source [file join $layout_dir mlwd.tcl]
source [file join $layout_dir sa.tcl]

namespace eval core_layout {
    # driver at the origin, row 1 um to its right, amplifier under column 0
    variable row_gap 1.00
    variable row_y 0.50
    variable sa_top -0.70
}

# Return the box of a cell's label, in um from the cell's origin
# Magic finds a label only after the loaded cell has been selected once.
proc core_layout::label_box {cell name} {
    load $cell
    select top cell
    findlabel $name
    select clear
    return [box values]
}

# Return a cell's width and height
proc core_layout::size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc core_layout::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc core_layout::place {cell x y name} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
    identify $name
}

# Label a net on a patch of its own metal, as a port when given an index
proc core_layout::tag {name layer x1 y1 x2 y2 {index ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

proc core_layout::via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.15}] [expr {$x + 0.145}] [expr {$y + 0.15}]
}

proc core_layout::via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

proc core_layout::draw {} {
    variable row_gap
    variable row_y
    variable sa_top

    set edge [lindex [size mlwd] 0]
    set row_x [expr {$edge + $row_gap}]
    set sa_x [expr {$row_x + 0.10}]

    set wl_stub [label_box mlwd WL]
    set sa_height [lindex [size sa] 1]
    set sae_box [label_box sa SAE]
    set dout_box [label_box sa DOUT]
    lassign [label_box sa BL] x1 - x2
    set sa_bl [expr {($x1 + $x2) / 2.0}]
    lassign [label_box sa BLB] x1 - x2
    set sa_blb [expr {($x1 + $x2) / 2.0}]
    set sa_vdd [label_box sa VDD]
    foreach name {WLIN WR NA} {
        set input_box($name) [label_box mlwd $name]
    }

    if {[cellname list exists core] eq "0"} {
        cellname create core
    }
    load core
    box values -10um -50um 110um 20um
    select area
    delete
    select clear

    # Place the driver, the row and the sense amplifier of column 0
    place mlwd 0 0 xmlwd
    place cell_row $row_x $row_y xrow
    set sa_y [expr {$sa_top - $sa_height}]
    place sa $sa_x $sa_y xsa0

    # Join the driver's wordline stub to the row's Metal3 wordline
    set wl_low [expr {$row_y + 1.45}]
    set wl_high [expr {$row_y + 1.75}]
    lassign $wl_stub x1 y1 - y2
    if {$wl_low < $y1 || $wl_high > $y2} {error "row's wordline misses the driver's WL stub"}
    rect metal3 $x1 $wl_low $row_x $wl_high

    # Join the driver's ground rail to the row's bottom ground rail
    rect metal1 $edge 0.00 $row_x [expr {$row_y + 0.31}]

    # Bring VDD from the driver's top rail down to the row's rail and the amplifier's
    # A Metal2 strap in the gap between driver and row crosses the ground joint.
    set vdd_row [expr {$row_y + 1.60}]
    lassign $sa_vdd - y1 - y2
    set vdd_sa [expr {$sa_y + ($y1 + $y2) / 2.0}]
    rect metal2 [expr {$edge + 0.40}] [expr {$vdd_sa - 0.15}] [expr {$edge + 0.70}] 6.25
    rect metal1 $edge 5.88 [expr {$edge + 0.85}] 6.40
    via1 [expr {$edge + 0.55}] 6.14
    rect metal1 [expr {$edge + 0.25}] [expr {$vdd_row - 0.10}] $row_x [expr {$vdd_row + 0.10}]
    via1 [expr {$edge + 0.55}] $vdd_row
    rect metal1 [expr {$edge + 0.25}] [expr {$vdd_sa - 0.24}] $sa_x [expr {$vdd_sa + 0.24}]
    via1 [expr {$edge + 0.55}] $vdd_sa

    # Join the amplifier's top ground rail to the row's bottom ground rail
    rect metal1 $row_x [expr {$sa_top - 0.48}] [expr {$sa_x + 7.20}] [expr {$row_y + 0.31}]

    # Run column 0's bitlines down into the amplifier
    # BL lines up with the amplifier's input. BLB steps right on Metal3 below the row.
    set bl [expr {$row_x + [lindex $bitcell_layout::bl_x 0]}]
    set blb [expr {$row_x + [lindex $bitcell_layout::blb_x 0]}]
    if {abs($sa_x + $sa_bl - $bl) > 0.001} {error "amplifier's BL input is off column 0's BL"}
    set blb_sa [expr {$sa_x + $sa_blb}]
    set jog [expr {($sa_top + $row_y) / 2.0}]
    rect metal2 [expr {$bl - 0.10}] $sa_top [expr {$bl + 0.10}] $row_y
    rect metal2 [expr {$blb - 0.10}] [expr {$jog - 0.145}] [expr {$blb + 0.10}] $row_y
    via2 $blb $jog
    rect metal3 $blb [expr {$jog - 0.15}] $blb_sa [expr {$jog + 0.15}]
    via2 $blb_sa $jog
    rect metal2 [expr {$blb_sa - 0.10}] $sa_top [expr {$blb_sa + 0.10}] $jog

    # Label the ports in the schematic's order
    set index 1
    foreach name {WLIN WR NA} {
        lassign $input_box($name) - y1 - y2
        tag $name metal3 0.00 $y1 0.40 $y2 $index
        incr index
    }
    tag WL metal3 [expr {$edge + 0.10}] $wl_low [expr {$edge + 0.50}] $wl_high 4
    foreach {name lines y first} [list BL $bitcell_layout::bl_x 2.50 5 BLB $bitcell_layout::blb_x 0.50 21] {
        for {set column 0} {$column < 16} {incr column} {
            set x [expr {$row_x + [lindex $lines $column]}]
            tag $name$column metal2 [expr {$x - 0.10}] [expr {$row_y + $y}] [expr {$x + 0.10}] [expr {$row_y + $y + 0.20}] \
                [expr {$column + $first}]
        }
    }
    lassign $sae_box x1 y1 x2 y2
    tag SAE metal3 [expr {$sa_x + $x1}] [expr {$sa_y + $y1}] [expr {$sa_x + $x2}] [expr {$sa_y + $y2}] 37
    lassign $dout_box x1 y1 x2 y2
    tag DOUT0 metal2 [expr {$sa_x + $x1}] [expr {$sa_y + $y1}] [expr {$sa_x + $x2}] [expr {$sa_y + $y2}] 38
    tag VDD metal1 0.00 5.88 0.50 6.40 39
    tag VSS metal1 0.00 0.00 0.50 0.40 40

    save core
}

core_layout::draw

# Write the database, the GDS and a flat CIF for the own rule script
writeall force
gds write core
flatten core_flat
load core_flat
cif write core
quit -noprompt
