v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=BANK}
C {opin.sym} -400 -520 0 0 {name=p3 lab=PH1E_A_N}
C {opin.sym} -400 -480 0 0 {name=p4 lab=PH1_A_N}
C {opin.sym} -400 -440 0 0 {name=p5 lab=PH1E_B_N}
C {opin.sym} -400 -400 0 0 {name=p6 lab=PH1_B_N}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VDRV}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=VSS}
T {clock buffer and late clock} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MPCK1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=VDRV}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=clk_b}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=VDRV}
T {Small load on the 50 ohm clock input.} 90 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNCK1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPCK2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=VDRV}
C {lab_pin.sym} -20 -140 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 20 -110 0 1 {name=l11 lab=clk_buf}
C {lab_pin.sym} 20 -140 0 1 {name=l12 lab=VDRV}
T {Drives two phase gates and the late clock.} 90 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNCK2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l13 lab=clk_buf}
C {lab_pin.sym} -20 20 0 0 {name=l14 lab=clk_b}
C {lab_pin.sym} 20 50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MPLT1 w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l17 lab=VDRV}
C {lab_pin.sym} -20 180 0 0 {name=l18 lab=clk_buf}
C {lab_pin.sym} 20 210 0 1 {name=l19 lab=clk_mid}
C {lab_pin.sym} 20 180 0 1 {name=l20 lab=VDRV}
T {L 0.5u sets the lag of PH1_N behind PH1E_N (0.22 ns at tt, 0.18 to 0.27 ns over the corners).} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MNLT1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l21 lab=clk_mid}
C {lab_pin.sym} -20 340 0 0 {name=l22 lab=clk_buf}
C {lab_pin.sym} 20 370 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 340 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPLT2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l25 lab=VDRV}
C {lab_pin.sym} -20 500 0 0 {name=l26 lab=clk_mid}
C {lab_pin.sym} 20 530 0 1 {name=l27 lab=clk_late}
C {lab_pin.sym} 20 500 0 1 {name=l28 lab=VDRV}
T {Restores the edge after the slow stage.} 90 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MNLT2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l29 lab=clk_late}
C {lab_pin.sym} -20 660 0 0 {name=l30 lab=clk_mid}
C {lab_pin.sym} 20 690 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l32 lab=VSS}
T {rising-edge delay and bank select} 1600 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -460 0 0 {name=MPD w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -490 0 1 {name=l33 lab=VDRV}
C {lab_pin.sym} 1580 -460 0 0 {name=l34 lab=clk_b}
C {lab_pin.sym} 1620 -430 0 1 {name=l35 lab=rc_top}
C {lab_pin.sym} 1620 -460 0 1 {name=l36 lab=VDRV}
T {2u, so the resistor sets the charging rate.} 1690 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -300 0 0 {name=RD w=0.5e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -330 0 1 {name=l37 lab=rc_top}
C {lab_pin.sym} 1600 -270 0 1 {name=l38 lab=rc}
T {About 14 kohm. With MCD it gives t_d = 1.5 ns at tt.} 1690 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -140 0 0 {name=MCD w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1580 -140 0 0 {name=l40 lab=rc}
C {lab_pin.sym} 1620 -110 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1620 -140 0 1 {name=l42 lab=VSS}
T {MOS gate capacitor of about 100 fF. Unlike a MIM it does not follow the cap corner, which keeps t_d within 1.3 to 1.8 ns.} 1690 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 20 0 0 {name=MND w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -10 0 1 {name=l43 lab=rc}
C {lab_pin.sym} 1580 20 0 0 {name=l44 lab=clk_b}
C {lab_pin.sym} 1620 50 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1620 20 0 1 {name=l46 lab=VSS}
T {Empties the RC node on the falling edge, so no delay carries over to the next chip.} 1690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 180 0 0 {name=MPRC1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 150 0 1 {name=l47 lab=VDRV}
C {lab_pin.sym} 1580 180 0 0 {name=l48 lab=rc}
C {lab_pin.sym} 1620 210 0 1 {name=l49 lab=rc_b}
C {lab_pin.sym} 1620 180 0 1 {name=l50 lab=VDRV}
T {Threshold near VDRV/2 on the slow ramp.} 1690 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 340 0 0 {name=MNRC1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 310 0 1 {name=l51 lab=rc_b}
C {lab_pin.sym} 1580 340 0 0 {name=l52 lab=rc}
C {lab_pin.sym} 1620 370 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1620 340 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MPRC2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l55 lab=VDRV}
C {lab_pin.sym} 1580 500 0 0 {name=l56 lab=rc_b}
C {lab_pin.sym} 1620 530 0 1 {name=l57 lab=clk_delayed}
C {lab_pin.sym} 1620 500 0 1 {name=l58 lab=VDRV}
T {Drives four phase gates.} 1690 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=MNRC2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l59 lab=clk_delayed}
C {lab_pin.sym} 1580 660 0 0 {name=l60 lab=rc_b}
C {lab_pin.sym} 1620 690 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1620 660 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 980 0 0 {name=MPBK w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 950 0 1 {name=l63 lab=VDRV}
C {lab_pin.sym} 1580 980 0 0 {name=l64 lab=BANK}
C {lab_pin.sym} 1620 1010 0 1 {name=l65 lab=bank_b}
C {lab_pin.sym} 1620 980 0 1 {name=l66 lab=VDRV}
T {BANK settles 0.4 ns before PH1E_N falls, so a small gate will do.} 1690 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1140 0 0 {name=MNBK w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1110 0 1 {name=l67 lab=bank_b}
C {lab_pin.sym} 1580 1140 0 0 {name=l68 lab=BANK}
C {lab_pin.sym} 1620 1170 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1620 1140 0 1 {name=l70 lab=VSS}
T {PH1E_A_N gate and driver} 3200 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -460 0 0 {name=MPGEAA w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -490 0 1 {name=l71 lab=VDRV}
C {lab_pin.sym} 3180 -460 0 0 {name=l72 lab=clk_delayed}
C {lab_pin.sym} 3220 -430 0 1 {name=l73 lab=gea_b}
C {lab_pin.sym} 3220 -460 0 1 {name=l74 lab=VDRV}
T {The delayed clock drives the upper NMOS because it arrives last. 1.5u keeps the stack quick.} 3290 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=MPGEAB w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 1 {name=l75 lab=VDRV}
C {lab_pin.sym} 3180 -300 0 0 {name=l76 lab=clk_buf}
C {lab_pin.sym} 3220 -270 0 1 {name=l77 lab=gea_b}
C {lab_pin.sym} 3220 -300 0 1 {name=l78 lab=VDRV}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -140 0 0 {name=MPGEAC w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -170 0 1 {name=l79 lab=VDRV}
C {lab_pin.sym} 3180 -140 0 0 {name=l80 lab=bank_b}
C {lab_pin.sym} 3220 -110 0 1 {name=l81 lab=gea_b}
C {lab_pin.sym} 3220 -140 0 1 {name=l82 lab=VDRV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 20 0 0 {name=MNGEAA w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -10 0 1 {name=l83 lab=gea_b}
C {lab_pin.sym} 3180 20 0 0 {name=l84 lab=clk_delayed}
C {lab_pin.sym} 3220 50 0 1 {name=l85 lab=gea_ab}
C {lab_pin.sym} 3220 20 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 180 0 0 {name=MNGEAB w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 150 0 1 {name=l87 lab=gea_ab}
C {lab_pin.sym} 3180 180 0 0 {name=l88 lab=clk_buf}
C {lab_pin.sym} 3220 210 0 1 {name=l89 lab=gea_bc}
C {lab_pin.sym} 3220 180 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 340 0 0 {name=MNGEAC w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 310 0 1 {name=l91 lab=gea_bc}
C {lab_pin.sym} 3180 340 0 0 {name=l92 lab=bank_b}
C {lab_pin.sym} 3220 370 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 3220 340 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 500 0 0 {name=MPBEA w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 470 0 1 {name=l95 lab=VDRV}
C {lab_pin.sym} 3180 500 0 0 {name=l96 lab=gea_b}
C {lab_pin.sym} 3220 530 0 1 {name=l97 lab=gea}
C {lab_pin.sym} 3220 500 0 1 {name=l98 lab=VDRV}
T {Restores the AND, so that the line driver gives the active-low line. 3u/1.5u drives the line driver at a fanout of about four.} 3290 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 660 0 0 {name=MNBEA w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 630 0 1 {name=l99 lab=gea}
C {lab_pin.sym} 3180 660 0 0 {name=l100 lab=gea_b}
C {lab_pin.sym} 3220 690 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 3220 660 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 820 0 0 {name=MPOEA w=14u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 790 0 1 {name=l103 lab=VDRV}
C {lab_pin.sym} 3180 820 0 0 {name=l104 lab=gea}
C {lab_pin.sym} 3220 850 0 1 {name=l105 lab=PH1E_A_N}
C {lab_pin.sym} 3220 820 0 1 {name=l106 lab=VDRV}
T {14u/5u drives 64 slice inputs and 140 fF of wire along the bank. Its PMOS sets the sample edge, 0.16 ns from 10 to 90% at tt.} 3290 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 980 0 0 {name=MNOEA w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 950 0 1 {name=l107 lab=PH1E_A_N}
C {lab_pin.sym} 3180 980 0 0 {name=l108 lab=gea}
C {lab_pin.sym} 3220 1010 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 3220 980 0 1 {name=l110 lab=VSS}
T {PH1_A_N gate and driver} 4800 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -460 0 0 {name=MPGPAA w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -490 0 1 {name=l111 lab=VDRV}
C {lab_pin.sym} 4780 -460 0 0 {name=l112 lab=clk_delayed}
C {lab_pin.sym} 4820 -430 0 1 {name=l113 lab=gpa_b}
C {lab_pin.sym} 4820 -460 0 1 {name=l114 lab=VDRV}
T {Same as the first phase gate.} 4890 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -300 0 0 {name=MPGPAB w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -330 0 1 {name=l115 lab=VDRV}
C {lab_pin.sym} 4780 -300 0 0 {name=l116 lab=clk_late}
C {lab_pin.sym} 4820 -270 0 1 {name=l117 lab=gpa_b}
C {lab_pin.sym} 4820 -300 0 1 {name=l118 lab=VDRV}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -140 0 0 {name=MPGPAC w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -170 0 1 {name=l119 lab=VDRV}
C {lab_pin.sym} 4780 -140 0 0 {name=l120 lab=bank_b}
C {lab_pin.sym} 4820 -110 0 1 {name=l121 lab=gpa_b}
C {lab_pin.sym} 4820 -140 0 1 {name=l122 lab=VDRV}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 20 0 0 {name=MNGPAA w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -10 0 1 {name=l123 lab=gpa_b}
C {lab_pin.sym} 4780 20 0 0 {name=l124 lab=clk_delayed}
C {lab_pin.sym} 4820 50 0 1 {name=l125 lab=gpa_ab}
C {lab_pin.sym} 4820 20 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 180 0 0 {name=MNGPAB w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 150 0 1 {name=l127 lab=gpa_ab}
C {lab_pin.sym} 4780 180 0 0 {name=l128 lab=clk_late}
C {lab_pin.sym} 4820 210 0 1 {name=l129 lab=gpa_bc}
C {lab_pin.sym} 4820 180 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 340 0 0 {name=MNGPAC w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 310 0 1 {name=l131 lab=gpa_bc}
C {lab_pin.sym} 4780 340 0 0 {name=l132 lab=bank_b}
C {lab_pin.sym} 4820 370 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 4820 340 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 500 0 0 {name=MPBPA w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 470 0 1 {name=l135 lab=VDRV}
C {lab_pin.sym} 4780 500 0 0 {name=l136 lab=gpa_b}
C {lab_pin.sym} 4820 530 0 1 {name=l137 lab=gpa}
C {lab_pin.sym} 4820 500 0 1 {name=l138 lab=VDRV}
T {Same as the first predriver.} 4890 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 660 0 0 {name=MNBPA w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 630 0 1 {name=l139 lab=gpa}
C {lab_pin.sym} 4780 660 0 0 {name=l140 lab=gpa_b}
C {lab_pin.sym} 4820 690 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 4820 660 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 820 0 0 {name=MPOPA w=14u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 790 0 1 {name=l143 lab=VDRV}
C {lab_pin.sym} 4780 820 0 0 {name=l144 lab=gpa}
C {lab_pin.sym} 4820 850 0 1 {name=l145 lab=PH1_A_N}
C {lab_pin.sym} 4820 820 0 1 {name=l146 lab=VDRV}
T {Same as the first line driver.} 4890 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 980 0 0 {name=MNOPA w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 950 0 1 {name=l147 lab=PH1_A_N}
C {lab_pin.sym} 4780 980 0 0 {name=l148 lab=gpa}
C {lab_pin.sym} 4820 1010 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 4820 980 0 1 {name=l150 lab=VSS}
T {PH1E_B_N gate and driver} 6400 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -460 0 0 {name=MPGEBA w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -490 0 1 {name=l151 lab=VDRV}
C {lab_pin.sym} 6380 -460 0 0 {name=l152 lab=clk_delayed}
C {lab_pin.sym} 6420 -430 0 1 {name=l153 lab=geb_b}
C {lab_pin.sym} 6420 -460 0 1 {name=l154 lab=VDRV}
T {Same as the first phase gate.} 6490 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -300 0 0 {name=MPGEBB w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -330 0 1 {name=l155 lab=VDRV}
C {lab_pin.sym} 6380 -300 0 0 {name=l156 lab=clk_buf}
C {lab_pin.sym} 6420 -270 0 1 {name=l157 lab=geb_b}
C {lab_pin.sym} 6420 -300 0 1 {name=l158 lab=VDRV}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -140 0 0 {name=MPGEBC w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -170 0 1 {name=l159 lab=VDRV}
C {lab_pin.sym} 6380 -140 0 0 {name=l160 lab=BANK}
C {lab_pin.sym} 6420 -110 0 1 {name=l161 lab=geb_b}
C {lab_pin.sym} 6420 -140 0 1 {name=l162 lab=VDRV}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 20 0 0 {name=MNGEBA w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 -10 0 1 {name=l163 lab=geb_b}
C {lab_pin.sym} 6380 20 0 0 {name=l164 lab=clk_delayed}
C {lab_pin.sym} 6420 50 0 1 {name=l165 lab=geb_ab}
C {lab_pin.sym} 6420 20 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 180 0 0 {name=MNGEBB w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 150 0 1 {name=l167 lab=geb_ab}
C {lab_pin.sym} 6380 180 0 0 {name=l168 lab=clk_buf}
C {lab_pin.sym} 6420 210 0 1 {name=l169 lab=geb_bc}
C {lab_pin.sym} 6420 180 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 340 0 0 {name=MNGEBC w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 310 0 1 {name=l171 lab=geb_bc}
C {lab_pin.sym} 6380 340 0 0 {name=l172 lab=BANK}
C {lab_pin.sym} 6420 370 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 6420 340 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 500 0 0 {name=MPBEB w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 470 0 1 {name=l175 lab=VDRV}
C {lab_pin.sym} 6380 500 0 0 {name=l176 lab=geb_b}
C {lab_pin.sym} 6420 530 0 1 {name=l177 lab=geb}
C {lab_pin.sym} 6420 500 0 1 {name=l178 lab=VDRV}
T {Same as the first predriver.} 6490 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 660 0 0 {name=MNBEB w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 630 0 1 {name=l179 lab=geb}
C {lab_pin.sym} 6380 660 0 0 {name=l180 lab=geb_b}
C {lab_pin.sym} 6420 690 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 6420 660 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 820 0 0 {name=MPOEB w=14u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 790 0 1 {name=l183 lab=VDRV}
C {lab_pin.sym} 6380 820 0 0 {name=l184 lab=geb}
C {lab_pin.sym} 6420 850 0 1 {name=l185 lab=PH1E_B_N}
C {lab_pin.sym} 6420 820 0 1 {name=l186 lab=VDRV}
T {Same as the first line driver.} 6490 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 980 0 0 {name=MNOEB w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 950 0 1 {name=l187 lab=PH1E_B_N}
C {lab_pin.sym} 6380 980 0 0 {name=l188 lab=geb}
C {lab_pin.sym} 6420 1010 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 6420 980 0 1 {name=l190 lab=VSS}
T {PH1_B_N gate and driver} 8000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 -460 0 0 {name=MPGPBA w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 -490 0 1 {name=l191 lab=VDRV}
C {lab_pin.sym} 7980 -460 0 0 {name=l192 lab=clk_delayed}
C {lab_pin.sym} 8020 -430 0 1 {name=l193 lab=gpb_b}
C {lab_pin.sym} 8020 -460 0 1 {name=l194 lab=VDRV}
T {Same as the first phase gate.} 8090 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 -300 0 0 {name=MPGPBB w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 -330 0 1 {name=l195 lab=VDRV}
C {lab_pin.sym} 7980 -300 0 0 {name=l196 lab=clk_late}
C {lab_pin.sym} 8020 -270 0 1 {name=l197 lab=gpb_b}
C {lab_pin.sym} 8020 -300 0 1 {name=l198 lab=VDRV}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 -140 0 0 {name=MPGPBC w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 -170 0 1 {name=l199 lab=VDRV}
C {lab_pin.sym} 7980 -140 0 0 {name=l200 lab=BANK}
C {lab_pin.sym} 8020 -110 0 1 {name=l201 lab=gpb_b}
C {lab_pin.sym} 8020 -140 0 1 {name=l202 lab=VDRV}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 20 0 0 {name=MNGPBA w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 -10 0 1 {name=l203 lab=gpb_b}
C {lab_pin.sym} 7980 20 0 0 {name=l204 lab=clk_delayed}
C {lab_pin.sym} 8020 50 0 1 {name=l205 lab=gpb_ab}
C {lab_pin.sym} 8020 20 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 180 0 0 {name=MNGPBB w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 150 0 1 {name=l207 lab=gpb_ab}
C {lab_pin.sym} 7980 180 0 0 {name=l208 lab=clk_late}
C {lab_pin.sym} 8020 210 0 1 {name=l209 lab=gpb_bc}
C {lab_pin.sym} 8020 180 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 340 0 0 {name=MNGPBC w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 310 0 1 {name=l211 lab=gpb_bc}
C {lab_pin.sym} 7980 340 0 0 {name=l212 lab=BANK}
C {lab_pin.sym} 8020 370 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 8020 340 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 500 0 0 {name=MPBPB w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 470 0 1 {name=l215 lab=VDRV}
C {lab_pin.sym} 7980 500 0 0 {name=l216 lab=gpb_b}
C {lab_pin.sym} 8020 530 0 1 {name=l217 lab=gpb}
C {lab_pin.sym} 8020 500 0 1 {name=l218 lab=VDRV}
T {Same as the first predriver.} 8090 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 660 0 0 {name=MNBPB w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 630 0 1 {name=l219 lab=gpb}
C {lab_pin.sym} 7980 660 0 0 {name=l220 lab=gpb_b}
C {lab_pin.sym} 8020 690 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 8020 660 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 820 0 0 {name=MPOPB w=14u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 790 0 1 {name=l223 lab=VDRV}
C {lab_pin.sym} 7980 820 0 0 {name=l224 lab=gpb}
C {lab_pin.sym} 8020 850 0 1 {name=l225 lab=PH1_B_N}
C {lab_pin.sym} 8020 820 0 1 {name=l226 lab=VDRV}
T {Same as the first line driver.} 8090 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 980 0 0 {name=MNOPB w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 950 0 1 {name=l227 lab=PH1_B_N}
C {lab_pin.sym} 7980 980 0 0 {name=l228 lab=gpb}
C {lab_pin.sym} 8020 1010 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 8020 980 0 1 {name=l230 lab=VSS}
