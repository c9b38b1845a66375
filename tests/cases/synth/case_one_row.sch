v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Inverter with a pull-up on B and a pull-down on C, each folded in its own row only.} -300 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p_a lab=A}
C {ipin.sym} -300 50 0 0 {name=p_b lab=B}
C {ipin.sym} -300 100 0 0 {name=p_c lab=C}
C {opin.sym} 300 0 0 0 {name=p_y lab=Y}
C {iopin.sym} -300 -300 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -300 300 0 1 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=l_MP_g sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -130 0 1 {name=l_MP_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l_MP_b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l_MP_d sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l_MN_g sig_type=std_logic lab=A}
C {lab_pin.sym} 20 70 0 1 {name=l_MN_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 100 0 1 {name=l_MN_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l_MN_s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPU
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -100 0 0 {name=l_MPU_g sig_type=std_logic lab=B}
C {lab_pin.sym} 220 -130 0 1 {name=l_MPU_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l_MPU_b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -70 0 1 {name=l_MPU_d sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MND
l=0.13u
w=1.20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 100 0 0 {name=l_MND_g sig_type=std_logic lab=C}
C {lab_pin.sym} 220 70 0 1 {name=l_MND_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 100 0 1 {name=l_MND_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l_MND_s sig_type=std_logic lab=VSS}
