* xschem -n -s -q -x netlist of tests/cases/synth/case_two_over_one.sch. PMOS folded into two fingers over one NMOS finger.
.subckt case_two_over_one A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
