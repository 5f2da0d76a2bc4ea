# Array measurement: plans, start states, log parsing and judgement

source [file join $root benches array_plan.tcl]
source [file join $root benches array.tcl]

set checker [array_plan::plan checkerboard]
set inverse [array_plan::plan inverse]

# Build a log of one half in which every bit reads right
proc clean_log {plan vdd access_ns split_mv} {
    set lines {"Doing analysis at TEMP = 25.000000 and TNOM = 25.000000"}
    foreach measure [array_plan::measures $plan] {
        lassign $measure name kind index column bit
        switch -- $kind {
            sample - preread - hold {lappend lines "$name                 =  [expr {$bit ? $vdd : 0.0}]e+00"}
            access {lappend lines "$name                 =  [expr {$access_ns * 1e-9}] targ=  1e-06 trig=  1e-06"}
            split {
                set suffix [string range $name 2 end]
                set low [expr {$vdd - $split_mv * 1e-3}]
                lappend lines "bt$suffix = [expr {$bit ? $vdd : $low}]"
                lappend lines "bc$suffix = [expr {$bit ? $low : $vdd}]"
            }
        }
    }
    return [join $lines \n]
}

proc figure {checker_log inverse_log name} {
    global checker inverse
    return [dict get [array_bench::figures [list $checker $inverse] [list $checker_log $inverse_log] 1.2] $name]
}

proc replace_line {text name line} {
    return [regsub -line "^$name\\s+=.*\$" $text $line]
}

proc count {plan kind} {
    return [llength [lsearch -all -index 1 [array_plan::measures $plan] $kind]]
}

# plans
check "each half has 34 cycles" {list [llength [dict get $checker cycles]] [llength [dict get $inverse cycles]]} "34 34"
check "each half compares 256 pattern bits" {list [count $checker sample] [count $inverse sample]} "256 256"
check "each half reads row 15 first" {list [count $checker preread] [dict get [lindex [dict get $inverse cycles] 0] row]} "16 15"
check "each half checks DOUT hold 272 times" {list [count $checker hold] [count $inverse hold]} "272 272"
check "each half times 240 changing bits" {list [count $checker access] [count $inverse access]} "240 240"
check "every write flips its cell" {list [array_plan::flips $checker] [array_plan::flips $inverse]} "256 256"
check "checkerboard half starts from the inverse" {dict get $checker start 1} "0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1"
check "inverse half starts from the checkerboard" {dict get $inverse start 1} "1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0"
check "pre-read holds row 15's start word" {
    dict get [lindex [dict get $checker cycles] 0] data
} [array_plan::word 15 1]
check "edge of cycle 2" {format %.1f [expr {[array_plan::edge 2] * 1e9}]} 110.0
check "unknown half fails" {array_plan::plan diagonal} "error: array: no half named diagonal"

# start states in the decks
proc deck_of {plan} {
    return "title\n[join [array_plan::ic_lines $plan] \n]\n.end\n"
}
check "start state of a written deck holds" {array_plan::check_start $checker [deck_of $checker]} ""
check "committed checkerboard deck holds its start state" {
    array_plan::check_start $checker [blocks::read_text [file join $root benches array_checkerboard.sp]]
} ""
check "committed inverse deck holds its start state" {
    array_plan::check_start $inverse [blocks::read_text [file join $root benches array_inverse.sp]]
} ""
check "deck of the other half fails" {array_plan::check_start $checker [deck_of $inverse]} \
    "error: array: the checkerboard deck starts xm.xarr.xc0_0.q at 0, not at vdd"
check "deck without .ic fails" {array_plan::check_start $checker "title\n.tran 1n 10n\n.end\n"} \
    "error: array: the checkerboard deck sets no start value for *"
check "deck missing one cell fails" {
    array_plan::check_start $checker [string map {"v(xm.xarr.xc7_3.qb)" "v(xm.xarr.xc7_3.q_unused)"} [deck_of $checker]]
} "error: array: the checkerboard deck sets no start value for xm.xarr.xc7_3.qb"

# clean halves
set checker_log [clean_log $checker 1.2 1.5 200]
set inverse_log [clean_log $inverse 1.2 1.5 200]
check "clean halves have no errors" {figure $checker_log $inverse_log errors} 0
check "clean halves count 512 pattern bits" {figure $checker_log $inverse_log bits_checked} 512
check "clean halves count 32 pre-read bits" {figure $checker_log $inverse_log preread_bits} 32
check "clean halves count 544 hold checks" {figure $checker_log $inverse_log hold_checked} 544
check "clean halves flip 512 cells" {figure $checker_log $inverse_log flips} 512
check "access in ns" {format %.3f [figure $checker_log $inverse_log t_access_ns]} 1.500
check "split in mV" {format %.1f [figure $checker_log $inverse_log bl_split_mv]} 200.0

