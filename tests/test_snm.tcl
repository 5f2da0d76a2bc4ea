# Read SNM measurement of the snm bench on inverters of known shape

# Return the snm deck with its transistors swapped for ideal inverters
proc snm_case {left_threshold right_threshold gain {low 0}} {
    global root
    set channel [open [file join $root benches snm.sp]]
    set deck [read $channel]
    close $channel
    set kept {}
    set skip 0
    foreach line [split $deck \n] {
        if {[regexp {^\+} $line] && $skip} continue
        set skip [expr {[regexp {^(xcore|xdrv|vsae)} $line] || [regexp {^x\S*\s.*\sbitcell_probe\s*$} $line]}]
        if {$skip || [regexp {^\.include} $line]} continue
        lappend kept $line
    }
    set deck [join $kept \n]
    set cells "vwl wl 0 0.3\n.param vdd=1.2\n"
    foreach {out in threshold} [list ql qlin $left_threshold qr qrin $right_threshold] {
        append cells "b$out $out 0 v='$low + (1.2 - $low)*0.5*(1 - tanh($gain*(v($in) - $threshold)))'\n"
    }
    return [regsub {\n\.tran} $deck "\n$cells.tran"]
}

# Run a case in ngspice; return its printed figures
proc snm_run {deck} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] snm_test[pid]]
    file mkdir $folder
    set channel [open [file join $folder case.sp] w]
    puts $channel $deck
    close $channel
    # Run inside the case folder, where the deck writes its curves
    set here [pwd]
    cd $folder
    catch {exec ngspice -b case.sp 2>@1} log
    cd $here
    file delete -force $folder
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    if {![dict exists $figures rsnm_vdd_mv]} {error "snm case printed no figures: [string range $log end-300 end]"}
    return $figures
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

set even [snm_run [snm_case 0.6 0.6 200]]
check "square of steep inverters is half the supply" {within [dict get $even rsnm_low_mv] 575 600} 1
check "both levels agree without a wordline" {
    expr {abs([dict get $even rsnm_low_mv] - [dict get $even rsnm_vdd_mv]) < 1}
} 1
check "gain of equal levels is one" {format %.3f [dict get $even rsnm_gain]} 1.000

set lopsided [snm_run [snm_case 0.5 0.7 200]]
check "smaller lobe taken, left threshold low" {within [dict get $lopsided rsnm_low_mv] 475 500} 1
check "larger lobe seen, left threshold low" {within [dict get $lopsided low_lobe_a_mv] 675 700} 1
set swapped [snm_run [snm_case 0.7 0.5 200]]
check "smaller lobe taken, right threshold low" {within [dict get $swapped rsnm_low_mv] 475 500} 1
check "larger lobe moves to the other side" {within [dict get $swapped low_lobe_b_mv] 675 700} 1

# a low level lifted above the other side's threshold leaves one state only
set flat [snm_run [snm_case 0.6 0.6 200 0.7]]
check "collapsed cell has no positive SNM" {expr {[dict get $flat rsnm_low_mv] <= 0}} 1

check "missing bench fails" {
    set saved $root
    set root /nonexistent
    catch {snm_case 0.6 0.6 40} message
    set root $saved
    string match "*couldn't open*" $message
} 1

# bitcell_probe copies of the bench, one for each curve
proc probe_ports {} {
    global root
    set channel [open [file join $root netlist bitcell_probe.spice]]
    set netlist [read $channel]
    close $channel
    if {![regexp -line {^\.subckt bitcell_probe (.*)$} $netlist -> ports]} {error "no bitcell_probe subcircuit"}
    return [string tolower $ports]
}

check "snm deck drives Q of one bitcell_probe and QB of the other, reading the other node" {
    set channel [open [file join $root benches snm.sp]]
    set bench [string tolower [read $channel]]
    close $channel
    set ports [probe_ports]

    # Collect the nodes that ideal sources drive and the nodes written out
    set driven {}
    foreach {all node} [regexp -all -inline -line {^[ev]\S* (\S+) 0 } $bench] {
        lappend driven $node
    }
    set written [join [regexp -all -inline -line {^wrdata .*$} $bench]]

    # Name each copy by the storage node that it drives
    set curves {}
    foreach {all nodes} [regexp -all -inline -line {^x\S* (.*) bitcell_probe\s*$} $bench] {
        set node [dict create]
        foreach port $ports net $nodes {dict set node $port $net}
        set q [dict get $node q]
        set qb [dict get $node qb]
        set reads_qb [expr {$q in $driven && $qb ni $driven && [string match "*v($qb)*" $written]}]
        set reads_q [expr {$qb in $driven && $q ni $driven && [string match "*v($q)*" $written]}]
        lappend curves [expr {$reads_qb ? "q" : $reads_q ? "qb" : "neither"}]
    }
    lsort $curves
} {q qb}
