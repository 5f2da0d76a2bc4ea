# Array measurement: plan, log parsing and judgement

source [file join $root benches array_plan.tcl]

# Build a log in which every bit reads right
proc clean_log {vdd access_ns split_mv} {
    set lines {}
    foreach measure [array_plan::measures] {
        lassign $measure name kind index column bit
        switch -- $kind {
            sample - hold {lappend lines "$name                 =  [expr {$bit ? $vdd : 0.0}]e+00"}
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

proc figure {text name} {
    return [dict get [array_plan::judge [array_plan::parse $text] 1.2] $name]
}

proc replace_line {text name line} {
    return [regsub -line "^$name\\s+=.*\$" $text $line]
}

check "plan has 65 cycles" {llength [array_plan::cycles]} 65
check "plan compares 512 read bits" {
    llength [lsearch -all -index 1 [array_plan::measures] sample]
} 512
check "plan checks DOUT hold in 17 cycles" {
    expr {[llength [lsearch -all -index 1 [array_plan::measures] hold]] / 16}
} 17
check "checkerboard row 1 starts with one" {array_plan::word 1 0} "1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0"
check "edge of cycle 2" {format %.1f [expr {[array_plan::edge 2] * 1e9}]} 110.0

set log [clean_log 1.2 1.5 200]
check "clean log has no errors" {figure $log errors} 0
check "clean log counts 512 bits" {figure $log bits_checked} 512
check "access in ns" {format %.3f [figure $log t_access_ns]} 1.500
check "split in mV" {format %.1f [figure $log bl_split_mv]} 200.0

# worst access picked wherever it stands
set first [lindex [lsearch -all -inline -index 1 [array_plan::measures] access] 0 0]
set last [lindex [lsearch -all -inline -index 1 [array_plan::measures] access] end 0]
check "slowest access first" {figure [replace_line $log $first "$first = 2.5e-09"] t_access_ns} 2.5
check "slowest access last" {figure [replace_line $log $last "$last = 2.5e-09"] t_access_ns} 2.5
check "fastest access does not win" {format %.3f [figure [replace_line $log $last "$last = 0.5e-09"] t_access_ns]} 1.500

# least split, and a split of the wrong sign (row 0 column 1 holds a one)
check "least split first" {format %.1f [figure [replace_line $log bc16_1 "bc16_1 = 1.11"] bl_split_mv]} 90.0
check "least split last" {format %.1f [figure [replace_line $log bc64_15 "bc64_15 = 1.11"] bl_split_mv]} 90.0
check "split of the wrong sign is negative" {
    format %.1f [figure [replace_line [replace_line $log bt16_1 "bt16_1 = 1.0"] bc16_1 "bc16_1 = 1.2"] bl_split_mv]
} -200.0

# read and hold errors
set bad [replace_line $log d16_0 "d16_0 = 1.2"]
set bad [replace_line $bad d20_3 "d20_3 = 0.0"]
check "two wrong reads counted" {figure $bad errors} 2
check "low sample at 0.55 V counts as zero" {figure [replace_line $log d17_0 "d17_0 = 0.55"] errors} 1
check "lost hold counted apart" {figure [replace_line $log h32_4 "h32_4 = 0.0"] hold_errors} 1
check "lost hold is no read error" {figure [replace_line $log h32_4 "h32_4 = 0.0"] errors} 0
check "failed access counted" {figure [replace_line $log $first "$first = failed"] access_misses} 1

# missing and garbled input
check "missing sample fails" {figure [replace_line $log d16_0 ""] errors} "error: array: no value for d16_0*"
check "garbled sample fails" {figure [replace_line $log d16_0 "d16_0 = 1.2.3"] errors} "error: array: no value for d16_0*"
check "failed sample fails" {figure [replace_line $log d16_0 "d16_0 = failed"] errors} "error: array: measure d16_0 failed"
check "missing bitline level fails" {figure [replace_line $log bc20_2 ""] bl_split_mv} "error: array: no value for bc20_2*"
check "empty log fails" {figure "" errors} "error: array: no value for *"

# post script on files
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] array_post_test[pid]]
file mkdir $folder
check "post without a log fails" {
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.2
    catch {exec tclsh [file join $root benches array_post.tcl] 2>@1} message
    set message
} "*no simulation log*"
set channel [open [file join $folder run.log] w]
puts $channel $log
close $channel
check "post prints the figures" {
    exec tclsh [file join $root benches array_post.tcl]
} "*errors = 0*bits_checked = 512*t_access_ns = 1.5*"
check "post without vdd fails" {
    unset env(SIGNOFF_VDD)
    catch {exec tclsh [file join $root benches array_post.tcl] 2>@1} message
    set message
} "*SIGNOFF_VDD*"
file delete -force $folder
