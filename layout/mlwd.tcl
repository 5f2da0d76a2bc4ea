# Multi-level wordline driver

# Every name lives in namespace mlwd, because the core script sources
# this file beside the other blocks' scripts.
namespace eval mlwd {
    variable ynb 0.70
    variable ypt 5.50
}

proc mlwd::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc mlwd::hwire {layer x1 x2 y {w 0.2}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc mlwd::vwire {layer x y1 y2 {w 0.16}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Draw one diffusion strip and return the centre of each item.  Items
# are c for a contact, a number for a gate of that length, u for an
# uncontacted gap as wide as a contact and s for the narrowest gap.
# NMOS strips sit on the bottom row edge and PMOS strips hang from the
# top one.  Strips under 0.3 um get dogbone ends for their contacts.
proc mlwd::mos {type x w items} {
    variable ynb
    variable ypt
    if {$type eq "n"} {
        set diff ndiff
        set cont ndiffc
        set y1 $ynb
        set y2 [expr {$ynb + $w}]
        set wy1 $ynb
        set wy2 [expr {$ynb + 0.3}]
    } else {
        set diff pdiff
        set cont pdiffc
        set y1 [expr {$ypt - $w}]
        set y2 $ypt
        set wy1 [expr {$ypt - 0.3}]
        set wy2 $ypt
    }
    set narrow [expr {$w < 0.299}]
    set gap [expr {$narrow ? 0.14 : 0.11}]
    if {$narrow} {
        set cy1 [expr {$wy1 + 0.07}]
        set cy2 [expr {$wy2 - 0.07}]
    } else {
        set cy1 [expr {$y1 + 0.07}]
        set cy2 [expr {$y2 - 0.07}]
    }

    set cursor $x
    set previous edge
    set centres {}
    set shapes {}
    foreach item $items {
        switch -- $item {
            c {
                set c1 [expr {$cursor + ($previous eq "edge" ? 0.07 : $gap)}]
                lappend shapes [list c $c1]
                lappend centres [expr {$c1 + 0.08}]
                set cursor [expr {$c1 + 0.16}]
                set previous c
            }
            u {
                set cursor [expr {$cursor + 2 * $gap + 0.16}]
                set previous u
            }
            s {
                set cursor [expr {$cursor + 0.21}]
                set previous s
            }
            default {
                if {$previous eq "c"} { set cursor [expr {$cursor + $gap}] }
                lappend shapes [list g $cursor $item]
                lappend centres [expr {$cursor + $item / 2.0}]
                set cursor [expr {$cursor + $item}]
                set previous g
            }
        }
    }

    rect $diff $x $y1 [expr {$cursor + 0.07}] $y2
    foreach shape $shapes {
        if {[lindex $shape 0] eq "c"} {
            set c1 [lindex $shape 1]
            if {$narrow} { rect $diff [expr {$c1 - 0.07}] $wy1 [expr {$c1 + 0.23}] $wy2 }
            rect $cont $c1 $cy1 [expr {$c1 + 0.16}] $cy2
            rect metal1 $c1 [expr {$cy1 - 0.05}] [expr {$c1 + 0.16}] [expr {$cy2 + 0.05}]
        } else {
            lassign $shape - g1 l
            rect poly $g1 [expr {$y1 - 0.18}] [expr {$g1 + $l}] [expr {$y2 + 0.18}]
        }
    }
    return $centres
}

# Via1, and via2 unless up is 1, centred on (x, y).  The Metal2 pad is
# sized for the minimum Metal2 area.
proc mlwd::stack {x y {up 2}} {
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.28}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$up > 1} {
        rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Via2 at the end of a Metal2 drop
proc mlwd::drop {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Poly contact, with a via stack unless up is 0
proc mlwd::pad {x y {up 2}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    if {$up > 0} { stack $x $y $up }
}

# Tie source contacts to the rails
proc mlwd::tovss {x} {
    variable ynb
    vwire metal1 $x 0.40 [expr {$ynb + 0.2}]
}

proc mlwd::tovdd {x} {
    variable ypt
    vwire metal1 $x [expr {$ypt - 0.2}] 5.88
}

# Join an NMOS drain to the PMOS drain above it
proc mlwd::bar {xn xp} {
    variable ynb
    variable ypt
    rect metal1 [expr {min($xn, $xp) - 0.08}] [expr {$ynb + 0.02}] \
        [expr {max($xn, $xp) + 0.08}] [expr {$ypt - 0.02}]
}

# Inverter on one poly column; returns the drain centres {n p}
proc mlwd::inverter {xg l wn wp} {
    set n [mos n [expr {$xg - ($wn < 0.299 ? 0.37 : 0.34)}] $wn [list c $l c]]
    set p [mos p [expr {$xg - ($wp < 0.299 ? 0.37 : 0.34)}] $wp [list c $l c]]
    rect poly $xg 1.0 [expr {$xg + $l}] 5.2
    tovss [lindex $n 0]
    tovdd [lindex $p 0]
    bar [lindex $n 2] [lindex $p 2]
    return [list [lindex $n 2] [lindex $p 2]]
}

# Inverter with a minimum gate, its input pad on one level wired from the
# previous stage's output, and its output stacked to another level
proc mlwd::stage {x wn wp level from out_level} {
    lassign [inverter $x 0.13 $wn $wp] n p
    pad [expr {$x - 0.09}] $level 0
    hwire metal1 $from [expr {$x - 0.09}] $level 0.3
    set out [expr {($n + $p) / 2.0}]
    stack $out $out_level
    return $out
}

# NAND3 of unit gates, inputs counted from the VSS end of the stack,
# each pad on the given level.  The output bar runs 0.25 um beside the
# last contact to clear the last input pad; returns the bar centre.
proc mlwd::nand3 {xg levels} {
    set n [mos n [expr {$xg - 0.34}] 0.9 {c 0.13 u 0.13 u 0.13 c}]
    set p [mos p [expr {$xg - 0.34}] 0.6 {c 0.13 c 0.13 c 0.13 c}]
    tovss [lindex $n 0]
    tovdd [lindex $p 0]
    tovdd [lindex $p 4]
    foreach i {1 3 5} level $levels {
        set gx [lindex $p $i]
        rect poly [expr {$gx - 0.065}] 1.0 [expr {$gx + 0.065}] 5.2
        pad $gx $level
    }
    set out [expr {[lindex $p 6] + 0.25}]
    rect metal1 [expr {[lindex $n 4] - 0.08}] 1.38 [expr {$out + 0.08}] 1.58
    vwire metal1 $out 1.38 4.65
    rect metal1 [expr {[lindex $p 2] - 0.08}] 4.45 [expr {$out + 0.08}] 4.65
    vwire metal1 [lindex $p 2] 4.45 4.92
    vwire metal1 [lindex $p 6] 4.45 4.92
    return $out
}

# Label a net, as a port when it has an index
proc mlwd::tag {name layer x1 y1 x2 y2 {index 0} {class ""} {use signal}} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    if {$index > 0} {
        port make $index
        port class $class
        port use $use
    }
}

proc mlwd::draw {} {
    variable ynb
    variable ypt

    # Routing levels: Metal3 tracks, pads and hops in the channel
    set y0 1.30
    set ya 1.95
    set yb 2.45
    set yc 2.95
    set yd 3.45
    set ye 3.95
    set yf 4.55
    set yg 5.05

    # Start from an empty cell
    load mlwd -silent
    box values -10um -10um 100um 100um
    erase *
    erase labels

    # Draw rails, ties and the well
    # The substrate tie reaches the bottom edge, so that two drivers sharing a ground rail
    # upside down share one tie instead of leaving a gap under the diffusion spacing.
    set width 43.00
    set wellend [expr {$width - 0.30}]
    rect nwell 0 3.60 $wellend 6.40
    rect metal1 0 0 $width 0.40
    rect psd 0.10 0.00 [expr {$width - 0.10}] 0.35
    rect psc 0.17 0.12 [expr {$width - 0.17}] 0.28
    rect metal1 0 5.88 $width 6.40
    rect nsd 0.30 5.86 [expr {$wellend - 0.30}] 6.16
    rect nsc 0.37 5.93 [expr {$wellend - 0.37}] 6.09

    # Invert NA and WR
    set x 0.75
    lassign [inverter $x 0.13 0.15 0.3] n p
    pad [expr {$x - 0.09}] $ye
    hwire metal3 0 [expr {$x - 0.09}] $ye
    set nab [expr {($n + $p) / 2.0}]
    stack $nab $yb

    set x 1.83
    lassign [inverter $x 0.13 0.15 0.3] n p
    pad [expr {$x - 0.09}] $ya
    hwire metal3 0 [expr {$x - 0.09}] $ya
    set wrb [expr {($n + $p) / 2.0}]
    stack $wrb $yd

    # Delay WLIN to CUTOFF and SHAPE.  Each 2.5 um PMOS load has its
    # drain joined to the NMOS drain by a jog on the way to the next stage.
    set x 3.25
    set n [mos n [expr {$x - 0.37}] 0.15 {c 0.3 c}]
    set p [mos p [expr {$x - 0.37}] 0.15 {c 2.5 c}]
    rect poly $x 1.0 [expr {$x + 0.3}] 5.2
    tovss [lindex $n 0]
    tovdd [lindex $p 0]
    pad [expr {$x + 0.08}] $yc
    vwire metal1 [lindex $n 2] 0.9 $ya
    vwire metal1 [lindex $p 2] $ya 5.4
    set hop [expr {[lindex $n 2] - 0.08}]

    set x [expr {$x + 3.42}]
    lassign [inverter $x 0.3 0.15 0.3] n p
    pad [expr {$x + 0.08}] $ya 0
    hwire metal1 $hop [expr {$x + 0.08}] $ya 0.3
    set hop [expr {max($n, $p)}]

    set x [expr {$x + 1.25}]
    set n [mos n [expr {$x - 0.37}] 0.15 {c 0.3 c}]
    set p [mos p [expr {$x - 0.37}] 0.15 {c 2.5 c}]
    rect poly $x 1.0 [expr {$x + 0.3}] 5.2
    tovss [lindex $n 0]
    tovdd [lindex $p 0]
    pad [expr {$x + 0.08}] $yb 0
    hwire metal1 $hop [expr {$x + 0.08}] $yb 0.3
    vwire metal1 [lindex $n 2] 0.9 $yc
    vwire metal1 [lindex $p 2] $yc 5.4
    hwire metal1 [expr {[lindex $n 2] - 0.08}] [lindex $p 2] $yc 0.3
    set hop [lindex $p 2]

    set x [expr {$x + 3.42}]
    set cutoff [stage $x 0.3 0.6 $yc $hop $ya]

    set x [expr {$x + 1.05}]
    lassign [inverter $x 0.7 0.15 0.3] n p
    pad [expr {$x + 0.35}] $ya 0
    hwire metal1 $cutoff [expr {$x + 0.35}] $ya 0.3
    set hop [expr {max($n, $p)}]

    set x [expr {$x + 1.62}]
    set shape [stage $x 0.6 1.2 $yb $hop $ye]

    # Build EN1 = NAND3(NAB, CUTOFF, WLIN), then EN1B and DUM
    set x 15.05
    set en1 [nand3 $x [list $yb $ya $yc]]
    hwire metal3 $cutoff [expr {$x + 0.575}] $ya
    stack $en1 $ya

    set x [expr {$x + 2.10}]
    set en1b [stage $x 0.6 0.3 $ya $en1 $yf]

    set x [expr {$x + 1.05}]
    set dum [stage $x 0.3 0.6 $yb $en1b $yg]

    # Build RDB = NAND3(NAB, WRB, WLIN), then RD
    set x 19.25
    set rdb [nand3 $x [list $yb $yd $yc]]
    set wrbend [expr {$x + 0.575}]
    stack $rdb $yd

    set x [expr {$x + 2.10}]
    set rd [stage $x 0.3 0.6 $yd $rdb $y0]

    # Build X = NAND2(SHAPE, NAB).  The PMOS pair shares its VDD
    # contact, so the diffusion steps from 1.2 um to 0.6 um there.
    set x 22.40
    set n [mos n [expr {$x - 0.34}] 0.6 {c 0.13 u 0.13 c}]
    rect pdiff [expr {$x - 0.34}] 4.30 [expr {$x + 0.36}] $ypt
    rect pdiff [expr {$x + 0.13}] 4.90 [expr {$x + 0.98}] $ypt
    rect pdiffc [expr {$x - 0.27}] 4.37 [expr {$x - 0.11}] 5.43
    rect pdiffc [expr {$x + 0.24}] 4.97 [expr {$x + 0.40}] 5.43
    rect pdiffc [expr {$x + 0.75}] 4.97 [expr {$x + 0.91}] 5.43
    rect metal1 [expr {$x - 0.27}] 4.30 [expr {$x - 0.11}] 5.48
    rect metal1 [expr {$x + 0.24}] 4.92 [expr {$x + 0.40}] 5.48
    rect metal1 [expr {$x + 0.75}] 4.30 [expr {$x + 0.91}] 5.48
    rect poly $x 1.0 [expr {$x + 0.13}] 5.68
    rect poly [expr {$x + 0.51}] 1.0 [expr {$x + 0.64}] 5.68
    tovss [lindex $n 0]
    tovdd [expr {$x + 0.32}]
    pad [expr {$x + 0.065}] $ye
    pad [expr {$x + 0.575}] $yb
    hwire metal3 $nab [expr {$x + 0.575}] $yb
    set xout [expr {$x + 1.08}]
    rect metal1 [expr {[lindex $n 3] - 0.08}] 1.10 [expr {$xout + 0.08}] 1.30
    vwire metal1 $xout 1.10 4.50
    rect metal1 [expr {$x - 0.27}] 4.30 [expr {$xout + 0.08}] 4.50
    stack $xout $yb

    # Build BST = NAND2(X, RDB).  Each NMOS has two fingers, X outside
    # and RDB inside, so the two BS nodes are strapped over the VSS contact.
    set x 23.95
    set n [mos n $x 1.0 {c 0.13 c 0.13 c 0.13 c 0.13 c}]
    set p [mos p $x 0.6 {c 0.13 c 0.13 c}]
    tovss [lindex $n 4]
    tovdd [lindex $p 0]
    tovdd [lindex $p 4]
    foreach i {1 3} {
        rect poly [expr {[lindex $p $i] - 0.065}] 1.0 [expr {[lindex $p $i] + 0.065}] 5.2
    }
    rect poly [expr {[lindex $n 3] - 0.065}] 1.77 [expr {[lindex $n 5] + 0.065}] 1.97
    rect poly [expr {[lindex $n 7] - 0.065}] 1.0 [expr {[lindex $n 7] + 0.065}] 2.6
    pad [lindex $n 1] $yb
    pad [lindex $n 3] $yd
    pad [lindex $n 7] $yb
    hwire metal3 $xout [lindex $n 7] $yb
    foreach i {2 6} { vwire metal1 [lindex $n $i] 1.6 2.06 }
    rect metal1 [expr {[lindex $n 2] - 0.08}] 1.86 [expr {[lindex $n 6] + 0.08}] 2.06
    set left [expr {[lindex $n 0] - 0.25}]
    set bst [expr {[lindex $n 8] + 0.25}]
    rect metal1 [expr {$left - 0.08}] 1.48 [expr {[lindex $n 0] + 0.08}] 1.68
    rect metal1 [expr {[lindex $n 8] - 0.08}] 1.48 [expr {$bst + 0.08}] 1.68
    vwire metal1 $left 1.48 4.65
    vwire metal1 $bst 1.48 4.65
    rect metal1 [expr {$left - 0.08}] 4.45 [expr {$bst + 0.08}] 4.65
    vwire metal1 [lindex $p 2] 4.45 4.92

    # Place the read stack and TG2.  The stack and the TG2 NMOS sit
    # under the long TG2 PMOS; the RD gates meet in a poly bridge.
    set xs 27.70
    set n [mos n $xs 0.8 {c 0.7 s 0.7 c}]
    set p [mos p [expr {$xs - 0.95}] 0.15 {c 2.5 c}]
    tovss [lindex $n 0]
    set wl1 [lindex $n 3]
    bar $wl1 [lindex $p 2]
    set wlin1 [lindex $p 0]
    vwire metal1 $wlin1 [expr {$yc - 0.15}] 5.4
    stack $wlin1 $yc
    set shapeend [expr {$xs + 0.69}]
    rect poly [expr {$xs + 0.54}] 1.5 [expr {$xs + 0.84}] $ye
    pad $shapeend $ye
    set rdbend [expr {$xs + 1.60}]
    rect poly [expr {$xs + 1.45}] $yd [expr {$xs + 1.75}] 5.2
    pad $rdbend $yd
    rect poly [expr {$xs + 1.25}] 1.60 [expr {$xs + 3.34}] 1.80

    set n [mos n [expr {$xs + 2.50}] 0.3 {c 0.5 c}]
    rect metal1 [expr {$xs + 2.06}] 0.72 [expr {$xs + 2.73}] 0.98
    set rdend [lindex $n 1]
    rect poly [expr {$xs + 2.84}] 1.0 [expr {$xs + 3.34}] 2.05
    pad $rdend 2.05 1
    vwire metal2 $rdend $y0 2.05 0.2
    drop $rdend $y0

    # Place TG1 beside the exit.  EN1 reaches the NMOS gate through a
    # poly jog under the wordline bar, and the two PMOS gates share one
    # poly bridge below the diffusion.
    set n [mos n [expr {$xs + 3.89}] 0.8 {c 0.13 c}]
    set p [mos p [expr {$xs + 3.38}] 1.5 {c 0.13 c 0.13 c}]
    rect metal1 [expr {$xs + 3.45}] 0.72 [expr {$xs + 4.12}] 0.98
    bar [lindex $n 0] [lindex $p 2]
    bar [lindex $n 2] [lindex $p 4]
    set wlinend [lindex $n 0]
    stack $wlinend $yc
    stack [lindex $n 2] $yb
    stack $wl1 $yb
    set en1end [expr {$xs + 5.05}]
    rect poly [expr {$xs + 4.23}] 1.5 [expr {$xs + 4.36}] 2.10
    rect poly [expr {$xs + 4.23}] 1.80 [expr {$xs + 5.20}] 2.10
    pad $en1end $ya
    set en1bend [lindex $p 0]
    rect poly [expr {$xs + 3.38}] 3.50 [expr {$xs + 4.36}] 3.85
    pad $en1bend 3.50 1
    vwire metal2 $en1bend 3.50 $yf 0.2
    drop $en1bend $yf

    # Join the outer TG1 finger to the other wordline contacts on Metal2
    foreach cx [list [lindex $p 0] [lindex $p 4]] {
        rect metal1 [expr {$cx - 0.105}] 4.955 [expr {$cx + 0.105}] 5.48
        rect via1 [expr {$cx - 0.1}] 5.0 [expr {$cx + 0.1}] 5.2
    }
    rect metal2 [expr {[lindex $p 0] - 0.13}] 4.955 [expr {[lindex $p 4] + 0.13}] 5.245

    # Place the charge dummy MPDM, both ends on WL
    set p [mos p [expr {$xs + 4.91}] 0.9 {c 0.13 c}]
    rect metal1 [expr {$xs + 4.47}] 5.40 [expr {[lindex $p 2] + 0.08}] 5.66
    set dumend [lindex $p 1]
    rect poly [expr {$dumend - 0.065}] 4.10 [expr {$dumend + 0.065}] 4.42
    pad $dumend 4.25 1
    vwire metal2 $dumend 4.25 $yg 0.2
    drop $dumend $yg

    # Draw Cb, 1.85 um square, from its layers (the kit's generator stops
    # at 2 um): Metal5 bottom plate on BST, TopMetal1 top plate on WL.
    # The WL TopVia1 keeps 1.2 um from the MIM, as Magic's rule asks.
    set mx 27.39
    set my 2.50
    set side 1.85
    rect metal5 [expr {$mx - 1.20}] [expr {$my - 0.60}] [expr {$mx + $side + 0.60}] [expr {$my + $side + 0.60}]
    rect mimcap $mx $my [expr {$mx + $side}] [expr {$my + $side}]
    rect mimcc $mx $my [expr {$mx + $side}] [expr {$my + $side}]
    set wlcap [expr {$mx + $side + 1.51}]
    rect metal6 [expr {$mx - 0.22}] [expr {$my - 0.22}] [expr {$wlcap + 0.65}] [expr {$my + $side + 0.22}]
    rect metal5 [expr {$wlcap - 0.31}] 2.30 [expr {$wlcap + 0.31}] [expr {$my + 0.91}]
    rect via5 [expr {$wlcap - 0.31}] [expr {$my + 0.29}] [expr {$wlcap + 0.31}] [expr {$my + 0.91}]

    # Drop both plates to Metal3
    foreach cx [list $bst $wlcap] {
        rect metal4 [expr {$cx - 0.19}] [expr {$yb - 0.19}] [expr {$cx + 0.19}] [expr {$yb + 0.19}]
        rect via4 [expr {$cx - 0.1}] [expr {$yb - 0.1}] [expr {$cx + 0.1}] [expr {$yb + 0.1}]
        rect via3 [expr {$cx - 0.1}] [expr {$yb - 0.1}] [expr {$cx + 0.1}] [expr {$yb + 0.1}]
    }
    stack $bst $yb
    hwire metal3 [expr {$bst - 0.145}] [expr {$bst + 0.575}] $yb

    # Run the long nets on Metal3
    hwire metal3 0 [expr {$wlinend + 0.145}] $yc
    hwire metal3 $wrb $wrbend $yd
    hwire metal3 $shape $shapeend $ye
    hwire metal3 $en1 $en1end $ya
    hwire metal3 $en1b $en1bend $yf
    hwire metal3 $dum $dumend $yg
    hwire metal3 $rdb $rdbend $yd
    hwire metal3 $rd $rdend $y0

    # Build NHG = NAND2(WLIN, NA) for the TM_NOASSIST hold
    set x 34.70
    set n [mos n [expr {$x - 0.34}] 0.6 {c 0.13 u 0.13 c}]
    set p [mos p [expr {$x - 0.34}] 0.6 {c 0.13 c 0.13 c}]
    tovss [lindex $n 0]
    tovdd [lindex $p 0]
    tovdd [lindex $p 4]
    foreach i {1 3} {
        set gx [lindex $p $i]
        rect poly [expr {$gx - 0.065}] 1.0 [expr {$gx + 0.065}] 5.2
    }
    set wlinhold [lindex $p 1]
    set nahold [lindex $p 3]
    pad $wlinhold $yc
    pad $nahold $ya
    rect metal3 [expr {$nahold - 0.145}] [expr {$ya - 0.45}] [expr {$nahold + 0.145}] [expr {$ya + 0.1}]
    hwire metal3 $wlinend [expr {$wlinhold + 0.145}] $yc
    set nhg 35.90
    vwire metal1 $nhg [expr {$ynb + 0.02}] 4.50
    rect metal1 [expr {[lindex $n end] - 0.08}] [expr {$ynb + 0.02}] [expr {$nhg + 0.08}] [expr {$ynb + 0.58}]
    rect metal1 [expr {[lindex $p 2] - 0.08}] 4.30 [expr {$nhg + 0.08}] 4.50
    vwire metal1 [lindex $p 2] 4.30 4.92

    # Place the hold device MPNH, ten fingers of L 0.2 um from VDD to WL
    # Its drains join on a Metal1 bar under the well and drop to the WL track.
    set p [mos p 36.20 1.4 {c 0.2 c 0.2 c 0.2 c 0.2 c 0.2 c 0.2 c 0.2 c 0.2 c 0.2 c 0.2 c}]
    set last [expr {[llength $p] - 1}]
    for {set i 0} {$i <= $last} {incr i 2} {
        if {$i % 4 == 0} {
            tovdd [lindex $p $i]
        } else {
            vwire metal1 [lindex $p $i] 2.75 4.50
        }
    }
    for {set i 1} {$i < $last} {incr i 2} {
        set gx [lindex $p $i]
        rect poly [expr {$gx - 0.1}] 3.50 [expr {$gx + 0.1}] 4.0
    }
    rect poly [expr {$nhg - 0.15}] 3.50 [expr {[lindex $p [expr {$last - 1}]] + 0.1}] 3.80
    rect polycont [expr {$nhg - 0.08}] 3.57 [expr {$nhg + 0.08}] 3.73
    rect metal1 [expr {[lindex $p 2] - 0.105}] [expr {$yb - 0.145}] [expr {[lindex $p [expr {$last - 2}]] + 0.105}] 2.95
    foreach i {2 10 18} {
        stack [lindex $p $i] $yb
    }

    # Bring NA to the hold's NAND on Metal4 under the driver, where no Metal3 track is free
    set nadrop 0.30
    rect via3 [expr {$nadrop - 0.1}] [expr {$ye - 0.1}] [expr {$nadrop + 0.1}] [expr {$ye + 0.1}]
    rect metal4 [expr {$nadrop - 0.1}] 0.70 [expr {$nadrop + 0.1}] [expr {$ye + 0.145}]
    rect metal4 [expr {$nadrop - 0.1}] 0.70 [expr {$nahold + 0.1}] 0.90
    rect metal4 [expr {$nahold - 0.1}] 0.70 [expr {$nahold + 0.1}] [expr {$ya + 0.145}]
    rect via3 [expr {$nahold - 0.1}] [expr {$ya - 0.1}] [expr {$nahold + 0.1}] [expr {$ya + 0.1}]

    # Bring WL out on the right edge
    hwire metal3 [expr {$wl1 - 0.14}] $width $yb
    rect metal3 [expr {$width - 0.30}] 1.60 $width 4.00

    # Label the ports and the probed nets
    tag WLIN metal3 0 [expr {$yc - 0.1}] 0.3 [expr {$yc + 0.1}] 1 input
    tag WR metal3 0 [expr {$ya - 0.1}] 0.3 [expr {$ya + 0.1}] 2 input
    tag NA metal3 0 [expr {$ye - 0.1}] 0.3 [expr {$ye + 0.1}] 3 input
    tag WL metal3 [expr {$width - 0.30}] 1.60 $width 4.00 4 output
    tag VDD metal1 0 5.88 0.5 6.40 5 inout power
    tag VSS metal1 0 0 0.5 0.40 6 inout ground
    tag CUTOFF metal1 [expr {$cutoff - 0.08}] 3.2 [expr {$cutoff + 0.08}] 3.4
    tag SHAPE metal1 [expr {$shape - 0.08}] 3.2 [expr {$shape + 0.08}] 3.4
    tag BST metal1 [expr {$bst - 0.08}] 3.2 [expr {$bst + 0.08}] 3.4

    select clear
    writeall force mlwd
}

mlwd::draw
