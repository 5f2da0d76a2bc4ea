v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=PCH_B}
C {iopin.sym} -300 -30 0 0 {name=p2 lab=BL}
C {iopin.sym} -300 0 0 0 {name=p3 lab=BLB}
C {iopin.sym} -300 30 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=PCH_B}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
T {restores a written-low bitline in about 0.2 ns} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l6 lab=PCH_B}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 320 -60 0 1 {name=l8 lab=VDD}
T {mirror of MPL} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 100 0 0 {name=MEQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 130 100 0 0 {name=l10 lab=PCH_B}
C {lab_pin.sym} 170 130 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 170 100 0 1 {name=l12 lab=VDD}
T {equalizer, same width so the pair settles together} 210 90 0 0 0.2 0.2 {}
