#!/usr/bin/env tclsh
# Tie distance and wide-metal spacing

# The layout comes as flat CIF from Magic's gdsii output style (layers DIFF, PSD, NWELL, MET1 to
# MET5, MET7 for TopMetal2). Only boxes are read, because Magic writes every Manhattan shape as
# boxes. The one call allowed is that of the top symbol; any other call, a polygon or any other
# statement stops the script.

namespace eval rules {
    # N+ areas outside a well and their substrate ties (LU.b)
    variable tie_reach 20.0

    # wide-line spacing: layers, least width, least run, spacing
    variable wide_rules {
        MET1 0.3 1.0 0.22
        MET2 0.39 1.0 0.24
        MET3 0.39 1.0 0.24
        MET4 0.39 1.0 0.24
        MET5 0.39 1.0 0.24
        MET1 10.0 10.0 0.6
        MET2 10.0 10.0 0.6
        MET3 10.0 10.0 0.6
        MET4 10.0 10.0 0.6
        MET5 10.0 10.0 0.6
        MET7 5.0 50.0 5.0
    }

    # Sampling step for the tie distance inside an N+ area, in um
    variable step 0.1

    # Bucket size of the box index, in um
    variable bucket 2.0
}

# Read CIF text into a dict of layer -> list of {x0 y0 x1 y1} in um
proc rules::parse {text} {
    set layers [dict create]
    set scale 0.01
    set layer ""
    set inside 0
    set statements [split [regsub -all {\([^)]*\)} $text ""] ";"]
    foreach statement $statements {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        set words [regexp -all -inline {\S+} $statement]
        switch -regexp -- [lindex $words 0] {
            {^DS$} {
                if {[llength $words] != 4} {error "bad DS statement: $statement"}
                if {$inside} {error "nested symbol definition: $statement"}
                lassign $words - - numerator denominator
                set scale [expr {0.01 * $numerator / double($denominator)}]
                set inside 1
            }
            {^DF$} {set inside 0}
            {^C$} {
                if {$inside || [llength $words] != 2} {error "hierarchical layout, flatten it first: $statement"}
            }
            {^E} - {^9[0-9]*$} {}
            {^L$} {
                if {[llength $words] != 2} {error "bad layer statement: $statement"}
                set layer [lindex $words 1]
            }
            {^B$} {
                if {[llength $words] != 5} {error "bad box: $statement"}
                foreach word [lrange $words 1 end] {
                    if {![string is integer -strict $word]} {error "bad box: $statement"}
                }
                if {$layer eq ""} {error "box before any layer: $statement"}
                lassign [lrange $words 1 end] length width x y
                if {$length <= 0 || $width <= 0} {error "empty box: $statement"}
                set half_x [expr {$length * $scale / 2.0}]
                set half_y [expr {$width * $scale / 2.0}]
                set cx [expr {$x * $scale}]
                set cy [expr {$y * $scale}]
                dict lappend layers $layer [list [expr {$cx - $half_x}] [expr {$cy - $half_y}] \
                    [expr {$cx + $half_x}] [expr {$cy + $half_y}]]
            }
            default {
                error "unsupported CIF statement: [string range $statement 0 40]"
            }
        }
    }
    if {[dict size $layers] == 0} {error "no geometry"}
    return $layers
}

# Return the parts of box a that box b does not cover
proc rules::subtract {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    if {$bx0 >= $ax1 - 1e-6 || $bx1 <= $ax0 + 1e-6 || $by0 >= $ay1 - 1e-6 || $by1 <= $ay0 + 1e-6} {
        return [list $a]
    }
    # Drop slivers left by rounding where two edges coincide
    set parts {}
    if {$by0 > $ay0 + 1e-6} {lappend parts [list $ax0 $ay0 $ax1 $by0]}
    if {$by1 < $ay1 - 1e-6} {lappend parts [list $ax0 $by1 $ax1 $ay1]}
    set y0 [expr {max($ay0, $by0)}]
    set y1 [expr {min($ay1, $by1)}]
    if {$y1 > $y0 + 1e-6} {
        if {$bx0 > $ax0 + 1e-6} {lappend parts [list $ax0 $y0 $bx0 $y1]}
        if {$bx1 < $ax1 - 1e-6} {lappend parts [list $bx1 $y0 $ax1 $y1]}
    }
    return $parts
}

