#!/usr/bin/env tclsh
# Figures of two runs side by side

namespace eval tolerance {
    # How far a figure may move from today's options, first match wins
    variable rules {
        errors          exact
        *_errors        exact
        *_bits          exact
        bits_checked    exact
        hold_checked    exact
        flips           exact
        access_misses   exact
        noassist_dev_mv {absolute 0.5}
        *               {relative 1.0}
    }
}

# Return a dict of name -> list of values from the "name = value" lines of a bench log
proc tolerance::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - name value]} {
            if {![string is double -strict $value]} {error "figure $name is not a number: $value"}
            dict lappend figures $name $value
        }
    }
    return $figures
}

# Return one figure's values in both runs, which must hold as many of them
proc tolerance::pair {reference other name} {
    foreach run {reference other} {
        if {![dict exists [set $run] $name]} {error "figure $name is missing from the $run run"}
    }
    set before [dict get $reference $name]
    set after [dict get $other $name]
    if {[llength $before] != [llength $after]} {
        error "figure $name has [llength $before] values in the reference run and [llength $after] in the other"
    }
    return [list $before $after]
}

# Largest relative change of each named figure, in percent of the reference value
proc tolerance::compare {reference other names} {
    set result {}
    foreach name $names {
        lassign [pair $reference $other $name] before after
        set worst 0.0
        foreach a $before b $after {
            if {$a == 0} {error "figure $name is zero in the reference run"}
            set change [expr {abs(double($b) - $a) / abs(double($a)) * 100.0}]
            if {$change > $worst} {set worst $change}
        }
        lappend result $name $before $after $worst
    }
    return $result
}

proc tolerance::rule {name} {
    variable rules
    foreach {pattern rule} $rules {
        if {[string match $pattern $name]} {return $rule}
    }
    error "no tolerance for $name"
}

# Judge every figure of two runs against its rule; return name, before, after, change, rule and verdict
proc tolerance::judge {reference other} {
    set names [lsort -unique [concat [dict keys $reference] [dict keys $other]]]
    if {![llength $names]} {error "neither run printed a figure"}
    set result {}
    foreach name $names {
        lassign [pair $reference $other $name] before after
        set rule [rule $name]
        set worst 0.0
        foreach a $before b $after {
            switch -- [lindex $rule 0] {
                exact {set change [expr {abs(double($b) - $a)}]}
                absolute {set change [expr {abs(double($b) - $a)}]}
                relative {
                    if {$a == 0} {
                        set change [expr {$b == 0 ? 0.0 : "Inf"}]
                    } else {
                        set change [expr {abs(double($b) - $a) / abs(double($a)) * 100.0}]
                    }
                }
            }
            if {$change > $worst} {set worst $change}
        }
        set bound [expr {[lindex $rule 0] eq "exact" ? 0.0 : [lindex $rule 1]}]
        lappend result [list $name $before $after $worst $rule [expr {$worst <= $bound}]]
    }
    return $result
}

