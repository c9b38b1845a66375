* The cells of bench compare, with round values
* tspc_mdff: X1 (1 x 0.2 um) gives 3.2 fF on CLK and Cw1 1.8 fF, 5 fF in all
.subckt tspc_mdff D CLK Q VDD VSS
X1 y1 CLK VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.2u pre_layout=1
X2 Q D VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=1
X3 Q y1 VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=0.2u pre_layout=1
Cw1 CLK VSS 1.8f
Cw2 D VSS 0.3f
.ends tspc_mdff
* sg13g2_dfrbp_1: X1 (1 x 0.2 um) gives 3.2 fF on CLK and Cw1 0.8 fF, 4 fF in all
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
X1 net1 CLK VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.2u pre_layout=1
X2 Q D VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=1
X3 Q_N RESET_B VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=1
Cw1 CLK VSS 0.8f
.ends sg13g2_dfrbp_1