# Index boxes by number in the square buckets they touch
proc rules::index {boxes} {
    variable bucket
    set cells [dict create]
    set low_i Inf
    set low_j Inf
    set high_i -Inf
    set high_j -Inf
    set number 0
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set i0 [expr {int(floor($x0 / $bucket))}]
        set j0 [expr {int(floor($y0 / $bucket))}]
        set i1 [expr {int(floor($x1 / $bucket))}]
        set j1 [expr {int(floor($y1 / $bucket))}]
        for {set i $i0} {$i <= $i1} {incr i} {
            for {set j $j0} {$j <= $j1} {incr j} {
                dict lappend cells $i,$j $number
            }
        }
        set low_i [expr {min($low_i, $i0)}]
        set low_j [expr {min($low_j, $j0)}]
        set high_i [expr {max($high_i, $i1)}]
        set high_j [expr {max($high_j, $j1)}]
        incr number
    }
    return [list $low_i $low_j $high_i $high_j $cells]
}

# List the indexed boxes in every bucket that a window touches, by number in ascending order
proc rules::near {grid x0 y0 x1 y1} {
    variable bucket
    lassign $grid low_i low_j high_i high_j cells
    if {$low_i == Inf} {return {}}
    set i0 [expr {int(max($low_i, floor($x0 / $bucket)))}]
    set j0 [expr {int(max($low_j, floor($y0 / $bucket)))}]
    set i1 [expr {int(min($high_i, floor($x1 / $bucket)))}]
    set j1 [expr {int(min($high_j, floor($y1 / $bucket)))}]
    set found {}
    for {set i $i0} {$i <= $i1} {incr i} {
        for {set j $j0} {$j <= $j1} {incr j} {
            if {[dict exists $cells $i,$j]} {lappend found {*}[dict get $cells $i,$j]}
        }
    }
    return [lsort -integer -unique $found]
}

proc rules::pick {boxes numbers} {
    return [lmap number $numbers {lindex $boxes $number}]
}

# Cut each box by the cutters that touch it, in the cutters' own order
proc rules::subtract_all {boxes cutters} {
    set grid [index $cutters]
    set result {}
    foreach box $boxes {
        set parts [list $box]
        foreach cutter [pick $cutters [near $grid {*}$box]] {
            set next {}
            foreach part $parts {
                lappend next {*}[subtract $part $cutter]
            }
            set parts $next
        }
        lappend result {*}$parts
    }
    return $result
}

proc rules::intersect_all {boxes masks} {
    set grid [index $masks]
    set result {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        foreach mask [pick $masks [near $grid $x0 $y0 $x1 $y1]] {
            lassign $mask mx0 my0 mx1 my1
            set ix0 [expr {max($x0, $mx0)}]
            set iy0 [expr {max($y0, $my0)}]
            set ix1 [expr {min($x1, $mx1)}]
            set iy1 [expr {min($y1, $my1)}]
            if {$ix0 < $ix1 - 1e-6 && $iy0 < $iy1 - 1e-6} {lappend result [list $ix0 $iy0 $ix1 $iy1]}
        }
    }
    return $result
}

# Distance from a point to the nearest box, or to the first box found within enough
proc rules::nearest {x y boxes {enough -1.0}} {
    set best Inf
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set dx [expr {$x < $x0 ? $x0 - $x : ($x > $x1 ? $x - $x1 : 0.0)}]
        set dy [expr {$y < $y0 ? $y0 - $y : ($y > $y1 ? $y - $y1 : 0.0)}]
        set distance [expr {hypot($dx, $dy)}]
        if {$distance < $best} {
            set best $distance
            if {$best <= $enough} break
        }
    }
    return $best
}

