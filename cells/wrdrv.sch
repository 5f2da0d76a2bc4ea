v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=WDEN}
C {ipin.sym} -300 -30 0 0 {name=p2 lab=D}
C {iopin.sym} -300 0 0 0 {name=p3 lab=BL}
C {iopin.sym} -300 30 0 0 {name=p4 lab=BLB}
C {iopin.sym} -300 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 90 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=DB}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=DB}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=D}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=VSS}
T {local inverse of the latched data} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=MNLE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 280 -80 0 0 {name=l10 lab=WDEN}
C {lab_pin.sym} 320 -50 0 1 {name=l11 lab=NL}
C {lab_pin.sym} 320 -80 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=MNLD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l13 lab=NL}
C {lab_pin.sym} 280 40 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 320 70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 40 0 1 {name=l16 lab=VSS}
T {stack takes 25 fF below 0.1 V in about 0.15 ns} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -80 0 0 {name=MNRE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -110 0 1 {name=l17 lab=BLB}
C {lab_pin.sym} 680 -80 0 0 {name=l18 lab=WDEN}
C {lab_pin.sym} 720 -50 0 1 {name=l19 lab=NR}
C {lab_pin.sym} 720 -80 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=MNRD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=l21 lab=NR}
C {lab_pin.sym} 680 40 0 0 {name=l22 lab=D}
C {lab_pin.sym} 720 70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 40 0 1 {name=l24 lab=VSS}
T {mirror of the BL stack} 760 -20 0 0 0.2 0.2 {}
