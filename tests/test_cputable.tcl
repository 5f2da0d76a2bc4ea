# CPU table of a CI run: attribution, sums and worst picks

source [file join $root benches blocks.tcl]

source [file join $root .ci cpu_table.tcl]
set cases [file join $root tests cases cputable]
set base [blocks::read_text [file join $cases run.tsv]]

proc parts_of {text} {
    return [cpu_table::parts [cpu_table::read_table $text]]
}

proc field {text part name} {
    set value [dict get [parts_of $text] $part $name]
    if {[string is integer -strict $value] || ![string is double -strict $value]} {return $value}
    return [format %.1f $value]
}

check "bench CPU summed over its runs" {field $base "sram16x16 array" cpu} 1780.0
check "bench runs counted by corner" {field $base "sram16x16 array" runs} 2
check "longest run is the slower corner" {field $base "sram16x16 array" wall} 1200.0
check "command bench gets its children" {field $base "sram16x16 model" cpu} 290.0
check "command run spans its children" {field $base "sram16x16 model" wall} 300.0
check "check of a configuration" {field $base "macro drc" kind} check
check "fault's copy build goes to the fault" {field $base "sram16x16 sa_inputs_crossed" cpu} 682.0
check "fault's span from its build to its end" {field $base "sram16x16 sa_inputs_crossed" end} 2400.0
check "extraction runs counted by cell" {field $base "sram16x16 cells" runs} 2
check "extraction's longest run is one cell's" {field $base "sram16x16 cells" wall} 30.0
check "run seen once has no negative length" {
    field [string map {"1050.00\t1110\t40.0" "1050.60\t1050\t0.2"} $base] "macro drc" wall
} 0.0
check "command fault named by its configuration" {field $base "sram16x16 fault run as a command" cpu} 2.0
check "project build apart" {field $base "build and own tests" cpu} 54.0
check "times from the first start" {field $base "sram16x16 array" start} 100.0

# worst picks in both orders
set swapped [string map {"1100.00\t1700\t590.0" "1100.00\t2300\t1190.0X" "1100.00\t2300\t1190.0\t" "1100.00\t1700\t590.0\t"} $base]
set swapped [string map {"1190.0X" "1190.0"} $swapped]
check "longest run found when listed first" {field $swapped "sram16x16 array" wall} 1200.0
check "longest run sums the same" {field $swapped "sram16x16 array" cpu} 1780.0
check "last part to end named" {cpu_table::markdown [parts_of $base]} "*last bench, check or fault to end was sram16x16 sa_inputs_crossed, at 40.0 min*"
set late [string map {"1100.00\t2300\t1190.0" "1100.00\t3600\t1190.0"} $base]
check "last part to end when the array ends last" {cpu_table::markdown [parts_of $late]} "*to end was sram16x16 array, at 43.3 min*"
check "table sorted by CPU" {lindex [split [cpu_table::markdown [parts_of $base]] \n] 2} "| sram16x16 array | bench | 2 | 29.7 | 20.0 | 1.7 | 21.7 |"
check "total CPU and wall" {lindex [split [cpu_table::markdown [parts_of $base]] \n] end} "47.7 CPU min in 60.0 min of wall time*"

# missing and garbled input
check "empty table fails" {parts_of ""} "error: the sampler table has no header line"
check "header alone fails" {parts_of [lindex [split $base \n] 0]} "error: the sampler table holds no process"
check "garbled CPU time fails" {parts_of [string map {"\t590.0\t" "\t59O.0\t"} $base]} "error: line 4: cpu_s is not a number*"
check "short line fails" {parts_of [string map {"\tklayout\t" "\t"} $base]} "error: line 8 has 8 fields, not 9"
check "table of the build alone fails" {
    cpu_table::markdown [parts_of [join [lrange [split $base \n] 0 2] \n]]
} "error: the sampler table holds no bench, check or fault"