# Find the ties that can be nearest to some point of a box, nearest to its centre first
proc rules::ties_near {box ties grid} {
    variable bucket
    if {[llength $ties] == 0} {return {}}
    lassign $box x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {($y0 + $y1) / 2.0}]

    # Widen a square around the centre until it holds a tie
    set reach $bucket
    while 1 {
        set found [near $grid [expr {$x - $reach}] [expr {$y - $reach}] \
            [expr {$x + $reach}] [expr {$y + $reach}]]
        if {[llength $found]} break
        set reach [expr {2.0 * $reach}]
    }

    # No point of the box is farther from a tie than that tie is from the centre plus half the
    # diagonal, so a tie beyond this reach of the box can never be the nearest.
    set reach [expr {[nearest $x $y [pick $ties $found]] + hypot($x1 - $x0, $y1 - $y0) / 2.0}]
    set candidates {}
    foreach tie [pick $ties [near $grid [expr {$x0 - $reach}] [expr {$y0 - $reach}] \
            [expr {$x1 + $reach}] [expr {$y1 + $reach}]]] {
        lappend candidates [list [nearest $x $y [list $tie]] $tie]
    }
    return [lmap candidate [lsort -real -index 0 $candidates] {lindex $candidate 1}]
}

# Farthest point of a box from every tie, sampled on a grid that includes the corners. A point
# stops at the first tie no farther than the worst so far, because it cannot raise the worst then.
proc rules::farthest {box ties} {
    variable step
    lassign $box x0 y0 x1 y1
    set columns [expr {max(1, int(ceil(($x1 - $x0) / $step)))}]
    set rows [expr {max(1, int(ceil(($y1 - $y0) / $step)))}]
    set worst 0.0
    set where [list $x0 $y0]
    for {set i 0} {$i <= $columns} {incr i} {
        set x [expr {$x0 + ($x1 - $x0) * $i / double($columns)}]
        for {set j 0} {$j <= $rows} {incr j} {
            set y [expr {$y0 + ($y1 - $y0) * $j / double($rows)}]
            set distance [nearest $x $y $ties $worst]
            if {$distance > $worst} {
                set worst $distance
                set where [list $x $y]
            }
        }
    }
    return [list $worst {*}$where]
}

# LU.b: every part of an N+ area outside a well within reach of a substrate tie
proc rules::tie_check {layers} {
    variable tie_reach
    set diff [expr {[dict exists $layers DIFF] ? [dict get $layers DIFF] : {}}]
    set psd [expr {[dict exists $layers PSD] ? [dict get $layers PSD] : {}}]
    set nwell [expr {[dict exists $layers NWELL] ? [dict get $layers NWELL] : {}}]
    set nplus [subtract_all [subtract_all $diff $psd] $nwell]
    set ties [subtract_all [intersect_all $diff $psd] $nwell]
    set grid [index $ties]
    set worst 0.0
    set violations {}
    foreach area $nplus {
        lassign [farthest $area [ties_near $area $ties $grid]] distance x y
        if {$distance > $worst} {set worst $distance}
        if {$distance > $tie_reach} {
            lappend violations [format "LU.b: N+ at (%.2f, %.2f) is %s um from a substrate tie" \
                $x $y [expr {$distance == Inf ? "infinitely far" : [format %.2f $distance]}]]
        }
    }
    return [list [llength $nplus] $worst $violations]
}

# Key each edge of a box, paired with the key of a partner across that edge. Coordinates are
# rounded to 1 pm, because an edge worked out from two different centres and sizes can differ in
# its last bits.
proc rules::edges {box} {
    lassign [lmap value $box {expr {round($value * 1e6)}}] x0 y0 x1 y1
    return [list "bottom $x0 $x1 $y0" "top $x0 $x1 $y0" "top $x0 $x1 $y1" "bottom $x0 $x1 $y1" \
        "left $y0 $y1 $x0" "right $y0 $y1 $x0" "right $y0 $y1 $x1" "left $y0 $y1 $x1"]
}

# Find a live box other than number that has an edge of that key
proc rules::owner {owners live key number} {
    if {![dict exists $owners $key]} {return ""}
    foreach owner [dict get $owners $key] {
        if {$owner != $number && [dict exists $live $owner]} {return $owner}
    }
    return ""
}

