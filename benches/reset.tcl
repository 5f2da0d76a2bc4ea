#!/usr/bin/env tclsh
# Reset test of the March C- controller

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches simlog.tcl]

proc main {} {
    global root
    set folder [simlog::folder]

    # Compile and run the reset test
    puts "reset: compiling the controller, the model and tb/reset_tb.sv"
    set program [file join $folder reset_tb.vvp]
    simlog::run "iverilog" [file join $folder compile.log] iverilog -g2012 -o $program -s reset_tb \
        [file join $root model sram16x16.sv] [file join $root rtl march_bist.sv] [file join $root tb reset_tb.sv]
    set log [file join $folder reset_tb.log]
    simlog::run "the simulation" $log vvp -n $program

    set text [simlog::read_text $log "simulation log"]
    if {[catch {simlog::counts $text reset_tb {x_outputs}} message]} {
        error "$message, see $log"
    }
    puts -nonewline $text
}

if {[catch main message]} {
    puts stderr "reset: $message"
    exit 1
}
