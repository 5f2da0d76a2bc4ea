# Array pattern: cycles, stimulus and judgement

namespace eval array_plan {
    variable columns 16
    variable rows 16
    variable period 50e-9
    variable first_edge 10e-9
    variable input_delay 0.3e-9
    variable input_edge 0.1e-9
    variable sample_delay 45e-9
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

# Return the cycle list: op, row, data, and the word DOUT must hold
proc array_plan::cycles {} {
    variable rows
    set list {}
    set held {}
    foreach inverse {0 1} {
        for {set row 0} {$row < $rows} {incr row} {
            lappend list [dict create op write row $row data [word $row $inverse] held $held]
        }
        for {set row 0} {$row < $rows} {incr row} {
            set data [word $row $inverse]
            lappend list [dict create op read row $row data $data held $held]
            set held $data
        }
        if {!$inverse} {
            lappend list [dict create op idle row [expr {$rows - 1}] data $held held $held]
        }
    }
    return $list
}

proc array_plan::edge {cycle} {
    variable period
    variable first_edge
    return [expr {$first_edge + $cycle * $period}]
}

proc array_plan::stop_time {} {
    return [expr {[edge [llength [cycles]]] + 5e-9}]
}

# Return the measure names and what each one checks
proc array_plan::measures {} {
    variable columns
    set list {}
    set index 0
    foreach cycle [cycles] {
        set op [dict get $cycle op]
        for {set column 0} {$column < $columns} {incr column} {
            if {$op eq "read"} {
                set bit [lindex [dict get $cycle data] $column]
                lappend list [list d${index}_$column sample $index $column $bit]
                lappend list [list sp${index}_$column split $index $column $bit]
                set before [lindex [dict get $cycle held] $column]
                if {$before ne "" && $before != $bit} {
                    lappend list [list ta${index}_$column access $index $column $bit]
                }
            } elseif {[llength [dict get $cycle held]]} {
                lappend list [list h${index}_$column hold $index $column [lindex [dict get $cycle held] $column]]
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

# Judge the measures; return the figures as a dict
proc array_plan::judge {values vdd} {
    set errors 0
    set checked 0
    set hold_errors 0
    set hold_checked 0
    set access_misses 0
    set access {}
    set split {}
    foreach measure [measures] {
        lassign $measure name kind index column bit
        if {$kind eq "split"} {
            set value [split_value $values $name]
        } elseif {[dict exists $values $name]} {
            set value [dict get $values $name]
        } elseif {$kind eq "access"} {
            incr access_misses
            continue
        } else {
            error "array: no value for $name in the simulation log"
        }
        if {$value eq "failed"} {
            if {$kind eq "access"} {
                incr access_misses
                continue
            }
            error "array: measure $name failed"
        }
        switch -- $kind {
            sample {
                incr checked
                if {($value > $vdd / 2.0) != $bit} {incr errors}
            }
            hold {
                incr hold_checked
                if {($value > $vdd / 2.0) != $bit} {incr hold_errors}
            }
            access {
                lappend access [expr {$value * 1e9}]
            }
            split {
                set sign [expr {$bit ? 1.0 : -1.0}]
                lappend split [expr {$sign * $value * 1e3}]
            }
        }
    }
    if {![llength $access]} {error "array: no access time was measured"}
    if {![llength $split]} {error "array: no bitline split was measured"}
    return [dict create errors $errors bits_checked $checked hold_errors $hold_errors \
                hold_checked $hold_checked access_misses $access_misses \
                t_access_ns [tcl::mathfunc::max {*}$access] bl_split_mv [tcl::mathfunc::min {*}$split]]
}
