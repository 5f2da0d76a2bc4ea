#!/usr/bin/env tclsh
# Figures of two runs side by side

namespace eval tolerance {}

# Return a dict of name -> list of values from the "name = value" lines of a bench log
proc tolerance::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - name value]} {
            if {![string is double -strict $value]} {error "figure $name is not a number: $value"}
            dict lappend figures $name $value
        }
    }
    return $figures
}

# Largest relative change of each named figure, in percent of the reference value
proc tolerance::compare {reference other names} {
    set result {}
    foreach name $names {
        foreach run {reference other} {
            if {![dict exists [set $run] $name]} {error "figure $name is missing from the $run run"}
        }
        set before [dict get $reference $name]
        set after [dict get $other $name]
        if {[llength $before] != [llength $after]} {
            error "figure $name has [llength $before] values in the reference run and [llength $after] in the other"
        }
        set worst 0.0
        foreach a $before b $after {
            if {$a == 0} {error "figure $name is zero in the reference run"}
            set change [expr {abs(double($b) - $a) / abs(double($a)) * 100.0}]
            if {$change > $worst} {set worst $change}
        }
        lappend result $name $before $after $worst
    }
    return $result
}

proc tolerance::read_log {path} {
    if {![file readable $path]} {error "no bench log at $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [figures $text]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tolerance.tcl REFERENCE.log OTHER.log NAME ..."
        exit 2
    }
    lassign $argv reference other
    if {[catch {
        set rows [tolerance::compare [tolerance::read_log $reference] [tolerance::read_log $other] \
            [lrange $argv 2 end]]
    } message]} {
        puts stderr "tolerance: $message"
        exit 1
    }
    puts "tolerance: reference $reference"
    puts "tolerance: other     $other"
    foreach {name before after worst} $rows {
        puts [format "%-16s %-40s %-40s %6.2f %%" $name $before $after $worst]
    }
}
