v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=BUSP}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=BUSN}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=S}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=SE}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=XP}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=XN}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=ZERO}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MSp w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l12 lab=INP}
C {lab_pin.sym} -20 -300 0 0 {name=l13 lab=S}
C {lab_pin.sym} 20 -270 0 1 {name=l14 lab=Tp}
C {lab_pin.sym} 20 -300 0 1 {name=l15 lab=VSS}
T {sampling switch, 2u: 1.4 kohm at slow_cold} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MZp w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l16 lab=Tp}
C {lab_pin.sym} -20 -150 0 0 {name=l17 lab=ZERO}
C {lab_pin.sym} 20 -120 0 1 {name=l18 lab=VCM}
C {lab_pin.sym} 20 -150 0 1 {name=l19 lab=VSS}
T {zero switch, 2u} 90 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp model=cap_cmim w=8.1u l=8.1u m="1 mm_ok=1" spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l20 lab=Bp}
C {lab_pin.sym} 0 30 0 1 {name=l21 lab=Tp}
T {Cs, 100 fF. mm_ok=1 gives each capacitor its own mismatch draw. B is the top plate, shielded in hold by T at VCM.} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CTp model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l56 lab=Tp}
C {lab_pin.sym} 300 30 0 1 {name=l57 lab=VSS}
T {20 fF on T: keeps B clear of leakage after S opens} 360 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CTn model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l58 lab=Tn}
C {lab_pin.sym} 1200 30 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MBp w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l22 lab=Bp}
C {lab_pin.sym} -20 150 0 0 {name=l23 lab=SE}
C {lab_pin.sym} 20 180 0 1 {name=l24 lab=VCM}
C {lab_pin.sym} 20 150 0 1 {name=l25 lab=VSS}
T {bottom-plate switch, 2u: 0.8 kohm at slow_cold} 90 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MSn w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l26 lab=INN}
C {lab_pin.sym} 880 -300 0 0 {name=l27 lab=S}
C {lab_pin.sym} 920 -270 0 1 {name=l28 lab=Tn}
C {lab_pin.sym} 920 -300 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MZn w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l30 lab=Tn}
C {lab_pin.sym} 880 -150 0 0 {name=l31 lab=ZERO}
C {lab_pin.sym} 920 -120 0 1 {name=l32 lab=VCM}
C {lab_pin.sym} 920 -150 0 1 {name=l33 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Cn model=cap_cmim w=8.1u l=8.1u m="1 mm_ok=1" spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l34 lab=Bn}
C {lab_pin.sym} 900 30 0 1 {name=l35 lab=Tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MBn w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l36 lab=Bn}
C {lab_pin.sym} 880 150 0 0 {name=l37 lab=SE}
C {lab_pin.sym} 920 180 0 1 {name=l38 lab=VCM}
C {lab_pin.sym} 920 150 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MX1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l40 lab=Bp}
C {lab_pin.sym} -20 350 0 0 {name=l41 lab=XP}
C {lab_pin.sym} 20 380 0 1 {name=l42 lab=BUSN}
C {lab_pin.sym} 20 350 0 1 {name=l43 lab=VSS}
T {crossbar, 0.3u for share ratio} 90 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 225 350 0 0 {name=MX2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 245 320 0 1 {name=l44 lab=Bn}
C {lab_pin.sym} 205 350 0 0 {name=l45 lab=XP}
C {lab_pin.sym} 245 380 0 1 {name=l46 lab=BUSP}
C {lab_pin.sym} 245 350 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 350 0 0 {name=MX3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 320 0 1 {name=l48 lab=Bp}
C {lab_pin.sym} 430 350 0 0 {name=l49 lab=XN}
C {lab_pin.sym} 470 380 0 1 {name=l50 lab=BUSP}
C {lab_pin.sym} 470 350 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 675 350 0 0 {name=MX4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 695 320 0 1 {name=l52 lab=Bn}
C {lab_pin.sym} 655 350 0 0 {name=l53 lab=XN}
C {lab_pin.sym} 695 380 0 1 {name=l54 lab=BUSN}
C {lab_pin.sym} 695 350 0 1 {name=l55 lab=VSS}
