v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -560 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=VPWR}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=VPWR}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=VPWR}
T {1u/2u, a fan-out of five into the output stage and a light load on the sequencer output.} 90 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l9 lab=mid}
C {lab_pin.sym} -20 80 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 110 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -80 0 0 {name=MP2 w=10u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 380 -80 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 420 -110 0 1 {name=l15 lab=VPWR}
C {lab_pin.sym} 420 -80 0 1 {name=l16 lab=VPWR}
T {5u/10u drives the ZERO line (128 gates and the drawn bank's 1550 um, about 0.6 pF) to 90% within 1 ns of its input at every corner, crossed ones included.} 490 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MN2 w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 380 80 0 0 {name=l18 lab=mid}
C {lab_pin.sym} 420 110 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 80 0 1 {name=l20 lab=VSS}
