v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=LOPEN}
C {ipin.sym} -300 -30 0 0 {name=p2 lab=D}
C {opin.sym} -260 0 0 0 {name=p3 lab=Q}
C {iopin.sym} -300 30 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=LOPEN}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=LOPENB}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=LOPENB}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=LOPEN}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
T {local inverse of the open signal, drives only the pass gate and the keeper} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MNT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=D}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=LOPEN}
C {lab_pin.sym} 320 -270 0 1 {name=l11 lab=X}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=MPT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l13 lab=D}
C {lab_pin.sym} 280 -180 0 0 {name=l14 lab=LOPENB}
C {lab_pin.sym} 320 -150 0 1 {name=l15 lab=X}
C {lab_pin.sym} 320 -180 0 1 {name=l16 lab=VDD}
T {pass gate, twice the keeper so the input overwrites it} 360 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=X}
C {lab_pin.sym} 620 -270 0 1 {name=l19 lab=XB}
C {lab_pin.sym} 620 -300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=MNS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l21 lab=XB}
C {lab_pin.sym} 580 -180 0 0 {name=l22 lab=X}
C {lab_pin.sym} 620 -150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -180 0 1 {name=l24 lab=VSS}
T {storage inverter, unit size} 660 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -360 0 0 {name=MPK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -390 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 880 -360 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 920 -330 0 1 {name=l27 lab=KP}
C {lab_pin.sym} 920 -360 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -260 0 0 {name=MPK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=l29 lab=KP}
C {lab_pin.sym} 880 -260 0 0 {name=l30 lab=LOPEN}
C {lab_pin.sym} 920 -230 0 1 {name=l31 lab=X}
C {lab_pin.sym} 920 -260 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -140 0 0 {name=MNK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l33 lab=X}
C {lab_pin.sym} 880 -140 0 0 {name=l34 lab=LOPENB}
C {lab_pin.sym} 920 -110 0 1 {name=l35 lab=KN}
C {lab_pin.sym} 920 -140 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -40 0 0 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l37 lab=KN}
C {lab_pin.sym} 880 -40 0 0 {name=l38 lab=XB}
C {lab_pin.sym} 920 -10 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 -40 0 1 {name=l40 lab=VSS}
T {clocked keeper, minimum size, off while the latch is open} 960 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MPQ l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1280 -300 0 0 {name=l42 lab=XB}
C {lab_pin.sym} 1320 -270 0 1 {name=l43 lab=Q}
C {lab_pin.sym} 1320 -300 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -180 0 0 {name=MNQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 1 {name=l45 lab=Q}
C {lab_pin.sym} 1280 -180 0 0 {name=l46 lab=XB}
C {lab_pin.sym} 1320 -150 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 -180 0 1 {name=l48 lab=VSS}
T {output buffer, twice unit, for a decoder input pair or a write driver} 1360 -250 0 0 0.2 0.2 {}
