* fc_ota, written by lib/arlen/write/netlist.tcl from the sizes file; do not edit
.subckt fc_ota INP INN OUT VDD VSS
XM1 f1 INP tail VSS sg13_lv_nmos w=58.5u l=7.31u ng=6
XM2 f2 INN tail VSS sg13_lv_nmos w=58.5u l=7.31u ng=6
XM11 tail vbi VSS VSS sg13_lv_nmos w=69.48u l=8u ng=18
XM3_s1 f1 vbo m3_n1 VDD sg13_lv_pmos w=123.34u l=10u ng=14
XM3_s2 m3_n1 vbo VDD VDD sg13_lv_pmos w=123.34u l=10u ng=14
XM4_s1 f2 vbo m4_n1 VDD sg13_lv_pmos w=123.34u l=10u ng=14
XM4_s2 m4_n1 vbo VDD VDD sg13_lv_pmos w=123.34u l=10u ng=14
XM5 x1 vbc f1 VDD sg13_lv_pmos w=29.31u l=2u ng=3
XM6 OUT vbc f2 VDD sg13_lv_pmos w=29.31u l=2u ng=3
XM7 x1 vbn y1 VSS sg13_lv_nmos w=37.68u l=1u ng=4
XM10 OUT vbn y2 VSS sg13_lv_nmos w=37.68u l=1u ng=4
XM8 y1 x1 VSS VSS sg13_lv_nmos w=4.4u l=8u ng=1
XM9 y2 x1 VSS VSS sg13_lv_nmos w=4.4u l=8u ng=1
XMB1_s1 vbi vbi mb1_n1 VSS sg13_lv_nmos w=7.72u l=8u ng=2
XMB1_s2 mb1_n1 vbi VSS VSS sg13_lv_nmos w=7.72u l=8u ng=2
XMB2_s1 vbo vbi mb2_n1 VSS sg13_lv_nmos w=30.88u l=8u ng=8
XMB2_s2 mb2_n1 vbi nr VSS sg13_lv_nmos w=30.88u l=8u ng=8
XRB1_s1 nr rb1_n1 VSS rppd w=0.5u l=10u b=0
XRB1_s2 rb1_n1 rb1_n2 VSS rppd w=0.5u l=10u b=0
XRB1_s3 rb1_n2 rb1_n3 VSS rppd w=0.5u l=10u b=0
XRB1_s4 rb1_n3 rb1_n4 VSS rppd w=0.5u l=10u b=0
XRB1_s5 rb1_n4 rb1_n5 VSS rppd w=0.5u l=10u b=0
XRB1_s6 rb1_n5 rb1_n6 VSS rppd w=0.5u l=10u b=0
XRB1_s7 rb1_n6 rb1_n7 VSS rppd w=0.5u l=10u b=0
XRB1_s8 rb1_n7 rb1_n8 VSS rppd w=0.5u l=10u b=0
XRB1_s9 rb1_n8 rb1_n9 VSS rppd w=0.5u l=10u b=0
XRB1_s10 rb1_n9 rb1_n10 VSS rppd w=0.5u l=10u b=0
XRB1_s11 rb1_n10 rb1_n11 VSS rppd w=0.5u l=10u b=0
XRB1_s12 rb1_n11 rb1_n12 VSS rppd w=0.5u l=10u b=0
XRB1_s13 rb1_n12 rb1_n13 VSS rppd w=0.5u l=10u b=0
XRB1_s14 rb1_n13 rb1_n14 VSS rppd w=0.5u l=10u b=0
XRB1_s15 rb1_n14 rb1_n15 VSS rppd w=0.5u l=10u b=0
XRB1_s16 rb1_n15 rb1_n16 VSS rppd w=0.5u l=10u b=0
XRB1_s17 rb1_n16 rb1_n17 VSS rppd w=0.5u l=10u b=0
XRB1_s18 rb1_n17 rb1_n18 VSS rppd w=0.5u l=10u b=0
XRB1_s19 rb1_n18 rb1_n19 VSS rppd w=0.5u l=10u b=0
XRB1_s20 rb1_n19 rb1_n20 VSS rppd w=0.5u l=10u b=0
XRB1_s21 rb1_n20 rb1_n21 VSS rppd w=0.5u l=10u b=0
XRB1_s22 rb1_n21 rb1_n22 VSS rppd w=0.5u l=10u b=0
XRB1_s23 rb1_n22 rb1_n23 VSS rppd w=0.5u l=10u b=0
XRB1_s24 rb1_n23 rb1_n24 VSS rppd w=0.5u l=10u b=0
XRB1_s25 rb1_n24 rb1_n25 VSS rppd w=0.5u l=10u b=0
XRB1_s26 rb1_n25 rb1_n26 VSS rppd w=0.5u l=10u b=0
XRB1_s27 rb1_n26 rb1_n27 VSS rppd w=0.5u l=10u b=0
XRB1_s28 rb1_n27 rb1_n28 VSS rppd w=0.5u l=10u b=0
XRB1_s29 rb1_n28 rb1_n29 VSS rppd w=0.5u l=10u b=0
XRB1_s30 rb1_n29 rb1_n30 VSS rppd w=0.5u l=10u b=0
XRB1_s31 rb1_n30 rb1_n31 VSS rppd w=0.5u l=10u b=0
XRB1_s32 rb1_n31 rb1_n32 VSS rppd w=0.5u l=10u b=0
XRB1_s33 rb1_n32 rb1_n33 VSS rppd w=0.5u l=10u b=0
XRB1_s34 rb1_n33 rb1_n34 VSS rppd w=0.5u l=10u b=0
XRB1_s35 rb1_n34 rb1_n35 VSS rppd w=0.5u l=10u b=0
XRB1_s36 rb1_n35 rb1_n36 VSS rppd w=0.5u l=10u b=0
XRB1_s37 rb1_n36 rb1_n37 VSS rppd w=0.5u l=10u b=0
XRB1_s38 rb1_n37 rb1_n38 VSS rppd w=0.5u l=10u b=0
XRB1_s39 rb1_n38 rb1_n39 VSS rppd w=0.5u l=10u b=0
XRB1_s40 rb1_n39 rb1_n40 VSS rppd w=0.5u l=10u b=0
XRB1_s41 rb1_n40 rb1_n41 VSS rppd w=0.5u l=10u b=0
XRB1_s42 rb1_n41 rb1_n42 VSS rppd w=0.5u l=10u b=0
XRB1_s43 rb1_n42 rb1_n43 VSS rppd w=0.5u l=10u b=0
XRB1_s44 rb1_n43 rb1_n44 VSS rppd w=0.5u l=10u b=0
XRB1_s45 rb1_n44 rb1_n45 VSS rppd w=0.5u l=10u b=0
XRB1_s46 rb1_n45 rb1_n46 VSS rppd w=0.5u l=10u b=0
XRB1_s47 rb1_n46 rb1_n47 VSS rppd w=0.5u l=10u b=0
XRB1_s48 rb1_n47 rb1_n48 VSS rppd w=0.5u l=10u b=0
XRB1_s49 rb1_n48 rb1_n49 VSS rppd w=0.5u l=10u b=0
XRB1_s50 rb1_n49 rb1_n50 VSS rppd w=0.5u l=10u b=0
XRB1_s51 rb1_n50 rb1_n51 VSS rppd w=0.5u l=10u b=0
XRB1_s52 rb1_n51 rb1_n52 VSS rppd w=0.5u l=10u b=0
XRB1_s53 rb1_n52 rb1_n53 VSS rppd w=0.5u l=10u b=0
XRB1_s54 rb1_n53 rb1_n54 VSS rppd w=0.5u l=10u b=0
XRB1_s55 rb1_n54 VSS VSS rppd w=0.5u l=10u b=0
XMB3_s1 vbi vbo mb3_n1 VDD sg13_lv_pmos w=8.81u l=10u ng=1
XMB3_s2 mb3_n1 vbo VDD VDD sg13_lv_pmos w=8.81u l=10u ng=1
XMB4_s1 vbo vbo mb4_n1 VDD sg13_lv_pmos w=8.81u l=10u ng=1
XMB4_s2 mb4_n1 vbo VDD VDD sg13_lv_pmos w=8.81u l=10u ng=1
XMB7 vbc vbi VSS VSS sg13_lv_nmos w=3.86u l=8u ng=1
XMB8 vbc vbc VDD VDD sg13_lv_pmos w=0.3u l=2.5u ng=1
XMS1 vbo ns VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1
XMS2 ns vbi VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMS3_s1 ns vbi ms3_n1 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XMS3_s2 ms3_n1 vbi ms3_n2 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XMS3_s3 ms3_n2 vbi ms3_n3 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XMS3_s4 ms3_n3 vbi ms3_n4 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XMS3_s5 ms3_n4 vbi ms3_n5 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XMS3_s6 ms3_n5 vbi ms3_n6 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XMS3_s7 ms3_n6 vbi VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XMSC VDD ns VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XMB5_s1 vbn vbo mb5_n1 VDD sg13_lv_pmos w=8.81u l=10u ng=1
XMB5_s2 mb5_n1 vbo VDD VDD sg13_lv_pmos w=8.81u l=10u ng=1
XMB6 vbn vbn nbn VSS sg13_lv_nmos w=1.34u l=2u ng=1
XRB2_s1 nbn rb2_n1 VSS rppd w=0.5u l=20u b=0
XRB2_s2 rb2_n1 rb2_n2 VSS rppd w=0.5u l=20u b=0
XRB2_s3 rb2_n2 rb2_n3 VSS rppd w=0.5u l=20u b=0
XRB2_s4 rb2_n3 rb2_n4 VSS rppd w=0.5u l=20u b=0
XRB2_s5 rb2_n4 rb2_n5 VSS rppd w=0.5u l=20u b=0
XRB2_s6 rb2_n5 rb2_n6 VSS rppd w=0.5u l=20u b=0
XRB2_s7 rb2_n6 rb2_n7 VSS rppd w=0.5u l=20u b=0
XRB2_s8 rb2_n7 rb2_n8 VSS rppd w=0.5u l=20u b=0
XRB2_s9 rb2_n8 rb2_n9 VSS rppd w=0.5u l=20u b=0
XRB2_s10 rb2_n9 rb2_n10 VSS rppd w=0.5u l=20u b=0
XRB2_s11 rb2_n10 rb2_n11 VSS rppd w=0.5u l=20u b=0
XRB2_s12 rb2_n11 rb2_n12 VSS rppd w=0.5u l=20u b=0
XRB2_s13 rb2_n12 rb2_n13 VSS rppd w=0.5u l=20u b=0
XRB2_s14 rb2_n13 rb2_n14 VSS rppd w=0.5u l=20u b=0
XRB2_s15 rb2_n14 rb2_n15 VSS rppd w=0.5u l=20u b=0
XRB2_s16 rb2_n15 rb2_n16 VSS rppd w=0.5u l=20u b=0
XRB2_s17 rb2_n16 rb2_n17 VSS rppd w=0.5u l=20u b=0
XRB2_s18 rb2_n17 rb2_n18 VSS rppd w=0.5u l=20u b=0
XRB2_s19 rb2_n18 rb2_n19 VSS rppd w=0.5u l=20u b=0
XRB2_s20 rb2_n19 rb2_n20 VSS rppd w=0.5u l=20u b=0
XRB2_s21 rb2_n20 rb2_n21 VSS rppd w=0.5u l=20u b=0
XRB2_s22 rb2_n21 rb2_n22 VSS rppd w=0.5u l=20u b=0
XRB2_s23 rb2_n22 rb2_n23 VSS rppd w=0.5u l=20u b=0
XRB2_s24 rb2_n23 rb2_n24 VSS rppd w=0.5u l=20u b=0
XRB2_s25 rb2_n24 rb2_n25 VSS rppd w=0.5u l=20u b=0
XRB2_s26 rb2_n25 rb2_n26 VSS rppd w=0.5u l=20u b=0
XRB2_s27 rb2_n26 rb2_n27 VSS rppd w=0.5u l=20u b=0
XRB2_s28 rb2_n27 rb2_n28 VSS rppd w=0.5u l=20u b=0
XRB2_s29 rb2_n28 rb2_n29 VSS rppd w=0.5u l=20u b=0
XRB2_s30 rb2_n29 rb2_n30 VSS rppd w=0.5u l=20u b=0
XRB2_s31 rb2_n30 rb2_n31 VSS rppd w=0.5u l=20u b=0
XRB2_s32 rb2_n31 rb2_n32 VSS rppd w=0.5u l=20u b=0
XRB2_s33 rb2_n32 rb2_n33 VSS rppd w=0.5u l=20u b=0
XRB2_s34 rb2_n33 rb2_n34 VSS rppd w=0.5u l=20u b=0
XRB2_s35 rb2_n34 rb2_n35 VSS rppd w=0.5u l=20u b=0
XRB2_s36 rb2_n35 rb2_n36 VSS rppd w=0.5u l=20u b=0
XRB2_s37 rb2_n36 rb2_n37 VSS rppd w=0.5u l=20u b=0
XRB2_s38 rb2_n37 rb2_n38 VSS rppd w=0.5u l=20u b=0
XRB2_s39 rb2_n38 rb2_n39 VSS rppd w=0.5u l=20u b=0
XRB2_s40 rb2_n39 rb2_n40 VSS rppd w=0.5u l=20u b=0
XRB2_s41 rb2_n40 rb2_n41 VSS rppd w=0.5u l=20u b=0
XRB2_s42 rb2_n41 rb2_n42 VSS rppd w=0.5u l=20u b=0
XRB2_s43 rb2_n42 rb2_n43 VSS rppd w=0.5u l=20u b=0
XRB2_s44 rb2_n43 rb2_n44 VSS rppd w=0.5u l=20u b=0
XRB2_s45 rb2_n44 rb2_n45 VSS rppd w=0.5u l=20u b=0
XRB2_s46 rb2_n45 VSS VSS rppd w=0.5u l=20u b=0
.ends fc_ota
