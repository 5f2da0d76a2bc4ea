# Supply resistance extraction of the macro

namespace eval irdrop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell sram16x16_rc

    # Subcell labels on the supply nets, dropped from the flat copy
    variable domains {VDD VSS VDDA VDDW VDDP}

    # Magic's Tcl has no clock command, so the times come from date
    variable started [exec date +%s]
}

proc irdrop::say {text} {
    variable started
    puts "irdrop: [expr {[exec date +%s] - $started}] s, $text"
}

proc irdrop::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc irdrop::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc irdrop::label_box {boxes name} {
    if {![dict exists $boxes $name]} {error "the flat macro has no label $name"}
    return [dict get $boxes $name]
}

# Return the probes as name layer x y, in internal units
# A driver's probe sits at the inner end of its VDD rail beside WL, an amplifier's on its VDD
# label, and the ring's at its bottom corners, where the side that holds the pin meets the
# Metal4 sides.
proc irdrop::probes {boxes bounds} {
    set result {}
    foreach row {14 15} {
        lassign [label_box $boxes xarray16.mlwd$row.VDD] - y1 - y2
        lassign [label_box $boxes xarray16.mlwd$row.WL] x1 - x2
        lappend result driver$row metal1 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    }
    for {set column 0} {$column < 16} {incr column} {
        set block [expr {$column % 2 ? "xsa_top" : "xcolumns"}]
        lassign [label_box $boxes $block.xsa$column.VDD] x1 y1 x2 y2
        lappend result sa$column metal1 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    }
    lassign $bounds left bottom right
    lassign [label_box $boxes VDD] - y1 - y2
    set inset [expr {($y1 + $y2) / 2 - $bottom}]
    lappend result ring_left metal5 [expr {$left + $inset}] [expr {$bottom + $inset}]
    lappend result ring_right metal5 [expr {$right - $inset}] [expr {$bottom + $inset}]
    return $result
}

# Relabel the flat copy and return its probes
# Every label on a supply net becomes a node of its resistor network under a second name of the
# net, which ext2spice folds back into the pin's node (see unname_probes). Only the pins keep
# their labels on VDD and VSS. Each bitcell's Q and QB are named Q<row>_<column> and
# QB<row>_<column> for the deck's initial states.
proc irdrop::relabel {path bounds} {
    variable domains
    set lines {}
    set boxes [dict create]
    set dropped 0
    set skip 0
    foreach line [split [string trimright [read_text $path] \n] \n] {
        if {$skip} {
            set skip 0
            if {[string match "port *" $line]} continue
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\d+) (\S+)$} $line - layer x1 y1 x2 y2 turn name]} {
            dict set boxes $name [list $x1 $y1 $x2 $y2]
            if {[string first . $name] >= 0 && [lindex [split $name .] end] in $domains} {
                incr dropped
                set skip 1
                continue
            }
            if {[regexp {^xarray16\.row(\d+)\.bit(\d+)\.(Q|QB)$} $name - row column node]} {
                set line "rlabel $layer $x1 $y1 $x2 $y2 $turn $node${row}_$column"
            }
        }
        lappend lines $line
    }
    set probes [probes $boxes $bounds]
    set end [lsearch -exact $lines "<< end >>"]
    if {$end < 0} {error "$path has no end line"}
    foreach {name layer x y} $probes {
        set lines [linsert $lines $end "rlabel $layer $x $y $x $y 0 $name"]
    }
    write_text $path "[join $lines \n]\n"
    say "dropped $dropped supply labels of the blocks, placed [expr {[llength $probes] / 4}] probes"
    return $probes
}

# Check that every probe lies on VDD and that the supplies have no other names
proc irdrop::check_names {path probes} {
    set names {}
    foreach {name - - -} $probes {
        lappend names $name
    }
    set nodes {}
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(?:node|substrate) "([^"]+)"} $line - name]} {
            lappend nodes $name
        } elseif {[regexp {^equiv "([^"]+)" "([^"]+)"} $line - first second]} {
            if {$first eq "VDD" && $second in $names} {
                lappend found $second
            } elseif {$first in {VDD VSS} || $second in {VDD VSS}} {
                error "the extraction names a supply twice ($first and $second), which would short its network"
            }
        }
    }
    foreach net {VDD VSS} {
        if {$net ni $nodes} {error "the extraction has no node $net"}
    }
    foreach name $names {
        if {$name ni $found} {error "probe $name does not lie on VDD"}
    }
}

