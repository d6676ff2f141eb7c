* sequencer under d_cosim, with its logic-to-analog bridges
.subckt sequencer
+ CLK RST_N ROW5 ROW4 ROW3 ROW2 ROW1 ROW0 CMP_Q STROBE_N63 STROBE_N62 STROBE_N61 STROBE_N60 STROBE_N59
+ STROBE_N58 STROBE_N57 STROBE_N56 STROBE_N55 STROBE_N54 STROBE_N53 STROBE_N52 STROBE_N51 STROBE_N50 STROBE_N49
+ STROBE_N48 STROBE_N47 STROBE_N46 STROBE_N45 STROBE_N44 STROBE_N43 STROBE_N42 STROBE_N41 STROBE_N40 STROBE_N39
+ STROBE_N38 STROBE_N37 STROBE_N36 STROBE_N35 STROBE_N34 STROBE_N33 STROBE_N32 STROBE_N31 STROBE_N30 STROBE_N29
+ STROBE_N28 STROBE_N27 STROBE_N26 STROBE_N25 STROBE_N24 STROBE_N23 STROBE_N22 STROBE_N21 STROBE_N20 STROBE_N19
+ STROBE_N18 STROBE_N17 STROBE_N16 STROBE_N15 STROBE_N14 STROBE_N13 STROBE_N12 STROBE_N11 STROBE_N10 STROBE_N9
+ STROBE_N8 STROBE_N7 STROBE_N6 STROBE_N5 STROBE_N4 STROBE_N3 STROBE_N2 STROBE_N1 STROBE_N0 BANK XPI_A_N63 XPI_A_N62
+ XPI_A_N61 XPI_A_N60 XPI_A_N59 XPI_A_N58 XPI_A_N57 XPI_A_N56 XPI_A_N55 XPI_A_N54 XPI_A_N53 XPI_A_N52 XPI_A_N51
+ XPI_A_N50 XPI_A_N49 XPI_A_N48 XPI_A_N47 XPI_A_N46 XPI_A_N45 XPI_A_N44 XPI_A_N43 XPI_A_N42 XPI_A_N41 XPI_A_N40
+ XPI_A_N39 XPI_A_N38 XPI_A_N37 XPI_A_N36 XPI_A_N35 XPI_A_N34 XPI_A_N33 XPI_A_N32 XPI_A_N31 XPI_A_N30 XPI_A_N29
+ XPI_A_N28 XPI_A_N27 XPI_A_N26 XPI_A_N25 XPI_A_N24 XPI_A_N23 XPI_A_N22 XPI_A_N21 XPI_A_N20 XPI_A_N19 XPI_A_N18
+ XPI_A_N17 XPI_A_N16 XPI_A_N15 XPI_A_N14 XPI_A_N13 XPI_A_N12 XPI_A_N11 XPI_A_N10 XPI_A_N9 XPI_A_N8 XPI_A_N7 XPI_A_N6
+ XPI_A_N5 XPI_A_N4 XPI_A_N3 XPI_A_N2 XPI_A_N1 XPI_A_N0 XNI_A_N63 XNI_A_N62 XNI_A_N61 XNI_A_N60 XNI_A_N59 XNI_A_N58
+ XNI_A_N57 XNI_A_N56 XNI_A_N55 XNI_A_N54 XNI_A_N53 XNI_A_N52 XNI_A_N51 XNI_A_N50 XNI_A_N49 XNI_A_N48 XNI_A_N47
+ XNI_A_N46 XNI_A_N45 XNI_A_N44 XNI_A_N43 XNI_A_N42 XNI_A_N41 XNI_A_N40 XNI_A_N39 XNI_A_N38 XNI_A_N37 XNI_A_N36
+ XNI_A_N35 XNI_A_N34 XNI_A_N33 XNI_A_N32 XNI_A_N31 XNI_A_N30 XNI_A_N29 XNI_A_N28 XNI_A_N27 XNI_A_N26 XNI_A_N25
+ XNI_A_N24 XNI_A_N23 XNI_A_N22 XNI_A_N21 XNI_A_N20 XNI_A_N19 XNI_A_N18 XNI_A_N17 XNI_A_N16 XNI_A_N15 XNI_A_N14
+ XNI_A_N13 XNI_A_N12 XNI_A_N11 XNI_A_N10 XNI_A_N9 XNI_A_N8 XNI_A_N7 XNI_A_N6 XNI_A_N5 XNI_A_N4 XNI_A_N3 XNI_A_N2
+ XNI_A_N1 XNI_A_N0 XPI_B_N63 XPI_B_N62 XPI_B_N61 XPI_B_N60 XPI_B_N59 XPI_B_N58 XPI_B_N57 XPI_B_N56 XPI_B_N55 XPI_B_N54
+ XPI_B_N53 XPI_B_N52 XPI_B_N51 XPI_B_N50 XPI_B_N49 XPI_B_N48 XPI_B_N47 XPI_B_N46 XPI_B_N45 XPI_B_N44 XPI_B_N43
+ XPI_B_N42 XPI_B_N41 XPI_B_N40 XPI_B_N39 XPI_B_N38 XPI_B_N37 XPI_B_N36 XPI_B_N35 XPI_B_N34 XPI_B_N33 XPI_B_N32
+ XPI_B_N31 XPI_B_N30 XPI_B_N29 XPI_B_N28 XPI_B_N27 XPI_B_N26 XPI_B_N25 XPI_B_N24 XPI_B_N23 XPI_B_N22 XPI_B_N21
+ XPI_B_N20 XPI_B_N19 XPI_B_N18 XPI_B_N17 XPI_B_N16 XPI_B_N15 XPI_B_N14 XPI_B_N13 XPI_B_N12 XPI_B_N11 XPI_B_N10
+ XPI_B_N9 XPI_B_N8 XPI_B_N7 XPI_B_N6 XPI_B_N5 XPI_B_N4 XPI_B_N3 XPI_B_N2 XPI_B_N1 XPI_B_N0 XNI_B_N63 XNI_B_N62 XNI_B_N61
+ XNI_B_N60 XNI_B_N59 XNI_B_N58 XNI_B_N57 XNI_B_N56 XNI_B_N55 XNI_B_N54 XNI_B_N53 XNI_B_N52 XNI_B_N51 XNI_B_N50
+ XNI_B_N49 XNI_B_N48 XNI_B_N47 XNI_B_N46 XNI_B_N45 XNI_B_N44 XNI_B_N43 XNI_B_N42 XNI_B_N41 XNI_B_N40 XNI_B_N39
+ XNI_B_N38 XNI_B_N37 XNI_B_N36 XNI_B_N35 XNI_B_N34 XNI_B_N33 XNI_B_N32 XNI_B_N31 XNI_B_N30 XNI_B_N29 XNI_B_N28
+ XNI_B_N27 XNI_B_N26 XNI_B_N25 XNI_B_N24 XNI_B_N23 XNI_B_N22 XNI_B_N21 XNI_B_N20 XNI_B_N19 XNI_B_N18 XNI_B_N17
+ XNI_B_N16 XNI_B_N15 XNI_B_N14 XNI_B_N13 XNI_B_N12 XNI_B_N11 XNI_B_N10 XNI_B_N9 XNI_B_N8 XNI_B_N7 XNI_B_N6 XNI_B_N5
+ XNI_B_N4 XNI_B_N3 XNI_B_N2 XNI_B_N1 XNI_B_N0 ZERO_A_IN ZERO_B_IN RST_A_IN RST_B_IN SEL_A_IN SEL_B_IN
+ CMP_CLK_IN BIT BIT_VALID HOLD

