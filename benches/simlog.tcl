# Icarus logs and parameter files of the logic benches

namespace eval simlog {}

# Return the bench's run folder, made if needed
proc simlog::folder {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {error "SIGNOFF_DIR is not set"}
    set folder [file normalize $env(SIGNOFF_DIR)]
    file mkdir $folder
    return $folder
}

# Run a program with its output in a log, and fail on a non-zero exit
proc simlog::run {what log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        error "$what failed ($message), see $log"
    }
}

proc simlog::read_text {path what} {
    if {![file readable $path]} {error "no $what at $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Return a dict of the named counts in a testbench log
# Every line must be the testbench's own (PREFIX: ...) or a count (name = N), each named count
# must appear exactly once, and the last line must be PREFIX: finished ...
proc simlog::counts {text prefix names} {
    set counts [dict create]
    set last ""
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq ""} continue
        set last $line
        if {[string match "$prefix: *" $line]} continue
        if {![regexp {^(\w+) = (.*)$} $line - name value]} {
            error "unparsed line: $line"
        }
        if {$name ni $names} {error "unexpected figure $name"}
        if {[dict exists $counts $name]} {error "$name is printed twice"}
        if {![regexp {^[0-9]+$} $value]} {error "$name is not a count: $value"}
        dict set counts $name [scan $value %d]
    }
    if {![string match "$prefix: finished *" $last]} {
        error "the simulation did not reach its end"
    }
    foreach name $names {
        if {![dict exists $counts $name]} {error "$name is missing"}
    }
    return $counts
}

# Return a dict of the named defines in an iverilog command file
proc simlog::defines {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line] || [string match "//*" $line]} continue
        if {![regexp {^\+define\+(\w+)=(\S+)$} $line - name value]} {
            error "unparsed line: $line"
        }
        if {[dict exists $values $name]} {error "$name is defined twice"}
        if {![string is double -strict $value]} {error "$name is not a number: $value"}
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {error "$name is missing"}
    }
    return $values
}
