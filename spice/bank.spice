* one bank of 64 sampling cells with its bus switches and estimated wiring
.subckt bank INP INN VCM FOLP FOLN ZERO RST SEL VSS S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12
+ S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 S32 S33 S34 S35
+ S36 S37 S38 S39 S40 S41 S42 S43 S44 S45 S46 S47 S48 S49 S50 S51 S52 S53 S54 S55 S56 S57 S58
+ S59 S60 S61 S62 S63 SE0 SE1 SE2 SE3 SE4 SE5 SE6 SE7 SE8 SE9 SE10 SE11 SE12 SE13 SE14 SE15 SE16
+ SE17 SE18 SE19 SE20 SE21 SE22 SE23 SE24 SE25 SE26 SE27 SE28 SE29 SE30 SE31 SE32 SE33 SE34 SE35
+ SE36 SE37 SE38 SE39 SE40 SE41 SE42 SE43 SE44 SE45 SE46 SE47 SE48 SE49 SE50 SE51 SE52 SE53 SE54
+ SE55 SE56 SE57 SE58 SE59 SE60 SE61 SE62 SE63 XP0 XP1 XP2 XP3 XP4 XP5 XP6 XP7 XP8 XP9 XP10 XP11
+ XP12 XP13 XP14 XP15 XP16 XP17 XP18 XP19 XP20 XP21 XP22 XP23 XP24 XP25 XP26 XP27 XP28 XP29 XP30
+ XP31 XP32 XP33 XP34 XP35 XP36 XP37 XP38 XP39 XP40 XP41 XP42 XP43 XP44 XP45 XP46 XP47 XP48 XP49
+ XP50 XP51 XP52 XP53 XP54 XP55 XP56 XP57 XP58 XP59 XP60 XP61 XP62 XP63 XN0 XN1 XN2 XN3 XN4 XN5
+ XN6 XN7 XN8 XN9 XN10 XN11 XN12 XN13 XN14 XN15 XN16 XN17 XN18 XN19 XN20 XN21 XN22 XN23 XN24
+ XN25 XN26 XN27 XN28 XN29 XN30 XN31 XN32 XN33 XN34 XN35 XN36 XN37 XN38 XN39 XN40 XN41 XN42 XN43
+ XN44 XN45 XN46 XN47 XN48 XN49 XN50 XN51 XN52 XN53 XN54 XN55 XN56 XN57 XN58 XN59 XN60 XN61 XN62
+ XN63

