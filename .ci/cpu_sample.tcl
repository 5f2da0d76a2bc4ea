#!/usr/bin/env tclsh
# CPU sampler of a CI run

# Every second, the processes that work in the project or in signoff's copies of it are read from
# /proc, with their CPU time so far. A process that lives under a second may be missed, so short
# runs are undercounted by up to a second each. The sampler writes its table every ten seconds, and
# once more and stops when OUT.tsv.stop appears.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh .ci/cpu_sample.tcl PROJECT_ROOT OUT.tsv"
    exit 2
}
lassign $argv root out
set root [file normalize $root]
set ticks 100.0
set boot 0
set channel [open /proc/stat]
foreach line [split [read $channel] \n] {
    if {[regexp {^btime (\d+)} $line -> boot]} break
}
close $channel
if {!$boot} {
    puts stderr "cpu_sample: no btime in /proc/stat"
    exit 1
}

proc read_file {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# Return where a process works: its SIGNOFF_DIR, else its folder
proc place {pid} {
    set folder [file readlink /proc/$pid/cwd]
    foreach entry [split [read_file /proc/$pid/environ] \0] {
        if {[string match SIGNOFF_DIR=* $entry]} {
            return [list $folder [string range $entry 12 end]]
        }
    }
    return [list $folder ""]
}

proc watched {folder} {
    global root
    return [expr {[string match $root/* $folder] || $folder eq $root || [string match /var/tmp/signoff-* $folder]}]
}

# Write every process seen so far, replacing the file whole
proc dump {} {
    global seen out
    set channel [open $out.part w]
    puts $channel "pid\tppid\tstart_s\tlast_s\tcpu_s\tcommand\tcwd\tsignoff_dir\targs"
    foreach key [lsort [array names seen]] {
        puts $channel [join $seen($key) \t]
    }
    close $channel
    file rename -force $out.part $out
}

set self [pid]
set count 0
while 1 {
    set now [clock seconds]
    foreach path [glob -nocomplain -directory /proc {[0-9]*}] {
        set pid [file tail $path]
        if {$pid == $self} continue
        if {[catch {
            set stat [read_file $path/stat]
            set close [string last ")" $stat]
            set command [string range $stat [expr {[string first "(" $stat] + 1}] [expr {$close - 1}]]
            set fields [split [string trim [string range $stat [expr {$close + 1}] end]] " "]
            set ppid [lindex $fields 1]
            set cpu [expr {([lindex $fields 11] + [lindex $fields 12]) / $ticks}]
            set start [expr {$boot + [lindex $fields 19] / $ticks}]
            set key $pid.[lindex $fields 19]
            if {[info exists ignored($key)]} {error skip}
            if {![info exists seen($key)]} {
                lassign [place $pid] folder dir
                if {![watched $folder] && ![watched $dir]} {
                    set ignored($key) 1
                    error skip
                }
                set words [string map {\0 " " \t " " \n " "} [read_file $path/cmdline]]
                set seen($key) [list $pid $ppid [format %.2f $start] $now $cpu $command $folder $dir [string range $words 0 300]]
            } else {
                lset seen($key) 3 $now
                lset seen($key) 4 $cpu
            }
        }]} {
            continue
        }
    }
    if {[file exists $out.stop]} {
        dump
        file delete $out.stop
        exit 0
    }
    if {[incr count] % 10 == 0} {dump}
    after 1000
}
