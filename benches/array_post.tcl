#!/usr/bin/env tclsh
# Array figures from the run's log

source [file join [file dirname [info script]] array_plan.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set log [file join $folder run.log]
if {![file readable $log]} {
    puts stderr "array_post: no simulation log at $log"
    exit 1
}
if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
    puts stderr "array_post: SIGNOFF_VDD is not set to a number"
    exit 1
}
set channel [open $log]
set text [read $channel]
close $channel

if {[catch {array_plan::judge [array_plan::parse $text] $env(SIGNOFF_VDD)} figures]} {
    puts stderr "array_post: $figures"
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
