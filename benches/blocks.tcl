#!/usr/bin/env tclsh
# Block figures for the model

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # A pin of sg13g2_buf_1 in the typical Liberty file, the fixed part of the sa deck's DOUT load
    variable buffer_input_ff 2.26

    # Log lines that void a run
    variable failures {
        {(?i)^\s*(error|fatal)\M}
        {(?i)simulation\(s\) aborted}
        {(?i)timestep too small}
        {(?i)no such (vector|variable|command)}
        {(?i)is not available or has zero length}
        {(?i)undefined parameter}
        {(?i)unable to open}
        {(?i)is not a valid .* line}
        {(?i)too (few|many) parameters for subcircuit}
        {(?i)IC on non-existent node}
        {(?i)\mfailed!}
        {(?i)^\s*\w+\s*=\s*failed\s*$}
    }

    # Parameters of the model: name, source and how several values are reduced
    variable parameters {
        SRAM_VDD              supply
        SRAM_T_SAE_NS         {core t_sae_ns max}
        SRAM_T_SENSE_RISE_NS  {derived t_sense_rise_ns}
        SRAM_T_SENSE_FALL_NS  {derived t_sense_fall_ns}
        SRAM_R_OUT_RISE_KOHM  {derived r_out_rise_kohm}
        SRAM_R_OUT_FALL_KOHM  {derived r_out_fall_kohm}
        SRAM_ALPHA_MV         {core alpha_mv min}
        SRAM_READ_PEAK_RATIO  {core read_peak_ratio max}
        SRAM_READ_LOW_RATIO   {core read_low_ratio max}
        SRAM_DIP_MV           {core dip_mv max}
        SRAM_T_WL_NS          {core t_wl_ns max}
    }
}

# Return the subcircuit names that a netlist defines, in lower case
proc blocks::defined {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

proc blocks::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Return a deck's lines with the project's .include files read in, less its title and .end
proc blocks::expand {path {parents {}}} {
    variable root
    if {![file readable $path]} {error "no deck at $path"}
    set lines [split [read_text $path] \n]
    if {![llength $parents]} {set lines [lrange $lines 1 end]}
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.lib\M} $line]} {
            error "[file tail $path]: a deck takes its models from the header, not from '$line'"
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {![regexp -nocase {^\s*\.inc\w*\s+['"]?([^'"\s]+)} $line -> name]} {
            lappend result $line
            continue
        }

        # resolve beside the including file, then from the project root
        set beside [file normalize [file join [file dirname $path] $name]]
        set other [expr {[file exists $beside] ? $beside : [file normalize [file join $root $name]]}]
        if {![file readable $other]} {
            error "[file tail $path]: no file for '$line'"
        }
        if {$other in [list {*}$parents [file normalize $path]]} {
            error "[file tail $path]: $name includes itself"
        }
        lappend result {*}[expand $other [list {*}$parents [file normalize $path]]]
    }
    return $result
}

# Return the lines without the .subckt definitions of the named cells
proc blocks::without {lines cells} {
    set result {}
    set skip 0
    foreach line $lines {
        if {$skip} {
            if {[regexp -nocase {^\s*\.subckt\M} $line]} {incr skip}
            if {[regexp -nocase {^\s*\.ends\M} $line]} {incr skip -1}
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $cells} {
            set skip 1
            continue
        }
        lappend result $line
    }
    if {$skip} {error "a .subckt has no .ends"}
    return $result
}

# Return the cards of a text, continuation lines joined
proc blocks::cards {lines} {
    set result {}
    foreach line $lines {
        if {[string match +* [string trimleft $line]] && [llength $result]} {
            lset result end "[lindex $result end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Return the subcircuit an instance card calls: its last word before any name=value
proc blocks::called {card} {
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $card =]]
    while {[llength $words] > 1 && [string match *=* [lindex $words end]]} {
        set words [lrange $words 0 end-1]
    }
    return [string tolower [lindex $words end]]
}

# Return the netlist's cells that hold no subcircuit of the netlist or the deck, such as an extracted core
proc blocks::flat_cells {netlist lines} {
    set known [concat [defined $netlist] [defined [join $lines \n]]]
    set flat {}
    set inside {}
    set holds 0
    foreach card [cards [split $netlist \n]] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $card -> name]} {
            set inside [string tolower $name]
            set holds 0
        } elseif {[regexp -nocase {^\s*\.ends\M} $card]} {
            if {$inside ne "" && !$holds} {lappend flat $inside}
            set inside {}
        } elseif {$inside ne "" && [regexp -nocase {^\s*x} $card] && [called $card] in $known} {
            set holds 1
        }
    }
    return $flat
}

