#!/usr/bin/env tclsh
# March C- bench on the macro model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches simlog.tcl]

set parameters {
    SRAM_VDD SRAM_T_SAE_NS SRAM_T_SENSE_RISE_NS SRAM_T_SENSE_FALL_NS SRAM_R_OUT_RISE_KOHM
    SRAM_R_OUT_FALL_KOHM SRAM_ALPHA_MV SRAM_READ_PEAK_RATIO SRAM_READ_LOW_RATIO SRAM_DIP_MV SRAM_T_WL_NS
}

# With a parameter file the block simulations are left out, for a quick run of the logic alone
proc main {{given ""}} {
    global root parameters
    set folder [simlog::folder]

    # Simulate the blocks for the model's parameters
    if {$given eq ""} {
        puts "bist: block simulations for the model's parameters"
        simlog::run "the block simulations" [file join $folder blocks.log] tclsh [file join $root benches blocks.tcl] $folder
        set params [file join $folder params.f]
    } else {
        puts "bist: the model's parameters from $given"
        set params [file normalize $given]
    }
    dict for {name value} [simlog::defines [simlog::read_text $params "parameter file"] $parameters] {
        puts "bist: $name $value"
    }

    # Compile and run the self-checking bench
    puts "bist: compiling the controller, the model and tb/march_tb.sv"
    set program [file join $folder march_tb.vvp]
    simlog::run "iverilog" [file join $folder compile.log] iverilog -g2012 -o $program -c $params \
        -I [file join $root tb] -s march_tb [file join $root model sram16x16.sv] \
        [file join $root rtl march_bist.sv] [file join $root tb march_tb.sv]
    set log [file join $folder march_tb.log]
    simlog::run "the simulation" $log vvp -n $program

    set text [simlog::read_text $log "simulation log"]
    if {[catch {simlog::counts $text march_tb {fails_assist fails_noassist bench_failures}} counts]} {
        error "$counts, see $log"
    }
    puts -nonewline $text

    # In the quick run nothing judges the counts afterwards, so judge them here
    if {$given ne "" && [tcl::mathop::+ {*}[dict values $counts]]} {
        error "the self-checking bench failed: [join [lmap {name value} $counts {list $name $value}] {, }]"
    }
}

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh benches/bist.tcl \[PARAMETER_FILE\]"
    exit 2
}
if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "bist: $message"
    exit 1
}
