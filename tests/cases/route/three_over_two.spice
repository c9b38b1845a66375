* xschem -n -s -q -x netlist of tests/cases/synth/case_three_over_two.sch. PMOS folded into three fingers over an NMOS folded into two.
.subckt case_three_over_two A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1
.ends
