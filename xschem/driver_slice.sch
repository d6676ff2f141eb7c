v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=STROBE_N}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=PH1E_N}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=PH1_N}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=XPI_N}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=XNI_N}
C {opin.sym} -400 -400 0 0 {name=p6 lab=S}
C {opin.sym} -400 -360 0 0 {name=p7 lab=SE}
C {opin.sym} -400 -320 0 0 {name=p8 lab=XP}
C {opin.sym} -400 -280 0 0 {name=p9 lab=XN}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=VDRV}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
T {SE gate} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MPSEA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=VDRV}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=STROBE_N}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=se_stack}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=VDRV}
T {1u each in series: SE rises in 0.2 ns, early in its 2.7 ns window, and PH1E_N sees only 2 fF a slice.} 90 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPSEB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=se_stack}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=PH1E_N}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=SE}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VDRV}
T {PH1E_N falls after the strobe, so its device sits at the output and the stack node is already charged.} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MNSEA w=0.7u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=SE}
C {lab_pin.sym} -20 -140 0 0 {name=l10 lab=PH1E_N}
C {lab_pin.sym} 20 -110 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -140 0 1 {name=l12 lab=VSS}
T {0.7u alone pulls SE down at the sample instant, in 90 ps (10 to 90%) at tt into both MB gates.} 90 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNSEB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l13 lab=SE}
C {lab_pin.sym} -20 20 0 0 {name=l14 lab=STROBE_N}
C {lab_pin.sym} 20 50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l16 lab=VSS}
T {Holds SE low in the 63 idle cells. SE is already low when the strobe ends.} 90 0 0 0 0.2 0.2 {}
T {S gate} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPSA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=VDRV}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=STROBE_N}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=s_stack}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDRV}
T {Same stack as SE, so S and SE open together.} 90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MPSB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l21 lab=s_stack}
C {lab_pin.sym} -20 460 0 0 {name=l22 lab=PH1_N}
C {lab_pin.sym} 20 490 0 1 {name=l23 lab=S}
C {lab_pin.sym} 20 460 0 1 {name=l24 lab=VDRV}
T {PH1_N at the output, as in the SE stack.} 90 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MNSA w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l25 lab=S}
C {lab_pin.sym} -20 620 0 0 {name=l26 lab=PH1_N}
C {lab_pin.sym} 20 650 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 620 0 1 {name=l28 lab=VSS}
T {Weak 0.15u/1u pull-down: S falls over about 0.9 ns (10 to 90% at tt), so MS sends most of its channel charge back to the input and T and B dip less.} 90 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNSB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l29 lab=S}
C {lab_pin.sym} -20 780 0 0 {name=l30 lab=STROBE_N}
C {lab_pin.sym} 20 810 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l32 lab=VSS}
T {Holds S low in the idle cells. S is already low when the strobe ends.} 90 760 0 0 0.2 0.2 {}
T {crossbar gates} 0 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=MPXP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l33 lab=VDRV}
C {lab_pin.sym} -20 1060 0 0 {name=l34 lab=XPI_N}
C {lab_pin.sym} 20 1090 0 1 {name=l35 lab=XP}
C {lab_pin.sym} 20 1060 0 1 {name=l36 lab=VDRV}
T {Drives two 0.3u crossbar gates. The crossbar has a whole chip to settle.} 90 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MNXP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l37 lab=XP}
C {lab_pin.sym} -20 1220 0 0 {name=l38 lab=XPI_N}
C {lab_pin.sym} 20 1250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 1220 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1380 0 0 {name=MPXN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l41 lab=VDRV}
C {lab_pin.sym} -20 1380 0 0 {name=l42 lab=XNI_N}
C {lab_pin.sym} 20 1410 0 1 {name=l43 lab=XN}
C {lab_pin.sym} 20 1380 0 1 {name=l44 lab=VDRV}
T {Same as the XP inverter.} 90 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MNXN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l45 lab=XN}
C {lab_pin.sym} -20 1540 0 0 {name=l46 lab=XNI_N}
C {lab_pin.sym} 20 1570 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 1540 0 1 {name=l48 lab=VSS}
