* a pass gate whose input D reaches a source only
.subckt cell D G Y VDD VSS
*.PININFO D:I G:I Y:O VDD:B VSS:B
XMN1 Y G D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
