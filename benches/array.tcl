#!/usr/bin/env tclsh
# Array bench: both halves side by side

source [file join [file dirname [file normalize [info script]]] blocks.tcl]
source [file join $blocks::root benches array_plan.tcl]

namespace eval array_bench {}

# Judge both halves' logs against their plans; return the joined figures
proc array_bench::figures {plans logs vdd} {
    set judged {}
    foreach plan $plans text $logs {
        lappend judged [array_plan::judge $plan [array_plan::parse $text] $vdd]
    }
    return [array_plan::join_halves $judged]
}

# Decks come from benches/ unless a folder is given (the tolerance comparison's copies)
proc array_bench::main {{source ""}} {
    if {$source eq ""} {set source [file join $blocks::root benches]}
    set folder [file normalize [blocks::environment SIGNOFF_DIR]]
    set header [blocks::environment SIGNOFF_HEADER]
    set netlist [blocks::environment SIGNOFF_NETLIST]
    set vdd [blocks::environment SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {error "SIGNOFF_VDD is not a voltage: '$vdd'"}
    file mkdir $folder

    # write both decks and check their start states before any time is spent
    set plans {}
    set decks {}
    foreach {half inverse} $array_plan::halves {
        set plan [array_plan::plan $half]
        set path [file join $source array_$half.sp]
        if {![file readable $path]} {error "no deck at $path"}
        array_plan::check_start $plan [blocks::read_text $path]
        set deck [blocks::deck $path $header $netlist]
        lappend plans $plan
        lappend decks $deck
    }

    # run the halves side by side, one ngspice thread each
    set started {}
    foreach plan $plans deck $decks {
        set half [dict get $plan name]
        puts "array: starting the $half half at [blocks::environment SIGNOFF_CORNER]"
        flush stdout
        lappend started [blocks::start $deck $folder $half]
    }
    set logs [blocks::finish_all $started]
    puts "array: both halves done, judging"

    dict for {name value} [figures $plans $logs $vdd] {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh benches/array.tcl \[DECK_FOLDER\]"
        exit 2
    }
    if {[catch {array_bench::main [lindex $argv 0]} message]} {
        puts stderr "array: $message"
        exit 1
    }
}
