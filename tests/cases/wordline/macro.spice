* sram16x16 stand-in with known waveforms

.subckt sram16x16 CLK CE WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 TM_NOASSIST VDD VSS
xarr VSS standin_array

* SAE in the reads (cycles 2, 3, 6 and 7) and LOPEN in every cycle
* SAE falls at sae_low and LOPEN rises at lopen_high ns into cycle 3 only. Every other cycle has
* them 2 ns apart, so that a bench reading the wrong cycle is seen.
vsae SAE VSS pwl(0 0 106.5n 0 106.6n {vdd} 130.75n {vdd} 130.85n 0
+ 156.5n 0 156.6n {vdd} {(150 + sae_low - 0.05)*1e-9} {vdd} {(150 + sae_low + 0.05)*1e-9} 0
+ 306.5n 0 306.6n {vdd} 330.75n {vdd} 330.85n 0 356.5n 0 356.6n {vdd} 380.75n {vdd} 380.85n 0)
vlopen LOPEN VSS pwl(0 {vdd} 5.5n {vdd} 5.6n 0 32.75n 0 32.85n {vdd} 55.5n {vdd} 55.6n 0 82.75n 0 82.85n {vdd}
+ 105.5n {vdd} 105.6n 0 132.75n 0 132.85n {vdd}
+ 155.5n {vdd} 155.6n 0 {(150 + lopen_high - 0.05)*1e-9} 0 {(150 + lopen_high + 0.05)*1e-9} {vdd}
+ 205.5n {vdd} 205.6n 0 232.75n 0 232.85n {vdd} 255.5n {vdd} 255.6n 0 282.75n 0 282.85n {vdd}
+ 305.5n {vdd} 305.6n 0 332.75n 0 332.85n {vdd} 355.5n {vdd} 355.6n 0 382.75n 0 382.85n {vdd})

* DOUT0 rises in cycle 2, falls in 3, rises in 6 and falls in 7, access_C ns after CLK
vdout0 DOUT0 VSS pwl(0 0 {(105 + 2)*1e-9} 0 {(105.1 + 2)*1e-9} {vdd}
+ {(155 + access_3)*1e-9} {vdd} {(155.1 + access_3)*1e-9} 0
+ {(305 + access_6)*1e-9} 0 {(305.1 + access_6)*1e-9} {vdd}
+ {(355 + access_7)*1e-9} {vdd} {(355.1 + access_7)*1e-9} 0)

* the other DOUTs follow DOUT0 in even columns and its inverse in odd ones; low_C holds DOUT C low
bdout1 DOUT1 VSS v=(1 - low_1) * ({vdd} - v(DOUT0))
bdout2 DOUT2 VSS v=v(DOUT0)
bdout3 DOUT3 VSS v={vdd} - v(DOUT0)
bdout4 DOUT4 VSS v=v(DOUT0)
bdout5 DOUT5 VSS v={vdd} - v(DOUT0)
bdout6 DOUT6 VSS v=(1 - low_6) * v(DOUT0)
bdout7 DOUT7 VSS v={vdd} - v(DOUT0)
bdout8 DOUT8 VSS v=v(DOUT0)
bdout9 DOUT9 VSS v={vdd} - v(DOUT0)
bdout10 DOUT10 VSS v=v(DOUT0)
bdout11 DOUT11 VSS v={vdd} - v(DOUT0)
bdout12 DOUT12 VSS v=v(DOUT0)
bdout13 DOUT13 VSS v={vdd} - v(DOUT0)
bdout14 DOUT14 VSS v=v(DOUT0)
bdout15 DOUT15 VSS v={vdd} - v(DOUT0)
.ends

* The levels are in mV (read_C in VDD) and named after the cycle that they shape.
.subckt standin_array VSS

* row 0: write in cycle 0, read in 2, TM_NOASSIST in 4 and 7
vwlin0 wlin0 VSS pwl(0 0 6n 0 6.1n {vdd} 30.2n {vdd} 30.3n 0 106n 0 106.1n {vdd} 130.2n {vdd} 130.3n 0
+ 206n 0 206.1n {vdd} 230.2n {vdd} 230.3n 0 356n 0 356.1n {vdd} 380.2n {vdd} 380.3n 0)
vwl0 wl0 VSS pwl(0 0 6.3n 0 6.6n {vdd} 7n {vdd} 7.8n {vdd + alpha_0/1000} 8.3n {vdd + alpha_0/1000}
+ 30.3n {vdd + alpha_0/2000} 31n {-dip_0/1000} 32n 0
+ 106.3n 0 106.6n {vdd} 107.5n {vdd} 109n {read_2*vdd} 130.3n {read_2*vdd} 131n {-dip_2/1000} 132n 0
+ 206.3n 0 206.6n {vdd} 214.5n {vdd} 215n {vdd - sag_4/1000} 215.5n {vdd}
+ 219.5n {vdd} 220n {vdd + peak_4/1000} 220.5n {vdd} 230.3n {vdd} 231n 0
+ 356.3n 0 356.6n {vdd} 356.7n {vdd} 356.85n {vdd - early_7/1000} 357n {vdd}
+ 357.1n {vdd} 357.25n {vdd - opening_7/1000} 357.4n {vdd}
+ 364.5n {vdd} 365n {vdd - sag_7/1000} 365.5n {vdd}
+ 369.5n {vdd} 370n {vdd + peak_7/1000} 370.5n {vdd} 380.3n {vdd} 381n 0)

