#!/usr/bin/env tclsh
# CPU and wall minutes of a CI run, by bench, check and fault

namespace eval cpu_table {}

# Return the processes of a sampler table as a list of dicts
proc cpu_table::read_table {text} {
    set lines [split [string trim $text] \n]
    set wanted {pid ppid start_s last_s cpu_s command cwd signoff_dir args}
    if {[split [lindex $lines 0] \t] ne $wanted} {error "the sampler table has no header line"}
    set processes {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $wanted]} {error "line $number has [llength $fields] fields, not [llength $wanted]"}
        set process [dict create]
        foreach name $wanted value $fields {dict set process $name $value}
        foreach name {start_s last_s cpu_s} {
            if {![string is double -strict [dict get $process $name]]} {
                error "line $number: $name is not a number: '[dict get $process $name]'"
            }
        }
        if {[dict get $process last_s] < [dict get $process start_s] - 1} {error "line $number ends before it starts"}
        lappend processes $process
    }
    if {![llength $processes]} {error "the sampler table holds no process"}
    return $processes
}

# Return the fault that each of signoff's project copies serves, from the copy's own signoff run
proc cpu_table::copies {processes} {
    set copies {}
    foreach process $processes {
        if {[regexp {/build/signoff/([^/]+)/faults/([^/]+)/run(\s|$)} [dict get $process args] -> config fault]
            && [regexp {^(/var/tmp/signoff-[^/]+)} [dict get $process cwd] -> copy]} {
            dict set copies $copy [list $config $fault]
        }
    }
    return $copies
}

# Return the configuration whose signoff run is a process's nearest ancestor, or ""
proc cpu_table::config_above {process byid} {
    for {set depth 0} {$depth < 20} {incr depth} {
        if {[regexp {signoff run (?:\S*/)?([^/ ]+)\.toml} [dict get $process args] -> config]} {return $config}
        set parent [dict get $process ppid]
        if {![dict exists $byid $parent]} break
        set process [dict get $byid $parent]
    }
    return ""
}

# Return the part of a process: a kind (bench, fault, check, build), a name and a run
proc cpu_table::part {process copies {byid {}}} {
    set place [expr {[dict get $process signoff_dir] ne "" ? [dict get $process signoff_dir] : [dict get $process cwd]}]
    if {[regexp {/build/signoff/([^/]+)/faults/([^/]+)} $place -> config fault]} {
        return [list fault "$config $fault" $fault]
    }
    if {[regexp {^(/var/tmp/signoff-[^/]+)} $place -> copy] && [dict exists $copies $copy]} {
        lassign [dict get $copies $copy] config fault
        return [list fault "$config $fault" $fault]
    }
    if {[regexp {/build/signoff/([^/]+)/spec/([^/]+)/([^/]+)} $place -> config bench corner]} {
        return [list bench "$config $bench" $corner]
    }
    if {[regexp {/build/signoff/([^/.]+)/([^/]+)(/[^/]+)?} $place -> config check item]} {
        return [list check "$config $check" $check$item]
    }
    # A fault given as a command runs no signoff of its own, so only its configuration is known
    if {[regexp {^(/var/tmp/signoff-[^/]+)} $place -> copy]} {
        set config [config_above $process $byid]
        return [list fault [string trim "$config fault run as a command"] $copy]
    }
    return [list build "build and own tests" build]
}

proc cpu_table::get {dictionary default args} {
    return [expr {[dict exists $dictionary {*}$args] ? [dict get $dictionary {*}$args] : $default}]
}

# Sum the processes by part; return a dict of part -> {kind runs cpu wall start end}
proc cpu_table::parts {processes} {
    set copies [copies $processes]
    set byid {}
    foreach process $processes {dict set byid [dict get $process pid] $process}
    set zero [tcl::mathfunc::min {*}[lmap process $processes {dict get $process start_s}]]
    set parts {}
    foreach process $processes {
        lassign [part $process $copies $byid] kind name run
        set start [expr {[dict get $process start_s] - $zero}]
        set end [expr {[dict get $process last_s] - $zero}]
        dict set parts $name kind $kind
        dict set parts $name cpu [expr {[get $parts 0.0 $name cpu] + [dict get $process cpu_s]}]
        set first [get $parts $start $name runs $run start]
        set last [get $parts $end $name runs $run end]
        dict set parts $name runs $run start [expr {min($first, $start)}]
        dict set parts $name runs $run end [expr {max($last, $end)}]
    }
    set result {}
    dict for {name part} $parts {
        set runs [dict get $part runs]
        # A run seen once ends at its start, whatever the fraction of a second it started in
        set walls [lmap {run span} $runs {expr {max(0.0, [dict get $span end] - [dict get $span start])}}]
        set starts [lmap {run span} $runs {dict get $span start}]
        set ends [lmap {run span} $runs {dict get $span end}]
        dict set result $name [dict create kind [dict get $part kind] runs [dict size $runs] cpu [dict get $part cpu] \
            wall [tcl::mathfunc::max {*}$walls] start [tcl::mathfunc::min {*}$starts] end [tcl::mathfunc::max {*}$ends]]
    }
    return $result
}

# Return the table as Markdown, the parts by CPU time, and the chain of the part that ends last
proc cpu_table::markdown {parts} {
    set lines {"| part | kind | runs | CPU min | longest run, min | from, min | to, min |" "|---|---|---|---|---|---|---|"}
    set order [lsort -real -decreasing -index 1 [lmap {name part} $parts {list $name [dict get $part cpu]}]]
    set total 0.0
    set end 0.0
    set last ""
    foreach pair $order {
        set name [lindex $pair 0]
        set part [dict get $parts $name]
        set total [expr {$total + [dict get $part cpu]}]
        if {[dict get $part kind] ne "build" && [dict get $part end] > $end} {
            set end [dict get $part end]
            set last $name
        }
        lappend lines [format "| %s | %s | %d | %.1f | %.1f | %.1f | %.1f |" $name [dict get $part kind] [dict get $part runs] \
            [expr {[dict get $part cpu] / 60.0}] [expr {[dict get $part wall] / 60.0}] \
            [expr {[dict get $part start] / 60.0}] [expr {[dict get $part end] / 60.0}]]
    }
    if {$last eq ""} {error "the sampler table holds no bench, check or fault"}
    set wall [tcl::mathfunc::max {*}[lmap {name part} $parts {dict get $part end}]]
    lappend lines "" [format "%.1f CPU min in %.1f min of wall time; the last bench, check or fault to end was %s, at %.1f min." \
        [expr {$total / 60.0}] [expr {$wall / 60.0}] $last [expr {$end / 60.0}]]
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh .ci/cpu_table.tcl CPU.tsv"
        exit 2
    }
    if {[catch {
        set channel [open [lindex $argv 0]]
        set text [read $channel]
        close $channel
        puts [cpu_table::markdown [cpu_table::parts [cpu_table::read_table $text]]]
    } message]} {
        puts stderr "cpu_table: $message"
        exit 1
    }
}
