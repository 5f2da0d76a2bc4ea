# Flow report reading

namespace eval figures {}

proc figures::read_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Slack in ns, finite and within reach of the period
proc figures::slack {text} {
    if {![string is double -strict $text] || abs($text) > 1e3} {
        error "unreadable slack '$text'"
    }
    return [expr {double($text)}]
}

# Period and worst setup and hold slack of one corner's timing log, with every port timed
proc figures::corner {path corner} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^(corner|untimed_ports|period_ns|worst_setup_ns|worst_hold_ns)(?:\s+(.*))?$} [string trim $line] -> key value]} {
            continue
        }
        if {[dict exists $found $key]} {
            error "$key given twice in $path"
        }
        dict set found $key $value
    }
    foreach key {corner untimed_ports period_ns worst_setup_ns worst_hold_ns} {
        if {![dict exists $found $key]} {
            error "no $key in $path"
        }
    }
    if {[dict get $found corner] ne $corner} {
        error "$path is timed at corner '[dict get $found corner]', not $corner"
    }
    set untimed [dict get $found untimed_ports]
    if {![string is digit -strict $untimed]} {
        error "unreadable count of untimed ports '$untimed' in $path"
    }
    if {$untimed > 0} {
        error "$untimed port checks have no timed path in $path"
    }
    set period [dict get $found period_ns]
    if {![string is double -strict $period] || $period <= 0} {
        error "unreadable period '$period' in $path"
    }
    return [dict create period [expr {double($period)}] \
        setup [slack [dict get $found worst_setup_ns]] \
        hold [slack [dict get $found worst_hold_ns]]]
}

# Violations left by the detailed router: the count after the last iteration of its last run
proc figures::route_violations {path} {
    set count ""
    set complete 0
    foreach line [split [read_text $path] \n] {
        if {[string match "*Number of violations*" $line]} {
            if {![regexp {Number of violations = (\d+)\.$} [string trim $line] -> count]} {
                error "unreadable violation count in $path: [string trim $line]"
            }
        }
        if {[string match "*Start detail routing.*" $line]} {
            set complete 0
        }
        if {[string match "*Complete detail routing.*" $line]} {
            set complete 1
        }
    }
    if {$count eq ""} {
        error "no violation count in $path"
    }
    if {!$complete} {
        error "detailed routing did not complete in $path"
    }
    return [scan $count %d]
}

# Derate in percent: the smaller of the early and the late margin in the SDC
proc figures::derate_pct {path} {
    set factors {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {![string match "set_timing_derate*" $line]} {
            continue
        }
        if {![regexp {^set_timing_derate\s+-(early|late)\s+(\S+)$} $line -> side factor]
                || ![string is double -strict $factor]} {
            error "unreadable derate in $path: $line"
        }
        dict set factors $side $factor
    }
    foreach side {early late} {
        if {![dict exists $factors $side]} {
            error "no $side derate in $path"
        }
    }
    set percent [expr {min(1.0 - [dict get $factors early], [dict get $factors late] - 1.0) * 100.0}]
    return [expr {round($percent * 1000) / 1000.0}]
}

# Slack rounded down to 0.1 ps, so that no negative slack prints as zero
proc figures::round_down {value} {
    return [format %.4f [expr {floor($value * 1e4 + 1e-6) / 1e4}]]
}

# The bench's lines, one figure each
proc figures::summary {slow_log fast_log sdc route_log} {
    set slow [corner $slow_log slow]
    set fast [corner $fast_log fast]
    set period [dict get $slow period]
    if {$period != [dict get $fast period]} {
        error "slow and fast are timed at periods of $period and [dict get $fast period] ns"
    }
    set lines [list "period_ns = [format %g $period]" "derate_pct = [format %g [derate_pct $sdc]]"]
    foreach {name timing} [list slow $slow fast $fast] {
        lappend lines "setup_${name}_ns = [round_down [dict get $timing setup]]"
        lappend lines "hold_${name}_ns = [round_down [dict get $timing hold]]"
    }
    lappend lines "route_violations = [route_violations $route_log]"
    return $lines
}
