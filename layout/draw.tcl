# Drawing primitives shared by the block scripts

namespace eval draw {}

proc draw::um {value} {
    return [format %.3fum $value]
}

# Paint a rectangle given in um, corners in either order
proc draw::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a wire of width w along x at height y, or along y at x
proc draw::hwire {layer x1 x2 y {w 0.2}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc draw::vwire {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Vias centred on (x, y), each with the pads of both metals
# The lower pad is stretched along y and the upper along x, which keeps the
# enclosure that the kit asks on two opposite sides.
proc draw::via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

proc draw::via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

proc draw::via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

proc draw::via4 {x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect metal5 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

# Stack vias from metal `from` up to metal `to` at one point
proc draw::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
    }
}

# Label a net on a patch of its own metal; a port when given an index
proc draw::tag {name layer x1 y1 x2 y2 {index ""} {class ""} {use ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index ne ""} {
        port make $index
        if {$class ne ""} {port class $class}
        if {$use ne ""} {port use $use}
    }
}

# Place a subcell with the lower left corner of its bounding box at (x, y) and name
# the instance. orient is Magic's: 0, 180, v (upside down) or h (sideways).
proc draw::place {cell x y name {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient
    identify $name
}

# Open an empty cell, never a stale copy from disk
proc draw::clear {name} {
    if {[cellname list exists $name] eq "0"} {
        cellname create $name
    }
    load $name -silent
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
    box 0 0 0 0
}

# Bounding box of a cell: x1 y1 x2 y2
# This and label_box give um only where the script has set `units microns`.
proc draw::bounds {cell} {
    load $cell -silent
    select top cell
    set values [box values]
    select clear
    return $values
}

# Box of a cell's label from the cell's origin
# Magic finds a label only after the loaded cell has been selected once.
proc draw::label_box {cell name} {
    load $cell -silent
    select top cell
    findlabel $name
    select clear
    return [box values]
}

# Join a rail of net to every strap of that net in straps (net x1 x2 ...) with a 2 x 2 via stack
# from Metal1 to Metal4. The arrays move inward at the block's edges, so that their pads stay inside.
proc draw::strap_tap {straps net y bottom top} {
    set y [expr {min(max($y, $bottom + 0.4), $top - 0.4)}]
    foreach {name x1 x2} $straps {
        if {$name ne $net} continue
        foreach layer {metal1 metal2 metal3} {
            rect $layer $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
        }
        set x [expr {($x1 + $x2) / 2.0}]
        foreach dx {-0.21 0.21} {
            foreach dy {-0.21 0.21} {
                stack [expr {$x + $dx}] [expr {$y + $dy}] 1 4
            }
        }
    }
}

# Join a Metal5 band at y to every strap of net in straps with a 2 x 2 via4 array
proc draw::strap_band {straps net y} {
    foreach {name x1 x2} $straps {
        if {$name ne $net} continue
        set x [expr {($x1 + $x2) / 2.0}]
        foreach dx {-0.22 0.22} {
            foreach dy {-0.3 0.3} {
                via4 [expr {$x + $dx}] [expr {$y + $dy}]
            }
        }
    }
}

# Tie a 1 um Metal4 riser at x to the Metal5 band and, through 3 x 3 stacks, to the Metal1 rail
# centred at y
proc draw::riser_tie {x y} {
    foreach dx {-0.21 0.21} {
        foreach dy {-0.63 -0.21 0.21 0.63} {
            via4 [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.52}] [expr {$y - 0.57}] [expr {$x + 0.52}] [expr {$y + 0.57}]
    }
    foreach dx {-0.42 0 0.42} {
        via1 [expr {$x + $dx}] $y
        foreach dy {-0.42 0 0.42} {
            stack [expr {$x + $dx}] [expr {$y + $dy}] 2 4
        }
    }
}
