#!/usr/bin/env tclsh
# Project tests

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0

proc check {name script expected} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {[string match $expected $result]} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name: got {$result}, want {$expected}"
    }
}

foreach file [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    puts "== [file tail $file]"
    source $file
}

puts ""
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