# Drop the probes' names of VDD from the extraction
# ext2spice folds a node of the resistor network that bears another name of its net back into
# the net's own name, which would short the network from every probe to the pin. Without the
# names, the probes stay separate nodes of the network.
proc irdrop::unname_probes {path probes} {
    set names {}
    foreach {name - - -} $probes {
        lappend names $name
    }
    set kept {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^equiv "VDD" "([^"]+)"} $line - name] && $name in $names} continue
        lappend kept $line
    }
    write_text $path [join $kept \n]
}

# Return the ports of a subcircuit in a SPICE file, in order
proc irdrop::ports {path name} {
    set text [string map {"\n+" " "} [read_text $path]]
    if {![regexp -nocase -line "^\\.subckt $name (.*)\$" $text - ports]} {
        error "$path has no subcircuit $name"
    }
    return [string toupper [regexp -all -inline {\S+} $ports]]
}

# Check the netlist against the macro's ports and the probes; return its element counts
proc irdrop::check_netlist {path probes} {
    variable root
    variable cell
    set wanted [ports [file join $root netlist macro.spice] sram16x16]
    if {[ports $path $cell] ne $wanted} {
        error "$path does not have the ports of netlist/macro.spice in their order"
    }
    set counts [dict create X 0 R 0 C 0]
    set neighbours [dict create]
    foreach line [split [read_text $path] \n] {
        set letter [string index $line 0]
        if {[dict exists $counts $letter]} {dict incr counts $letter}
        if {$letter eq "R"} {
            lassign $line - first second
            dict lappend neighbours $first $second
            dict lappend neighbours $second $first
        }
    }
    foreach {name - - -} $probes {
        if {![dict exists $neighbours $name]} {error "probe $name has no resistor in $path"}
        foreach other [dict get $neighbours $name] {
            if {$other ne "VDD" && ![string match VDD.* $other]} {
                error "probe $name lies on $other, not on VDD's network"
            }
        }
    }
    return $counts
}

proc irdrop::run {out_dir layout_dir} {
    variable cell
    if {![file readable [file join $layout_dir sram16x16.mag]]} {
        error "no sram16x16.mag in $layout_dir (run make layout)"
    }
    file mkdir $out_dir
    cd $out_dir
    foreach suffix {mag ext res.ext spice} {
        file delete $cell.$suffix
    }

    # Flatten a copy of the macro into the output folder
    addpath $layout_dir
    load sram16x16 -silent
    flatten $cell
    load $cell
    units internal
    select top cell
    set bounds [box values]
    save $cell
    say "flattened sram16x16 from $layout_dir"

    # Relabel the copy and read it back
    set probes [relabel $cell.mag $bounds]
    flush $cell
    load $cell
    select top cell

    # Extract it, with the pins as the supplies' only names
    extract do local
    extract all
    check_names $cell.ext $probes
    say "extracted $cell.ext"

    # Add the resistor networks of VDD and VSS
    extresist threshold 0
    extresist tolerance 1e-6
    extresist include VDD
    extresist include VSS
    select top cell
    extresist all
    if {![file exists $cell.res.ext]} {error "extresist wrote no $cell.res.ext"}
    unname_probes $cell.ext $probes
    say "extracted the resistance of VDD and VSS"

    # Write the netlist and check it
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $cell.spice
    set counts [check_netlist $cell.spice $probes]
    say "wrote $out_dir/$cell.spice: [dict get $counts X] devices, [dict get $counts R] resistors,\
        [dict get $counts C] capacitors"
}

# Read the output folder and an optional layout folder after the script's name
set arguments [lrange $argv [expr {[lsearch -glob $argv *irdrop.tcl] + 1}] end]
if {[llength $arguments] < 1} {
    puts "irdrop: usage: magic -dnull -noconsole -rcfile ... layout/irdrop.tcl OUT_DIR ?LAYOUT_DIR?"
    exit 2
}
set layout_dir [file join $irdrop::root build layout]
if {[llength $arguments] > 1} {
    set layout_dir [lindex $arguments 1]
}
if {[catch {irdrop::run [file normalize [lindex $arguments 0]] [file normalize $layout_dir]} message]} {
    puts "irdrop: FAIL $message"
    exit 1
}
quit -noprompt
