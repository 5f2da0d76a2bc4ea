# Array pattern: halves, stimulus and judgement

namespace eval array_plan {
    variable columns 16
    variable rows 16
    variable period 50e-9
    variable first_edge 10e-9
    variable input_delay 0.3e-9
    variable input_edge 0.1e-9
    variable sample_delay 45e-9

    # Each half writes its pattern over cells that hold the other half's, and runs on its own
    variable halves {checkerboard 0 inverse 1}

    # Least counts that both halves together must have judged
    variable least_bits 512
    variable least_holds 272
    variable flips_wanted 512
}

# Return the checkerboard word of a row, or its inverse
proc array_plan::word {row inverse} {
    variable columns
    set bits {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend bits [expr {(($row + $column) % 2) ^ $inverse}]
    }
    return $bits
}

# Return a half's plan: its start state by .ic and its cycles (op, row, data, held word)
proc array_plan::plan {half} {
    variable rows
    variable halves
    if {![dict exists $halves $half]} {error "array: no half named $half"}
    set inverse [dict get $halves $half]
    set start {}
    for {set row 0} {$row < $rows} {incr row} {
        dict set start $row [word $row [expr {!$inverse}]]
    }

    # read the last row first, so that DOUT holds a known word through the writes
    set last [expr {$rows - 1}]
    set held [dict get $start $last]
    set cycles [list [dict create op preread row $last data $held held {}]]
    for {set row 0} {$row < $rows} {incr row} {
        lappend cycles [dict create op write row $row data [word $row $inverse] held $held]
    }
    for {set row 0} {$row < $rows} {incr row} {
        set data [word $row $inverse]
        lappend cycles [dict create op read row $row data $data held $held]
        set held $data
    }
    lappend cycles [dict create op idle row $last data $held held $held]
    return [dict create name $half start $start cycles $cycles]
}

proc array_plan::edge {cycle} {
    variable period
    variable first_edge
    return [expr {$first_edge + $cycle * $period}]
}

proc array_plan::stop_time {plan} {
    return [expr {[edge [llength [dict get $plan cycles]]] + 5e-9}]
}

# Return the number of written bits that flip their cell, tracking the cells from the start state
proc array_plan::flips {plan} {
    if {![dict exists $plan start] || ![dict size [dict get $plan start]]} {
        error "array: the [dict get $plan name] plan sets no start state, so no write is known to flip its cell"
    }
    set state [dict get $plan start]
    set count 0
    foreach cycle [dict get $plan cycles] {
        if {[dict get $cycle op] ne "write"} continue
        set row [dict get $cycle row]
        if {![dict exists $state $row]} {error "array: the plan sets no start state for row $row"}
        foreach old [dict get $state $row] new [dict get $cycle data] {
            if {$old ne "" && $new ne "" && $old != $new} {incr count}
        }
        dict set state $row [dict get $cycle data]
    }
    return $count
}

# Return the storage node of a cell, as a bench probes it
proc array_plan::node {row column side} {
    return "xm.xarr.xc${row}_${column}.$side"
}

# Return the .ic lines that set a plan's start state
proc array_plan::ic_lines {plan} {
    set entries {}
    dict for {row bits} [dict get $plan start] {
        set column 0
        foreach bit $bits {
            set high "{vdd}"
            lappend entries "v([node $row $column q])=[expr {$bit ? $high : 0}]"
            lappend entries "v([node $row $column qb])=[expr {$bit ? 0 : $high}]"
            incr column
        }
    }
    set lines {}
    for {set index 0} {$index < [llength $entries]} {incr index 4} {
        lappend lines "[expr {$index ? "+" : ".ic"}] [join [lrange $entries $index [expr {$index + 3}]]]"
    }
    return $lines
}

# Check that a deck's .ic cards set every cell to the plan's start state
proc array_plan::check_start {plan deck} {
    set values {}
    set card ""
    foreach line [concat [split $deck \n] {""}] {
        if {[string match +* $line] && $card ne ""} {
            append card " [string range $line 1 end]"
            continue
        }
        if {[regexp -nocase {^\.ic\s} $card]} {
            foreach {- node value} [regexp -all -inline {v\(([^)]+)\)\s*=\s*(\S+)} $card] {
                dict set values [string tolower $node] $value
            }
        }
        set card $line
    }
    if {![dict size [dict get $plan start]]} {error "array: the [dict get $plan name] plan sets no start state"}
    dict for {row bits} [dict get $plan start] {
        set column 0
        foreach bit $bits {
            foreach side {q qb} level [list $bit [expr {!$bit}]] {
                set name [node $row $column $side]
                if {![dict exists $values $name]} {error "array: the [dict get $plan name] deck sets no start value for $name"}
                set value [dict get $values $name]
                if {($value ne "0") != $level} {
                    error "array: the [dict get $plan name] deck starts $name at $value, not at [expr {$level ? "vdd" : "0"}]"
                }
            }
            incr column
        }
    }
}