# Join boxes that share a whole edge, so that a line cut into strips is one line again
proc rules::join_strips {boxes} {
    set live [dict create]
    set owners [dict create]
    set queue {}
    foreach box $boxes {
        set number [llength $queue]
        dict set live $number $box
        foreach {edge partner} [edges $box] {dict lappend owners $edge $number}
        lappend queue $number
    }

    # Take each box, the joined ones too, and join it to the first live box across any edge
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set number [lindex $queue $head]
        if {![dict exists $live $number]} continue
        set box [dict get $live $number]
        foreach {edge partner} [edges $box] {
            set other [owner $owners $live $partner $number]
            if {$other eq ""} continue
            lassign $box ax0 ay0 ax1 ay1
            lassign [dict get $live $other] bx0 by0 bx1 by1
            set joined [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
                [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
            dict unset live $number
            dict unset live $other
            set number [llength $queue]
            dict set live $number $joined
            foreach {edge partner} [edges $joined] {dict lappend owners $edge $number}
            lappend queue $number
            break
        }
    }
    return [dict values $live]
}

# Spacing beside wide lines: run is the overlap of the facing sides
proc rules::space_check {layers} {
    variable wide_rules
    set violations {}
    set lines [dict create]
    set grids [dict create]
    foreach {layer least_width least_run spacing} $wide_rules {
        if {![dict exists $layers $layer]} continue
        if {![dict exists $lines $layer]} {
            set boxes [lsort -real -index 0 [join_strips [dict get $layers $layer]]]
            dict set lines $layer $boxes
            dict set grids $layer [index $boxes]
        }
        set boxes [dict get $lines $layer]
        set grid [dict get $grids $layer]
        set count [llength $boxes]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $boxes $i] ax0 ay0 ax1 ay1
            set a_width [expr {min($ax1 - $ax0, $ay1 - $ay0)}]
            foreach k [near $grid [expr {$ax0 - $spacing}] [expr {$ay0 - $spacing}] \
                    [expr {$ax1 + $spacing}] [expr {$ay1 + $spacing}]] {
                if {$k <= $i} continue
                lassign [lindex $boxes $k] bx0 by0 bx1 by1
                set b_width [expr {min($bx1 - $bx0, $by1 - $by0)}]
                if {max($a_width, $b_width) <= $least_width} continue
                set run_x [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
                set run_y [expr {min($ay1, $by1) - max($ay0, $by0)}]
                if {$run_x > 1e-6 && $run_y < -1e-6} {
                    set gap [expr {-$run_y}]
                    set space [list [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}] \
                        [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}]]
                    set along 0
                } elseif {$run_y > 1e-6 && $run_x < -1e-6} {
                    set gap [expr {-$run_x}]
                    set space [list [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}] \
                        [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}]]
                    set along 1
                } else {
                    continue
                }
                if {$gap >= $spacing - 1e-6} continue

                # Count only the stretch of the gap that no metal of the layer fills
                set fill [intersect_all [pick $boxes [near $grid {*}$space]] [list $space]]
                foreach open [subtract_all [list $space] $fill] {
                    lassign $open x0 y0 x1 y1
                    set run [expr {$along ? $y1 - $y0 : $x1 - $x0}]
                    set across [expr {$along ? $x1 - $x0 : $y1 - $y0}]
                    if {$run > $least_run + 1e-6 && $across > $gap - 1e-6} {
                        lappend violations [format "%s: %.3f um beside a %.3f um line over %.3f um at (%.2f, %.2f), needs %.2f um" \
                            $layer $gap [expr {max($a_width, $b_width)}] $run $x0 $y0 $spacing]
                    }
                }
            }
        }
    }
    set checked 0
    dict for {layer boxes} $lines {incr checked [llength $boxes]}
    return [list $checked $violations]
}

proc rules::main {path} {
    if {![file readable $path]} {error "no layout at $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set layers [parse $text]
    puts "rules: read [dict size $layers] layers from $path"

    lassign [tie_check $layers] areas worst tie_violations
    if {$areas == 0} {error "no N+ area outside a well: not a transistor layout"}
    puts "rules: $areas N+ areas outside wells, farthest [format %.2f $worst] um from a substrate tie"
    foreach line $tie_violations {puts "rules: $line"}

    lassign [space_check $layers] lines space_violations
    if {$lines == 0} {error "no metal lines"}
    puts "rules: $lines metal boxes checked for wide-line spacing"
    foreach line $space_violations {puts "rules: $line"}

    if {$worst == Inf} {
        puts "rules: no substrate tie at all"
    } else {
        puts "lu_worst_um = [format %.3f $worst]"
    }
    puts "lu_violations = [llength $tie_violations]"
    puts "wide_space_violations = [llength $space_violations]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: rules.tcl LAYOUT.cif ..."
        exit 2
    }
    foreach path $argv {
        if {[catch {rules::main $path} message]} {
            puts stderr "rules: $message"
            exit 1
        }
    }
}
