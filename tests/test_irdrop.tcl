# IR drop deck on made-up macros of known resistances and current pulses

source [file join $root benches irdrop.tcl]

# Run the deck on a case without its cell states; return its figures
# ngspice stops at an initial state on a node that the netlist lacks, and a made-up macro has
# no bitcells.
proc irdrop_case {name} {
    global root
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irdrop_test[pid]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root tests cases irdrop $name.spice] [file join $folder sram16x16_rc.spice]
    set channel [open [file join $root benches irdrop.sp]]
    set lines {}
    set skip 0
    foreach line [split [read $channel] \n] {
        if {[string match ".ic *" $line] || ($skip && [string match "+*" $line])} {
            set skip 1
            continue
        }
        set skip 0
        lappend lines $line
    }
    close $channel
    set deck [file join $folder irdrop.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set failed [catch {irdrop::simulate $folder $deck} result]
    file delete -force $folder
    if {$failed} {error $result}
    return $result
}

proc worst {figures part} {
    return [list [dict get $figures ${part}_node] [format %.2f [dict get $figures drop_${part}_mv]]]
}

# A case that stops leaves its checks failing
if {[catch {irdrop_case far_left} left]} {
    puts "far_left: $left"
    set left {}
}
check "left driver worst, its own drop" {worst $left driver} {driver14 8.00}
check "bottom amplifier worst, later in the list" {worst $left amplifier} {sa9 6.00}
check "left ring corner worst" {worst $left ring} {ring_left 2.00}

if {[catch {irdrop_case far_right} right]} {
    puts "far_right: $right"
    set right {}
}
check "right driver worst, early pulse on the left left out" {worst $right driver} {driver15 8.00}
check "amplifier worst earlier in the list" {worst $right amplifier} {sa2 6.00}
check "right ring corner worst" {worst $right ring} {ring_right 2.00}

check "missing probe fails" {irdrop_case missing} \
    "error: the deck printed no drop_driver_mv (irdrop: only 19 of 20 probes measured)"
check "missing netlist fails" {irdrop::simulate /nonexistent} "error: no sram16x16_rc.spice in /nonexistent"

# figures as the deck prints them
set printed "drop_driver_mv = 8.0\ndriver_node = driver14\ndrop_amplifier_mv = 6.0\namplifier_node = sa9
drop_ring_mv = 2.0\nring_node = ring_left"
check "printed figures read" {dict get [irdrop::parse $printed] drop_amplifier_mv} 6.0
check "garbled drop fails" {
    irdrop::parse [string map {"= 6.0" "= 6.0.1"} $printed]
} "error: drop_amplifier_mv is not a number: 6.0.1"
check "empty drop fails" {
    irdrop::parse [string map {"drop_driver_mv = 8.0" "drop_driver_mv = "} $printed]
} "error: drop_driver_mv is not a number: "
check "unmeasured group fails" {
    irdrop::parse [string map {"driver_node = driver14" "driver_node = none"} $printed]
} "error: driver_node is not a probe: none"
check "empty log fails" {irdrop::parse ""} "error: the deck printed no drop_driver_mv"