# Write the deeper levels of a probe into a flat cell as one name: xcore.xrow.xc0.q becomes xcore.xrow_xc0_q
proc blocks::flatten {lines flat} {
    set instances {}
    set depth 0
    foreach card [cards $lines] {
        if {[regexp -nocase {^\s*\.subckt\M} $card]} {incr depth}
        if {[regexp -nocase {^\s*\.ends\M} $card]} {incr depth -1}
        if {!$depth && [regexp -nocase {^\s*(x\S*)\s} $card -> name] && [called $card] in $flat} {
            lappend instances [string tolower $name]
        }
    }
    set result {}
    foreach line $lines {
        foreach instance $instances {
            set pattern "(^|\[^\\w.\])([string map {. \\.} $instance]\\.)((x\[\\w\\\[\\\]\]*\\.)+)"
            set start 0
            while {[regexp -nocase -indices -start $start $pattern $line -> lead head levels]} {
                set joined [string map {. _} [string range $line {*}$levels]]
                set line [string replace $line [lindex $levels 0] [lindex $levels 1] $joined]
                set start [expr {[lindex $levels 1] + 1}]
            }
        }
        lappend result $line
    }
    return $result
}

# Return the lines without the .subckt definitions that no instance outside them reaches, counting
# every instance of the netlist as outside
proc blocks::reachable {lines netlist} {
    set bodies [dict create]
    set top [lmap card [cards [split $netlist \n]] {
        expr {[regexp -nocase {^\s*x} $card] ? [called $card] : [continue]}
    }]
    set inside ""
    foreach card [cards $lines] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $card -> name]} {
            set inside [string tolower $name]
            dict set bodies $inside {}
        } elseif {[regexp -nocase {^\s*\.ends\M} $card]} {
            set inside ""
        } elseif {[regexp -nocase {^\s*x} $card]} {
            if {$inside eq ""} {
                lappend top [called $card]
            } else {
                dict lappend bodies $inside [called $card]
            }
        }
    }
    set wanted {}
    set queue $top
    while {[llength $queue]} {
        set queue [lassign $queue name]
        if {$name in $wanted || ![dict exists $bodies $name]} continue
        lappend wanted $name
        lappend queue {*}[dict get $bodies $name]
    }
    return [without $lines [lmap name [dict keys $bodies] {expr {$name in $wanted ? [continue] : $name}}]]
}

# Return a runnable deck: title, header, netlist, then the deck's own body
proc blocks::deck {path header netlist} {
    if {![file readable $path]} {error "no deck at $path"}
    if {![file readable $netlist]} {error "no netlist at $netlist"}
    if {![file readable $header]} {error "no header at $header"}
    set cells [read_text $netlist]
    set title [lindex [split [read_text $path] \n] 0]
    set body [reachable [without [expand $path] [defined $cells]] $cells]
    set body [flatten $body [flat_cells $cells $body]]
    set lines [list $title ".include \"$header\"" ".include \"$netlist\"" {*}$body ".end"]
    return "[join $lines \n]\n"
}

# Return the lines of a log that void its run
proc blocks::failed_lines {text} {
    variable failures
    set found {}
    foreach line [split $text \n] {
        foreach pattern $failures {
            if {[regexp $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# Return a dict of name -> values from the "name = value" lines of a log
proc blocks::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S*)} $line -> name value]} {
            dict lappend figures [string tolower $name] $value
        }
    }
    return $figures
}

# Return the values of one figure, every one a number
proc blocks::values {figures bench name} {
    if {![dict exists $figures $name]} {error "the $bench bench printed no $name"}
    set values [dict get $figures $name]
    foreach value $values {
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "the $bench bench printed $name = '$value', not a number"
        }
    }
    return $values
}

proc blocks::one {figures bench name} {
    set values [values $figures $bench $name]
    if {[llength $values] != 1} {error "the $bench bench printed $name [llength $values] times"}
    return [lindex $values 0]
}

# Return delay at zero load and the drive resistance in kOhm from two loads
proc blocks::drive {light heavy light_ff heavy_ff} {
    variable buffer_input_ff
    if {$heavy_ff <= $light_ff} {error "the heavier wire ($heavy_ff fF) is not heavier than $light_ff fF"}

    # ns per fF is 1000 kOhm
    set resistance [expr {($heavy - $light) / ($heavy_ff - $light_ff) * 1000.0}]
    if {$resistance <= 0} {error "DOUT was not slower under $heavy_ff fF than under $light_ff fF"}
    set unloaded [expr {$light - $resistance * ($light_ff + $buffer_input_ff) * 1e-3}]
    return [list $unloaded $resistance]
}

