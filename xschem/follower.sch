v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=FOLP}
C {ipin.sym} -300 -350 0 0 {name=p2 lab=FOLN}
C {opin.sym} -300 -300 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -250 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MFP w=240u l=1u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=FOLP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=OUTP}
T {follower, 240 x 1 um in weak inversion: VSG 0.47 V at slow_cold, 240 um2 for 0.26 mV offset sigma} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MFN w=240u l=1u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=FOLN}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=OUTN}
T {follower, 240 x 1 um in weak inversion: VSG 0.47 V at slow_cold, 240 um2 for 0.26 mV offset sigma} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MCP w=75u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {source, five 15 um fingers (1:5 of MREF): 150 um2 for matching, VDSAT 0.16 V at slow_cold} 60 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MCN w=75u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 300 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 270 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 300 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {source, five 15 um fingers (1:5 of MREF): 150 um2 for matching, VDSAT 0.16 V at slow_cold} 460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=COP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 800 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {300 fF: with the 200 fF ADC load it narrows the follower's noise band, the largest noise term, and the output still settles within a few ns of share} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CON model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l23 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 330 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MREF w=15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l17 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 600 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 570 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {bias diode, one source finger, 10 uA from IBIAS} 60 645 0 0 0.2 0.2 {}
T {PMOS follower pair, each n-well tied to its own source to avoid body effect} -300 -600 0 0 0.3 0.3 {}
T {Every device sits in its own well. Never merge the follower wells.} -300 -640 0 0 0.3 0.3 {}
