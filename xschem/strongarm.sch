v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -350 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 -250 0 0 {name=p4 lab=Q}
C {opin.sym} -300 -200 0 0 {name=p5 lab=QB}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {tail, 1 um: low overdrive, less latch offset} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MINP w=8u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=XP}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input, 16 um2: 1.4 mV pair offset sigma} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MINN w=8u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=XN}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input, 16 um2: 1.4 mV pair offset sigma} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MLNP w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {latch, 4 um2: referred offset 0.9 mV for the pair} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MLNN w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=LN}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=LP}
C {lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {latch, 4 um2: referred offset 0.9 mV for the pair} 60 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MLPP w=4u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l21 sig_type=std_logic lab=LP}
C {lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=LN}
C {lab_pin.sym} 420 270 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {latch, 2 um2: small share of the offset} 460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MLPN w=4u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l25 sig_type=std_logic lab=LN}
C {lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=LP}
C {lab_pin.sym} 820 270 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {latch, 2 um2: small share of the offset} 860 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MRLP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l29 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 270 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {precharge, minimum size} 1260 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MRLN w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l33 sig_type=std_logic lab=LN}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 570 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {precharge, minimum size} 60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MRXP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l37 sig_type=std_logic lab=XP}
C {lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 570 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {precharge, minimum size, clears memory on XP} 460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MRXN w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l41 sig_type=std_logic lab=XN}
C {lab_pin.sym} 780 600 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 570 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {precharge, minimum size, clears memory on XN} 860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MSPP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l45 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1180 600 0 0 {name=l46 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1220 570 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 600 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {buffer, equal load on LP and LN whatever the SR state} 1260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MSPN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l49 sig_type=std_logic lab=SP}
C {lab_pin.sym} -20 900 0 0 {name=l50 sig_type=std_logic lab=LP}
C {lab_pin.sym} 20 930 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {buffer, equal load on LP and LN whatever the SR state} 60 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MSNP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l53 sig_type=std_logic lab=SN}
C {lab_pin.sym} 380 900 0 0 {name=l54 sig_type=std_logic lab=LN}
C {lab_pin.sym} 420 870 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 900 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {buffer, equal load on LP and LN whatever the SR state} 460 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MSNN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l57 sig_type=std_logic lab=SN}
C {lab_pin.sym} 780 900 0 0 {name=l58 sig_type=std_logic lab=LN}
C {lab_pin.sym} 820 930 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {buffer, equal load on LP and LN whatever the SR state} 860 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MQP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l61 sig_type=std_logic lab=PQ}
C {lab_pin.sym} 1180 900 0 0 {name=l62 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1220 870 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 900 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {NOR pull-up} 1260 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MQP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l65 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 1200 0 0 {name=l66 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 1170 0 1 {name=l67 sig_type=std_logic lab=PQ}
C {lab_pin.sym} 20 1200 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {NOR pull-up} 60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MQN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l69 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 1200 0 0 {name=l70 sig_type=std_logic lab=SN}
C {lab_pin.sym} 420 1230 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {NOR pull-down} 460 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MQN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 1200 0 0 {name=l74 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 1230 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {NOR pull-down} 860 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MBP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l77 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1220 1170 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1200 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {NOR pull-up} 1260 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MBP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l81 sig_type=std_logic lab=QB}
C {lab_pin.sym} -20 1500 0 0 {name=l82 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1470 0 1 {name=l83 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1500 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {NOR pull-up} 60 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MBN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l85 sig_type=std_logic lab=QB}
C {lab_pin.sym} 380 1500 0 0 {name=l86 sig_type=std_logic lab=SP}
C {lab_pin.sym} 420 1530 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {NOR pull-down} 460 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MBN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l89 sig_type=std_logic lab=QB}
C {lab_pin.sym} 780 1500 0 0 {name=l90 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 1530 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {NOR pull-down} 860 1545 0 0 0.2 0.2 {}
T {NMOS-input StrongARM latch with a NOR SR latch. LP falls when INP > INN, which sets Q.} -300 -600 0 0 0.3 0.3 {}
T {Every node is precharged to VDD while CLK is low, and the SR latch holds Q until the next decision.} -300 -640 0 0 0.3 0.3 {}
