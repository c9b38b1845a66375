* xschem -n -s -q -x netlist of tests/cases/synth/case_one_row.sch. Inverter with a pull-up on B and a pull-down on C, each folded in its own row only.
.subckt case_one_row A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPU Y B VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMND Y C VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1
.ends