# Return the measure names of a plan and what each one checks
proc array_plan::measures {plan} {
    variable columns
    set list {}
    set index 0
    foreach cycle [dict get $plan cycles] {
        set op [dict get $cycle op]
        set held [dict get $cycle held]
        for {set column 0} {$column < $columns} {incr column} {
            set bit [lindex [dict get $cycle data] $column]
            if {$op eq "preread"} {
                lappend list [list d${index}_$column preread $index $column $bit]
            } elseif {$op eq "read"} {
                lappend list [list d${index}_$column sample $index $column $bit]
                lappend list [list sp${index}_$column split $index $column $bit]
                set before [lindex $held $column]
                if {$before ne "" && $before != $bit} {
                    lappend list [list ta${index}_$column access $index $column $bit]
                }
            } elseif {[llength $held]} {
                lappend list [list h${index}_$column hold $index $column [lindex $held $column]]
            }
        }
        incr index
    }
    return $list
}

# Read 'name = number' lines of an ngspice log
proc array_plan::parse {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {[string is double -strict $value]} {
                dict set values $name $value
            } elseif {$value eq "failed"} {
                dict set values $name failed
            }
        }
    }
    return $values
}

# Return BL minus BLB at sense enable, from the two measures behind a split
proc array_plan::split_value {values name} {
    set suffix [string range $name 2 end]
    foreach line {bt bc} {
        if {![dict exists $values $line$suffix]} {
            error "array: no value for $line$suffix in the simulation log"
        }
        set level($line) [dict get $values $line$suffix]
        if {$level($line) eq "failed"} {
            error "array: measure $line$suffix failed"
        }
    }
    return [expr {$level(bt) - $level(bc)}]
}

# Judge one half's measures; return its counts and its lists of access times and splits
proc array_plan::judge {plan values vdd} {
    set result [dict create errors 0 bits_checked 0 preread_bits 0 hold_errors 0 hold_checked 0 \
                    access_misses 0 access {} split {}]
    foreach measure [measures $plan] {
        lassign $measure name kind index column bit
        if {$kind eq "split"} {
            set value [split_value $values $name]
        } elseif {[dict exists $values $name]} {
            set value [dict get $values $name]
        } elseif {$kind eq "access"} {
            dict incr result access_misses
            continue
        } else {
            error "array: no value for $name in the [dict get $plan name] log"
        }
        if {$value eq "failed"} {
            if {$kind eq "access"} {
                dict incr result access_misses
                continue
            }
            error "array: measure $name failed in the [dict get $plan name] log"
        }
        set wrong [expr {($value > $vdd / 2.0) != $bit}]
        switch -- $kind {
            sample {
                dict incr result bits_checked
                dict incr result errors $wrong
            }
            preread {
                dict incr result preread_bits
                dict incr result errors $wrong
            }
            hold {
                dict incr result hold_checked
                dict incr result hold_errors $wrong
            }
            access {
                dict lappend result access [expr {$value * 1e9}]
            }
            split {
                set sign [expr {$bit ? 1.0 : -1.0}]
                dict lappend result split [expr {$sign * $value * 1e3}]
            }
        }
    }
    dict set result flips [flips $plan]
    return $result
}

# Join the halves' judgements into the bench's figures, refusing a run that judged too little
proc array_plan::join_halves {judged} {
    variable least_bits
    variable least_holds
    variable flips_wanted
    set total [dict create errors 0 bits_checked 0 preread_bits 0 hold_errors 0 hold_checked 0 access_misses 0 flips 0]
    set access {}
    set split {}
    foreach half $judged {
        foreach name [dict keys $total] {
            dict incr total $name [dict get $half $name]
        }
        lappend access {*}[dict get $half access]
        lappend split {*}[dict get $half split]
    }
    if {[dict get $total bits_checked] < $least_bits} {
        error "array: only [dict get $total bits_checked] pattern bits were judged, not $least_bits"
    }
    if {[dict get $total hold_checked] < $least_holds} {
        error "array: only [dict get $total hold_checked] DOUT hold checks were judged, not $least_holds"
    }
    if {[dict get $total flips] != $flips_wanted} {
        error "array: [dict get $total flips] writes flip their cell, not $flips_wanted"
    }
    if {![llength $access]} {error "array: no access time was measured"}
    if {![llength $split]} {error "array: no bitline split was measured"}
    dict set total t_access_ns [tcl::mathfunc::max {*}$access]
    dict set total bl_split_mv [tcl::mathfunc::min {*}$split]
    return $total
}
