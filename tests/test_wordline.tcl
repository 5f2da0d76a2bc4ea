# Wordline bench on a stand-in macro of known waveforms

set wordline_cases [file join $root tests cases wordline]

# Levels of the stand-in when a case changes none
set wordline_levels {
    alpha_0 80 alpha_1 110 read_2 0.42 read_3 0.38 dip_0 60 dip_1 70 dip_2 80 dip_3 90
    sag_4 0 sag_5 0 sag_6 0 sag_7 0 peak_4 0 peak_5 0 peak_6 0 peak_7 0 early_7 0 opening_7 0
    access_3 2 access_6 2.5 access_7 1.5 sae_low 31 lopen_high 32.2 low_1 0 low_6 0
}

# Figures of the bench and how often each is printed
set wordline_figures {
    alpha_mv 2 read_low_ratio 2 dip_mv 4 noassist_dev_mv 4 sae_lopen_ns 1 t_access_ns 3
    assist_errors 1 noassist_errors 1 boost_end_mv 2 read_errors 1 read_bits 1
}

proc wordline_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc wordline_standin {} {
    global wordline_cases
    return [wordline_file [file join $wordline_cases macro.spice]]
}

# Invert one cell's Q from one time to another
proc wordline_wrong_cell {text cell from to} {
    set count [regsub -line "^($cell \\S+ \\S+ standin_cell)\$" $text "\\1 wrong_from=$from wrong_to=$to" text]
    if {$count != 1} {error "no stand-in cell $cell"}
    return $text
}

# Return the wordline deck on the stand-in, with the levels changed from the defaults
proc wordline_deck {levels {macro ""}} {
    global root wordline_levels
    if {$macro eq ""} {set macro [wordline_standin]}
    set deck [wordline_file [file join $root benches wordline.sp]]

    # Drop the macro, the kit and the cell states
    # The .ic lines go too, so that a cell missing from the stand-in reaches the bench's cell count
    # rather than stopping ngspice at its initial condition.
    set kept {}
    set skip 0
    foreach line [split $deck \n] {
        if {[regexp {^\+} $line] && $skip} continue
        set skip [regexp -nocase {^\.(include|lib|ic)\M} $line]
        if {!$skip} {lappend kept $line}
    }

    # Put the levels and the stand-in below the title
    set params ".param vdd=1.2\n"
    dict for {name value} [dict merge $wordline_levels $levels] {
        append params ".param $name=$value\n"
    }
    return [join [linsert $kept 1 $params$macro] \n]
}

# Run a deck in ngspice in a folder of its own; return the log
proc wordline_log {deck} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] wordline_test[pid]]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder case.sp] w]
    puts $channel $deck
    close $channel

    # Run inside the folder, where the deck writes its wordlines
    set here [pwd]
    cd $folder
    catch {exec ngspice -b case.sp 2>@1} log
    cd $here
    file delete -force $folder
    return $log
}

# Return the figures of a log, each name with its values in printed order
proc wordline_results {log} {
    global wordline_figures
    set problems {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\M|failed!$|no such vector|not available|timestep too small|aborted|non-existent node} $line]
            && $line ni $problems} {
            lappend problems $line
        }
    }
    if {[llength $problems]} {error "wordline: ngspice: [join $problems {; }]"}

    set results {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {dict lappend results $name [string trim $value]}
    }
    dict for {name count} $wordline_figures {
        set values [expr {[dict exists $results $name] ? [dict get $results $name] : {}}]
        if {[llength $values] != $count} {error "wordline: $name printed [llength $values] times, not $count"}
        foreach value $values {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "wordline: $name is not a number: {$value}"
            }
        }
    }
    return $results
}

# Run a case; return its figures
proc wordline_run {levels {macro ""}} {
    return [wordline_results [wordline_log [wordline_deck $levels $macro]]]
}

# Format every value of one figure
proc wordline_values {results name pattern} {
    set formatted {}
    foreach value [dict get $results $name] {lappend formatted [format $pattern $value]}
    return $formatted
}

check "stand-in has the macro's ports" {
    set pattern {(?n)^\.subckt sram16x16 (.*)$}
    regexp $pattern [wordline_file [file join $root netlist macro.spice]] -> macro_ports
    regexp $pattern [wordline_standin] -> standin_ports
    expr {[string toupper [join $macro_ports]] eq [string toupper [join $standin_ports]]}
} 1

# Run the default levels, row 1 boosted more
check "boost of rows 0 and 1, row 1 higher" {wordline_values [wordline_run {}] alpha_mv %.0f} "80 110"
check "read level of rows 0 and 1" {wordline_values [wordline_run {}] read_low_ratio %.3f} "0.420 0.380"
check "dips in cycles 0 to 3" {wordline_values [wordline_run {}] dip_mv %.0f} "60 70 80 90"
check "flat wordline with TM_NOASSIST" {wordline_values [wordline_run {}] noassist_dev_mv %.1f} "0.0 0.0 0.0 0.0"
check "SAE low to LOPEN high" {wordline_values [wordline_run {}] sae_lopen_ns %.2f} 1.20
check "access in cycles 3, 6 and 7" {wordline_values [wordline_run {}] t_access_ns %.2f} "2.00 2.50 1.50"
check "no wrong cells" {
    set results [wordline_run {}]
    list [dict get $results assist_errors] [dict get $results noassist_errors]
} "0 0"

