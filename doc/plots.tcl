#!/usr/bin/env tclsh
# Datasheet plots

namespace eval plot {
    variable text {}
    variable frame {}
    variable colours {tt black ss_cold "#1f5fbf" ff_hot "#c0392b" sf_cold "#2e8b57" fs_hot "#b8860b"}
}

# Start a picture
proc plot::begin {width height} {
    variable text
    set text "viewbox 0 0 $width $height\nfill white\nrectangle 0 0 $width $height\n"
    append text "font DejaVu-Sans\nfont-size 11\n"
}

# Pick about five round tick steps over a range
proc plot::ticks {low high} {
    set span [expr {double($high - $low)}]
    set step [expr {10 ** floor(log10($span / 5.0))}]
    foreach factor {1 2 5 10} {
        if {$span / ($step * $factor) <= 6} {
            set step [expr {$step * $factor}]
            break
        }
    }
    set list {}
    for {set tick [expr {ceil($low / $step) * $step}]} {$tick <= $high + $step * 1e-6} {set tick [expr {$tick + $step}]} {
        lappend list [expr {abs($tick) < $step * 1e-6 ? 0.0 : $tick}]
    }
    return $list
}

# Draw axes with ticks and labels; later curves use this frame
proc plot::axes {left top width height xmin xmax ymin ymax xlabel ylabel title {xticks 1}} {
    variable text
    variable frame
    set frame [list $left $top $width $height $xmin $xmax $ymin $ymax]
    set right [expr {$left + $width}]
    set bottom [expr {$top + $height}]
    append text "fill none\nstroke #bbbbbb\nstroke-width 1\n"
    foreach tick [ticks $xmin $xmax] {
        set x [xpix $tick]
        append text "line $x,$top $x,$bottom\n"
    }
    foreach tick [ticks $ymin $ymax] {
        set y [ypix $tick]
        append text "line $left,$y $right,$y\n"
    }
    append text "stroke black\nrectangle $left,$top $right,$bottom\n"
    append text "stroke none\nfill black\n"
    foreach tick [expr {$xticks ? [ticks $xmin $xmax] : {}}] {
        set x [expr {[xpix $tick] - 8}]
        append text "text $x,[expr {$bottom + 14}] '[format %g $tick]'\n"
    }
    foreach tick [ticks $ymin $ymax] {
        set y [expr {[ypix $tick] + 4}]
        append text "text [expr {$left - 34}],$y '[format %g $tick]'\n"
    }
    append text "text [expr {$left + $width / 2 - 40}],[expr {$bottom + 32}] '$xlabel'\n"
    append text "text [expr {$left - 34}],[expr {$top - 8}] '$ylabel'\n"
    append text "font-size 12\ntext $left,[expr {$top - 26}] '$title'\nfont-size 11\n"
}

proc plot::xpix {value} {
    variable frame
    lassign $frame left top width height xmin xmax
    return [format %.1f [expr {$left + ($value - $xmin) / double($xmax - $xmin) * $width}]]
}

proc plot::ypix {value} {
    variable frame
    lassign $frame left top width height xmin xmax ymin ymax
    return [format %.1f [expr {$top + $height - ($value - $ymin) / double($ymax - $ymin) * $height}]]
}

# Draw a curve, leaving out points outside the frame
proc plot::curve {xs ys colour {dashed 0}} {
    variable text
    variable frame
    lassign $frame left top width height xmin xmax ymin ymax
    set points {}
    foreach x $xs y $ys {
        if {$x >= $xmin && $x <= $xmax && $y >= $ymin && $y <= $ymax} {lappend points "[xpix $x],[ypix $y]"}
    }
    if {[llength $points] < 2} {error "a curve has fewer than two points in its frame"}
    append text "fill none\nstroke $colour\nstroke-width 1.5\n"
    if {$dashed} {append text "stroke-dasharray 5 3\n"}
    append text "polyline [join $points { }]\n"
    if {$dashed} {append text "stroke-dasharray none\n"}
    append text "stroke none\n"
}

