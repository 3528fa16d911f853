* toy: a small extracted cell for the supply network tests, as Magic writes one
* (layout nets: G is g, XN.S is xn_s, XN.D1 carries no label and is net_12_3_n0_3)
.subckt toy A B EN VDD VSS
X0 VDD g A VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X1 A g VDD VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X2 xn_s A VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1.875u l=1u pre_layout=0
X3 net_12_3_n0_3 B VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
X4 VDD VDD VDD VDD sg13_lv_pmos ad=0.3p pd=2u as=0 ps=0 w=1u l=0.5u pre_layout=0
X5 VSS g VSS VSS sg13_lv_nmos ad=0.7p pd=4u as=0.7p ps=4u w=2u l=2u pre_layout=0
X6 g B xn_s VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X7 g EN VDD VDD sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u
+ w=1u l=0.13u pre_layout=0
X8 net_12_3_n0_3 EN xn_s VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
C0 A VSS 1.2f
C1 g xn_s 0.5f
.ends toy
