# Logic gate leaves

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval gates {
    variable height 6.40

    # NMOS strips stand on nbottom and PMOS strips hang from ptop
    variable nbottom 0.75
    variable ptop 5.50

    # Metal1 rows between the strips
    variable ndrain 2.25
    variable input 3.10
    variable pdrain 3.95

    # PMOS diffusion keeps the n-well enclosure from the cell sides
    variable margin 0.31

    # Contact, contact to gate, and diffusion beyond a contact
    variable contact 0.16
    variable gap 0.11
    variable rim 0.07
}

# Draw one diffusion strip from x and return the centre of each item.
# Items are c for a contact, a number for a gate of that length and u for an
# uncontacted gap as wide as a contact. Strips under 0.3 um get dogbone ends.
proc gates::strip {type x w items} {
    variable nbottom
    variable ptop
    variable contact
    variable gap
    variable rim

    if {$type eq "n"} {
        lassign [list ndiff ndiffc $nbottom [expr {$nbottom + $w}]] diff cut y1 y2
        set wy1 $nbottom
        set wy2 [expr {$nbottom + 0.30}]
    } else {
        lassign [list pdiff pdiffc [expr {$ptop - $w}] $ptop] diff cut y1 y2
        set wy1 [expr {$ptop - 0.30}]
        set wy2 $ptop
    }
    set narrow [expr {$w < 0.299}]
    set space [expr {$narrow ? 0.14 : $gap}]
    set cy1 [expr {($narrow ? $wy1 : $y1) + $rim}]
    set cy2 [expr {($narrow ? $wy2 : $y2) - $rim}]

    set cursor $x
    set previous edge
    set centres {}
    set shapes {}
    foreach item $items {
        switch -- $item {
            c {
                set c1 [expr {$cursor + ($previous eq "edge" ? $rim : $space)}]
                lappend shapes [list c $c1]
                lappend centres [expr {$c1 + $contact / 2.0}]
                set cursor [expr {$c1 + $contact}]
                set previous c
            }
            u {
                set cursor [expr {$cursor + 2 * $space + $contact}]
                set previous u
            }
            default {
                if {$previous eq "c"} {set cursor [expr {$cursor + $space}]}
                lappend shapes [list g $cursor $item]
                lappend centres [expr {$cursor + $item / 2.0}]
                set cursor [expr {$cursor + $item}]
                set previous g
            }
        }
    }

    draw::rect $diff $x $y1 [expr {$cursor + $rim}] $y2
    foreach shape $shapes {
        if {[lindex $shape 0] eq "c"} {
            set c1 [lindex $shape 1]
            set c2 [expr {$c1 + $contact}]
            if {$narrow} {draw::rect $diff [expr {$c1 - $rim}] $wy1 [expr {$c2 + $rim}] $wy2}
            draw::rect $cut $c1 $cy1 $c2 $cy2
            draw::rect metal1 $c1 [expr {$cy1 - 0.05}] $c2 [expr {$cy2 + 0.05}]
        } else {
            lassign $shape - g1 length
            draw::rect poly $g1 [expr {$y1 - 0.18}] [expr {$g1 + $length}] [expr {$y2 + 0.18}]
        }
    }
    return $centres
}

# Strip start that puts the first gate of length l centred on x
proc gates::start {x l w} {
    variable contact
    variable gap
    variable rim
    set space [expr {$w < 0.299 ? 0.14 : $gap}]
    return [expr {$x - $l / 2.0 - $space - $contact - $rim}]
}

# Run a contact's Metal1 down to VSS, up to VDD, or between two heights
proc gates::down {x y} {
    draw::vwire metal1 $x $y 0.40 0.16
}

proc gates::up {x y} {
    draw::vwire metal1 $x $y 5.88 0.16
}

proc gates::link {x y1 y2} {
    draw::vwire metal1 $x $y1 $y2 0.16
}

# Metal1 row from x1 to x2, both being contact centres, as high as a via pad
proc gates::row {x1 x2 y} {
    draw::rect metal1 [expr {min($x1, $x2) - 0.08}] [expr {$y - 0.105}] \
        [expr {max($x1, $x2) + 0.08}] [expr {$y + 0.105}]
}

