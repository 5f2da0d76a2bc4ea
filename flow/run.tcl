#!/usr/bin/env tclsh
# Stock flow run of the March C- controller

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root flow figures.tcl]

proc fail {message} {
    puts "flow: FAILED: $message"
    exit 1
}

# Tools and inputs
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set design [file join $root rtl march_bist.sv]
if {![file isfile $design]} {
    fail "no $design"
}

# Fresh work folder
set work [file join $root build flow]
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set log [file join $work flow.log]
file delete $log
set results [file join $work results ihp-sg13g2 march_bist base]
set logs [file join $work logs ihp-sg13g2 march_bist base]

# Flow stages, synthesis to the final report
# The flow's own LVS (make lvs) fails as installed and is not run. Its logs stay in build/flow/, so
# that only progress and figures are printed.
set make [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=3]
foreach stage {synth floorplan place cts route finish} {
    puts "flow: $stage"
    flush stdout
    set started [clock seconds]
    if {[catch {exec {*}$make $stage >>& $log}]} {
        fail "stage $stage stopped, see $log"
    }
    puts "flow: $stage done in [expr {[clock seconds] - $started}] s"
}

# Routed timing at each corner, with only that corner's Liberty loaded
set liberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set env(FLOW_ODB) [file join $results 6_final.odb]
set env(FLOW_SPEF) [file join $results 6_final.spef]
set env(FLOW_SDC) [file join $root flow march_bist.sdc]
foreach {corner file} {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
} {
    puts "flow: timing at $corner"
    flush stdout
    set env(FLOW_CORNER) $corner
    set env(FLOW_LIBERTY) [file join $liberty $file]
    set timing($corner) [file join $work timing_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads 3 -exit flow/corner.tcl >& $timing($corner)}]} {
        fail "timing at $corner stopped, see $timing($corner)"
    }
}

# Figures
if {[catch {figures::summary $timing(slow) $timing(fast) $env(FLOW_SDC) [file join $logs 5_2_route.log]} lines]} {
    fail $lines
}
puts [join $lines \n]