proc tolerance::read_log {path} {
    if {![file readable $path]} {error "no bench log at $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [figures $text]
}

# Copy a deck into a folder with its includes kept reachable, its own .options lines left out
# unless asked to keep them, and each line of a list of pairs replaced by the other
proc tolerance::copy_deck {deck folder {keep_options 0} {replace {}}} {
    if {![file readable $deck]} {error "no deck at $deck"}
    file mkdir $folder
    set up [string repeat ../ [llength [file split $folder]]]
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set found {}
    foreach line $lines {
        if {!$keep_options && [regexp -nocase {^\s*\.options\M} $line]} continue
        if {[regexp -nocase {^(\s*\.include\s+)\.\./(\S+)$} $line -> head path]} {
            set line "$head$up$path"
        }
        if {[dict exists $replace $line]} {
            lappend found $line
            set line [dict get $replace $line]
        }
        lappend kept $line
    }
    foreach line [dict keys $replace] {
        if {$line ni $found} {error "[file tail $deck] has no line '$line'"}
    }
    set channel [open [file join $folder [file tail $deck]] w]
    puts -nonewline $channel [join $kept \n]
    close $channel
}

# Copy decks with their own .options lines left out, so that they run at the shared options
proc tolerance::shared_decks {folder decks} {
    foreach deck $decks {
        copy_deck $deck $folder
    }
}

# Markdown rows of one bench at one corner, and whether every figure is within its rule
proc tolerance::rows {bench corner judged} {
    set lines {}
    set within 1
    foreach row $judged {
        lassign $row name before after worst rule ok
        if {!$ok} {set within 0}
        set unit [expr {[lindex $rule 0] eq "relative" ? "%" : ""}]
        set bound [expr {[lindex $rule 0] eq "exact" ? "equal" : "[lindex $rule 1]$unit"}]
        set shown [expr {[llength $before] > 4 ? "[llength $before] values" : [join $before ", "]}]
        set moved [expr {[llength $after] > 4 ? "[llength $after] values" : [join $after ", "]}]
        lappend lines [format "| %s | %s | %s | %s | %s | %.3g%s | %s | %s |" $bench $corner $name $shown $moved \
            $worst $unit $bound [expr {$ok ? "within" : "OUTSIDE"}]]
    }
    return [list $lines $within]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[lindex $argv 0] eq "decks"} {
        if {[catch {tolerance::shared_decks [lindex $argv 1] [lrange $argv 2 end]} message]} {
            puts stderr "tolerance: $message"
            exit 1
        }
        exit 0
    }
    if {[lindex $argv 0] eq "variant"} {
        # tolerance.tcl variant DECK FOLDER LINE NEW_LINE ...: a copy with those lines replaced
        if {[catch {tolerance::copy_deck [lindex $argv 1] [lindex $argv 2] 1 [lrange $argv 3 end]} message]} {
            puts stderr "tolerance: $message"
            exit 1
        }
        exit 0
    }
    if {[lindex $argv 0] eq "pairs"} {
        # tolerance.tcl pairs SIM_FOLDER SUFFIX BENCH ...: each BENCH against BENCH_SUFFIX at every run
        lassign $argv - sim suffix
        set all_within 1
        puts "| bench | corner | figure | shared options | own options | change | allowed | verdict |"
        puts "|---|---|---|---|---|---|---|---|"
        if {[catch {
            foreach bench [lrange $argv 3 end] {
                set corners [glob -nocomplain -tails -directory [file join $sim spec $bench] *]
                if {![llength $corners]} {error "no runs of $bench under $sim"}
                foreach corner [lsort $corners] {
                    set logs {}
                    foreach name [list ${bench}_$suffix $bench] {
                        set folder [file join $sim spec $name $corner]
                        set log [file join $folder command.log]
                        if {![file exists $log]} {set log [file join $folder run.log]}
                        lappend logs [tolerance::read_log $log]
                    }
                    lassign [tolerance::rows $bench $corner [tolerance::judge {*}$logs]] lines within
                    puts [join $lines \n]
                    if {!$within} {set all_within 0}
                }
            }
        } message]} {
            puts stderr "tolerance: $message"
            exit 1
        }
        puts ""
        puts [expr {$all_within ? "every figure within its tolerance" : "some figures OUTSIDE their tolerance"}]
        exit [expr {!$all_within}]
    }
    if {[llength $argv] < 3} {
        puts stderr "usage: tolerance.tcl REFERENCE.log OTHER.log NAME ..."
        exit 2
    }
    lassign $argv reference other
    if {[catch {
        set rows [tolerance::compare [tolerance::read_log $reference] [tolerance::read_log $other] \
            [lrange $argv 2 end]]
    } message]} {
        puts stderr "tolerance: $message"
        exit 1
    }
    puts "tolerance: reference $reference"
    puts "tolerance: other     $other"
    foreach {name before after worst} $rows {
        puts [format "%-16s %-40s %-40s %6.2f %%" $name $before $after $worst]
    }
}
