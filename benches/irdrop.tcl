#!/usr/bin/env tclsh
# IR drop of the macro on its resistance extraction

namespace eval irdrop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target_mv 10.0
    variable numbers {drop_driver_mv drop_amplifier_mv drop_ring_mv}
    variable names {driver_node amplifier_node ring_node}
}

# Return a dict of the figures in the deck's output; fail on a missing or garbled one
proc irdrop::parse {text} {
    variable numbers
    variable names
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) =(.*)$} [string trim $line] - name value]} {
            dict set figures $name [string trim $value]
        }
    }
    foreach name [concat $numbers $names] {
        if {![dict exists $figures $name]} {error "the deck printed no $name"}
    }
    foreach name $numbers {
        if {![string is double -strict [dict get $figures $name]]} {
            error "$name is not a number: [dict get $figures $name]"
        }
    }
    foreach name $names {
        if {![regexp {^\w+$} [dict get $figures $name]] || [dict get $figures $name] eq "none"} {
            error "$name is not a probe: [dict get $figures $name]"
        }
    }
    return $figures
}

# Run a deck (benches/irdrop.sp unless given) beside sram16x16_rc.spice in folder; return its figures
proc irdrop::simulate {folder {deck ""}} {
    variable root
    global env
    if {$deck eq ""} {
        set deck [file join $root benches irdrop.sp]
    }
    if {![file readable [file join $folder sram16x16_rc.spice]]} {
        error "no sram16x16_rc.spice in $folder"
    }
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    if {[file normalize $deck] ne [file normalize [file join $folder irdrop.sp]]} {
        file copy -force $deck [file join $folder irdrop.sp]
    }
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b irdrop.sp > sim.log 2>@1}]
    cd $here
    set channel [open [file join $folder sim.log]]
    set text [read $channel]
    close $channel
    if {$failed} {error "ngspice failed: [string range $text end-400 end]"}
    if {[catch {parse $text} figures]} {
        set said [regexp -all -inline -line {^irdrop: .*$} $text]
        error [expr {[llength $said] ? "$figures ([lindex $said end])" : $figures}]
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: irdrop.tcl FOLDER (with sram16x16_rc.spice from layout/irdrop.tcl)"
        exit 2
    }
    set folder [lindex $argv 0]
    set started [clock seconds]
    puts "irdrop: reads of rows 14 and 15 at tt on [file join $folder sram16x16_rc.spice]"
    if {[catch {irdrop::simulate $folder} figures]} {
        puts "irdrop: FAIL $figures"
        exit 1
    }
    puts "irdrop: simulated in [expr {[clock seconds] - $started}] s (log in [file join $folder sim.log])"
    foreach name [concat $irdrop::numbers $irdrop::names] {
        puts "$name = [dict get $figures $name]"
    }
    foreach {part name node} {driver drop_driver_mv driver_node amplifier drop_amplifier_mv amplifier_node} {
        set drop [dict get $figures $name]
        set verdict [expr {$drop <= $irdrop::target_mv ? "within" : "over"}]
        puts [format "irdrop: far %s %.2f mV at %s, %s the %.0f mV target" $part $drop [dict get $figures $node] \
            $verdict $irdrop::target_mv]
    }
    puts [format "irdrop: %.2f mV of it along the ring's bottom side, at %s" [dict get $figures drop_ring_mv] \
        [dict get $figures ring_node]]
}
