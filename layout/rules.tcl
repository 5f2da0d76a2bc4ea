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

proc rules::subtract_all {boxes cutters} {
    foreach cutter $cutters {
        set next {}
        foreach box $boxes {
            lappend next {*}[subtract $box $cutter]
        }
        set boxes $next
    }
    return $boxes
}

proc rules::intersect_all {boxes masks} {
    set result {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        foreach mask $masks {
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

# Distance from a point to the nearest box
proc rules::nearest {x y boxes} {
    set best Inf
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set dx [expr {$x < $x0 ? $x0 - $x : ($x > $x1 ? $x - $x1 : 0.0)}]
        set dy [expr {$y < $y0 ? $y0 - $y : ($y > $y1 ? $y - $y1 : 0.0)}]
        set distance [expr {hypot($dx, $dy)}]
        if {$distance < $best} {set best $distance}
    }
    return $best
}

# Farthest point of a box from every tie, sampled on a grid that includes the corners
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
            set distance [nearest $x $y $ties]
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
    set worst 0.0
    set violations {}
    foreach area $nplus {
        lassign [farthest $area $ties] distance x y
        if {$distance > $worst} {set worst $distance}
        if {$distance > $tie_reach} {
            lappend violations [format "LU.b: N+ at (%.2f, %.2f) is %s um from a substrate tie" \
                $x $y [expr {$distance == Inf ? "infinitely far" : [format %.2f $distance]}]]
        }
    }
    return [list [llength $nplus] $worst $violations]
}

proc rules::same {a b} {
    return [expr {abs($a - $b) < 1e-6}]
}

# Join boxes that share a whole edge, so that a line cut into strips is one line again
proc rules::join_strips {boxes} {
    set joined 1
    while {$joined} {
        set joined 0
        set count [llength $boxes]
        for {set i 0} {$i < $count && !$joined} {incr i} {
            lassign [lindex $boxes $i] ax0 ay0 ax1 ay1
            for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
                lassign [lindex $boxes $k] bx0 by0 bx1 by1
                set merged {}
                if {[same $ax0 $bx0] && [same $ax1 $bx1] && ([same $ay1 $by0] || [same $by1 $ay0])} {
                    set merged [list $ax0 [expr {min($ay0, $by0)}] $ax1 [expr {max($ay1, $by1)}]]
                } elseif {[same $ay0 $by0] && [same $ay1 $by1] && ([same $ax1 $bx0] || [same $bx1 $ax0])} {
                    set merged [list [expr {min($ax0, $bx0)}] $ay0 [expr {max($ax1, $bx1)}] $ay1]
                }
                if {[llength $merged]} {
                    set boxes [lreplace [lreplace $boxes $k $k] $i $i $merged]
                    set joined 1
                    break
                }
            }
        }
    }
    return $boxes
}

# Spacing beside wide lines: run is the overlap of the facing sides
proc rules::space_check {layers} {
    variable wide_rules
    set violations {}
    set lines [dict create]
    foreach {layer least_width least_run spacing} $wide_rules {
        if {![dict exists $layers $layer]} continue
        if {![dict exists $lines $layer]} {
            dict set lines $layer [lsort -real -index 0 [join_strips [dict get $layers $layer]]]
        }
        set boxes [dict get $lines $layer]
        set count [llength $boxes]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $boxes $i] ax0 ay0 ax1 ay1
            set a_width [expr {min($ax1 - $ax0, $ay1 - $ay0)}]
            for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
                lassign [lindex $boxes $k] bx0 by0 bx1 by1
                if {$bx0 >= $ax1 + $spacing} break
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
                foreach open [subtract_all [list $space] [intersect_all $boxes [list $space]]] {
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
    if {[llength $argv] != 1} {
        puts stderr "usage: rules.tcl LAYOUT.cif"
        exit 2
    }
    if {[catch {rules::main [lindex $argv 0]} message]} {
        puts stderr "rules: $message"
        exit 1
    }
}