* input thresholds at half the logic supply
ain [CLK RST_N ROW5 ROW4 ROW3 ROW2 ROW1 ROW0 CMP_Q] [d_clk d_rst_n d_row5 d_row4 d_row3 d_row2 d_row1 d_row0 d_cmp_q] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Outputs leave seq_delay after the clock edge, the flow's output budget at the bench's
* corner, so the benches see the latest strobe that the phase generator must tolerate.
aseq [d_clk d_rst_n d_row5 d_row4 d_row3 d_row2 d_row1 d_row0 d_cmp_q] [
+ d_strobe_n63 d_strobe_n62 d_strobe_n61 d_strobe_n60 d_strobe_n59 d_strobe_n58 d_strobe_n57 d_strobe_n56
+ d_strobe_n55 d_strobe_n54 d_strobe_n53 d_strobe_n52 d_strobe_n51 d_strobe_n50 d_strobe_n49 d_strobe_n48
+ d_strobe_n47 d_strobe_n46 d_strobe_n45 d_strobe_n44 d_strobe_n43 d_strobe_n42 d_strobe_n41 d_strobe_n40
+ d_strobe_n39 d_strobe_n38 d_strobe_n37 d_strobe_n36 d_strobe_n35 d_strobe_n34 d_strobe_n33 d_strobe_n32
+ d_strobe_n31 d_strobe_n30 d_strobe_n29 d_strobe_n28 d_strobe_n27 d_strobe_n26 d_strobe_n25 d_strobe_n24
+ d_strobe_n23 d_strobe_n22 d_strobe_n21 d_strobe_n20 d_strobe_n19 d_strobe_n18 d_strobe_n17 d_strobe_n16
+ d_strobe_n15 d_strobe_n14 d_strobe_n13 d_strobe_n12 d_strobe_n11 d_strobe_n10 d_strobe_n9 d_strobe_n8
+ d_strobe_n7 d_strobe_n6 d_strobe_n5 d_strobe_n4 d_strobe_n3 d_strobe_n2 d_strobe_n1 d_strobe_n0 d_bank
+ d_xpi_a_n63 d_xpi_a_n62 d_xpi_a_n61 d_xpi_a_n60 d_xpi_a_n59 d_xpi_a_n58 d_xpi_a_n57 d_xpi_a_n56 d_xpi_a_n55
+ d_xpi_a_n54 d_xpi_a_n53 d_xpi_a_n52 d_xpi_a_n51 d_xpi_a_n50 d_xpi_a_n49 d_xpi_a_n48 d_xpi_a_n47 d_xpi_a_n46
+ d_xpi_a_n45 d_xpi_a_n44 d_xpi_a_n43 d_xpi_a_n42 d_xpi_a_n41 d_xpi_a_n40 d_xpi_a_n39 d_xpi_a_n38 d_xpi_a_n37
+ d_xpi_a_n36 d_xpi_a_n35 d_xpi_a_n34 d_xpi_a_n33 d_xpi_a_n32 d_xpi_a_n31 d_xpi_a_n30 d_xpi_a_n29 d_xpi_a_n28
+ d_xpi_a_n27 d_xpi_a_n26 d_xpi_a_n25 d_xpi_a_n24 d_xpi_a_n23 d_xpi_a_n22 d_xpi_a_n21 d_xpi_a_n20 d_xpi_a_n19
+ d_xpi_a_n18 d_xpi_a_n17 d_xpi_a_n16 d_xpi_a_n15 d_xpi_a_n14 d_xpi_a_n13 d_xpi_a_n12 d_xpi_a_n11 d_xpi_a_n10
+ d_xpi_a_n9 d_xpi_a_n8 d_xpi_a_n7 d_xpi_a_n6 d_xpi_a_n5 d_xpi_a_n4 d_xpi_a_n3 d_xpi_a_n2 d_xpi_a_n1 d_xpi_a_n0
+ d_xni_a_n63 d_xni_a_n62 d_xni_a_n61 d_xni_a_n60 d_xni_a_n59 d_xni_a_n58 d_xni_a_n57 d_xni_a_n56 d_xni_a_n55
+ d_xni_a_n54 d_xni_a_n53 d_xni_a_n52 d_xni_a_n51 d_xni_a_n50 d_xni_a_n49 d_xni_a_n48 d_xni_a_n47 d_xni_a_n46
+ d_xni_a_n45 d_xni_a_n44 d_xni_a_n43 d_xni_a_n42 d_xni_a_n41 d_xni_a_n40 d_xni_a_n39 d_xni_a_n38 d_xni_a_n37
+ d_xni_a_n36 d_xni_a_n35 d_xni_a_n34 d_xni_a_n33 d_xni_a_n32 d_xni_a_n31 d_xni_a_n30 d_xni_a_n29 d_xni_a_n28
+ d_xni_a_n27 d_xni_a_n26 d_xni_a_n25 d_xni_a_n24 d_xni_a_n23 d_xni_a_n22 d_xni_a_n21 d_xni_a_n20 d_xni_a_n19
+ d_xni_a_n18 d_xni_a_n17 d_xni_a_n16 d_xni_a_n15 d_xni_a_n14 d_xni_a_n13 d_xni_a_n12 d_xni_a_n11 d_xni_a_n10
+ d_xni_a_n9 d_xni_a_n8 d_xni_a_n7 d_xni_a_n6 d_xni_a_n5 d_xni_a_n4 d_xni_a_n3 d_xni_a_n2 d_xni_a_n1 d_xni_a_n0
+ d_xpi_b_n63 d_xpi_b_n62 d_xpi_b_n61 d_xpi_b_n60 d_xpi_b_n59 d_xpi_b_n58 d_xpi_b_n57 d_xpi_b_n56 d_xpi_b_n55
+ d_xpi_b_n54 d_xpi_b_n53 d_xpi_b_n52 d_xpi_b_n51 d_xpi_b_n50 d_xpi_b_n49 d_xpi_b_n48 d_xpi_b_n47 d_xpi_b_n46
+ d_xpi_b_n45 d_xpi_b_n44 d_xpi_b_n43 d_xpi_b_n42 d_xpi_b_n41 d_xpi_b_n40 d_xpi_b_n39 d_xpi_b_n38 d_xpi_b_n37
+ d_xpi_b_n36 d_xpi_b_n35 d_xpi_b_n34 d_xpi_b_n33 d_xpi_b_n32 d_xpi_b_n31 d_xpi_b_n30 d_xpi_b_n29 d_xpi_b_n28
+ d_xpi_b_n27 d_xpi_b_n26 d_xpi_b_n25 d_xpi_b_n24 d_xpi_b_n23 d_xpi_b_n22 d_xpi_b_n21 d_xpi_b_n20 d_xpi_b_n19
+ d_xpi_b_n18 d_xpi_b_n17 d_xpi_b_n16 d_xpi_b_n15 d_xpi_b_n14 d_xpi_b_n13 d_xpi_b_n12 d_xpi_b_n11 d_xpi_b_n10
+ d_xpi_b_n9 d_xpi_b_n8 d_xpi_b_n7 d_xpi_b_n6 d_xpi_b_n5 d_xpi_b_n4 d_xpi_b_n3 d_xpi_b_n2 d_xpi_b_n1 d_xpi_b_n0
+ d_xni_b_n63 d_xni_b_n62 d_xni_b_n61 d_xni_b_n60 d_xni_b_n59 d_xni_b_n58 d_xni_b_n57 d_xni_b_n56 d_xni_b_n55
+ d_xni_b_n54 d_xni_b_n53 d_xni_b_n52 d_xni_b_n51 d_xni_b_n50 d_xni_b_n49 d_xni_b_n48 d_xni_b_n47 d_xni_b_n46
+ d_xni_b_n45 d_xni_b_n44 d_xni_b_n43 d_xni_b_n42 d_xni_b_n41 d_xni_b_n40 d_xni_b_n39 d_xni_b_n38 d_xni_b_n37
+ d_xni_b_n36 d_xni_b_n35 d_xni_b_n34 d_xni_b_n33 d_xni_b_n32 d_xni_b_n31 d_xni_b_n30 d_xni_b_n29 d_xni_b_n28
+ d_xni_b_n27 d_xni_b_n26 d_xni_b_n25 d_xni_b_n24 d_xni_b_n23 d_xni_b_n22 d_xni_b_n21 d_xni_b_n20 d_xni_b_n19
+ d_xni_b_n18 d_xni_b_n17 d_xni_b_n16 d_xni_b_n15 d_xni_b_n14 d_xni_b_n13 d_xni_b_n12 d_xni_b_n11 d_xni_b_n10
+ d_xni_b_n9 d_xni_b_n8 d_xni_b_n7 d_xni_b_n6 d_xni_b_n5 d_xni_b_n4 d_xni_b_n3 d_xni_b_n2 d_xni_b_n1 d_xni_b_n0
+ d_zero_a_in d_zero_b_in d_rst_a_in d_rst_b_in d_sel_a_in d_sel_b_in d_cmp_clk_in d_bit
+ d_bit_valid d_hold
+ ] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" delay={seq_delay} sim_args=["$ROOT/build/rtl/sequencer_cosim"]

