# Icarus logs and parameter files of the logic benches

source [file join $root benches simlog.tcl]
set cases [file join $root tests cases simlog]

proc march_counts {name} {
    global cases
    set text [simlog::read_text [file join $cases $name.log] "simulation log"]
    return [simlog::counts $text march_tb {fails_assist fails_noassist bench_failures}]
}

proc reset_counts {name} {
    global cases
    set text [simlog::read_text [file join $cases $name.log] "simulation log"]
    return [simlog::counts $text reset_tb {x_outputs}]
}

proc parameters {name} {
    global cases
    set text [simlog::read_text [file join $cases $name.f] "parameter file"]
    return [simlog::defines $text {SRAM_VDD SRAM_ALPHA_MV SRAM_READ_PEAK_RATIO}]
}

# March C- bench log
check "march counts" {march_counts march_good} "fails_assist 2 fails_noassist 7 bench_failures 13"
check "march counts in another order" {
    dict get [march_counts march_reordered] fails_assist
} 2
check "missing count fails" {march_counts march_missing} "error: bench_failures is missing"
check "unknown count fails" {march_counts march_unknown} "error: fails_assist is not a count: x"
check "fractional count fails" {march_counts march_fraction} "error: fails_noassist is not a count: 7.5"
check "doubled count fails" {march_counts march_doubled} "error: fails_assist is printed twice"
check "spent cycle budget fails" {march_counts march_budget} "error: the simulation did not reach its end"
check "cut log fails" {march_counts march_cut} "error: the simulation did not reach its end"
check "stray line fails" {march_counts march_stray} "error: unparsed line: FATAL:*"
check "unexpected figure fails" {march_counts march_unexpected} "error: unexpected figure total_cases"
check "empty log fails" {march_counts empty} "error: the simulation did not reach its end"
check "missing log fails" {march_counts no_such_run} "error: no simulation log at *"

# Reset test log
check "reset count" {reset_counts reset_good} "x_outputs 4"
check "negative count fails" {reset_counts reset_negative} "error: x_outputs is not a count: -1"
check "other bench's end fails" {reset_counts reset_other_bench} "error: unparsed line: march_tb: finished*"

# Parameter file
check "parameters" {parameters params_good} "SRAM_VDD 1.2 SRAM_ALPHA_MV 96.31 SRAM_READ_PEAK_RATIO 1.004"
check "missing parameter fails" {parameters params_missing} "error: SRAM_ALPHA_MV is missing"
check "garbled parameter fails" {parameters params_garbled} "error: SRAM_ALPHA_MV is not a number: 96,31"
check "doubled parameter fails" {parameters params_doubled} "error: SRAM_VDD is defined twice"
check "stray option fails" {parameters params_stray} "error: unparsed line: +incdir+model"
check "missing parameter file fails" {parameters no_such_run} "error: no parameter file at *"
