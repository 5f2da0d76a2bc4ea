#!/usr/bin/env tclsh
# Reset test of the March C- controller

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches simlog.tcl]

proc fail {message} {
    puts stderr "reset: $message"
    exit 1
}

# Run a program with its output in a log, and fail on a non-zero exit
proc run {what log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        fail "$what failed ($message), see $log"
    }
}

if {![info exists env(SIGNOFF_DIR)]} {fail "SIGNOFF_DIR is not set"}
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder

# Compile and run the reset test
puts "reset: compiling the controller, the model and tb/reset_tb.sv"
set program [file join $folder reset_tb.vvp]
run "iverilog" [file join $folder compile.log] iverilog -g2012 -o $program -s reset_tb \
    [file join $root model sram16x16.sv] [file join $root rtl march_bist.sv] [file join $root tb reset_tb.sv]
set log [file join $folder reset_tb.log]
run "the simulation" $log vvp -n $program

if {[catch {
    set text [simlog::read_text $log "simulation log"]
    simlog::counts $text reset_tb {x_outputs}
} message]} {
    fail "$message, see $log"
}
puts -nonewline $text
