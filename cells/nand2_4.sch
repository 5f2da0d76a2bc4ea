v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -30 0 0 {name=p2 lab=B}
C {opin.sym} -160 0 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 30 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 60 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPA l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPB l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=B}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=VDD}
T {four times unit, drives an inv_8 at fan-out 3} 260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 90 0 1 {name=l11 lab=NS}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNB l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=NS}
C {lab_pin.sym} -20 180 0 0 {name=l14 lab=B}
C {lab_pin.sym} 20 210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l16 lab=VSS}
T {two in series, four times the nand2_1} 60 110 0 0 0.2 0.2 {}