# worst access and split, from either half
set first [lindex [lsearch -all -inline -index 1 [array_plan::measures $checker] access] 0 0]
set last [lindex [lsearch -all -inline -index 1 [array_plan::measures $inverse] access] end 0]
check "slowest access in the first half" {
    figure [replace_line $checker_log $first "$first = 2.5e-09"] $inverse_log t_access_ns
} 2.5
check "slowest access in the second half" {
    figure $checker_log [replace_line $inverse_log $last "$last = 2.5e-09"] t_access_ns
} 2.5
check "fastest access does not win" {
    format %.3f [figure $checker_log [replace_line $inverse_log $last "$last = 0.5e-09"] t_access_ns]
} 1.500
check "least split in the first half" {
    format %.1f [figure [replace_line $checker_log bc17_1 "bc17_1 = 1.11"] $inverse_log bl_split_mv]
} 90.0
check "least split in the second half" {
    format %.1f [figure $checker_log [replace_line $inverse_log bc32_15 "bc32_15 = 1.11"] bl_split_mv]
} 90.0
check "split of the wrong sign is negative" {
    format %.1f [figure [replace_line [replace_line $checker_log bt17_1 "bt17_1 = 1.0"] bc17_1 "bc17_1 = 1.2"] \
        $inverse_log bl_split_mv]
} -200.0

# read and hold errors
set bad [replace_line $checker_log d17_0 "d17_0 = 1.2"]
set bad [replace_line $bad d20_2 "d20_2 = 0.0"]
check "two wrong reads counted" {figure $bad $inverse_log errors} 2
check "low sample at 0.55 V counts as zero" {figure $checker_log [replace_line $inverse_log d18_1 "d18_1 = 0.55"] errors} 1
check "wrong pre-read counted as an error" {figure $checker_log [replace_line $inverse_log d0_0 "d0_0 = 0.0"] errors} 1
check "lost hold counted apart" {figure [replace_line $checker_log h5_5 "h5_5 = 0.0"] $inverse_log hold_errors} 1
check "lost hold is no read error" {figure [replace_line $checker_log h5_5 "h5_5 = 0.0"] $inverse_log errors} 0
check "failed access counted" {figure [replace_line $checker_log $first "$first = failed"] $inverse_log access_misses} 1

# too little judged
check "plan without a start state fails" {
    array_bench::figures [list [dict remove $checker start] $inverse] [list $checker_log $inverse_log] 1.2
} "error: array: the checkerboard plan sets no start state*"
check "one half alone fails" {
    array_plan::join_halves [list [array_plan::judge $checker [array_plan::parse $checker_log] 1.2]]
} "error: array: only 256 pattern bits were judged, not 512"
check "the same half twice fails on its flips" {
    array_plan::join_halves [lrepeat 2 [dict replace [array_plan::judge $checker [array_plan::parse $checker_log] 1.2] flips 0]]
} "error: array: 0 writes flip their cell, not 512"

# missing and garbled input
check "missing sample fails" {figure [replace_line $checker_log d17_0 ""] $inverse_log errors} "error: array: no value for d17_0*"
check "garbled sample fails" {figure $checker_log [replace_line $inverse_log d17_0 "d17_0 = 1.2.3"] errors} "error: array: no value for d17_0*"
check "failed sample fails" {figure [replace_line $checker_log d17_0 "d17_0 = failed"] $inverse_log errors} "error: array: measure d17_0 failed*"
check "missing bitline level fails" {figure $checker_log [replace_line $inverse_log bc20_2 ""] bl_split_mv} "error: array: no value for bc20_2*"
check "empty log fails" {figure "" $inverse_log errors} "error: array: no value for *"

# the command, with a stand-in ngspice that prints the clean logs
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] array_test[pid]]
file mkdir $folder/bin $folder/run
foreach half {checkerboard inverse} text [list $checker_log $inverse_log] {
    set channel [open $folder/$half.log w]
    puts $channel $text
    close $channel
}
set channel [open $folder/bin/ngspice w]
puts $channel "#!/bin/sh\ncat \"$folder/\$(basename \"\$2\" .sp).log\""
close $channel
file attributes $folder/bin/ngspice -permissions 0755
set channel [open $folder/netlist.spice w]
puts $channel ".subckt sram16x16 a b\nr1 a b 1k\n.ends\n.subckt sg13g2_buf_1 x a vdd vss\nr1 x a 1k\n.ends"
close $channel
set channel [open $folder/header.spice w]
puts $channel "* header"
close $channel

proc command {} {
    global env root folder
    set saved $env(PATH)
    set env(PATH) $folder/bin:$saved
    set status [catch {exec tclsh [file join $root benches array.tcl] 2>@1} output]
    set env(PATH) $saved
    return $output
}
foreach {name value} [list SIGNOFF_DIR $folder/run SIGNOFF_HEADER $folder/header.spice \
        SIGNOFF_NETLIST $folder/netlist.spice SIGNOFF_VDD 1.2 SIGNOFF_CORNER tt] {
    set env($name) $value
}
check "command prints the joined figures" {command} "*errors = 0\nbits_checked = 512\n*hold_checked = 544\n*flips = 512\nt_access_ns = 1.5\nbl_split_mv = 200"
check "command runs both halves" {lsort [glob -tails -directory $folder/run *.sp]} "checkerboard.sp inverse.sp"
set channel [open $folder/inverse.log w]
puts $channel "Doing analysis at TEMP = 25.000000 and TNOM = 25.000000"
close $channel
check "command fails when a half leaves no figures" {command} "*array: no value for d0_0 in the inverse log*"
file delete $folder/inverse.log
check "command fails when a half stops" {command} "*ngspice stopped on inverse*"
unset env(SIGNOFF_VDD)
check "command without vdd fails" {command} "*SIGNOFF_VDD is not set*"
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {unset env($name)}
file delete -force $folder
