v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -60 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -30 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 0 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 30 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPUL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {minimum width, weak so that a write wins} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MPDL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l8 lab=VSS}
T {cell ratio 1.7 over the access device, holds a full-height read} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MPGL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l9 lab=BL}
C {lab_pin.sym} -220 200 0 0 {name=l10 lab=WL}
C {lab_pin.sym} -180 230 0 1 {name=l11 lab=Q}
C {lab_pin.sym} -180 200 0 1 {name=l12 lab=VSS}
T {access, twice the pull-up for write margin} -140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPUR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 620 -70 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 620 -100 0 1 {name=l16 lab=VDD}
T {mirror of MPUL} 660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MPDR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 580 40 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 620 70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 40 0 1 {name=l20 lab=VSS}
T {mirror of MPDL} 660 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MPGR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
T {mirror of MPGL} 460 190 0 0 0.2 0.2 {}
