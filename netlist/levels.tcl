#!/usr/bin/env tclsh
# SPICE levels of the array

set here [file dirname [file normalize [info script]]]
set columns 16
set rows 16

proc bus {name count} {
    set nets {}
    for {set index 0} {$index < $count} {incr index} {
        lappend nets $name$index
    }
    return [join $nets " "]
}

proc write_level {name text} {
    global here
    set channel [open [file join $here $name.spice] w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote netlist/$name.spice"
}

set banner "* Typed out by netlist/levels.tcl; edit that script, not this file.\n"
set bitlines "[bus BL $columns] [bus BLB $columns]"

# row: driver and cells
set text "* row: wordline driver and 16 bitcells\n$banner\n"
append text "* The core's leaves are included here, so that the drawn core's schematic is whole.\n"
append text ".include ../build/cells/mlwd.spice\n.include ../build/cells/bitcell.spice\n\n"
append text ".subckt row WLIN WR NA WL $bitlines VDD VSS\n"
append text "xmlwd WLIN WR NA WL VDD VSS mlwd\n\n"
append text "* cells\n"
for {set column 0} {$column < $columns} {incr column} {
    append text "xc$column BL$column BLB$column WL VDD VSS bitcell\n"
}
append text ".ends row\n"
write_level row $text

# core: row 0 and one sense amplifier
set text "* core: row 0 and the sense amplifier of column 0\n$banner\n"
append text ".include row.spice\n.include ../build/cells/sa.spice\n\n"
append text ".subckt core WLIN WR NA WL $bitlines SAE DOUT0 VDD VSS\n"
append text "xrow WLIN WR NA WL $bitlines VDD VSS row\n"
append text "xsa0 SAE BL0 BLB0 DOUT0 VDD VSS sa\n"
append text ".ends core\n"
write_level core $text

# dec4to16: predecode and row gates
set text "* dec4to16: row decoder with wordline-input drivers\n$banner\n"
append text ".subckt dec4to16 A0 A1 A2 A3 WLEN [bus WLIN $rows] VDD VSS\n\n"
append text "* address complements\n"
foreach bit {0 1 2 3} {
    append text "xai$bit A$bit A${bit}B VDD VSS inv_1\n"
}
append text "\n* predecode, one line high for each pair\n"
foreach {prefix low high} {PL A0 A1 PH A2 A3} {
    set index 0
    foreach {first second} [list $low $high ${low}B $high $low ${high}B ${low}B ${high}B] {
        append text "x[string tolower $prefix]$index $first $second $prefix$index VDD VSS nor2_1\n"
        incr index
    }
}
append text "\n* enable wire along 16 rows\n"
append text "xcwlen WLEN VSS cparasitic c=12f\n\n"
append text "* row gates\n"
append text "* The inv_8 sources the whole wordline charge through the driver's TG1.\n"
for {set row 0} {$row < $rows} {incr row} {
    append text "xrn$row PL[expr {$row % 4}] PH[expr {$row / 4}] WLEN WB$row VDD VSS nand3_1\n"
    append text "xrd$row WB$row WLIN$row VDD VSS inv_8\n"
}
append text ".ends dec4to16\n"
write_level dec4to16 $text

# bitcell_probe: the bitcell's devices with the storage nodes as ports, for the snm bench
# The devices are copied from the bitcell's own netlist, so the two cannot differ.
set channel [open [file join $here .. build cells bitcell.spice]]
set cell [read $channel]
close $channel
if {![regexp {\n\.subckt bitcell BL BLB WL VDD VSS\n} $cell]} {error "bitcell netlist has other ports than BL BLB WL VDD VSS"}
set text "* bitcell_probe: the bitcell with Q and QB brought out\n$banner\n"
append text ".subckt bitcell_probe BL BLB WL VDD VSS Q QB\n"
set devices 0
foreach line [split $cell \n] {
    if {[regexp {^XM} $line]} {
        append text "$line\n"
        incr devices
    }
}
if {$devices != 6} {error "bitcell netlist has $devices devices, not 6"}
append text ".ends bitcell_probe\n"
write_level bitcell_probe $text

# array16: rows with their drivers and last decode gates
# Cells sit on VDDA and the wordline side on VDDW, so that a sleep mode can take them apart.
set text "* array16: 16 rows of 16 bitcells, each with its wordline driver and row gates\n$banner\n"
append text ".include ../build/cells/mlwd.spice\n.include ../build/cells/bitcell.spice\n\n"
append text ".subckt array16 [bus PL 4] [bus PH 4] WLEN WR NA $bitlines VDDA VDDW VSS\n"
for {set row 0} {$row < $rows} {incr row} {
    append text "\n* row $row\n"
    append text "xrn$row PL[expr {$row % 4}] PH[expr {$row / 4}] WLEN WB$row VDDW VSS nand3_1\n"
    append text "xrd$row WB$row WLIN$row VDDW VSS inv_8\n"
    append text "xmlwd$row WLIN$row WR NA WL$row VDDW VSS mlwd\n"
    for {set column 0} {$column < $columns} {incr column} {
        append text "xc${row}_$column BL$column BLB$column WL$row VDDA VSS bitcell\n"
    }
}
append text ".ends array16\n"
write_level array16 $text

# columns: precharge, write driver and data latch of every column, amplifiers of the even ones
set even {}
set odd {}
for {set column 0} {$column < $columns} {incr column} {
    lappend [expr {$column % 2 ? "odd" : "even"}] $column
}
set text "* columns: column periphery under the array\n$banner\n"
append text ".include ../build/cells/sa.spice\n\n"
append text ".subckt columns PCH_B WDEN LOPEN SAE [bus DIN $columns]"
foreach column $even {append text " DOUT$column"}
append text " $bitlines VDDP VDD VSS\n"
for {set column 0} {$column < $columns} {incr column} {
    append text "\n* column $column\n"
    append text "xpre$column PCH_B BL$column BLB$column VDDP precharge\n"
    append text "xwd$column WDEN D_L$column BL$column BLB$column VDDP VSS wrdrv\n"
    append text "xlD$column LOPEN DIN$column D_L$column VDD VSS in_latch\n"
    if {$column % 2 == 0} {
        append text "xsa$column SAE BL$column BLB$column DOUT$column VDDP VSS sa\n"
    }
}
append text ".ends columns\n"
write_level columns $text

# sa_top: the odd columns' amplifiers above the array
set text "* sa_top: amplifiers of the odd columns\n$banner\n"
append text ".include ../build/cells/sa.spice\n\n"
append text ".subckt sa_top SAE"
foreach column $odd {append text " BL$column BLB$column"}
foreach column $odd {append text " DOUT$column"}
append text " VDDP VSS\n"
foreach column $odd {
    append text "xsa$column SAE BL$column BLB$column DOUT$column VDDP VSS sa\n"
}
append text ".ends sa_top\n"
write_level sa_top $text

# periphery: control, predecode and the latches of CE, WE and the address
# The latches stay on VDD, because their pass devices take the pins' levels.
set text "* periphery: access timing, predecode and the control latches\n$banner\n"
append text ".include ctrl.spice\n\n"
append text ".subckt periphery CLK CE WE A0 A1 A2 A3 TM_NOASSIST PCH_B LOPEN WLEN WDEN SAE WR NA"
append text " [bus PL 4] [bus PH 4] VDDP VDD VSS\n\n"
append text "* input latches\n"
foreach pin {CE WE A0 A1 A2 A3} {
    append text "xl$pin LOPEN $pin ${pin}_L VDD VSS in_latch\n"
}
append text "\n* timing\n"
append text "xctrl CLK CE_L WE_L TM_NOASSIST PCH_B LOPEN WLEN WDEN SAE WR NA VDDP VSS ctrl\n"
append text "\n* address complements\n"
foreach bit {0 1 2 3} {
    append text "xai$bit A${bit}_L A${bit}B VDDP VSS inv_1\n"
}
append text "\n* predecode, one line high for each pair\n"
foreach {prefix low high} {PL A0 A1 PH A2 A3} {
    set index 0
    foreach {first second} [list ${low}_L ${high}_L ${low}B ${high}_L ${low}_L ${high}B ${low}B ${high}B] {
        append text "x[string tolower $prefix]$index $first $second $prefix$index VDDP VSS nor2_1\n"
        incr index
    }
}
append text ".ends periphery\n"
write_level periphery $text

# macro: the four blocks as drawn
# VDDA, VDDW and VDDP are VDD here; the drawn macro joins them to VDD at straps of their own.
set text "* sram16x16: 16 words of 16 bits\n$banner\n"
append text ".include periphery.spice\n.include array16.spice\n.include columns.spice\n.include sa_top.spice\n\n"
append text ".subckt sram16x16 CLK CE WE A0 A1 A2 A3 [bus DIN $columns] [bus DOUT $columns] TM_NOASSIST VDD VSS\n"
append text "xper CLK CE WE A0 A1 A2 A3 TM_NOASSIST PCH_B LOPEN WLEN WDEN SAE WR NA [bus PL 4] [bus PH 4] VDD VDD VSS periphery\n"
append text "xarr [bus PL 4] [bus PH 4] WLEN WR NA $bitlines VDD VDD VSS array16\n"
append text "xcol PCH_B WDEN LOPEN SAE [bus DIN $columns]"
foreach column $even {append text " DOUT$column"}
append text " $bitlines VDD VDD VSS columns\n"
append text "xsat SAE"
foreach column $odd {append text " BL$column BLB$column"}
foreach column $odd {append text " DOUT$column"}
append text " VDD VSS sa_top\n"
append text ".ends sram16x16\n"
write_level macro $text
