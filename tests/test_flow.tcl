# Flow figures: timing logs, router log and derate

source [file join $root flow figures.tcl]
set cases [file join $root tests cases flow]

proc flow_case {name} {
    global cases
    return [file join $cases $name]
}

proc flow_summary {slow fast sdc route} {
    return [join [figures::summary [flow_case $slow] [flow_case $fast] [flow_case $sdc] [flow_case $route]] "; "]
}

# whole summary, known answer
check "summary of the routed run" {flow_summary timing_slow.log timing_fast.log derate_5.sdc route_real.log} \
    "period_ns = 50; derate_pct = 5; setup_slow_ns = 37.8366; hold_slow_ns = 0.3766; setup_fast_ns = 39.0936; hold_fast_ns = 0.1560; route_violations = 0"
check "corners swapped fail" {flow_summary timing_fast.log timing_slow.log derate_5.sdc route_real.log} \
    "error: *timed at corner 'fast', not slow"
check "corners at different periods fail" {flow_summary timing_slow.log timing_fast_40ns.log derate_5.sdc route_real.log} \
    "error: *periods of 50.0 and 40.0 ns"

# one corner
check "slow corner" {figures::corner [flow_case timing_slow.log] slow} \
    "period 50.0 setup 37.836664650131524 hold 0.3766206619838198"
check "hold listed before setup" {figures::corner [flow_case timing_fast.log] fast} \
    "period 50.0 setup 39.09363254880901 hold 0.15607565681628663"
check "negative slack keeps its sign" {figures::corner [flow_case timing_negative.log] slow} \
    "period 50.0 setup -4.2e-5 hold -0.2503"
check "small negative slack rounds away from zero" {figures::round_down -4.2e-05} "-0.0001"
check "positive slack rounds down" {figures::round_down 0.15607565681628663} "0.1560"
check "unconstrained design fails" {figures::corner [flow_case timing_unconstrained.log] slow} \
    "error: unreadable slack '1.0000000150474662e+30'"
check "missing hold fails" {figures::corner [flow_case timing_truncated.log] slow} "error: no worst_hold_ns in *"
check "garbled slack fails" {figures::corner [flow_case timing_garbled.log] slow} "error: unreadable slack *"
check "figure given twice fails" {figures::corner [flow_case timing_twice.log] slow} "error: worst_setup_ns given twice in *"
check "untimed port fails" {figures::corner [flow_case timing_untimed.log] slow} "error: 2 port checks have no timed path in *"
check "blank untimed count fails" {figures::corner [flow_case timing_untimed_blank.log] slow} "error: unreadable count of untimed ports '' in *"
check "missing timing log fails" {figures::corner [flow_case no_such.log] slow} "error: no report *"

# router log
check "last count of the routed run" {figures::route_violations [flow_case route_real.log]} 0
check "last count, not the least" {figures::route_violations [flow_case route_last_three.log]} 3
check "last run after antenna repair" {figures::route_violations [flow_case route_rerun.log]} 0
check "unfinished second run fails" {figures::route_violations [flow_case route_rerun_unfinished.log]} \
    "error: detailed routing did not complete in *"
check "unfinished routing fails" {figures::route_violations [flow_case route_unfinished.log]} \
    "error: detailed routing did not complete in *"
check "garbled count fails" {figures::route_violations [flow_case route_garbled.log]} \
    "error: unreadable violation count in *"
check "log without a count fails" {figures::route_violations [flow_case route_no_count.log]} \
    "error: no violation count in *"
check "missing router log fails" {figures::route_violations [flow_case no_such.log]} "error: no report *"

# derate
check "derate of 5 %" {figures::derate_pct [flow_case derate_5.sdc]} 5.0
check "smaller early margin" {figures::derate_pct [flow_case derate_early_3.sdc]} 3.0
check "smaller late margin" {figures::derate_pct [flow_case derate_late_3.sdc]} 3.0
check "late derate alone fails" {figures::derate_pct [flow_case derate_late_only.sdc]} "error: no early derate in *"
check "garbled derate fails" {figures::derate_pct [flow_case derate_garbled.sdc]} "error: unreadable derate in *"
check "the project SDC" {figures::derate_pct [file join $root flow march_bist.sdc]} 5.0