# Return the model's parameters as a dict from the two benches' figures
proc blocks::parameters {core sa supply} {
    variable parameters
    set light_ff [one $sa sa c_wire_ff]
    set heavy_ff [one $sa sa c_wire_heavy_ff]
    foreach direction {rise fall} {
        lassign [drive [one $sa sa t_sense_${direction}_ns] [one $sa sa t_sense_${direction}_heavy_ns] \
            $light_ff $heavy_ff] derived(t_sense_${direction}_ns) derived(r_out_${direction}_kohm)
    }
    if {![string is double -strict $supply] || $supply <= 0} {error "the supply is not a voltage: '$supply'"}
    set result [dict create]
    foreach {name source} $parameters {
        switch -- [lindex $source 0] {
            supply {set value $supply}
            derived {set value $derived([lindex $source 1])}
            core {
                lassign $source - figure reduce
                if {$reduce eq "one"} {
                    set value [one $core core $figure]
                } else {
                    set value [tcl::mathfunc::$reduce {*}[values $core core $figure]]
                }
            }
        }
        dict set result $name $value
    }
    return $result
}

# Return the name that a parameter is printed under
proc blocks::printed {name} {
    return [string tolower [string range $name 5 end]]
}

proc blocks::write_defines {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel "+define+$name=[format %.6g $value]"
    }
    close $channel
}

# Start one deck with ngspice in a folder; return what finish needs
proc blocks::start {text folder name} {
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # Buffer ngspice's stdout by line so that stderr does not split a printed number
    set command [list ngspice -b $name.sp]
    if {[auto_execok stdbuf] ne ""} {set command [list stdbuf -oL {*}$command]}
    set here [pwd]
    cd $folder
    set status [catch {open "|$command >& $name.log" w} pipe]
    cd $here
    if {$status} {error "ngspice did not start on $name: $pipe"}
    return [list $pipe $folder $name]
}

# Wait for a started deck; return its log after its checks
proc blocks::finish {started} {
    lassign $started pipe folder name
    set log [file join $folder $name.log]
    set status [catch {close $pipe} message]
    if {![file readable $log]} {error "ngspice left no log for $name: $message"}
    set text [read_text $log]
    if {$status} {error "ngspice stopped on $name ($message); see $log"}
    if {[llength [set bad [failed_lines $text]]]} {
        error "$name: [lindex $bad 0] ([llength $bad] such lines in $log)"
    }
    if {![regexp {Doing analysis at TEMP} $text]} {error "$name ran no analysis; see $log"}
    return $text
}

# Wait for every started deck before a failure is reported, so that none is left running; return
# their logs in order
proc blocks::finish_all {runs} {
    set logs {}
    set problems {}
    foreach run $runs {
        if {[catch {finish $run} text]} {
            lappend problems $text
            set text ""
        }
        lappend logs $text
    }
    if {[llength $problems]} {error [join $problems "; "]}
    return $logs
}

proc blocks::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {error "$name is not set: run this inside a signoff command bench"}
    return $env($name)
}

# Simulate both blocks into a folder, side by side with any further decks (name and file pairs),
# and return the parameters and each further deck's log
proc blocks::main {folder {further {}}} {
    variable root
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set supply [environment SIGNOFF_VDD]
    file mkdir $folder
    set folder [file normalize $folder]

    # The wordline figures come from the whole drawn macro, whose periphery sets the timing
    set names {}
    set started {}
    foreach {name file} [list core wordline sa sa {*}$further] {
        puts "blocks: starting $name ($file.sp) at [environment SIGNOFF_CORNER]"
        flush stdout
        set text [deck [file join $root benches $file.sp] $header $netlist]
        lappend names $name
        lappend started [start $text $folder $name]
    }
    set logs {}
    foreach name $names text [finish_all $started] {
        dict set logs $name $text
    }

    set parameters [parameters [figures [dict get $logs core]] [figures [dict get $logs sa]] $supply]
    write_defines [file join $folder params.f] $parameters
    dict for {name value} $parameters {
        puts "[printed $name] = [format %.6g $value]"
    }
    return [dict create parameters $parameters logs [dict remove $logs core sa]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/blocks.tcl OUTDIR"
        exit 2
    }
    if {[catch {blocks::main [lindex $argv 0]} message]} {
        puts stderr "blocks: $message"
        exit 1
    }
}
