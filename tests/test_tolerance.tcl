# Tolerance comparison of two bench runs

source [file join $root benches blocks.tcl]
source [file join $root benches tolerance.tcl]
set cases [file join $root tests cases tolerance]

proc changes {other} {
    global cases
    set reference [tolerance::read_log [file join $cases reference.log]]
    set rows [tolerance::compare $reference [tolerance::read_log [file join $cases $other.log]] \
        {alpha_mv dip_mv t_access_ns}]
    set result {}
    foreach {name before after worst} $rows {lappend result $name [format %.2f $worst]}
    return $result
}

check "larger change first" {changes larger_first} "alpha_mv 1.00 dip_mv 4.00 t_access_ns 1.00"
check "larger change second" {changes larger_second} "alpha_mv 1.00 dip_mv 4.00 t_access_ns 1.00"
check "a doubled figure is 100 %" {changes doubled} "alpha_mv 100.00 dip_mv 0.00 t_access_ns 0.00"
check "missing figure fails" {changes missing} "error: *t_access_ns is missing*"
check "garbled figure fails" {changes garbled} "error: *not a number*"
check "fewer values fail" {changes short} "error: *dip_mv has 2 values*"
check "missing log fails" {changes no_such_run} "error: *no bench log*"

# stated tolerances of the macro benches
proc verdicts {reference other} {
    set result {}
    foreach row [tolerance::judge [tolerance::figures $reference] [tolerance::figures $other]] {
        lassign $row name before after worst rule ok
        lappend result $name [format %.2f $worst] $ok
    }
    return $result
}
check "time within 1 %" {verdicts "t_access_ns = 2.00" "t_access_ns = 2.019"} "t_access_ns 0.95 1"
check "time outside 1 %" {verdicts "t_access_ns = 2.00" "t_access_ns = 2.021"} "t_access_ns 1.05 0"
check "worst split change first" {verdicts "bl_split_mv = 700\nbl_split_mv = 1200" "bl_split_mv = 714\nbl_split_mv = 1201"} "bl_split_mv 2.00 0"
check "worst split change second" {verdicts "bl_split_mv = 700\nbl_split_mv = 1200" "bl_split_mv = 701\nbl_split_mv = 1224"} "bl_split_mv 2.00 0"
check "TM_NOASSIST within 0.5 mV" {verdicts "noassist_dev_mv = 2.0" "noassist_dev_mv = 2.45"} "noassist_dev_mv 0.45 1"
check "TM_NOASSIST outside 0.5 mV" {verdicts "noassist_dev_mv = 2.0" "noassist_dev_mv = 1.4"} "noassist_dev_mv 0.60 0"
check "an error count must not move" {verdicts "errors = 0" "errors = 1"} "errors 1.00 0"
check "a bit count must not move" {verdicts "read_bits = 64" "read_bits = 64"} "read_bits 0.00 1"
check "a figure of one run alone fails" {verdicts "alpha_mv = 95\ndip_mv = 60" "alpha_mv = 95"} "error: figure dip_mv is missing from the other run"
check "garbled figure of the other run fails" {verdicts "alpha_mv = 95" "alpha_mv = 9S"} "error: figure alpha_mv is not a number: 9S"
check "no figures fail" {verdicts "" ""} "error: neither run printed a figure"
check "rows mark the figure outside" {
    lindex [tolerance::rows array tt [tolerance::judge {t_access_ns 2.0} {t_access_ns 2.1}]] 0 0
} "| array | tt | t_access_ns | 2.0 | 2.1 | 5% | 1.0% | OUTSIDE |"

# shared decks: own options left out, includes kept reachable
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tolerance_test[pid]]
file mkdir $folder/benches
set channel [open $folder/benches/deck.sp w]
puts $channel "title\n.include ../netlist/macro.spice\n.options reltol=5e-4\n.tran 1n 10n\n.end"
close $channel
check "shared deck drops its own options" {
    tolerance::shared_decks $folder/out/shared [list $folder/benches/deck.sp]
    blocks::read_text $folder/out/shared/deck.sp
} "title\n.include [string repeat ../ [llength [file split $folder/out/shared]]]netlist/macro.spice\n.tran 1n 10n\n.end\n"
check "missing deck fails" {tolerance::shared_decks $folder/out [list $folder/benches/none.sp]} "error: no deck at *none.sp"
file delete -force $folder

# finer variant of a deck: listed lines replaced, a line not found fails
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tolerance_variant[pid]]
file mkdir $folder
set channel [open $folder/deck.sp w]
puts $channel "title\n.options reltol=5e-4\n.tran 10p 6n 0 50p\ndc vu 0 1 0.006\n.end"
close $channel
check "variant replaces the listed lines and keeps the options" {
    tolerance::copy_deck $folder/deck.sp $folder/fine 1 {{.tran 10p 6n 0 50p} {.tran 10p 6n} {dc vu 0 1 0.006} {dc vu 0 1 0.002}}
    blocks::read_text $folder/fine/deck.sp
} "title\n.options reltol=5e-4\n.tran 10p 6n\ndc vu 0 1 0.002\n.end\n"
check "variant of a line the deck lacks fails" {
    tolerance::copy_deck $folder/deck.sp $folder/fine 1 {{dc vu 0 1 0.005} {dc vu 0 1 0.002}}
} "error: deck.sp has no line 'dc vu 0 1 0.005'"
file delete -force $folder