# The stand-in's boost sags linearly to half of alpha as WLIN falls, so 1 ns before WLIN's
# half-crossing 0.524 of alpha is left
check "late boost of rows 0 and 1" {wordline_values [wordline_run {}] boost_end_mv %.1f} "41.9 57.6"
check "every DOUT bit read right" {
    set results [wordline_run {}]
    list [dict get $results read_errors] [dict get $results read_bits]
} "0 64"
check "DOUT1 held low is wrong in the reads of P" {dict get [wordline_run {low_1 1}] read_errors} 2
check "DOUT6 held low is wrong in the reads of the inverse" {dict get [wordline_run {low_6 1}] read_errors} 2

# Run the levels the other way round, row 0 boosted more and LOPEN high before SAE low
set swapped {
    alpha_0 125 alpha_1 65 read_2 0.35 read_3 0.45 dip_0 90 dip_1 80 dip_2 70 dip_3 60
    access_3 3.1 access_6 1.2 access_7 2.4 sae_low 31.5 lopen_high 31.1
}
check "boost of rows 0 and 1, row 0 higher" {wordline_values [wordline_run $swapped] alpha_mv %.0f} "125 65"
check "read level swapped" {wordline_values [wordline_run $swapped] read_low_ratio %.3f} "0.350 0.450"
check "dips swapped" {wordline_values [wordline_run $swapped] dip_mv %.0f} "90 80 70 60"
check "LOPEN high before SAE low is negative" {wordline_values [wordline_run $swapped] sae_lopen_ns %.2f} -0.40
check "access swapped" {wordline_values [wordline_run $swapped] t_access_ns %.2f} "3.10 1.20 2.40"
check "late boost swapped" {wordline_values [wordline_run $swapped] boost_end_mv %.1f} "65.5 34.1"

# Run each distance from VDD with TM_NOASSIST set
check "dip on row 0 in cycle 4" {wordline_values [wordline_run {sag_4 20}] noassist_dev_mv %.0f} "20 0 0 0"
check "dip on row 1 in cycle 6" {wordline_values [wordline_run {sag_6 25}] noassist_dev_mv %.0f} "0 0 25 0"
check "row 1 above VDD in cycle 5" {wordline_values [wordline_run {peak_5 35}] noassist_dev_mv %.0f} "0 35 0 0"
check "larger of dip and rise, either first" {
    wordline_values [wordline_run {sag_4 30 peak_4 12 sag_6 8 peak_6 22}] noassist_dev_mv %.0f
} "30 0 22 0"
check "dip before the window does not count" {
    wordline_values [wordline_run {early_7 150 sag_7 10}] noassist_dev_mv %.0f
} "0 0 0 10"
check "dip just after the window opens counts" {
    wordline_values [wordline_run {early_7 150 opening_7 40}] noassist_dev_mv %.0f
} "0 0 0 40"

# Run a wrong cell in an assisted cycle and one in a TM_NOASSIST cycle
check "wrong cell in cycle 3 is an assist error" {
    set results [wordline_run {} [wordline_wrong_cell [wordline_standin] xc0_5 195n 205n]]
    list [dict get $results assist_errors] [dict get $results noassist_errors]
} "1 0"
check "wrong cell in cycle 5 is a TM_NOASSIST error" {
    set results [wordline_run {} [wordline_wrong_cell [wordline_standin] xc1_10 295n 305n]]
    list [dict get $results assist_errors] [dict get $results noassist_errors]
} "0 1"

# Run missing probes and failed measures
check "missing wl1 fails" {
    wordline_run {} [regsub -all {\mwl1\M} [wordline_standin] wl_1]
} "error: wordline: ngspice: *xm.xarr.wl1*"
check "WLIN1 that never rises fails" {
    wordline_run {} [regsub -line {^(vwlin1 wlin1 VSS) pwl\(.*\n(\+.*)} [wordline_standin] {\1 0}]
} "error: wordline: ngspice: *w_wlin_1*"
check "DOUT0 that never falls in cycle 7 fails" {wordline_run {access_7 100}} "error: wordline: ngspice: *a_dout_7*"

check "missing cell fails" {
    wordline_run {} [regsub -line {^xc1_7 } [wordline_standin] {xc1_7x }]
} "error: wordline: ngspice: *xc1_7.q*"

# Read garbled logs
check "missing figure fails" {
    wordline_results [regsub -line {^t_access_ns = .*\n} [wordline_log [wordline_deck {}]] ""]
} "error: wordline: t_access_ns printed 2 times, not 3"
check "nan figure fails" {
    wordline_results [regsub -line {^dip_mv = 70$} [wordline_log [wordline_deck {}]] "dip_mv = nan"]
} "error: wordline: dip_mv is not a number: {nan}"
check "empty figure fails" {
    wordline_results [regsub -line {^alpha_mv = 110$} [wordline_log [wordline_deck {}]] "alpha_mv = "]
} "error: wordline: alpha_mv is not a number: {}"
check "missing late boost fails" {
    wordline_results [regsub -line {^boost_end_mv = .*\n} [wordline_log [wordline_deck {}]] ""]
} "error: wordline: boost_end_mv printed 1 times, not 2"
check "read count missing when a sample is lost" {
    wordline_results [regsub -line {^read_bits = .*\n} [wordline_log [wordline_deck {}]] ""]
} "error: wordline: read_bits printed 0 times, not 1"
check "empty log fails" {wordline_results ""} "error: wordline: alpha_mv printed 0 times, not 2"