* sampling cells, one instance each so that every cell draws its own mismatch
xcell0 INP INN VCM BUSP BUSN S0 SE0 XP0 XN0 ZERO VSS sample_cell
xcell1 INP INN VCM BUSP BUSN S1 SE1 XP1 XN1 ZERO VSS sample_cell
xcell2 INP INN VCM BUSP BUSN S2 SE2 XP2 XN2 ZERO VSS sample_cell
xcell3 INP INN VCM BUSP BUSN S3 SE3 XP3 XN3 ZERO VSS sample_cell
xcell4 INP INN VCM BUSP BUSN S4 SE4 XP4 XN4 ZERO VSS sample_cell
xcell5 INP INN VCM BUSP BUSN S5 SE5 XP5 XN5 ZERO VSS sample_cell
xcell6 INP INN VCM BUSP BUSN S6 SE6 XP6 XN6 ZERO VSS sample_cell
xcell7 INP INN VCM BUSP BUSN S7 SE7 XP7 XN7 ZERO VSS sample_cell
xcell8 INP INN VCM BUSP BUSN S8 SE8 XP8 XN8 ZERO VSS sample_cell
xcell9 INP INN VCM BUSP BUSN S9 SE9 XP9 XN9 ZERO VSS sample_cell
xcell10 INP INN VCM BUSP BUSN S10 SE10 XP10 XN10 ZERO VSS sample_cell
xcell11 INP INN VCM BUSP BUSN S11 SE11 XP11 XN11 ZERO VSS sample_cell
xcell12 INP INN VCM BUSP BUSN S12 SE12 XP12 XN12 ZERO VSS sample_cell
xcell13 INP INN VCM BUSP BUSN S13 SE13 XP13 XN13 ZERO VSS sample_cell
xcell14 INP INN VCM BUSP BUSN S14 SE14 XP14 XN14 ZERO VSS sample_cell
xcell15 INP INN VCM BUSP BUSN S15 SE15 XP15 XN15 ZERO VSS sample_cell
xcell16 INP INN VCM BUSP BUSN S16 SE16 XP16 XN16 ZERO VSS sample_cell
xcell17 INP INN VCM BUSP BUSN S17 SE17 XP17 XN17 ZERO VSS sample_cell
xcell18 INP INN VCM BUSP BUSN S18 SE18 XP18 XN18 ZERO VSS sample_cell
xcell19 INP INN VCM BUSP BUSN S19 SE19 XP19 XN19 ZERO VSS sample_cell
xcell20 INP INN VCM BUSP BUSN S20 SE20 XP20 XN20 ZERO VSS sample_cell
xcell21 INP INN VCM BUSP BUSN S21 SE21 XP21 XN21 ZERO VSS sample_cell
xcell22 INP INN VCM BUSP BUSN S22 SE22 XP22 XN22 ZERO VSS sample_cell
xcell23 INP INN VCM BUSP BUSN S23 SE23 XP23 XN23 ZERO VSS sample_cell
xcell24 INP INN VCM BUSP BUSN S24 SE24 XP24 XN24 ZERO VSS sample_cell
xcell25 INP INN VCM BUSP BUSN S25 SE25 XP25 XN25 ZERO VSS sample_cell
xcell26 INP INN VCM BUSP BUSN S26 SE26 XP26 XN26 ZERO VSS sample_cell
xcell27 INP INN VCM BUSP BUSN S27 SE27 XP27 XN27 ZERO VSS sample_cell
xcell28 INP INN VCM BUSP BUSN S28 SE28 XP28 XN28 ZERO VSS sample_cell
xcell29 INP INN VCM BUSP BUSN S29 SE29 XP29 XN29 ZERO VSS sample_cell
xcell30 INP INN VCM BUSP BUSN S30 SE30 XP30 XN30 ZERO VSS sample_cell
xcell31 INP INN VCM BUSP BUSN S31 SE31 XP31 XN31 ZERO VSS sample_cell
xcell32 INP INN VCM BUSP BUSN S32 SE32 XP32 XN32 ZERO VSS sample_cell
xcell33 INP INN VCM BUSP BUSN S33 SE33 XP33 XN33 ZERO VSS sample_cell
xcell34 INP INN VCM BUSP BUSN S34 SE34 XP34 XN34 ZERO VSS sample_cell
xcell35 INP INN VCM BUSP BUSN S35 SE35 XP35 XN35 ZERO VSS sample_cell
xcell36 INP INN VCM BUSP BUSN S36 SE36 XP36 XN36 ZERO VSS sample_cell
xcell37 INP INN VCM BUSP BUSN S37 SE37 XP37 XN37 ZERO VSS sample_cell
xcell38 INP INN VCM BUSP BUSN S38 SE38 XP38 XN38 ZERO VSS sample_cell
xcell39 INP INN VCM BUSP BUSN S39 SE39 XP39 XN39 ZERO VSS sample_cell
xcell40 INP INN VCM BUSP BUSN S40 SE40 XP40 XN40 ZERO VSS sample_cell
xcell41 INP INN VCM BUSP BUSN S41 SE41 XP41 XN41 ZERO VSS sample_cell
xcell42 INP INN VCM BUSP BUSN S42 SE42 XP42 XN42 ZERO VSS sample_cell
xcell43 INP INN VCM BUSP BUSN S43 SE43 XP43 XN43 ZERO VSS sample_cell
xcell44 INP INN VCM BUSP BUSN S44 SE44 XP44 XN44 ZERO VSS sample_cell
xcell45 INP INN VCM BUSP BUSN S45 SE45 XP45 XN45 ZERO VSS sample_cell
xcell46 INP INN VCM BUSP BUSN S46 SE46 XP46 XN46 ZERO VSS sample_cell
xcell47 INP INN VCM BUSP BUSN S47 SE47 XP47 XN47 ZERO VSS sample_cell
xcell48 INP INN VCM BUSP BUSN S48 SE48 XP48 XN48 ZERO VSS sample_cell
xcell49 INP INN VCM BUSP BUSN S49 SE49 XP49 XN49 ZERO VSS sample_cell
xcell50 INP INN VCM BUSP BUSN S50 SE50 XP50 XN50 ZERO VSS sample_cell
xcell51 INP INN VCM BUSP BUSN S51 SE51 XP51 XN51 ZERO VSS sample_cell
xcell52 INP INN VCM BUSP BUSN S52 SE52 XP52 XN52 ZERO VSS sample_cell
xcell53 INP INN VCM BUSP BUSN S53 SE53 XP53 XN53 ZERO VSS sample_cell
xcell54 INP INN VCM BUSP BUSN S54 SE54 XP54 XN54 ZERO VSS sample_cell
xcell55 INP INN VCM BUSP BUSN S55 SE55 XP55 XN55 ZERO VSS sample_cell
xcell56 INP INN VCM BUSP BUSN S56 SE56 XP56 XN56 ZERO VSS sample_cell
xcell57 INP INN VCM BUSP BUSN S57 SE57 XP57 XN57 ZERO VSS sample_cell
xcell58 INP INN VCM BUSP BUSN S58 SE58 XP58 XN58 ZERO VSS sample_cell
xcell59 INP INN VCM BUSP BUSN S59 SE59 XP59 XN59 ZERO VSS sample_cell
xcell60 INP INN VCM BUSP BUSN S60 SE60 XP60 XN60 ZERO VSS sample_cell
xcell61 INP INN VCM BUSP BUSN S61 SE61 XP61 XN61 ZERO VSS sample_cell
xcell62 INP INN VCM BUSP BUSN S62 SE62 XP62 XN62 ZERO VSS sample_cell
xcell63 INP INN VCM BUSP BUSN S63 SE63 XP63 XN63 ZERO VSS sample_cell

