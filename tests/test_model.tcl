# Real-number model, its block figures and its comparison with the transistors

source [file join $root benches model.tcl]
set cases [file join $root tests cases model]
set work [file join $root build tests model]
file mkdir $work

# Compile a bench with the model and return its "name = value" lines as a dict
proc simulate {name bench args} {
    global root work
    set program [file join $work $name.vvp]
    exec iverilog -g2012 -o $program -I [file join $root tb] {*}$args [file join $root model sram16x16.sv] $bench 2>@1
    set figures [dict create]
    foreach line [split [exec vvp -n $program] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {dict set figures $key $value}
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {error "the bench printed no $name"}
    return [dict get $figures $name]
}

# cell levels
if {[catch {simulate cells [file join $cases cells_tb.sv]} cells]} {set cells [dict create failed $cells]}
check "trip between VDD and VDD + alpha fails without assist" {figure $cells noassist_write} ffdf
check "trip between VDD and VDD + alpha writes with assist" {figure $cells assist_write} ffff
check "disturb below the peak flips with assist" {figure $cells disturb_assist} 0004
check "flipped value stays in the cell" {figure $cells disturb_assist_stored} 0004
check "disturb below the peak flips with TM_NOASSIST" {figure $cells disturb_noassist} 0004
check "disturb between peak and VDD holds with assist" {figure $cells between_assist} 0000
check "disturb between peak and VDD flips with TM_NOASSIST" {figure $cells between_noassist} 0200
check "healthy cells with assist" {figure $cells healthy_assist} a5c3
check "healthy cells with TM_NOASSIST" {figure $cells healthy_noassist} 5a3c

# DOUT through writes and a CE-low cycle
if {[catch {simulate hold [file join $cases hold_tb.sv]} hold]} {set hold [dict create failed $hold]}
check "DOUT unknown before the first read" {figure $hold dout_start} xxxx
check "DOUT after a read" {figure $hold dout_read} 1234
check "DOUT holds through writes and CE low" {figure $hold dout_held} 1234
check "DOUT does not move while it holds" {figure $hold dout_changes} 0
check "next read shows the write" {figure $hold dout_next_read} ffff
check "unknown CE makes DOUT unknown" {figure $hold dout_unknown_enable} xxxx

# wordline levels: VDD 1.2 V, alpha 100 mV, peak 0.95, low 0.25, dip 60 mV
if {[catch {simulate wordline [file join $cases wordline_tb.sv]} wordline]} {set wordline [dict create failed $wordline]}
check "wordline low before T_WL" {figure $wordline write_before_v} 0.0000
check "write boosted to VDD + alpha" {figure $wordline write_held_v} 1.3000
check "write dips at CLK fall" {figure $wordline write_end_v} -0.0600
check "dip ends" {figure $wordline write_after_v} 0.0000
check "write at VDD with TM_NOASSIST" {figure $wordline write_noassist_held_v} 1.2000
check "no dip with TM_NOASSIST" {figure $wordline write_noassist_end_v} 0.0000
check "read starts at the peak" {figure $wordline read_peak_v} 1.1400
check "read lowered to V_low" {figure $wordline read_held_v} 0.3000
check "read dips at CLK fall" {figure $wordline read_end_v} -0.0600
check "read with TM_NOASSIST starts at the peak" {figure $wordline read_noassist_peak_v} 1.1400
check "read with TM_NOASSIST held at VDD" {figure $wordline read_noassist_held_v} 1.2000

# access time: 1.0 + 0.2 + 10 kOhm * 12.3 fF rising, 1.0 + 0.4 + 30 kOhm * 12.3 fF falling
if {[catch {simulate access [file join $root tb model_read_tb.sv] -f [file join $cases access.f]} access]} {
    set access [dict create failed $access]
}
check "rising access composed" {format %.3f [figure $access t_rise_ns]} 1.323
check "falling access composed" {format %.3f [figure $access t_fall_ns]} 1.769
check "every bit rises once" {figure $access rises} 16
check "every bit falls once" {figure $access falls} 16
check "reads return the written words" {figure $access wrong_bits} 0

# the model as it ships: its own figures, not those of access.f
if {[catch {simulate delivered [file join $root tb model_read_tb.sv] -f [file join $cases access.f] \
        -DSRAM_MODEL_DEFAULTS} delivered]} {
    set delivered [dict create failed $delivered]
}
check "rising access as it ships" {format %.3f [figure $delivered t_rise_ns]} 2.499
check "falling access as it ships" {format %.3f [figure $delivered t_fall_ns]} 2.548

# drive from two loads: 60 ps over 30 fF is 2 kOhm, and 12.26 fF of it is taken off
check "drive resistance in kOhm" {format %.3f [lindex [blocks::drive 0.35 0.41 10 40] 1]} 2.000
check "delay at zero load" {format %.4f [lindex [blocks::drive 0.35 0.41 10 40] 0]} 0.3255
check "heavier load must be heavier" {blocks::drive 0.35 0.41 40 10} "error: *not heavier*"
check "heavier load must be slower" {blocks::drive 0.41 0.35 10 40} "error: *not slower*"

# parameters from the two benches, with the worst value first and last
proc parameters {core sa} {
    global cases
    set core [blocks::figures [blocks::read_text [file join $cases $core.log]]]
    set sa [blocks::figures [blocks::read_text [file join $cases $sa.log]]]
    set result {}
    dict for {name value} [blocks::parameters $core $sa 1.2] {lappend result $name [format %.4g $value]}
    return $result
}
set expected "SRAM_VDD 1.2 SRAM_T_SAE_NS 1.25 SRAM_T_SENSE_RISE_NS 0.3255 SRAM_T_SENSE_FALL_NS 0.3632\
 SRAM_R_OUT_RISE_KOHM 2 SRAM_R_OUT_FALL_KOHM 3 SRAM_ALPHA_MV 95.5 SRAM_READ_PEAK_RATIO 1.02\
 SRAM_READ_LOW_RATIO 0.25 SRAM_DIP_MV 70 SRAM_T_WL_NS 0.95"
check "worst values first" {parameters core_first sa} $expected
check "worst values last" {parameters core_last sa} $expected
check "missing core figure fails" {parameters core_missing sa} "error: *printed no t_sae_ns*"
# alpha of rows 0 and 1: the smaller boost is the model's, whichever row prints it
check "smaller alpha of two rows, first" {dict get [parameters core_twice sa] SRAM_ALPHA_MV} 95.5
check "smaller alpha of two rows, last" {dict get [parameters core_twice_swapped sa] SRAM_ALPHA_MV} 95.5
check "garbled core figure fails" {parameters core_garbled sa} "error: *dip_mv = '6l'*"
check "failed sa figure fails" {parameters core_first sa_garbled} "error: *t_sense_fall_heavy_ns = 'failed'*"
check "missing sa load fails" {parameters core_first sa_missing} "error: *printed no c_wire_heavy_ff*"
check "printed names" {lmap name {SRAM_VDD SRAM_T_SAE_NS SRAM_R_OUT_FALL_KOHM} {blocks::printed $name}} \
    "vdd t_sae_ns r_out_fall_kohm"

# log lines that void a run
proc failed {log} {
    global cases
    return [llength [blocks::failed_lines [blocks::read_text [file join $cases $log]]]]
}
check "failed measure voids a run" {failed failed_measure.log} 1
check "short timestep voids a run" {failed timestep.log} 2
check "clean log passes" {failed clean.log} 0

# runnable decks
proc deck {name} {
    global cases
    set folder [file join $cases deck]
    return [split [blocks::deck [file join $folder $name] [file join $folder header.spice] \
        [file join $folder netlist.spice]] \n]
}
check "title first" {lindex [deck top.sp] 0} "deck with nested includes"
check "header and netlist next" {lmap line [lrange [deck top.sp] 1 2] {file tail [string trim [lindex $line 1] \"]}} \
    "header.spice netlist.spice"
check "included files read in" {llength [lsearch -all -regexp [deck top.sp] {^\.subckt (buf|inner) }]} 2
check "subcircuit that only a netlist cell's schematic calls left out" {lsearch -all -regexp [deck top.sp] {^\.subckt row }} ""
check "subcircuit that the netlist calls kept" {
    blocks::reachable {{.subckt used a} {r1 a 0 1k} .ends {.subckt spare a} {r1 a 0 1k} .ends {r2 n 0 1k}} ".subckt top n\nxu n used\n.ends"
} "{.subckt used a} {r1 a 0 1k} .ends {r2 n 0 1k}"
check "subcircuit reached through another kept" {
    blocks::reachable {{.subckt outer a} {xi a inner} .ends {.subckt inner a} {r1 a 0 1k} .ends {x1 n outer}} ""
} "{.subckt outer a} {xi a inner} .ends {.subckt inner a} {r1 a 0 1k} .ends {x1 n outer}"
check "netlist's own cells left out" {lsearch -all -regexp [deck top.sp] {^\.subckt core }} ""
check "probes into an extracted cell joined" {lsearch -inline -all -regexp [deck top.sp] {^\.(ic|save) }} \
    "{.ic v(xcore.xrow_xc0_q)=0} {.save v(xcore.xrow_xmlwd_cutoff) v(xbuf.xinner.n) v(mid)}"
check "one .end, last" {lsearch -all [deck top.sp] .end} [expr {[llength [deck top.sp]] - 2}]
check "missing include fails" {deck lost.sp} "error: *no file for*"
check "missing deck fails" {deck none.sp} "error: *no deck*"

# model against transistors
proc read_log {name source} {
    global cases
    return [model_bench::access [blocks::read_text [file join $cases $name.log]] $source]
}
check "read log" {read_log read transistors} "rise 2.05 fall 2.15"
check "wrong bits fail" {read_log read_wrong transistors} "error: *2 wrong bits*"
check "missing access fails" {read_log read_missing transistors} "error: *printed no t_fall_ns*"
check "garbled access fails" {read_log read_garbled transistors} "error: *not a number*"

proc error_pct {model transistors} {
    return [format %.2f [model_bench::error_pct $model $transistors]]
}
check "error against the transistors" {error_pct {rise 2.0 fall 1.0} {rise 1.0 fall 1.0}} 100.00
check "rising worse" {error_pct {rise 1.3 fall 1.1} {rise 1.0 fall 1.0}} 30.00
check "falling worse" {error_pct {rise 1.1 fall 1.3} {rise 1.0 fall 1.0}} 30.00
check "fast model counts" {error_pct {rise 0.8 fall 1.0} {rise 1.0 fall 1.0}} 20.00
check "rise compared with rise" {error_pct {rise 1.0 fall 2.0} {rise 1.0 fall 2.0}} 0.00
check "missing time fails" {error_pct {rise 1.0} {rise 1.0 fall 1.0}} "error: *no fall time*"
check "garbled time fails" {error_pct {rise 1.0 fall x} {rise 1.0 fall 1.0}} "error: *fall time of 'x'*"
