#!/usr/bin/env tclsh
# Array bench writer

source [file join [file dirname [info script]] array_plan.tcl]
namespace import ::tcl::mathop::*

# Own options of the array decks, over the shared ones
set options "reltol=2.5e-4"

# Format seconds as ngspice nanoseconds
proc ns {seconds} {
    return [format %.3fn [expr {$seconds * 1e9}]]
}

# Return PWL points for one input, changing 0.3 ns after each edge
proc pwl {values} {
    set delay $array_plan::input_delay
    set rise $array_plan::input_edge
    set points [list 0 [lindex $values 0]]
    set last [lindex $values 0]
    for {set cycle 1} {$cycle < [llength $values]} {incr cycle} {
        set value [lindex $values $cycle]
        if {$value != $last} {
            set start [expr {[array_plan::edge [- $cycle 1]] + $delay}]
            lappend points [ns $start] $last [ns [+ $start $rise]] $value
            set last $value
        }
    }
    set text "pwl("
    set count 0
    foreach {time value} $points {
        if {$count && $count % 6 == 0} {append text "\n+"}
        append text " $time [expr {$value ? "{vdd}" : "0"}]"
        incr count
    }
    return "$text )"
}

# Write one half's deck
proc write_deck {half} {
    set columns $array_plan::columns
    set plan [array_plan::plan $half]
    set cycles [dict get $plan cycles]

    # collect each pin's value per cycle
    foreach pin {CE WE A0 A1 A2 A3} {set wave($pin) {}}
    for {set column 0} {$column < $columns} {incr column} {set wave(DIN$column) {}}
    set last_din [lrepeat $columns 0]
    foreach cycle $cycles {
        set op [dict get $cycle op]
        set row [dict get $cycle row]
        lappend wave(CE) [expr {$op ne "idle"}]
        lappend wave(WE) [expr {$op eq "write"}]
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend wave(A$bit) [expr {($row >> $bit) & 1}]
        }
        if {$op eq "write"} {set last_din [dict get $cycle data]}
        for {set column 0} {$column < $columns} {incr column} {
            lappend wave(DIN$column) [lindex $last_din $column]
        }
    }

    set other [expr {$half eq "checkerboard" ? "inverse" : "checkerboard"}]
    set path [file join [file dirname [info script]] array_$half.sp]
    set out [open $path w]
    puts $out "sram16x16 array: $half written over the $other on all 256 bits"
    puts $out "* Typed out by benches/array_gen.tcl from benches/array_plan.tcl; edit those, not this file."
    puts $out ""
    puts $out ".include ../netlist/macro.spice"
    puts $out ""
    puts $out "* supplies"
    puts $out "vdd vdd 0 {vdd}"
    puts $out "vload vload 0 {vdd}"
    puts $out ""
    puts $out "* clock, 20 MHz, through the pad's source resistance"
    set edge [ns $array_plan::first_edge]
    puts $out "vclk clk_src 0 pulse(0 {vdd} $edge 0.1n 0.1n 24.9n 50n)"
    puts $out "rclk clk_src clk 200"
    puts $out ""
    puts $out "* inputs, changed 0.3 ns after each rising edge"
    foreach pin [lsort -dictionary [array names wave]] {
        set net [string tolower $pin]
        puts $out "v$net ${net}_src 0 [pwl $wave($pin)]"
        puts $out "r$net ${net}_src $net 200"
    }
    puts $out "vtm tm_src 0 0"
    puts $out "rtm tm_src tm_noassist 200"
    puts $out ""
    puts $out "* macro"
    set dins {}
    set douts {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend dins din$column
        lappend douts dout$column
    }
    puts $out "xm clk ce we a0 a1 a2 a3 $dins $douts tm_noassist vdd 0 sram16x16"
    puts $out ""
    puts $out "* output loads: one cell input and a wire each"
    for {set column 0} {$column < $columns} {incr column} {
        puts $out "xld$column dout_buf$column dout$column vload 0 sg13g2_buf_1"
        puts $out "xcw$column dout$column 0 cparasitic c=10f"
    }
    puts $out ""
    puts $out "* every cell starts with the $other, so that every write flips its cell"
    foreach line [array_plan::ic_lines $plan] {
        puts $out $line
    }
    puts $out ""
    set saves "v(clk) v(xm.sae)"
    for {set column 0} {$column < $columns} {incr column} {
        append saves " v(dout$column) v(xm.bl$column) v(xm.blb$column)"
    }
    puts $out ".save $saves"
    puts $out "* Every figure of this bench stays within its stated tolerance of the shared reltol 1e-4 at the"
    puts $out "* five corners at these options (make tolerance)."
    puts $out ".options $::options"
    puts $out "* The switching phases set the steps, so a tmax of 2 ns only shortens the idle phases."
    puts $out ".tran 0.05n [ns [array_plan::stop_time $plan]] 0 2n"
    puts $out ""
    puts $out "* DOUT samples, access times and bitline splits"
    foreach measure [array_plan::measures $plan] {
        lassign $measure name kind index column bit
        set edge [array_plan::edge $index]
        set at [ns [+ $edge $array_plan::sample_delay]]
        set from [ns $edge]
        set before [ns [- $edge 2e-9]]
        switch -- $kind {
            sample - preread - hold {
                puts $out ".meas tran $name find v(dout$column) at=$at"
            }
            access {
                puts $out ".meas tran $name trig v(clk) val='vdd/2' td=$before rise=1 targ v(dout$column) val='vdd/2' td=$from cross=1"
            }
            split {
                set suffix [string range $name 2 end]
                puts $out ".meas tran bt$suffix find v(xm.bl$column) when v(xm.sae)='vdd/2' td=$from rise=1"
                puts $out ".meas tran bc$suffix find v(xm.blb$column) when v(xm.sae)='vdd/2' td=$from rise=1"
            }
        }
    }
    puts $out ""
    puts $out ".end"
    close $out
    puts "wrote benches/array_$half.sp"
}

foreach {half inverse} $array_plan::halves {
    write_deck $half
}
