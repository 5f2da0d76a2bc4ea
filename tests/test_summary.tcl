# Short table of the macro: known answers, worst picks and broken logs

source [file join $root benches summary.tcl]
set log [blocks::read_text [file join $root tests cases summary wordline.log]]
set limits [summary::limits "[blocks::read_text [file join $root signoff sram16x16.limits.toml]]\n[blocks::read_text [file join $root signoff sram16x16.toml]]"]

proc value {text label} {
    global limits
    foreach row [summary::rows [blocks::figures $text] $limits] {
        if {[lindex $row 0] eq $label} {return [lrange $row 1 2]}
    }
    error "no line $label"
}

proc replace_line {text name old new} {
    return [regsub -line "^$name = $old\$" $text "$name = $new"]
}

check "read errors of 64 bits" {value $log "DOUT bits read wrong"} {{0 of 64} {at most 0}}
check "cell errors of both modes" {value [replace_line $log noassist_errors 0 2] "cells wrong after the accesses"} {2 {at most 0}}
check "slowest access in the middle" {value $log "access time, CLK to DOUT (ns)"} {2.61 {at most 5}}
check "slowest access first" {value [replace_line $log t_access_ns 2.58 3.2] "access time, CLK to DOUT (ns)"} {3.2 {at most 5}}
check "slowest access last" {value [replace_line $log t_access_ns 2.55 3.3] "access time, CLK to DOUT (ns)"} {3.3 {at most 5}}
check "alpha range" {value $log "write boost alpha (mV)"} {{95.2 to 97.4} {50 to 150}}
check "alpha range in the other order" {
    value [replace_line [replace_line $log alpha_mv 95.2 99.9] alpha_mv 97.4 51.5] "write boost alpha (mV)"
} {{51.5 to 99.9} {50 to 150}}
check "higher read level second" {value $log "read level over VDD"} {0.234 {at most 0.5}}
check "higher read level first" {value [replace_line $log read_low_ratio 0.221 0.41] "read level over VDD"} {0.41 {at most 0.5}}
check "dip range" {value $log "hold dip (mV)"} {{60.1 to 70.3} {20 to 200}}
check "largest TM_NOASSIST distance" {value $log "distance from VDD with TM_NOASSIST (mV)"} {2.9 {at most 30}}
check "table has a line a figure" {llength [split [string trim [summary::table [summary::rows [blocks::figures $log] $limits]]] \n]} 9

# missing and garbled input
check "missing read count fails" {value [replace_line $log read_bits 64 ""] "DOUT bits read wrong"} "error: the wordline bench printed read_bits = '', not a number"
check "no read bits fails" {value [regsub -line {^read_bits.*$} $log ""] "DOUT bits read wrong"} "error: the wordline bench printed no read_bits"
check "garbled access fails" {value [replace_line $log t_access_ns 2.58 2.5.8] "access time, CLK to DOUT (ns)"} "error: the wordline bench printed t_access_ns = '2.5.8', not a number"
check "missing dip fails" {value [regsub -all -line {^dip_mv.*$} $log ""] "hold dip (mV)"} "error: the wordline bench printed no dip_mv"
check "empty log fails" {value "" "hold dip (mV)"} "error: the wordline bench printed no read_bits"
check "unknown limit row fails" {summary::limit_text {} alpha} "error: the limits hold no row alpha"
check "garbled limit fails" {summary::limits "\[\[spec\]\]\nname = \"alpha\"\nmin = 5O\n"} "error: the limit min of alpha is not a number: 5O"