* bus reset and select
* 2u each: RST and SEL in series clear the bus and the follower input (about 0.3 pF)
* from a held 200 mV within the one chip between SEL on and RST off, with tau near 0.5 ns
* at slow_cold. Each adds only 1.5 fF of junction to the bus.
xrst_p BUSP RST VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrst_n BUSN RST VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsel_p BUSP SEL FOLP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsel_n BUSN SEL FOLN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* VCM decoupling, 1 pF at each end of the bank
xdecouple_top VCM VSS cap_cmim w=25.8u l=25.8u m=1
xdecouple_bottom VCM VSS cap_cmim w=25.8u l=25.8u m=1

* estimated wiring
* The bank is 66 cells (64 and two dummies) at a 10.5 um pitch, so about 700 um tall.
* A minimum-width Metal2 or Metal3 line between neighbours is about 0.2 fF/um,
* which gives 140 fF for every line that runs the bank's height.
cwire_busp BUSP VSS 140f
cwire_busn BUSN VSS 140f
cwire_inp INP VSS 140f
cwire_inn INN VSS 140f
cwire_vcm VCM VSS 140f
cwire_zero ZERO VSS 140f
* RST and SEL run about 30 um from the driver column to the switch pair
cwire_rst RST VSS 6f
cwire_sel SEL VSS 6f
* each cell's S, SE, XP and XN cross the cell, about 30 um
cwire_s0 S0 VSS 6f
cwire_s1 S1 VSS 6f
cwire_s2 S2 VSS 6f
cwire_s3 S3 VSS 6f
cwire_s4 S4 VSS 6f
cwire_s5 S5 VSS 6f
cwire_s6 S6 VSS 6f
cwire_s7 S7 VSS 6f
cwire_s8 S8 VSS 6f
cwire_s9 S9 VSS 6f
cwire_s10 S10 VSS 6f
cwire_s11 S11 VSS 6f
cwire_s12 S12 VSS 6f
cwire_s13 S13 VSS 6f
cwire_s14 S14 VSS 6f
cwire_s15 S15 VSS 6f
cwire_s16 S16 VSS 6f
cwire_s17 S17 VSS 6f
cwire_s18 S18 VSS 6f
cwire_s19 S19 VSS 6f
cwire_s20 S20 VSS 6f
cwire_s21 S21 VSS 6f
cwire_s22 S22 VSS 6f
cwire_s23 S23 VSS 6f
cwire_s24 S24 VSS 6f
cwire_s25 S25 VSS 6f
cwire_s26 S26 VSS 6f
cwire_s27 S27 VSS 6f
cwire_s28 S28 VSS 6f
cwire_s29 S29 VSS 6f
cwire_s30 S30 VSS 6f
cwire_s31 S31 VSS 6f
cwire_s32 S32 VSS 6f
cwire_s33 S33 VSS 6f
cwire_s34 S34 VSS 6f
cwire_s35 S35 VSS 6f
cwire_s36 S36 VSS 6f
cwire_s37 S37 VSS 6f
cwire_s38 S38 VSS 6f
cwire_s39 S39 VSS 6f
cwire_s40 S40 VSS 6f
cwire_s41 S41 VSS 6f
cwire_s42 S42 VSS 6f
cwire_s43 S43 VSS 6f
cwire_s44 S44 VSS 6f
cwire_s45 S45 VSS 6f
cwire_s46 S46 VSS 6f
cwire_s47 S47 VSS 6f
cwire_s48 S48 VSS 6f
cwire_s49 S49 VSS 6f
cwire_s50 S50 VSS 6f
cwire_s51 S51 VSS 6f
cwire_s52 S52 VSS 6f
cwire_s53 S53 VSS 6f
cwire_s54 S54 VSS 6f
cwire_s55 S55 VSS 6f
cwire_s56 S56 VSS 6f
cwire_s57 S57 VSS 6f
cwire_s58 S58 VSS 6f
cwire_s59 S59 VSS 6f
cwire_s60 S60 VSS 6f
cwire_s61 S61 VSS 6f
cwire_s62 S62 VSS 6f
cwire_s63 S63 VSS 6f
cwire_se0 SE0 VSS 6f
cwire_se1 SE1 VSS 6f
cwire_se2 SE2 VSS 6f
cwire_se3 SE3 VSS 6f
cwire_se4 SE4 VSS 6f
cwire_se5 SE5 VSS 6f
cwire_se6 SE6 VSS 6f
cwire_se7 SE7 VSS 6f
cwire_se8 SE8 VSS 6f
cwire_se9 SE9 VSS 6f
cwire_se10 SE10 VSS 6f
cwire_se11 SE11 VSS 6f
cwire_se12 SE12 VSS 6f
cwire_se13 SE13 VSS 6f
cwire_se14 SE14 VSS 6f
cwire_se15 SE15 VSS 6f
cwire_se16 SE16 VSS 6f
cwire_se17 SE17 VSS 6f
cwire_se18 SE18 VSS 6f
cwire_se19 SE19 VSS 6f
cwire_se20 SE20 VSS 6f
cwire_se21 SE21 VSS 6f
cwire_se22 SE22 VSS 6f
cwire_se23 SE23 VSS 6f
cwire_se24 SE24 VSS 6f
cwire_se25 SE25 VSS 6f
cwire_se26 SE26 VSS 6f
cwire_se27 SE27 VSS 6f
cwire_se28 SE28 VSS 6f
cwire_se29 SE29 VSS 6f
cwire_se30 SE30 VSS 6f
cwire_se31 SE31 VSS 6f
cwire_se32 SE32 VSS 6f
cwire_se33 SE33 VSS 6f
cwire_se34 SE34 VSS 6f
cwire_se35 SE35 VSS 6f
cwire_se36 SE36 VSS 6f
cwire_se37 SE37 VSS 6f
cwire_se38 SE38 VSS 6f
cwire_se39 SE39 VSS 6f
cwire_se40 SE40 VSS 6f
cwire_se41 SE41 VSS 6f
cwire_se42 SE42 VSS 6f
cwire_se43 SE43 VSS 6f
cwire_se44 SE44 VSS 6f
cwire_se45 SE45 VSS 6f
cwire_se46 SE46 VSS 6f
cwire_se47 SE47 VSS 6f
cwire_se48 SE48 VSS 6f
cwire_se49 SE49 VSS 6f
cwire_se50 SE50 VSS 6f
cwire_se51 SE51 VSS 6f
cwire_se52 SE52 VSS 6f
cwire_se53 SE53 VSS 6f
cwire_se54 SE54 VSS 6f
cwire_se55 SE55 VSS 6f
cwire_se56 SE56 VSS 6f
cwire_se57 SE57 VSS 6f
cwire_se58 SE58 VSS 6f
cwire_se59 SE59 VSS 6f
cwire_se60 SE60 VSS 6f
cwire_se61 SE61 VSS 6f
cwire_se62 SE62 VSS 6f
cwire_se63 SE63 VSS 6f
cwire_xp0 XP0 VSS 6f
cwire_xp1 XP1 VSS 6f
cwire_xp2 XP2 VSS 6f
cwire_xp3 XP3 VSS 6f
cwire_xp4 XP4 VSS 6f
cwire_xp5 XP5 VSS 6f
cwire_xp6 XP6 VSS 6f
cwire_xp7 XP7 VSS 6f
cwire_xp8 XP8 VSS 6f
cwire_xp9 XP9 VSS 6f
cwire_xp10 XP10 VSS 6f
cwire_xp11 XP11 VSS 6f
cwire_xp12 XP12 VSS 6f
cwire_xp13 XP13 VSS 6f
cwire_xp14 XP14 VSS 6f
cwire_xp15 XP15 VSS 6f
cwire_xp16 XP16 VSS 6f
cwire_xp17 XP17 VSS 6f
cwire_xp18 XP18 VSS 6f
cwire_xp19 XP19 VSS 6f
cwire_xp20 XP20 VSS 6f
cwire_xp21 XP21 VSS 6f
cwire_xp22 XP22 VSS 6f
cwire_xp23 XP23 VSS 6f
cwire_xp24 XP24 VSS 6f
cwire_xp25 XP25 VSS 6f
cwire_xp26 XP26 VSS 6f
cwire_xp27 XP27 VSS 6f
cwire_xp28 XP28 VSS 6f
cwire_xp29 XP29 VSS 6f
cwire_xp30 XP30 VSS 6f
cwire_xp31 XP31 VSS 6f
cwire_xp32 XP32 VSS 6f
cwire_xp33 XP33 VSS 6f
cwire_xp34 XP34 VSS 6f
cwire_xp35 XP35 VSS 6f
cwire_xp36 XP36 VSS 6f
cwire_xp37 XP37 VSS 6f
cwire_xp38 XP38 VSS 6f
cwire_xp39 XP39 VSS 6f
cwire_xp40 XP40 VSS 6f
cwire_xp41 XP41 VSS 6f
cwire_xp42 XP42 VSS 6f
cwire_xp43 XP43 VSS 6f
cwire_xp44 XP44 VSS 6f
cwire_xp45 XP45 VSS 6f
cwire_xp46 XP46 VSS 6f
cwire_xp47 XP47 VSS 6f
cwire_xp48 XP48 VSS 6f
cwire_xp49 XP49 VSS 6f
cwire_xp50 XP50 VSS 6f
cwire_xp51 XP51 VSS 6f
cwire_xp52 XP52 VSS 6f
cwire_xp53 XP53 VSS 6f
cwire_xp54 XP54 VSS 6f
cwire_xp55 XP55 VSS 6f
cwire_xp56 XP56 VSS 6f
cwire_xp57 XP57 VSS 6f
cwire_xp58 XP58 VSS 6f
cwire_xp59 XP59 VSS 6f
cwire_xp60 XP60 VSS 6f
cwire_xp61 XP61 VSS 6f
cwire_xp62 XP62 VSS 6f
cwire_xp63 XP63 VSS 6f
cwire_xn0 XN0 VSS 6f
cwire_xn1 XN1 VSS 6f
cwire_xn2 XN2 VSS 6f
cwire_xn3 XN3 VSS 6f
cwire_xn4 XN4 VSS 6f
cwire_xn5 XN5 VSS 6f
cwire_xn6 XN6 VSS 6f
cwire_xn7 XN7 VSS 6f
cwire_xn8 XN8 VSS 6f
cwire_xn9 XN9 VSS 6f
cwire_xn10 XN10 VSS 6f
cwire_xn11 XN11 VSS 6f
cwire_xn12 XN12 VSS 6f
cwire_xn13 XN13 VSS 6f
cwire_xn14 XN14 VSS 6f
cwire_xn15 XN15 VSS 6f
cwire_xn16 XN16 VSS 6f
cwire_xn17 XN17 VSS 6f
cwire_xn18 XN18 VSS 6f
cwire_xn19 XN19 VSS 6f
cwire_xn20 XN20 VSS 6f
cwire_xn21 XN21 VSS 6f
cwire_xn22 XN22 VSS 6f
cwire_xn23 XN23 VSS 6f
cwire_xn24 XN24 VSS 6f
cwire_xn25 XN25 VSS 6f
cwire_xn26 XN26 VSS 6f
cwire_xn27 XN27 VSS 6f
cwire_xn28 XN28 VSS 6f
cwire_xn29 XN29 VSS 6f
cwire_xn30 XN30 VSS 6f
cwire_xn31 XN31 VSS 6f
cwire_xn32 XN32 VSS 6f
cwire_xn33 XN33 VSS 6f
cwire_xn34 XN34 VSS 6f
cwire_xn35 XN35 VSS 6f
cwire_xn36 XN36 VSS 6f
cwire_xn37 XN37 VSS 6f
cwire_xn38 XN38 VSS 6f
cwire_xn39 XN39 VSS 6f
cwire_xn40 XN40 VSS 6f
cwire_xn41 XN41 VSS 6f
cwire_xn42 XN42 VSS 6f
cwire_xn43 XN43 VSS 6f
cwire_xn44 XN44 VSS 6f
cwire_xn45 XN45 VSS 6f
cwire_xn46 XN46 VSS 6f
cwire_xn47 XN47 VSS 6f
cwire_xn48 XN48 VSS 6f
cwire_xn49 XN49 VSS 6f
cwire_xn50 XN50 VSS 6f
cwire_xn51 XN51 VSS 6f
cwire_xn52 XN52 VSS 6f
cwire_xn53 XN53 VSS 6f
cwire_xn54 XN54 VSS 6f
cwire_xn55 XN55 VSS 6f
cwire_xn56 XN56 VSS 6f
cwire_xn57 XN57 VSS 6f
cwire_xn58 XN58 VSS 6f
cwire_xn59 XN59 VSS 6f
cwire_xn60 XN60 VSS 6f
cwire_xn61 XN61 VSS 6f
cwire_xn62 XN62 VSS 6f
cwire_xn63 XN63 VSS 6f

