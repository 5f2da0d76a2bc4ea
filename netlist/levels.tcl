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

# macro: all blocks
set text "* sram16x16: 16 words of 16 bits\n$banner\n"
append text ".include ctrl.spice\n.include dec4to16.spice\n.include core.spice\n\n"
append text ".subckt sram16x16 CLK CE WE A0 A1 A2 A3 [bus DIN $columns] [bus DOUT $columns] TM_NOASSIST VDD VSS\n\n"
append text "* input latches\n"
foreach pin {CE WE A0 A1 A2 A3} {
    append text "xl$pin LOPEN $pin ${pin}_L VDD VSS in_latch\n"
}
for {set column 0} {$column < $columns} {incr column} {
    append text "xlD$column LOPEN DIN$column D_L$column VDD VSS in_latch\n"
}
append text "\n* timing and decode\n"
append text "xctrl CLK CE_L WE_L TM_NOASSIST PCH_B LOPEN WLEN WDEN SAE WR NA VDD VSS ctrl\n"
append text "xdec A0_L A1_L A2_L A3_L WLEN [bus WLIN $rows] VDD VSS dec4to16\n\n"
append text "* control wires across 16 columns\n"
foreach {net load} {PCH_B 15f WDEN 15f SAE 15f LOPEN 15f WR 10f NA 10f} {
    append text "xcw$net $net VSS cparasitic c=$load\n"
}
append text "\n* rows, row 0 in the core\n"
append text "xcore WLIN0 WR NA WL0 $bitlines SAE DOUT0 VDD VSS core\n"
for {set row 1} {$row < $rows} {incr row} {
    append text "xrow$row WLIN$row WR NA WL$row $bitlines VDD VSS row\n"
}
append text "\n* wordline wire over 16 cells, rows 1 to 15\n"
append text "* Row 0's wire is in the drawn core's extraction.\n"
for {set row 1} {$row < $rows} {incr row} {
    append text "xcwl$row WL$row VSS cparasitic c=6f\n"
}
append text "\n* columns\n"
for {set column 0} {$column < $columns} {incr column} {
    append text "xpre$column PCH_B BL$column BLB$column VDD precharge\n"
    append text "xwd$column WDEN D_L$column BL$column BLB$column VDD VSS wrdrv\n"
    if {$column > 0} {
        append text "xsa$column SAE BL$column BLB$column DOUT$column VDD VSS sa\n"
    }
}
append text "\n* bitline wire along 16 rows\n"
for {set column 0} {$column < $columns} {incr column} {
    append text "xcbl$column BL$column VSS cparasitic c=4f\n"
    append text "xcblb$column BLB$column VSS cparasitic c=4f\n"
}
append text ".ends sram16x16\n"
write_level macro $text