# Via1 whose Metal1 pad is stretched along x only, for Metal1 rows
proc gates::via {x y} {
    draw::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    draw::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    draw::rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# Poly contact with its Metal1 pad, which is lower where it joins a row
proc gates::pad {x y {tall 0.30}} {
    draw::rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    draw::rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    draw::rect metal1 [expr {$x - 0.15}] [expr {$y - $tall / 2.0}] [expr {$x + 0.15}] [expr {$y + $tall / 2.0}]
}

# Rails with their ties, and the n-well
# The substrate tie keeps 0.11 from the bottom edge, so that rows sharing a
# ground rail upside down leave a legal gap between their ties wherever the
# cell edges of the two rows fall.
proc gates::frame {width} {
    variable height
    draw::rect nwell 0 3.60 $width $height
    draw::rect metal1 0 0 $width 0.40
    draw::rect psd 0.12 0.11 [expr {$width - 0.12}] 0.41
    draw::rect psc 0.19 0.18 [expr {$width - 0.19}] 0.34
    draw::rect metal1 0 5.88 $width $height
    draw::rect nsd 0.24 5.86 [expr {$width - 0.24}] 6.16
    draw::rect nsc 0.31 5.93 [expr {$width - 0.31}] 6.09
}

# Label the signal pins as Metal2 bars, then the rails
proc gates::ports {width pins} {
    variable height
    set index 1
    foreach {name x} $pins {
        set class [expr {$name eq "Y" ? "output" : "input"}]
        draw::tag $name metal2 [expr {$x - 0.1}] 1.00 [expr {$x + 0.1}] 5.40 $index $class signal
        incr index
    }
    draw::tag VDD metal1 0 5.88 $width $height $index inout power
    draw::tag VSS metal1 0 0 $width 0.40 [incr index] inout ground
}

# Size the cell from its output pin and last PMOS contact, on a 0.05 um grid,
# then draw the frame and the ports
proc gates::finish {out last pins} {
    variable margin
    set right [expr {max($out + 0.25, $last + 0.15 + $margin)}]
    set width [expr {ceil($right / 0.05 - 1e-6) * 0.05}]
    frame $width
    ports $width $pins
    select clear
}

# Inverter with np PMOS and nn NMOS fingers on shared poly columns
# NMOS fingers take the first columns, so that contacts above each other play
# the same role. The other columns stop at the input bar.
proc gates::inverter {name l wn nn wp np} {
    variable nbottom
    variable ptop
    variable ndrain
    variable input
    variable pdrain
    variable margin

    draw::clear $name

    # Draw both strips on the same columns
    set items [list c]
    for {set i 0} {$i < $np} {incr i} {lappend items $l c}
    set p [strip p $margin $wp $items]
    set columns {}
    for {set i 1} {$i < [llength $p]} {incr i 2} {lappend columns [lindex $p $i]}
    set items [list c]
    for {set i 0} {$i < $nn} {incr i} {lappend items $l c}
    set n [strip n [start [lindex $columns 0] $l $wn] $wn $items]

    # Join the columns on the input bar
    set first [lindex $columns 0]
    set last [lindex $columns end]
    set half [expr {$l / 2.0}]
    foreach x $columns index [lsearch -all $columns *] {
        set low [expr {$index < $nn ? $nbottom : $input}]
        draw::rect poly [expr {$x - $half}] $low [expr {$x + $half}] $ptop
    }
    draw::rect poly [expr {$first - $half}] [expr {$input - 0.10}] [expr {$last + $half}] [expr {$input + 0.10}]
    pad $first $input
    draw::via1 $first $input

    # Take sources to the rails and drains to the output rows
    set out [expr {[lindex $p end] + 0.255}]
    set pfirst [lindex $p 2]
    foreach index [lsearch -all $p *] x $p {
        if {$index % 4 == 0} {up $x [expr {$ptop - 0.1}]}
        if {$index % 4 == 2} {link $x $pdrain [expr {$ptop - 0.1}]}
    }
    set nfirst [lindex $n 2]
    foreach index [lsearch -all $n *] x $n {
        if {$index % 4 == 0} {down $x [expr {$nbottom + 0.1}]}
        if {$index % 4 == 2} {link $x [expr {$nbottom + 0.1}] $ndrain}
    }
    row $nfirst $out $ndrain
    row $pfirst $out $pdrain
    via $out $ndrain
    via $out $pdrain

    finish $out [lindex $p end] [list A $first Y $out]
}

# NAND of two or three unit inputs: series NMOS, parallel PMOS
proc gates::nand {name inputs wn wp} {
    variable nbottom
    variable ptop
    variable ndrain
    variable input
    variable pdrain
    variable margin

    draw::clear $name

    set pitems [list c]
    set nitems [list c]
    for {set i 0} {$i < $inputs} {incr i} {
        lappend pitems 0.13 c
        lappend nitems 0.13 u
    }
    set nitems [lreplace $nitems end end c]
    set p [strip p $margin $wp $pitems]
    set n [strip n $margin $wn $nitems]

    # Contact each column where its pin crosses it
    set pins {}
    foreach pin {A B C} k {0 1 2} {
        if {$k >= $inputs} break
        set x [lindex $p [expr {2 * $k + 1}]]
        draw::vwire poly $x $nbottom $ptop 0.13
        pad $x $input
        draw::via1 $x $input
        lappend pins $pin $x
    }

    # Output on the first NMOS contact and every second PMOS contact
    set out [expr {[lindex $p end] + 0.255}]
    foreach index [lsearch -all $p *] x $p {
        if {$index % 4 == 0} {up $x [expr {$ptop - 0.1}]}
        if {$index % 4 == 2} {link $x $pdrain [expr {$ptop - 0.1}]}
    }
    down [lindex $n end] [expr {$nbottom + 0.1}]
    link [lindex $n 0] [expr {$nbottom + 0.1}] $ndrain
    row [lindex $n 0] $out $ndrain
    row [lindex $p 2] $out $pdrain
    via $out $ndrain
    via $out $pdrain

    finish $out [lindex $p end] [list {*}$pins Y $out]
}

# NOR2 of unit inputs: series PMOS, parallel NMOS
proc gates::nor2 {name wn wp} {
    variable nbottom
    variable ptop
    variable ndrain
    variable input
    variable pdrain
    variable margin

    draw::clear $name

    set p [strip p $margin $wp {c 0.13 u 0.13 c}]
    set n [strip n $margin $wn {c 0.13 c 0.13 c}]
    foreach x [list [lindex $p 1] [lindex $p 2]] {
        draw::vwire poly $x $nbottom $ptop 0.13
        pad $x $input
        draw::via1 $x $input
    }

    set out [expr {[lindex $p end] + 0.255}]
    up [lindex $p 0] [expr {$ptop - 0.1}]
    link [lindex $p end] $pdrain [expr {$ptop - 0.1}]
    down [lindex $n 2] [expr {$nbottom + 0.1}]
    foreach x [list [lindex $n 0] [lindex $n 4]] {
        link $x [expr {$nbottom + 0.1}] $ndrain
    }
    row [lindex $n 0] $out $ndrain
    row [lindex $p end] $out $pdrain
    via $out $ndrain
    via $out $pdrain

    finish $out [lindex $p end] [list A [lindex $p 1] B [lindex $p 2] Y $out]
}

# NAND2 with two fingers for each input, columns A B B A
# The NMOS nodes between the stacks (NS) are joined on a row of their own
# below the output row, and the outer A columns meet on a Metal1 row.
proc gates::nand2_wide {name w} {
    variable nbottom
    variable ptop
    variable margin

    set rows [dict create ns 2.22 y 2.61 a 3.00 b 3.39 p 3.78]
    draw::clear $name

    set items {c 0.13 c 0.13 c 0.13 c 0.13 c}
    set p [strip p $margin $w $items]
    set n [strip n $margin $w $items]
    set contacts {}
    set columns {}
    foreach {c g} $p {
        lappend contacts $c
        if {$g ne ""} {lappend columns $g}
    }
    foreach x $columns {draw::vwire poly $x $nbottom $ptop 0.13}

    # Join the A columns on Metal1 and the B columns on poly
    lassign $columns a1 b1 b2 a2
    pad $a1 [dict get $rows a] 0.20
    pad $a2 [dict get $rows a] 0.20
    row $a1 $a2 [dict get $rows a]
    set bx [lindex $contacts 2]
    draw::hwire poly [expr {$b1 - 0.065}] [expr {$b2 + 0.065}] [dict get $rows b] 0.30
    pad $bx [dict get $rows b] 0.21
    draw::hwire metal1 [expr {$bx - 0.225}] [expr {$bx + 0.225}] [dict get $rows b] 0.21
    via $a1 [dict get $rows a]
    via $bx [dict get $rows b]

    # Wire sources, NS and the output
    set out [expr {[lindex $contacts end] + 0.255}]
    foreach index {0 2 4} {up [lindex $contacts $index] [expr {$ptop - 0.1}]}
    foreach index {1 3} {link [lindex $contacts $index] [dict get $rows p] [expr {$ptop - 0.1}]}
    down [lindex $contacts 2] [expr {$nbottom + 0.1}]
    foreach index {1 3} {link [lindex $contacts $index] [expr {$nbottom + 0.1}] [dict get $rows ns]}
    foreach index {0 4} {link [lindex $contacts $index] [expr {$nbottom + 0.1}] [dict get $rows y]}
    row [lindex $contacts 1] [lindex $contacts 3] [dict get $rows ns]
    row [lindex $contacts 0] $out [dict get $rows y]
    row [lindex $contacts 1] $out [dict get $rows p]
    via $out [dict get $rows y]
    via $out [dict get $rows p]

    finish $out [lindex $contacts end] [list A $a1 B $bx Y $out]
}

proc gates::draw {} {
    # Draw the wordline rows' gates first
    nand nand3_1 3 0.9 0.6
    inverter inv_8 0.13 1.2 2 1.2 4

    inverter inv_1 0.13 0.3 1 0.6 1
    inverter inv_4 0.13 1.2 1 1.2 2
    inverter inv_16 0.13 1.2 4 1.2 8
    inverter dly_1 0.5 0.6 1 1.2 1
    nand nand2_1 2 0.6 0.6
    nand2_wide nand2_4 1.2
    nor2 nor2_1 0.3 1.2

    writeall force nand3_1 inv_8 inv_1 inv_4 inv_16 dly_1 nand2_1 nand2_4 nor2_1
}

gates::draw