* Both plates of every capacitor float while its switches are off, and at slow_cold
* the operating point then fails. Holding them at VCM for the operating point only
* avoids that, and the transient starts from there.
.ic v(xcell0.tp)=0.25 v(xcell0.tn)=0.25 v(xcell0.bp)=0.25 v(xcell0.bn)=0.25
.ic v(xcell1.tp)=0.25 v(xcell1.tn)=0.25 v(xcell1.bp)=0.25 v(xcell1.bn)=0.25
.ic v(xcell2.tp)=0.25 v(xcell2.tn)=0.25 v(xcell2.bp)=0.25 v(xcell2.bn)=0.25
.ic v(xcell3.tp)=0.25 v(xcell3.tn)=0.25 v(xcell3.bp)=0.25 v(xcell3.bn)=0.25
.ic v(xcell4.tp)=0.25 v(xcell4.tn)=0.25 v(xcell4.bp)=0.25 v(xcell4.bn)=0.25
.ic v(xcell5.tp)=0.25 v(xcell5.tn)=0.25 v(xcell5.bp)=0.25 v(xcell5.bn)=0.25
.ic v(xcell6.tp)=0.25 v(xcell6.tn)=0.25 v(xcell6.bp)=0.25 v(xcell6.bn)=0.25
.ic v(xcell7.tp)=0.25 v(xcell7.tn)=0.25 v(xcell7.bp)=0.25 v(xcell7.bn)=0.25
.ic v(xcell8.tp)=0.25 v(xcell8.tn)=0.25 v(xcell8.bp)=0.25 v(xcell8.bn)=0.25
.ic v(xcell9.tp)=0.25 v(xcell9.tn)=0.25 v(xcell9.bp)=0.25 v(xcell9.bn)=0.25
.ic v(xcell10.tp)=0.25 v(xcell10.tn)=0.25 v(xcell10.bp)=0.25 v(xcell10.bn)=0.25
.ic v(xcell11.tp)=0.25 v(xcell11.tn)=0.25 v(xcell11.bp)=0.25 v(xcell11.bn)=0.25
.ic v(xcell12.tp)=0.25 v(xcell12.tn)=0.25 v(xcell12.bp)=0.25 v(xcell12.bn)=0.25
.ic v(xcell13.tp)=0.25 v(xcell13.tn)=0.25 v(xcell13.bp)=0.25 v(xcell13.bn)=0.25
.ic v(xcell14.tp)=0.25 v(xcell14.tn)=0.25 v(xcell14.bp)=0.25 v(xcell14.bn)=0.25
.ic v(xcell15.tp)=0.25 v(xcell15.tn)=0.25 v(xcell15.bp)=0.25 v(xcell15.bn)=0.25
.ic v(xcell16.tp)=0.25 v(xcell16.tn)=0.25 v(xcell16.bp)=0.25 v(xcell16.bn)=0.25
.ic v(xcell17.tp)=0.25 v(xcell17.tn)=0.25 v(xcell17.bp)=0.25 v(xcell17.bn)=0.25
.ic v(xcell18.tp)=0.25 v(xcell18.tn)=0.25 v(xcell18.bp)=0.25 v(xcell18.bn)=0.25
.ic v(xcell19.tp)=0.25 v(xcell19.tn)=0.25 v(xcell19.bp)=0.25 v(xcell19.bn)=0.25
.ic v(xcell20.tp)=0.25 v(xcell20.tn)=0.25 v(xcell20.bp)=0.25 v(xcell20.bn)=0.25
.ic v(xcell21.tp)=0.25 v(xcell21.tn)=0.25 v(xcell21.bp)=0.25 v(xcell21.bn)=0.25
.ic v(xcell22.tp)=0.25 v(xcell22.tn)=0.25 v(xcell22.bp)=0.25 v(xcell22.bn)=0.25
.ic v(xcell23.tp)=0.25 v(xcell23.tn)=0.25 v(xcell23.bp)=0.25 v(xcell23.bn)=0.25
.ic v(xcell24.tp)=0.25 v(xcell24.tn)=0.25 v(xcell24.bp)=0.25 v(xcell24.bn)=0.25
.ic v(xcell25.tp)=0.25 v(xcell25.tn)=0.25 v(xcell25.bp)=0.25 v(xcell25.bn)=0.25
.ic v(xcell26.tp)=0.25 v(xcell26.tn)=0.25 v(xcell26.bp)=0.25 v(xcell26.bn)=0.25
.ic v(xcell27.tp)=0.25 v(xcell27.tn)=0.25 v(xcell27.bp)=0.25 v(xcell27.bn)=0.25
.ic v(xcell28.tp)=0.25 v(xcell28.tn)=0.25 v(xcell28.bp)=0.25 v(xcell28.bn)=0.25
.ic v(xcell29.tp)=0.25 v(xcell29.tn)=0.25 v(xcell29.bp)=0.25 v(xcell29.bn)=0.25
.ic v(xcell30.tp)=0.25 v(xcell30.tn)=0.25 v(xcell30.bp)=0.25 v(xcell30.bn)=0.25
.ic v(xcell31.tp)=0.25 v(xcell31.tn)=0.25 v(xcell31.bp)=0.25 v(xcell31.bn)=0.25
.ic v(xcell32.tp)=0.25 v(xcell32.tn)=0.25 v(xcell32.bp)=0.25 v(xcell32.bn)=0.25
.ic v(xcell33.tp)=0.25 v(xcell33.tn)=0.25 v(xcell33.bp)=0.25 v(xcell33.bn)=0.25
.ic v(xcell34.tp)=0.25 v(xcell34.tn)=0.25 v(xcell34.bp)=0.25 v(xcell34.bn)=0.25
.ic v(xcell35.tp)=0.25 v(xcell35.tn)=0.25 v(xcell35.bp)=0.25 v(xcell35.bn)=0.25
.ic v(xcell36.tp)=0.25 v(xcell36.tn)=0.25 v(xcell36.bp)=0.25 v(xcell36.bn)=0.25
.ic v(xcell37.tp)=0.25 v(xcell37.tn)=0.25 v(xcell37.bp)=0.25 v(xcell37.bn)=0.25
.ic v(xcell38.tp)=0.25 v(xcell38.tn)=0.25 v(xcell38.bp)=0.25 v(xcell38.bn)=0.25
.ic v(xcell39.tp)=0.25 v(xcell39.tn)=0.25 v(xcell39.bp)=0.25 v(xcell39.bn)=0.25
.ic v(xcell40.tp)=0.25 v(xcell40.tn)=0.25 v(xcell40.bp)=0.25 v(xcell40.bn)=0.25
.ic v(xcell41.tp)=0.25 v(xcell41.tn)=0.25 v(xcell41.bp)=0.25 v(xcell41.bn)=0.25
.ic v(xcell42.tp)=0.25 v(xcell42.tn)=0.25 v(xcell42.bp)=0.25 v(xcell42.bn)=0.25
.ic v(xcell43.tp)=0.25 v(xcell43.tn)=0.25 v(xcell43.bp)=0.25 v(xcell43.bn)=0.25
.ic v(xcell44.tp)=0.25 v(xcell44.tn)=0.25 v(xcell44.bp)=0.25 v(xcell44.bn)=0.25
.ic v(xcell45.tp)=0.25 v(xcell45.tn)=0.25 v(xcell45.bp)=0.25 v(xcell45.bn)=0.25
.ic v(xcell46.tp)=0.25 v(xcell46.tn)=0.25 v(xcell46.bp)=0.25 v(xcell46.bn)=0.25
.ic v(xcell47.tp)=0.25 v(xcell47.tn)=0.25 v(xcell47.bp)=0.25 v(xcell47.bn)=0.25
.ic v(xcell48.tp)=0.25 v(xcell48.tn)=0.25 v(xcell48.bp)=0.25 v(xcell48.bn)=0.25
.ic v(xcell49.tp)=0.25 v(xcell49.tn)=0.25 v(xcell49.bp)=0.25 v(xcell49.bn)=0.25
.ic v(xcell50.tp)=0.25 v(xcell50.tn)=0.25 v(xcell50.bp)=0.25 v(xcell50.bn)=0.25
.ic v(xcell51.tp)=0.25 v(xcell51.tn)=0.25 v(xcell51.bp)=0.25 v(xcell51.bn)=0.25
.ic v(xcell52.tp)=0.25 v(xcell52.tn)=0.25 v(xcell52.bp)=0.25 v(xcell52.bn)=0.25
.ic v(xcell53.tp)=0.25 v(xcell53.tn)=0.25 v(xcell53.bp)=0.25 v(xcell53.bn)=0.25
.ic v(xcell54.tp)=0.25 v(xcell54.tn)=0.25 v(xcell54.bp)=0.25 v(xcell54.bn)=0.25
.ic v(xcell55.tp)=0.25 v(xcell55.tn)=0.25 v(xcell55.bp)=0.25 v(xcell55.bn)=0.25
.ic v(xcell56.tp)=0.25 v(xcell56.tn)=0.25 v(xcell56.bp)=0.25 v(xcell56.bn)=0.25
.ic v(xcell57.tp)=0.25 v(xcell57.tn)=0.25 v(xcell57.bp)=0.25 v(xcell57.bn)=0.25
.ic v(xcell58.tp)=0.25 v(xcell58.tn)=0.25 v(xcell58.bp)=0.25 v(xcell58.bn)=0.25
.ic v(xcell59.tp)=0.25 v(xcell59.tn)=0.25 v(xcell59.bp)=0.25 v(xcell59.bn)=0.25
.ic v(xcell60.tp)=0.25 v(xcell60.tn)=0.25 v(xcell60.bp)=0.25 v(xcell60.bn)=0.25
.ic v(xcell61.tp)=0.25 v(xcell61.tn)=0.25 v(xcell61.bp)=0.25 v(xcell61.bn)=0.25
.ic v(xcell62.tp)=0.25 v(xcell62.tn)=0.25 v(xcell62.bp)=0.25 v(xcell62.bn)=0.25
.ic v(xcell63.tp)=0.25 v(xcell63.tn)=0.25 v(xcell63.bp)=0.25 v(xcell63.bn)=0.25
.ends bank
