* The cells of bench compare_inv, with round values
* inv_1: X1 (0.5 x 0.1 um) 1.1 fF, X2 (0.25 x 0.2 um) 0.8 fF and Cw1 0.1 fF, 2 fF on A
.subckt inv_1 A Y VDD VSS
X1 Y A VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=0.5u l=0.1u pre_layout=1
X2 Y A VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=0.25u l=0.2u pre_layout=1
Cw1 A VSS 0.1f
Cw2 Y VSS 0.2f
.ends inv_1
* sg13g2_inv_1: X1 (0.75 x 0.1 um) 1.65 fF and X2 (0.5 x 0.05 um) 0.85 fF, 2.5 fF on A
.subckt sg13g2_inv_1 Y A VDD VSS
X1 Y A VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=0.75u l=0.1u pre_layout=1
X2 Y A VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=0.5u l=0.05u pre_layout=1
.ends sg13g2_inv_1
