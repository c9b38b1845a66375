v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Series pairs in both rows on the same two gates: the private nodes m and k meet at one column boundary.} -300 -500 0 0 0.3 0.3 {}
C {ipin.sym} -300 -50 0 0 {name=p_a lab=A}
C {ipin.sym} -300 50 0 0 {name=p_b lab=B}
C {opin.sym} 300 0 0 0 {name=p_y lab=Y}
C {iopin.sym} -300 -400 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -300 400 0 1 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MPA
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -250 0 0 {name=l_MPA_g sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -280 0 1 {name=l_MPA_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l_MPA_b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l_MPA_d sig_type=std_logic lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPB
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=l_MPB_g sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -130 0 1 {name=l_MPB_s sig_type=std_logic lab=m}
C {lab_pin.sym} 20 -100 0 1 {name=l_MPB_b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l_MPB_d sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNA
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 150 0 0 {name=l_MNA_g sig_type=std_logic lab=A}
C {lab_pin.sym} 20 180 0 1 {name=l_MNA_s sig_type=std_logic lab=k}
C {lab_pin.sym} 20 150 0 1 {name=l_MNA_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l_MNA_d sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MNB
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 150 0 0 {name=l_MNB_g sig_type=std_logic lab=B}
C {lab_pin.sym} 220 180 0 1 {name=l_MNB_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 150 0 1 {name=l_MNB_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 120 0 1 {name=l_MNB_d sig_type=std_logic lab=k}