* Standard-cell outputs on VDD with 100 ps edges. One bridge of all 331 outputs crashes
* ngspice 45, so they are bridged a group at a time.
aout_strobe [
+ d_strobe_n63 d_strobe_n62 d_strobe_n61 d_strobe_n60 d_strobe_n59 d_strobe_n58 d_strobe_n57 d_strobe_n56
+ d_strobe_n55 d_strobe_n54 d_strobe_n53 d_strobe_n52 d_strobe_n51 d_strobe_n50 d_strobe_n49 d_strobe_n48
+ d_strobe_n47 d_strobe_n46 d_strobe_n45 d_strobe_n44 d_strobe_n43 d_strobe_n42 d_strobe_n41 d_strobe_n40
+ d_strobe_n39 d_strobe_n38 d_strobe_n37 d_strobe_n36 d_strobe_n35 d_strobe_n34 d_strobe_n33 d_strobe_n32
+ d_strobe_n31 d_strobe_n30 d_strobe_n29 d_strobe_n28 d_strobe_n27 d_strobe_n26 d_strobe_n25 d_strobe_n24
+ d_strobe_n23 d_strobe_n22 d_strobe_n21 d_strobe_n20 d_strobe_n19 d_strobe_n18 d_strobe_n17 d_strobe_n16
+ d_strobe_n15 d_strobe_n14 d_strobe_n13 d_strobe_n12 d_strobe_n11 d_strobe_n10 d_strobe_n9 d_strobe_n8
+ d_strobe_n7 d_strobe_n6 d_strobe_n5 d_strobe_n4 d_strobe_n3 d_strobe_n2 d_strobe_n1 d_strobe_n0
+ ] [
+ STROBE_N63 STROBE_N62 STROBE_N61 STROBE_N60 STROBE_N59 STROBE_N58 STROBE_N57 STROBE_N56 STROBE_N55 STROBE_N54
+ STROBE_N53 STROBE_N52 STROBE_N51 STROBE_N50 STROBE_N49 STROBE_N48 STROBE_N47 STROBE_N46 STROBE_N45 STROBE_N44
+ STROBE_N43 STROBE_N42 STROBE_N41 STROBE_N40 STROBE_N39 STROBE_N38 STROBE_N37 STROBE_N36 STROBE_N35 STROBE_N34
+ STROBE_N33 STROBE_N32 STROBE_N31 STROBE_N30 STROBE_N29 STROBE_N28 STROBE_N27 STROBE_N26 STROBE_N25 STROBE_N24
+ STROBE_N23 STROBE_N22 STROBE_N21 STROBE_N20 STROBE_N19 STROBE_N18 STROBE_N17 STROBE_N16 STROBE_N15 STROBE_N14
+ STROBE_N13 STROBE_N12 STROBE_N11 STROBE_N10 STROBE_N9 STROBE_N8 STROBE_N7 STROBE_N6 STROBE_N5 STROBE_N4 STROBE_N3
+ STROBE_N2 STROBE_N1 STROBE_N0
+ ] seq_out
aout_bank [
+ d_bank
+ ] [
+ BANK
+ ] seq_out
aout_xp_a [
+ d_xpi_a_n63 d_xpi_a_n62 d_xpi_a_n61 d_xpi_a_n60 d_xpi_a_n59 d_xpi_a_n58 d_xpi_a_n57 d_xpi_a_n56 d_xpi_a_n55
+ d_xpi_a_n54 d_xpi_a_n53 d_xpi_a_n52 d_xpi_a_n51 d_xpi_a_n50 d_xpi_a_n49 d_xpi_a_n48 d_xpi_a_n47 d_xpi_a_n46
+ d_xpi_a_n45 d_xpi_a_n44 d_xpi_a_n43 d_xpi_a_n42 d_xpi_a_n41 d_xpi_a_n40 d_xpi_a_n39 d_xpi_a_n38 d_xpi_a_n37
+ d_xpi_a_n36 d_xpi_a_n35 d_xpi_a_n34 d_xpi_a_n33 d_xpi_a_n32 d_xpi_a_n31 d_xpi_a_n30 d_xpi_a_n29 d_xpi_a_n28
+ d_xpi_a_n27 d_xpi_a_n26 d_xpi_a_n25 d_xpi_a_n24 d_xpi_a_n23 d_xpi_a_n22 d_xpi_a_n21 d_xpi_a_n20 d_xpi_a_n19
+ d_xpi_a_n18 d_xpi_a_n17 d_xpi_a_n16 d_xpi_a_n15 d_xpi_a_n14 d_xpi_a_n13 d_xpi_a_n12 d_xpi_a_n11 d_xpi_a_n10
+ d_xpi_a_n9 d_xpi_a_n8 d_xpi_a_n7 d_xpi_a_n6 d_xpi_a_n5 d_xpi_a_n4 d_xpi_a_n3 d_xpi_a_n2 d_xpi_a_n1 d_xpi_a_n0
+ ] [
+ XPI_A_N63 XPI_A_N62 XPI_A_N61 XPI_A_N60 XPI_A_N59 XPI_A_N58 XPI_A_N57 XPI_A_N56 XPI_A_N55 XPI_A_N54 XPI_A_N53
+ XPI_A_N52 XPI_A_N51 XPI_A_N50 XPI_A_N49 XPI_A_N48 XPI_A_N47 XPI_A_N46 XPI_A_N45 XPI_A_N44 XPI_A_N43 XPI_A_N42
+ XPI_A_N41 XPI_A_N40 XPI_A_N39 XPI_A_N38 XPI_A_N37 XPI_A_N36 XPI_A_N35 XPI_A_N34 XPI_A_N33 XPI_A_N32 XPI_A_N31
+ XPI_A_N30 XPI_A_N29 XPI_A_N28 XPI_A_N27 XPI_A_N26 XPI_A_N25 XPI_A_N24 XPI_A_N23 XPI_A_N22 XPI_A_N21 XPI_A_N20
+ XPI_A_N19 XPI_A_N18 XPI_A_N17 XPI_A_N16 XPI_A_N15 XPI_A_N14 XPI_A_N13 XPI_A_N12 XPI_A_N11 XPI_A_N10 XPI_A_N9 XPI_A_N8
+ XPI_A_N7 XPI_A_N6 XPI_A_N5 XPI_A_N4 XPI_A_N3 XPI_A_N2 XPI_A_N1 XPI_A_N0
+ ] seq_out
aout_xn_a [
+ d_xni_a_n63 d_xni_a_n62 d_xni_a_n61 d_xni_a_n60 d_xni_a_n59 d_xni_a_n58 d_xni_a_n57 d_xni_a_n56 d_xni_a_n55
+ d_xni_a_n54 d_xni_a_n53 d_xni_a_n52 d_xni_a_n51 d_xni_a_n50 d_xni_a_n49 d_xni_a_n48 d_xni_a_n47 d_xni_a_n46
+ d_xni_a_n45 d_xni_a_n44 d_xni_a_n43 d_xni_a_n42 d_xni_a_n41 d_xni_a_n40 d_xni_a_n39 d_xni_a_n38 d_xni_a_n37
+ d_xni_a_n36 d_xni_a_n35 d_xni_a_n34 d_xni_a_n33 d_xni_a_n32 d_xni_a_n31 d_xni_a_n30 d_xni_a_n29 d_xni_a_n28
+ d_xni_a_n27 d_xni_a_n26 d_xni_a_n25 d_xni_a_n24 d_xni_a_n23 d_xni_a_n22 d_xni_a_n21 d_xni_a_n20 d_xni_a_n19
+ d_xni_a_n18 d_xni_a_n17 d_xni_a_n16 d_xni_a_n15 d_xni_a_n14 d_xni_a_n13 d_xni_a_n12 d_xni_a_n11 d_xni_a_n10
+ d_xni_a_n9 d_xni_a_n8 d_xni_a_n7 d_xni_a_n6 d_xni_a_n5 d_xni_a_n4 d_xni_a_n3 d_xni_a_n2 d_xni_a_n1 d_xni_a_n0
+ ] [
+ XNI_A_N63 XNI_A_N62 XNI_A_N61 XNI_A_N60 XNI_A_N59 XNI_A_N58 XNI_A_N57 XNI_A_N56 XNI_A_N55 XNI_A_N54 XNI_A_N53
+ XNI_A_N52 XNI_A_N51 XNI_A_N50 XNI_A_N49 XNI_A_N48 XNI_A_N47 XNI_A_N46 XNI_A_N45 XNI_A_N44 XNI_A_N43 XNI_A_N42
+ XNI_A_N41 XNI_A_N40 XNI_A_N39 XNI_A_N38 XNI_A_N37 XNI_A_N36 XNI_A_N35 XNI_A_N34 XNI_A_N33 XNI_A_N32 XNI_A_N31
+ XNI_A_N30 XNI_A_N29 XNI_A_N28 XNI_A_N27 XNI_A_N26 XNI_A_N25 XNI_A_N24 XNI_A_N23 XNI_A_N22 XNI_A_N21 XNI_A_N20
+ XNI_A_N19 XNI_A_N18 XNI_A_N17 XNI_A_N16 XNI_A_N15 XNI_A_N14 XNI_A_N13 XNI_A_N12 XNI_A_N11 XNI_A_N10 XNI_A_N9 XNI_A_N8
+ XNI_A_N7 XNI_A_N6 XNI_A_N5 XNI_A_N4 XNI_A_N3 XNI_A_N2 XNI_A_N1 XNI_A_N0
+ ] seq_out
aout_xp_b [
+ d_xpi_b_n63 d_xpi_b_n62 d_xpi_b_n61 d_xpi_b_n60 d_xpi_b_n59 d_xpi_b_n58 d_xpi_b_n57 d_xpi_b_n56 d_xpi_b_n55
+ d_xpi_b_n54 d_xpi_b_n53 d_xpi_b_n52 d_xpi_b_n51 d_xpi_b_n50 d_xpi_b_n49 d_xpi_b_n48 d_xpi_b_n47 d_xpi_b_n46
+ d_xpi_b_n45 d_xpi_b_n44 d_xpi_b_n43 d_xpi_b_n42 d_xpi_b_n41 d_xpi_b_n40 d_xpi_b_n39 d_xpi_b_n38 d_xpi_b_n37
+ d_xpi_b_n36 d_xpi_b_n35 d_xpi_b_n34 d_xpi_b_n33 d_xpi_b_n32 d_xpi_b_n31 d_xpi_b_n30 d_xpi_b_n29 d_xpi_b_n28
+ d_xpi_b_n27 d_xpi_b_n26 d_xpi_b_n25 d_xpi_b_n24 d_xpi_b_n23 d_xpi_b_n22 d_xpi_b_n21 d_xpi_b_n20 d_xpi_b_n19
+ d_xpi_b_n18 d_xpi_b_n17 d_xpi_b_n16 d_xpi_b_n15 d_xpi_b_n14 d_xpi_b_n13 d_xpi_b_n12 d_xpi_b_n11 d_xpi_b_n10
+ d_xpi_b_n9 d_xpi_b_n8 d_xpi_b_n7 d_xpi_b_n6 d_xpi_b_n5 d_xpi_b_n4 d_xpi_b_n3 d_xpi_b_n2 d_xpi_b_n1 d_xpi_b_n0
+ ] [
+ XPI_B_N63 XPI_B_N62 XPI_B_N61 XPI_B_N60 XPI_B_N59 XPI_B_N58 XPI_B_N57 XPI_B_N56 XPI_B_N55 XPI_B_N54 XPI_B_N53
+ XPI_B_N52 XPI_B_N51 XPI_B_N50 XPI_B_N49 XPI_B_N48 XPI_B_N47 XPI_B_N46 XPI_B_N45 XPI_B_N44 XPI_B_N43 XPI_B_N42
+ XPI_B_N41 XPI_B_N40 XPI_B_N39 XPI_B_N38 XPI_B_N37 XPI_B_N36 XPI_B_N35 XPI_B_N34 XPI_B_N33 XPI_B_N32 XPI_B_N31
+ XPI_B_N30 XPI_B_N29 XPI_B_N28 XPI_B_N27 XPI_B_N26 XPI_B_N25 XPI_B_N24 XPI_B_N23 XPI_B_N22 XPI_B_N21 XPI_B_N20
+ XPI_B_N19 XPI_B_N18 XPI_B_N17 XPI_B_N16 XPI_B_N15 XPI_B_N14 XPI_B_N13 XPI_B_N12 XPI_B_N11 XPI_B_N10 XPI_B_N9 XPI_B_N8
+ XPI_B_N7 XPI_B_N6 XPI_B_N5 XPI_B_N4 XPI_B_N3 XPI_B_N2 XPI_B_N1 XPI_B_N0
+ ] seq_out
aout_xn_b [
+ d_xni_b_n63 d_xni_b_n62 d_xni_b_n61 d_xni_b_n60 d_xni_b_n59 d_xni_b_n58 d_xni_b_n57 d_xni_b_n56 d_xni_b_n55
+ d_xni_b_n54 d_xni_b_n53 d_xni_b_n52 d_xni_b_n51 d_xni_b_n50 d_xni_b_n49 d_xni_b_n48 d_xni_b_n47 d_xni_b_n46
+ d_xni_b_n45 d_xni_b_n44 d_xni_b_n43 d_xni_b_n42 d_xni_b_n41 d_xni_b_n40 d_xni_b_n39 d_xni_b_n38 d_xni_b_n37
+ d_xni_b_n36 d_xni_b_n35 d_xni_b_n34 d_xni_b_n33 d_xni_b_n32 d_xni_b_n31 d_xni_b_n30 d_xni_b_n29 d_xni_b_n28
+ d_xni_b_n27 d_xni_b_n26 d_xni_b_n25 d_xni_b_n24 d_xni_b_n23 d_xni_b_n22 d_xni_b_n21 d_xni_b_n20 d_xni_b_n19
+ d_xni_b_n18 d_xni_b_n17 d_xni_b_n16 d_xni_b_n15 d_xni_b_n14 d_xni_b_n13 d_xni_b_n12 d_xni_b_n11 d_xni_b_n10
+ d_xni_b_n9 d_xni_b_n8 d_xni_b_n7 d_xni_b_n6 d_xni_b_n5 d_xni_b_n4 d_xni_b_n3 d_xni_b_n2 d_xni_b_n1 d_xni_b_n0
+ ] [
+ XNI_B_N63 XNI_B_N62 XNI_B_N61 XNI_B_N60 XNI_B_N59 XNI_B_N58 XNI_B_N57 XNI_B_N56 XNI_B_N55 XNI_B_N54 XNI_B_N53
+ XNI_B_N52 XNI_B_N51 XNI_B_N50 XNI_B_N49 XNI_B_N48 XNI_B_N47 XNI_B_N46 XNI_B_N45 XNI_B_N44 XNI_B_N43 XNI_B_N42
+ XNI_B_N41 XNI_B_N40 XNI_B_N39 XNI_B_N38 XNI_B_N37 XNI_B_N36 XNI_B_N35 XNI_B_N34 XNI_B_N33 XNI_B_N32 XNI_B_N31
+ XNI_B_N30 XNI_B_N29 XNI_B_N28 XNI_B_N27 XNI_B_N26 XNI_B_N25 XNI_B_N24 XNI_B_N23 XNI_B_N22 XNI_B_N21 XNI_B_N20
+ XNI_B_N19 XNI_B_N18 XNI_B_N17 XNI_B_N16 XNI_B_N15 XNI_B_N14 XNI_B_N13 XNI_B_N12 XNI_B_N11 XNI_B_N10 XNI_B_N9 XNI_B_N8
+ XNI_B_N7 XNI_B_N6 XNI_B_N5 XNI_B_N4 XNI_B_N3 XNI_B_N2 XNI_B_N1 XNI_B_N0
+ ] seq_out
aout_control [
+ d_zero_a_in d_zero_b_in d_rst_a_in d_rst_b_in d_sel_a_in d_sel_b_in d_cmp_clk_in d_bit
+ d_bit_valid d_hold
+ ] [
+ ZERO_A_IN ZERO_B_IN RST_A_IN RST_B_IN SEL_A_IN SEL_B_IN CMP_CLK_IN BIT BIT_VALID HOLD
+ ] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ends sequencer
