v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=A}
C {opin.sym} -160 -30 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 0 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
T {long channel for a slow stage, four times the minimum width so that the 2.6 to 6 fF of wire a stage in the drawn chain does not set the delay} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
T {half the PMOS width for equal edges} 60 50 0 0 0.2 0.2 {}