# Draw a filled bar from the frame's floor
proc plot::bar {x0 x1 y colour} {
    variable text
    variable frame
    lassign $frame left top width height xmin xmax ymin
    append text "fill $colour\nstroke black\nstroke-width 0.5\n"
    append text "rectangle [xpix $x0],[ypix $y] [xpix $x1],[ypix $ymin]\nstroke none\n"
}

proc plot::label {x y words {colour black}} {
    variable text
    append text "fill $colour\ntext $x,$y '$words'\nfill black\n"
}

# Write the picture as a PNG
# The MVG goes through a file because the machine's ImageMagick policy refuses -draw @file.
proc plot::finish {path} {
    variable text
    set mvg [file rootname $path].mvg
    set handle [open $mvg w]
    puts -nonewline $handle $text
    close $handle
    exec convert mvg:$mvg $path
    file delete $mvg
    puts "plots: wrote $path"
}

# Read a table written by ngspice's wrdata with names on top
proc read_table {path} {
    if {![file readable $path]} {error "no bench output $path"}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [lindex $lines 0]
    if {[llength $lines] < 3 || ![llength $names]} {error "$path holds no table"}
    foreach name $names {set column($name) {}}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {error "$path: a line has [llength $line] values for [llength $names] names"}
        foreach name $names value $line {
            if {![string is double -strict $value]} {error "$path: '$value' is not a number"}
            lappend column($name) $value
        }
    }
    return [array get column]
}

# Read every value a bench log prints under a name
proc read_figure {path name} {
    if {![file readable $path]} {error "no bench log $path"}
    set handle [open $path]
    set values {}
    foreach line [split [read $handle] \n] {
        if {[regexp "^$name\\s*=\\s*(\\S+)" $line -> value]} {
            if {![string is double -strict $value]} {error "$path: $name is '$value', not a number"}
            lappend values $value
        }
    }
    close $handle
    if {![llength $values]} {error "$path prints no $name"}
    return $values
}

# Return the column of a table, failing if it is not there
proc column {table name} {
    if {![dict exists $table $name]} {error "the table has no column $name (only [dict keys $table])"}
    return [dict get $table $name]
}

# Wordline shapes at three corners
proc plot_wordline {run out} {
    set corners {tt ss_cold ff_hot}
    set shapes {{0 "write, assist on"} {2 "read, assist on"} {7 "read, TM_NOASSIST set"}}
    plot::begin 900 310
    set left 60
    foreach shape $shapes {
        lassign $shape cycle title
        plot::axes $left 50 230 200 -2 32 -0.3 1.5 "time after CLK rise (ns)" "WL (V)" $title
        set edge [expr {5e-9 + 50e-9 * $cycle}]
        foreach corner $corners {
            set table [read_table [file join $run spec core $corner wordline.txt]]
            set times {}
            set levels {}
            foreach time [column $table time] level [column $table v(xm.xarr_wl0)] {
                if {$time >= $edge - 2e-9 && $time <= $edge + 32e-9} {
                    lappend times [expr {($time - $edge) * 1e9}]
                    lappend levels $level
                }
            }
            plot::curve $times $levels [dict get $plot::colours $corner]
        }
        incr left 290
    }
    set x 70
    foreach corner $corners {
        plot::label $x 302 $corner [dict get $plot::colours $corner]
        incr x 80
    }
    plot::finish [file join $out wordline.png]
}

