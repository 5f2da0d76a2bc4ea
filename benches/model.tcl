#!/usr/bin/env tclsh
# Model against transistors

source [file join [file dirname [file normalize [info script]]] blocks.tcl]

namespace eval model_bench {
    variable root $blocks::root
}

# Return the rising and falling access times of a read log, after its own checks
proc model_bench::access {text source} {
    set figures [blocks::figures $text]
    foreach name {t_rise_ns t_fall_ns wrong_bits} {
        set $name [blocks::one $figures $source $name]
    }
    if {$wrong_bits != 0} {error "the $source read returned $wrong_bits wrong bits"}
    if {[dict exists $figures rises]} {
        foreach name {rises falls} {
            set count [blocks::one $figures $source $name]
            if {$count != 16} {error "the $source read moved DOUT $count times in its $name, not 16"}
        }
    }
    foreach name {t_rise_ns t_fall_ns} {
        if {[set $name] <= 0} {error "the $source read gave $name = [set $name]"}
    }
    return [dict create rise $t_rise_ns fall $t_fall_ns]
}

# Return the larger relative error of the model's rising and falling access, in percent
proc model_bench::error_pct {model transistors} {
    set worst 0.0
    foreach direction {rise fall} {
        foreach side {model transistors} {
            if {![dict exists [set $side] $direction]} {error "no $direction time from the $side"}
            set value [dict get [set $side] $direction]
            if {![string is double -strict $value] || $value <= 0} {
                error "the $side gave a $direction time of '$value'"
            }
        }
        set reference [dict get $transistors $direction]
        set relative [expr {abs([dict get $model $direction] - $reference) / $reference * 100.0}]
        if {$relative > $worst} {set worst $relative}
    }
    return $worst
}

# Read word 0 on the model in Icarus under a name, with the block figures of params.f and any further
# options; return its access times
proc model_bench::read_model {folder name args} {
    variable root
    puts "model: reading word 0 on the $name model in Icarus"
    flush stdout
    set program [file join $folder model_$name.vvp]
    set compile [file join $folder model_$name.iverilog.log]
    if {[catch {exec iverilog -g2012 -o $program -I [file join $root tb] -f [file join $folder params.f] {*}$args \
            [file join $root model sram16x16.sv] [file join $root tb model_read_tb.sv] >& $compile}]} {
        error "Icarus did not compile the $name model bench; see $compile"
    }
    set log [file join $folder model_$name.log]
    if {[catch {exec vvp -n $program >& $log}]} {error "the $name model bench stopped; see $log"}
    return [access [blocks::read_text $log] "$name model"]
}

proc model_bench::main {} {
    set folder [file normalize [blocks::environment SIGNOFF_DIR]]

    # block figures, the model's parameters and a short read on the transistor macro, side by side
    set runs [blocks::main $folder {model_read model_read}]
    set transistors [access [dict get $runs logs model_read] transistors]

    # the same read on the model with this corner's figures, and as it ships
    set model [read_model $folder corner]
    set delivered [read_model $folder delivered -DSRAM_MODEL_DEFAULTS]

    puts "t_model_rise_ns = [format %.4f [dict get $model rise]]"
    puts "t_model_fall_ns = [format %.4f [dict get $model fall]]"
    puts "t_delivered_rise_ns = [format %.4f [dict get $delivered rise]]"
    puts "t_delivered_fall_ns = [format %.4f [dict get $delivered fall]]"
    puts "t_macro_rise_ns = [format %.4f [dict get $transistors rise]]"
    puts "t_macro_fall_ns = [format %.4f [dict get $transistors fall]]"
    puts "access_error_pct = [format %.2f [error_pct $model $transistors]]"
    puts "delivered_error_pct = [format %.2f [error_pct $delivered $transistors]]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model_bench::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
