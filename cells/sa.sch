v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=SAE}
C {ipin.sym} -400 -30 0 0 {name=p2 lab=BL}
C {ipin.sym} -400 0 0 0 {name=p3 lab=BLB}
C {opin.sym} -360 30 0 0 {name=p4 lab=DOUT}
C {iopin.sym} -400 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 90 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNT l=0.13u w=1.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
T {tail switch, weak on purpose so the input pair stays in saturation longer and the latch adds less offset} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 280 0 0 {name=MNIL l=0.4u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 250 0 1 {name=l5 lab=PL}
C {lab_pin.sym} -220 280 0 0 {name=l6 lab=BL}
C {lab_pin.sym} -180 310 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} -180 280 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=MNIR l=0.4u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l9 lab=PR}
C {lab_pin.sym} 180 280 0 0 {name=l10 lab=BLB}
C {lab_pin.sym} 220 310 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 220 280 0 1 {name=l12 lab=VSS}
T {input pair, 1.8 um2 for 4.1 mV of VT offset, L 0.4 um because the dL term does not shrink with area} 260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 160 0 0 {name=MNLL l=0.3u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 130 0 1 {name=l13 lab=OUTL}
C {lab_pin.sym} -220 160 0 0 {name=l14 lab=OUTR}
C {lab_pin.sym} -180 190 0 1 {name=l15 lab=PL}
C {lab_pin.sym} -180 160 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MNLR l=0.3u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l17 lab=OUTR}
C {lab_pin.sym} 180 160 0 0 {name=l18 lab=OUTL}
C {lab_pin.sym} 220 190 0 1 {name=l19 lab=PR}
C {lab_pin.sym} 220 160 0 1 {name=l20 lab=VSS}
T {latch NMOS, 3.6 um2, because the input pair gives little gain with the bitlines near VDD and this offset reaches the input nearly whole} 260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 40 0 0 {name=MPLL l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 10 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -220 40 0 0 {name=l22 lab=OUTR}
C {lab_pin.sym} -180 70 0 1 {name=l23 lab=OUTL}
C {lab_pin.sym} -180 40 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 40 0 0 {name=MPLR l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 180 40 0 0 {name=l26 lab=OUTL}
C {lab_pin.sym} 220 70 0 1 {name=l27 lab=OUTR}
C {lab_pin.sym} 220 40 0 1 {name=l28 lab=VDD}
T {latch PMOS, 1.2 um2, L 0.3 um for the dL term} 260 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 40 0 0 {name=MPRL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 10 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -520 40 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} -480 70 0 1 {name=l31 lab=OUTL}
C {lab_pin.sym} -480 40 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 40 0 0 {name=MPRR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 480 40 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 520 70 0 1 {name=l35 lab=OUTR}
C {lab_pin.sym} 520 40 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 200 0 0 {name=MPDL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -520 200 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} -480 230 0 1 {name=l39 lab=PL}
C {lab_pin.sym} -480 200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MPDR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 480 200 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 520 230 0 1 {name=l43 lab=PR}
C {lab_pin.sym} 520 200 0 1 {name=l44 lab=VDD}
T {resets, small because precharge lasts 25 ns. The pair drains are reset too, so no charge from the last decision is left there} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPAL l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l46 lab=OUTL}
C {lab_pin.sym} 820 -370 0 1 {name=l47 lab=SET}
C {lab_pin.sym} 820 -400 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MNAL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l49 lab=SET}
C {lab_pin.sym} 780 -300 0 0 {name=l50 lab=OUTL}
C {lab_pin.sym} 820 -270 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MPAR l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l54 lab=OUTR}
C {lab_pin.sym} 1020 -370 0 1 {name=l55 lab=RESET}
C {lab_pin.sym} 1020 -400 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MNAR l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l57 lab=RESET}
C {lab_pin.sym} 980 -300 0 0 {name=l58 lab=OUTR}
C {lab_pin.sym} 1020 -270 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 -300 0 1 {name=l60 lab=VSS}
T {buffers keep the NAND latch off the latch nodes, because a NAND input's load follows the stored bit (up to 10 mV of hysteresis without them)} 1060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPBL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l62 lab=SET}
C {lab_pin.sym} 820 -170 0 1 {name=l63 lab=SETB}
C {lab_pin.sym} 820 -200 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MNBL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l65 lab=SETB}
C {lab_pin.sym} 780 -100 0 0 {name=l66 lab=SET}
C {lab_pin.sym} 820 -70 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPBR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l70 lab=RESET}
C {lab_pin.sym} 1020 -170 0 1 {name=l71 lab=RESETB}
C {lab_pin.sym} 1020 -200 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MNBR l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l73 lab=RESETB}
C {lab_pin.sym} 980 -100 0 0 {name=l74 lab=RESET}
C {lab_pin.sym} 1020 -70 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l76 lab=VSS}
T {active-low set and reset, wide NMOS for the falling edge that moves DOUT} 1060 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MPQA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 780 100 0 0 {name=l78 lab=SETB}
C {lab_pin.sym} 820 130 0 1 {name=l79 lab=DOUT}
C {lab_pin.sym} 820 100 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MPQB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l82 lab=DOUTB}
C {lab_pin.sym} 1020 130 0 1 {name=l83 lab=DOUT}
C {lab_pin.sym} 1020 100 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MNQB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l85 lab=DOUT}
C {lab_pin.sym} 780 220 0 0 {name=l86 lab=DOUTB}
C {lab_pin.sym} 820 250 0 1 {name=l87 lab=NQ}
C {lab_pin.sym} 820 220 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 340 0 0 {name=MNQA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 310 0 1 {name=l89 lab=NQ}
C {lab_pin.sym} 780 340 0 0 {name=l90 lab=SETB}
C {lab_pin.sym} 820 370 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 820 340 0 1 {name=l92 lab=VSS}
T {NAND latch, DOUT side, drives a standard-cell input and the output wire. The feedback input is on top because it arrives last} 1060 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=l94 lab=RESETB}
C {lab_pin.sym} 820 530 0 1 {name=l95 lab=DOUTB}
C {lab_pin.sym} 820 500 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MPNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=l98 lab=DOUT}
C {lab_pin.sym} 1020 530 0 1 {name=l99 lab=DOUTB}
C {lab_pin.sym} 1020 500 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 0 0 {name=MNNB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l101 lab=DOUTB}
C {lab_pin.sym} 780 620 0 0 {name=l102 lab=DOUT}
C {lab_pin.sym} 820 650 0 1 {name=l103 lab=NN}
C {lab_pin.sym} 820 620 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 740 0 0 {name=MNNA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 710 0 1 {name=l105 lab=NN}
C {lab_pin.sym} 780 740 0 0 {name=l106 lab=RESETB}
C {lab_pin.sym} 820 770 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 820 740 0 1 {name=l108 lab=VSS}
T {NAND latch, DOUTB side, the same size as the DOUT side for symmetric set and reset} 1060 600 0 0 0.2 0.2 {}
