# Tolerance comparison of two bench runs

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
