* one bank of 64 sampling cells, a dummy cell at each end and the bus switches

* Dummy cell at each end, so that cells 0 and 63 see the same neighbours as the rest.
* Every node has a DC path: both plates are tied to VCM and every gate to VSS. A
* floating dummy plate stalls the operating point at slow_cold.
.subckt dummy_cell INP INN VCM BUSP BUSN VSS
XMSp INP VSS VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMZp VCM VSS VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCp VCM VCM cap_cmim w=8.1u l=8.1u m=1
XCTp VCM VSS cap_cmim w=3.6u l=3.6u m=1
XMBp VCM VSS VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSn INN VSS VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMZn VCM VSS VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCn VCM VCM cap_cmim w=8.1u l=8.1u m=1
XCTn VCM VSS cap_cmim w=3.6u l=3.6u m=1
XMBn VCM VSS VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMX1 VCM VSS BUSN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMX2 VCM VSS BUSP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMX3 VCM VSS BUSP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMX4 VCM VSS BUSN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends dummy_cell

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
xdummy_bottom INP INN VCM BUSP BUSN VSS dummy_cell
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
xdummy_top INP INN VCM BUSP BUSN VSS dummy_cell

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

.ends bank
