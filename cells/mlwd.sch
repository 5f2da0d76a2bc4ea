v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=WLIN}
C {ipin.sym} -400 -530 0 0 {name=p2 lab=WR}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=NA}
C {opin.sym} -360 -470 0 0 {name=p4 lab=WL}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -410 0 0 {name=p6 lab=VSS}
T {mode inputs} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=NA}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=NAB}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {static input, minimum size} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MNNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l5 lab=NAB}
C {lab_pin.sym} 580 -400 0 0 {name=l6 lab=NA}
C {lab_pin.sym} 620 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 -400 0 1 {name=l8 lab=VSS}
T {static input, minimum size} 660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPWR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l10 lab=WR}
C {lab_pin.sym} 1220 -370 0 1 {name=l11 lab=WRB}
C {lab_pin.sym} 1220 -400 0 1 {name=l12 lab=VDD}
T {static during an access, minimum size} 1260 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MNWR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l13 lab=WRB}
C {lab_pin.sym} 1780 -400 0 0 {name=l14 lab=WR}
C {lab_pin.sym} 1820 -370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1820 -400 0 1 {name=l16 lab=VSS}
T {static during an access, minimum size} 1860 -410 0 0 0.2 0.2 {}
T {delay chain, taps CUTOFF and SHAPE} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPD1 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=WLIN}
C {lab_pin.sym} 20 -70 0 1 {name=l19 lab=D1}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=VDD}
T {weak slow pull-up, holds SHAPE about 2.5 ns after WLIN falls so that the dip follows the bitline precharge} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MND1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=D1}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=WLIN}
C {lab_pin.sym} 620 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=VSS}
T {long channel sets the stage delay} 660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPD2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 1220 -70 0 1 {name=l27 lab=D2}
C {lab_pin.sym} 1220 -100 0 1 {name=l28 lab=VDD}
T {long channel, twice the NMOS width} 1260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MND2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l29 lab=D2}
C {lab_pin.sym} 1780 -100 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 1820 -70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1820 -100 0 1 {name=l32 lab=VSS}
T {long channel sets the stage delay} 1860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MPD3 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2380 -100 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 2420 -70 0 1 {name=l35 lab=D3}
C {lab_pin.sym} 2420 -100 0 1 {name=l36 lab=VDD}
T {weak slow pull-up, as MPD1} 2460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=MND3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=l37 lab=D3}
C {lab_pin.sym} 2980 -100 0 0 {name=l38 lab=D2}
C {lab_pin.sym} 3020 -70 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 3020 -100 0 1 {name=l40 lab=VSS}
T {long channel sets the stage delay} 3060 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPD4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l42 lab=D3}
C {lab_pin.sym} 20 130 0 1 {name=l43 lab=CUTOFF}
C {lab_pin.sym} 20 100 0 1 {name=l44 lab=VDD}
T {CUTOFF tap, short channel for a sharp edge} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MND4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l45 lab=CUTOFF}
C {lab_pin.sym} 580 100 0 0 {name=l46 lab=D3}
C {lab_pin.sym} 620 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l48 lab=VSS}
T {half the PMOS width} 660 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MPD5 l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l50 lab=CUTOFF}
C {lab_pin.sym} 1220 130 0 1 {name=l51 lab=D5}
C {lab_pin.sym} 1220 100 0 1 {name=l52 lab=VDD}
T {longer channel, SHAPE follows CUTOFF by about 0.2 ns} 1260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MND5 l=0.7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l53 lab=D5}
C {lab_pin.sym} 1780 100 0 0 {name=l54 lab=CUTOFF}
C {lab_pin.sym} 1820 130 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l56 lab=VSS}
T {half the PMOS width} 1860 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=MPD6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2380 100 0 0 {name=l58 lab=D5}
C {lab_pin.sym} 2420 130 0 1 {name=l59 lab=SHAPE}
C {lab_pin.sym} 2420 100 0 1 {name=l60 lab=VDD}
T {SHAPE tap, drives the stack gate and the boost logic} 2460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MND6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l61 lab=SHAPE}
C {lab_pin.sym} 2980 100 0 0 {name=l62 lab=D5}
C {lab_pin.sym} 3020 130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 3020 100 0 1 {name=l64 lab=VSS}
T {a fast SHAPE fall gives a fast BST fall and a deep dip} 3060 90 0 0 0.2 0.2 {}
T {TG1 enable, EN1 = NAND3(WLIN, CUTOFF, NAB)} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=WLIN}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=EN1}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=VDD}
T {unit pull-up, turns TG1 on as WLIN falls} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l70 lab=CUTOFF}
C {lab_pin.sym} 620 430 0 1 {name=l71 lab=EN1}
C {lab_pin.sym} 620 400 0 1 {name=l72 lab=VDD}
T {unit pull-up} 660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPE3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l74 lab=NAB}
C {lab_pin.sym} 1220 430 0 1 {name=l75 lab=EN1}
C {lab_pin.sym} 1220 400 0 1 {name=l76 lab=VDD}
T {unit pull-up, holds TG1 on with TM_NOASSIST} 1260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNE1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l77 lab=EN1}
C {lab_pin.sym} 1780 400 0 0 {name=l78 lab=WLIN}
C {lab_pin.sym} 1820 430 0 1 {name=l79 lab=E1}
C {lab_pin.sym} 1820 400 0 1 {name=l80 lab=VSS}
T {three in series, 1.5 times unit each} 1860 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNE2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l81 lab=E1}
C {lab_pin.sym} 2380 400 0 0 {name=l82 lab=CUTOFF}
C {lab_pin.sym} 2420 430 0 1 {name=l83 lab=E2}
C {lab_pin.sym} 2420 400 0 1 {name=l84 lab=VSS}
T {as MNE1} 2460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MNE3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l85 lab=E2}
C {lab_pin.sym} 2980 400 0 0 {name=l86 lab=NAB}
C {lab_pin.sym} 3020 430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 3020 400 0 1 {name=l88 lab=VSS}
T {as MNE1} 3060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPEB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l90 lab=EN1}
C {lab_pin.sym} 20 630 0 1 {name=l91 lab=EN1B}
C {lab_pin.sym} 20 600 0 1 {name=l92 lab=VDD}
T {turns the TG1 PMOS off at cutoff} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNEB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l93 lab=EN1B}
C {lab_pin.sym} 580 600 0 0 {name=l94 lab=EN1}
C {lab_pin.sym} 620 630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l96 lab=VSS}
T {strong, turns TG1 on fast as the access ends} 660 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPDI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l98 lab=EN1B}
C {lab_pin.sym} 1220 630 0 1 {name=l99 lab=DUM}
C {lab_pin.sym} 1220 600 0 1 {name=l100 lab=VDD}
T {DUM follows EN1B, so the dummy acts after TG1 is off} 1260 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNDI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l101 lab=DUM}
C {lab_pin.sym} 1780 600 0 0 {name=l102 lab=EN1B}
C {lab_pin.sym} 1820 630 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l104 lab=VSS}
T {half the PMOS width} 1860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MPDM l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l105 lab=WL}
C {lab_pin.sym} 2380 600 0 0 {name=l106 lab=DUM}
C {lab_pin.sym} 2420 630 0 1 {name=l107 lab=WL}
C {lab_pin.sym} 2420 600 0 1 {name=l108 lab=VDD}
T {charge dummy, takes back the channel charge and overlap kick of MPT1 at cutoff (step under 10 mV)} 2460 590 0 0 0.2 0.2 {}
T {wordline switches, boost capacitor and read stack} 0 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNT1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l109 lab=WLIN}
C {lab_pin.sym} -20 900 0 0 {name=l110 lab=EN1}
C {lab_pin.sym} 20 930 0 1 {name=l111 lab=WL}
C {lab_pin.sym} 20 900 0 1 {name=l112 lab=VSS}
T {TG1 NMOS, takes WL to ground, kept narrow so that it does not short out the dip} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MPT1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l113 lab=WLIN}
C {lab_pin.sym} 580 900 0 0 {name=l114 lab=EN1B}
C {lab_pin.sym} 620 930 0 1 {name=l115 lab=WL}
C {lab_pin.sym} 620 900 0 1 {name=l116 lab=VDD}
T {TG1 PMOS, passes WLIN to WL and holds it there with MPNH} 660 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MNT2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l117 lab=WLIN}
C {lab_pin.sym} 1180 900 0 0 {name=l118 lab=RD}
C {lab_pin.sym} 1220 930 0 1 {name=l119 lab=WL}
C {lab_pin.sym} 1220 900 0 1 {name=l120 lab=VSS}
T {TG2 NMOS, long channel holds the read divider near 40 uA} 1260 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MPT2 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l121 lab=WLIN}
C {lab_pin.sym} 1780 900 0 0 {name=l122 lab=RDB}
C {lab_pin.sym} 1820 930 0 1 {name=l123 lab=WL}
C {lab_pin.sym} 1820 900 0 1 {name=l124 lab=VDD}
T {TG2 PMOS, weak so that sf and fs move the read level alike} 1860 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=C1 model=cap_cmim w=1.85e-6 l=1.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 870 0 1 {name=l125 lab=WL}
C {lab_pin.sym} 2400 930 0 1 {name=l126 lab=BST}
T {boost capacitor Cb, 5.4 fF for the drawn wordline of about 60 fF with the hold device, top plate on WL and the bottom plate with its substrate load on the driven BST} 2460 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNSR l=0.7u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l127 lab=WL}
C {lab_pin.sym} -20 1100 0 0 {name=l128 lab=RD}
C {lab_pin.sym} 20 1130 0 1 {name=l129 lab=NS}
C {lab_pin.sym} 20 1100 0 1 {name=l130 lab=VSS}
T {read stack, sets V_low near 0.2 VDD against TG2} 60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MNS3 l=0.7u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l131 lab=NS}
C {lab_pin.sym} 580 1100 0 0 {name=l132 lab=SHAPE}
C {lab_pin.sym} 620 1130 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 620 1100 0 1 {name=l134 lab=VSS}
T {long channel keeps the stack in triode, saturation current twice TG2's} 660 1090 0 0 0.2 0.2 {}
T {read enable, RDB = NAND3(WLIN, WRB, NAB)} 0 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l136 lab=WLIN}
C {lab_pin.sym} 20 1430 0 1 {name=l137 lab=RDB}
C {lab_pin.sym} 20 1400 0 1 {name=l138 lab=VDD}
T {unit pull-up} 60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 580 1400 0 0 {name=l140 lab=WRB}
C {lab_pin.sym} 620 1430 0 1 {name=l141 lab=RDB}
C {lab_pin.sym} 620 1400 0 1 {name=l142 lab=VDD}
T {unit pull-up} 660 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPR3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1180 1400 0 0 {name=l144 lab=NAB}
C {lab_pin.sym} 1220 1430 0 1 {name=l145 lab=RDB}
C {lab_pin.sym} 1220 1400 0 1 {name=l146 lab=VDD}
T {unit pull-up} 1260 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MNR1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l147 lab=RDB}
C {lab_pin.sym} 1780 1400 0 0 {name=l148 lab=WLIN}
C {lab_pin.sym} 1820 1430 0 1 {name=l149 lab=R1}
C {lab_pin.sym} 1820 1400 0 1 {name=l150 lab=VSS}
T {three in series, 1.5 times unit each} 1860 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=MNR2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l151 lab=R1}
C {lab_pin.sym} 2380 1400 0 0 {name=l152 lab=WRB}
C {lab_pin.sym} 2420 1430 0 1 {name=l153 lab=R2}
C {lab_pin.sym} 2420 1400 0 1 {name=l154 lab=VSS}
T {as MNR1} 2460 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1400 0 0 {name=MNR3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 1 {name=l155 lab=R2}
C {lab_pin.sym} 2980 1400 0 0 {name=l156 lab=NAB}
C {lab_pin.sym} 3020 1430 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 3020 1400 0 1 {name=l158 lab=VSS}
T {as MNR1} 3060 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPRD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l160 lab=RDB}
C {lab_pin.sym} 20 1630 0 1 {name=l161 lab=RD}
C {lab_pin.sym} 20 1600 0 1 {name=l162 lab=VDD}
T {RD drives the TG2 and stack gates} 60 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MNRD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l163 lab=RD}
C {lab_pin.sym} 580 1600 0 0 {name=l164 lab=RDB}
C {lab_pin.sym} 620 1630 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 620 1600 0 1 {name=l166 lab=VSS}
T {half the PMOS width} 660 1590 0 0 0.2 0.2 {}
T {boost drive, BST = NAND2(NAND2(NAB, SHAPE), RDB)} 0 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MPX1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} -20 1900 0 0 {name=l168 lab=NAB}
C {lab_pin.sym} 20 1930 0 1 {name=l169 lab=X}
C {lab_pin.sym} 20 1900 0 1 {name=l170 lab=VDD}
T {unit pull-up, static input} 60 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=MPX2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1870 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 580 1900 0 0 {name=l172 lab=SHAPE}
C {lab_pin.sym} 620 1930 0 1 {name=l173 lab=X}
C {lab_pin.sym} 620 1900 0 1 {name=l174 lab=VDD}
T {twice unit, fast X rise for a fast BST fall} 660 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=MNX1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 1 {name=l175 lab=X}
C {lab_pin.sym} 1180 1900 0 0 {name=l176 lab=NAB}
C {lab_pin.sym} 1220 1930 0 1 {name=l177 lab=XS}
C {lab_pin.sym} 1220 1900 0 1 {name=l178 lab=VSS}
T {two in series, twice unit width} 1260 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1900 0 0 {name=MNX2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1870 0 1 {name=l179 lab=XS}
C {lab_pin.sym} 1780 1900 0 0 {name=l180 lab=SHAPE}
C {lab_pin.sym} 1820 1930 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1820 1900 0 1 {name=l182 lab=VSS}
T {as MNX1} 1860 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=l184 lab=X}
C {lab_pin.sym} 20 2130 0 1 {name=l185 lab=BST}
C {lab_pin.sym} 20 2100 0 1 {name=l186 lab=VDD}
T {unit pull-up, the boost charge does not depend on the BST rise time} 60 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 580 2100 0 0 {name=l188 lab=RDB}
C {lab_pin.sym} 620 2130 0 1 {name=l189 lab=BST}
C {lab_pin.sym} 620 2100 0 1 {name=l190 lab=VDD}
T {unit pull-up, raises BST with WLIN on a read} 660 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MNB1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l191 lab=BST}
C {lab_pin.sym} 1180 2100 0 0 {name=l192 lab=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l193 lab=BS}
C {lab_pin.sym} 1220 2100 0 1 {name=l194 lab=VSS}
T {wide pair, BST falls faster than TG1 restores WL, so the dip is about half the boost} 1260 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=MNB2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 1 {name=l195 lab=BS}
C {lab_pin.sym} 1780 2100 0 0 {name=l196 lab=RDB}
C {lab_pin.sym} 1820 2130 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 1820 2100 0 1 {name=l198 lab=VSS}
T {as MNB1} 1860 2090 0 0 0.2 0.2 {}
T {wordline hold with TM_NOASSIST, NHG = NAND2(NA, WLIN)} 0 2280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPHA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l200 lab=NA}
C {lab_pin.sym} 20 2430 0 1 {name=l201 lab=NHG}
C {lab_pin.sym} 20 2400 0 1 {name=l202 lab=VDD}
T {static input, as MPHB so that one diffusion serves both} 60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MPHB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 580 2400 0 0 {name=l204 lab=WLIN}
C {lab_pin.sym} 620 2430 0 1 {name=l205 lab=NHG}
C {lab_pin.sym} 620 2400 0 1 {name=l206 lab=VDD}
T {turns the hold off as WLIN falls, before TG1 pulls WL down} 660 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MNHA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l207 lab=NHG}
C {lab_pin.sym} 1180 2400 0 0 {name=l208 lab=NA}
C {lab_pin.sym} 1220 2430 0 1 {name=l209 lab=NHS}
C {lab_pin.sym} 1220 2400 0 1 {name=l210 lab=VSS}
T {two in series, twice unit width} 1260 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MNHB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 1 {name=l211 lab=NHS}
C {lab_pin.sym} 1780 2400 0 0 {name=l212 lab=WLIN}
C {lab_pin.sym} 1820 2430 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1820 2400 0 1 {name=l214 lab=VSS}
T {as MNHA} 1860 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2400 0 0 {name=MPNH l=0.2u w=14u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 2380 2400 0 0 {name=l216 lab=NHG}
C {lab_pin.sym} 2420 2430 0 1 {name=l217 lab=WL}
C {lab_pin.sym} 2420 2400 0 1 {name=l218 lab=VDD}
T {holds WL at VDD against the amplifiers' kickback with TM_NOASSIST, beside TG1 and the row inverter. L 0.2 um leaks a quarter of a 0.13 um device of the same on resistance, because the WL side sees VDD across it when idle} 2460 2390 0 0 0.2 0.2 {}