* row 1: write in cycle 1, read in 3, TM_NOASSIST in 5 and 6
vwlin1 wlin1 VSS pwl(0 0 56n 0 56.1n {vdd} 80.2n {vdd} 80.3n 0 156n 0 156.1n {vdd} 180.2n {vdd} 180.3n 0
+ 256n 0 256.1n {vdd} 280.2n {vdd} 280.3n 0 306n 0 306.1n {vdd} 330.2n {vdd} 330.3n 0)
vwl1 wl1 VSS pwl(0 0 56.3n 0 56.6n {vdd} 57n {vdd} 57.8n {vdd + alpha_1/1000} 58.3n {vdd + alpha_1/1000}
+ 80.3n {vdd + alpha_1/2000} 81n {-dip_1/1000} 82n 0
+ 156.3n 0 156.6n {vdd} 157.5n {vdd} 159n {read_3*vdd} 180.3n {read_3*vdd} 181n {-dip_3/1000} 182n 0
+ 256.3n 0 256.6n {vdd} 264.5n {vdd} 265n {vdd - sag_5/1000} 265.5n {vdd}
+ 269.5n {vdd} 270n {vdd + peak_5/1000} 270.5n {vdd} 280.3n {vdd} 281n 0
+ 306.3n 0 306.6n {vdd} 314.5n {vdd} 315n {vdd - sag_6/1000} 315.5n {vdd}
+ 319.5n {vdd} 320n {vdd + peak_6/1000} 320.5n {vdd} 330.3n {vdd} 331n 0)

* boost nodes, which the bench saves
xmlwd0 VSS standin_driver
xmlwd1 VSS standin_driver

* data of each row and column parity: P (ones in even columns) or its inverse
vd0e d0e VSS pwl(0 0 15n 0 15.1n {vdd} 215n {vdd} 215.1n 0)
vd0o d0o VSS pwl(0 {vdd} 15n {vdd} 15.1n 0 215n 0 215.1n {vdd})
vd1e d1e VSS pwl(0 {vdd} 65n {vdd} 65.1n 0 265n 0 265.1n {vdd})
vd1o d1o VSS pwl(0 0 65n 0 65.1n {vdd} 265n {vdd} 265.1n 0)

* cells
xc0_0 d0e VSS standin_cell
xc0_1 d0o VSS standin_cell
xc0_2 d0e VSS standin_cell
xc0_3 d0o VSS standin_cell
xc0_4 d0e VSS standin_cell
xc0_5 d0o VSS standin_cell
xc0_6 d0e VSS standin_cell
xc0_7 d0o VSS standin_cell
xc0_8 d0e VSS standin_cell
xc0_9 d0o VSS standin_cell
xc0_10 d0e VSS standin_cell
xc0_11 d0o VSS standin_cell
xc0_12 d0e VSS standin_cell
xc0_13 d0o VSS standin_cell
xc0_14 d0e VSS standin_cell
xc0_15 d0o VSS standin_cell
xc1_0 d1e VSS standin_cell
xc1_1 d1o VSS standin_cell
xc1_2 d1e VSS standin_cell
xc1_3 d1o VSS standin_cell
xc1_4 d1e VSS standin_cell
xc1_5 d1o VSS standin_cell
xc1_6 d1e VSS standin_cell
xc1_7 d1o VSS standin_cell
xc1_8 d1e VSS standin_cell
xc1_9 d1o VSS standin_cell
xc1_10 d1e VSS standin_cell
xc1_11 d1o VSS standin_cell
xc1_12 d1e VSS standin_cell
xc1_13 d1o VSS standin_cell
xc1_14 d1e VSS standin_cell
xc1_15 d1o VSS standin_cell
.ends

.subckt standin_driver VSS
rbst bst VSS 1k
.ends

* Q follows its row's data and is inverted from wrong_from to wrong_to. The default window lies
* after the end of the run.
.subckt standin_cell data VSS wrong_from=1u wrong_to=1.1u
vwrong wrong VSS pwl(0 0 {wrong_from} 0 {wrong_from + 0.1e-9} {vdd} {wrong_to} {vdd} {wrong_to + 0.1e-9} 0)
bq q VSS v=abs(v(data) - v(wrong))
.ends

* output load cells
.subckt sg13g2_buf_1 X A VDD VSS
ra A VSS 1meg
rx X VSS 1meg
.ends

.subckt cparasitic PLUS MINUS c=0
c1 PLUS MINUS {c}
.ends
