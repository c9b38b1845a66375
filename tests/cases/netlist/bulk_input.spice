* an input that reaches only the bulk of a device
.subckt cell A C Y VDD VSS
*.PININFO A:I C:I Y:O VDD:B VSS:B
XMP1 Y A VDD C sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