# Read butterflies at the lowered level and at VDD
proc plot_butterfly {run out} {
    set folder [file join $run spec snm tt]
    plot::begin 620 340
    set left 60
    foreach {level title figure} {low "WL at V_low" rsnm_low_mv vdd "WL at VDD (TM_NOASSIST)" rsnm_vdd_mv} {
        set table [read_table [file join $folder butterfly_$level.txt]]
        set supply [lindex [read_figure [file join $folder run.log] vdd_v] 0]
        plot::axes $left 50 230 230 0 $supply 0 $supply "input node (V)" "output (V)" $title
        plot::curve [column $table v(qrin)] [column $table v(qr)] "#1f5fbf"
        plot::curve [column $table v(ql)] [column $table v(qlin)] "#c0392b"
        set snm [lindex [read_figure [file join $folder run.log] $figure] 0]
        plot::label [expr {$left + 90}] 100 [format "SNM %.0f mV" $snm]
        incr left 300
    }
    plot::label 60 332 "tt, no mismatch"
    plot::finish [file join $out butterfly.png]
}

# Sense amplifier offset over the mismatch samples
proc plot_offset {run out} {
    set offsets {}
    foreach log [glob -nocomplain [file join $run spec sa tt_sample_* run.log]] {
        lappend offsets {*}[read_figure $log offset_mv]
    }
    if {[llength $offsets] < 10} {error "only [llength $offsets] sense amplifier samples in $run"}
    set width 2.0
    foreach offset $offsets {
        set bin [expr {int(floor($offset / $width))}]
        dict incr counts $bin
    }
    set most [tcl::mathfunc::max {*}[dict values $counts]]
    set bins [lsort -integer [dict keys $counts]]
    set low [expr {min(-20, [lindex $bins 0] * $width)}]
    set high [expr {max(20, ([lindex $bins end] + 1) * $width)}]
    plot::begin 460 310
    plot::axes 60 50 360 200 $low $high 0 [expr {$most + 2}] "offset (mV)" "samples" "sense amplifier offset, tt"
    dict for {bin count} $counts {
        plot::bar [expr {$bin * $width}] [expr {($bin + 1) * $width}] $count "#8fb3e0"
    }
    set mean [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    set sum 0.0
    foreach offset $offsets {set sum [expr {$sum + ($offset - $mean) ** 2}]}
    set sigma [expr {sqrt($sum / ([llength $offsets] - 1))}]
    plot::label 70 302 [format "%d samples, mean %.2f mV, sigma %.2f mV" [llength $offsets] $mean $sigma]
    plot::finish [file join $out offset.png]
}

# Access time at the five corners against its limit
proc plot_access {run out} {
    set corners {tt ss_cold ff_hot sf_cold fs_hot}
    set handle [open [file join $run spec values.csv]]
    foreach line [lrange [split [string trim [read $handle]] \n] 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq "access"} {dict set access [lindex $fields 1] [lindex $fields 2]}
    }
    close $handle
    plot::begin 460 300
    plot::axes 60 50 360 200 0 5 0 6 "" "CLK to DOUT (ns)" "read access time, array bench" 0
    set slot 0
    foreach corner $corners {
        if {![dict exists $access $corner]} {error "values.csv holds no access time at $corner"}
        set value [dict get $access $corner]
        plot::bar [expr {$slot + 0.2}] [expr {$slot + 0.8}] $value [dict get $plot::colours $corner]
        plot::label [expr {[plot::xpix $slot] + 14}] 266 $corner
        plot::label [expr {[plot::xpix $slot] + 14}] [expr {[plot::ypix $value] - 4}] [format %.2f $value]
        incr slot
    }
    plot::curve {0 5} {5 5} "#c0392b" 1
    plot::label 300 [expr {[plot::ypix 5] - 4}] "limit 5 ns" "#c0392b"
    plot::finish [file join $out access.png]
}

set run [lindex $argv 0]
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc"}]
if {$run eq "" || ![file isdirectory [file join $run spec]]} {
    puts stderr "usage: tclsh doc/plots.tcl RUN_FOLDER \[OUT_FOLDER\] (a sign-off run with spec/ in it)"
    exit 1
}
file mkdir $out
foreach step {plot_wordline plot_butterfly plot_offset plot_access} {
    puts "plots: $step"
    $step $run $out
}
