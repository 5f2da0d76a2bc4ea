#!/usr/bin/env tclsh
# Short table of the macro at one corner

source [file join [file dirname [file normalize [info script]]] blocks.tcl]

namespace eval summary {
    # Table lines: label, figure, how its values are shown, and the row that holds its limit
    variable lines {
        {"DOUT bits read wrong"          read_errors      count  pattern}
        {"cells wrong after the accesses" cell_errors     count  assist_data}
        {"access time, CLK to DOUT (ns)" t_access_ns      most   access}
        {"write boost alpha (mV)"        alpha_mv         range  alpha}
        {"read level over VDD"           read_low_ratio   most   read_low}
        {"hold dip (mV)"                 dip_mv           range  hold_dip}
        {"distance from VDD with TM_NOASSIST (mV)" noassist_dev_mv most noassist}
    }
}

# Return row name -> {min max} from the [[spec]] tables of a limits file
proc summary::limits {text} {
    set limits {}
    set row ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {[[spec]]}} {
            set row ""
        } elseif {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            set row $name
            dict set limits $row {"" ""}
        } elseif {$row ne "" && [regexp {^(min|max)\s*=\s*(\S+)} $line -> side value]} {
            if {![string is double -strict $value]} {error "the limit $side of $row is not a number: $value"}
            dict set limits $row [lreplace [dict get $limits $row] [expr {$side eq "max"}] [expr {$side eq "max"}] $value]
        }
    }
    return $limits
}

proc summary::limit_text {limits row} {
    if {![dict exists $limits $row]} {error "the limits hold no row $row"}
    lassign [dict get $limits $row] low high
    if {$low ne "" && $high ne ""} {return "$low to $high"}
    if {$high ne ""} {return "at most $high"}
    if {$low ne ""} {return "at least $low"}
    error "the row $row has no limit"
}

# Return the table's rows (label, value, limit) from a wordline log's figures
proc summary::rows {figures limits} {
    variable lines
    set bits [blocks::one $figures wordline read_bits]
    if {$bits < 1} {error "the wordline bench judged $bits DOUT bits"}
    set result {}
    foreach line $lines {
        lassign $line label name show row
        if {$name eq "cell_errors"} {
            set values [list [expr {[blocks::one $figures wordline assist_errors] + [blocks::one $figures wordline noassist_errors]}]]
        } else {
            set values [blocks::values $figures wordline $name]
        }
        switch -- $show {
            count {
                set value [join $values]
                if {$name eq "read_errors"} {append value " of $bits"}
            }
            most {set value [format %.3g [tcl::mathfunc::max {*}$values]]}
            range {
                set value [format "%.1f to %.1f" [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
            }
        }
        lappend result [list $label $value [limit_text $limits $row]]
    }
    return $result
}

proc summary::table {rows} {
    set text "| figure | value | limit |\n|---|---|---|\n"
    foreach row $rows {
        append text "| [join $row " | "] |\n"
    }
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh benches/summary.tcl WORDLINE_RUN.log CORNER CONFIGURATION.toml ..."
        exit 2
    }
    lassign $argv log corner
    if {[catch {
        if {![file readable $log]} {error "no wordline log at $log"}
        set text ""
        foreach file [lrange $argv 2 end] {
            if {![file readable $file]} {error "no configuration at $file"}
            append text [blocks::read_text $file] \n
        }
        set rows [summary::rows [blocks::figures [blocks::read_text $log]] [summary::limits $text]]
        puts ""
        puts "sram16x16 at $corner: two words written and read back in each mode on the whole extracted macro"
        puts ""
        puts -nonewline [summary::table $rows]
    } message]} {
        puts stderr "summary: $message"
        exit 1
    }
}
