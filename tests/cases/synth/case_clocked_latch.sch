v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Clocked-inverter latch: each clocked stack ends in a gate with its pad in one row and a lone finger in the other, next to the pad of another gate.} -300 -600 0 0 0.3 0.3 {}
C {ipin.sym} -900 -50 0 0 {name=p_d lab=D}
C {ipin.sym} -900 50 0 0 {name=p_clk lab=CLK}
C {opin.sym} 600 0 0 0 {name=p_q lab=Q}
C {iopin.sym} -900 -500 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -900 500 0 1 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -250 0 0 {name=MPI
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -620 -250 0 0 {name=l_MPI_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} -580 -280 0 1 {name=l_MPI_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -250 0 1 {name=l_MPI_b sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -220 0 1 {name=l_MPI_d sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 150 0 0 {name=MNI
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -620 150 0 0 {name=l_MNI_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} -580 180 0 1 {name=l_MNI_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 150 0 1 {name=l_MNI_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 120 0 1 {name=l_MNI_d sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=MP1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -320 -400 0 0 {name=l_MP1_g sig_type=std_logic lab=D}
C {lab_pin.sym} -280 -430 0 1 {name=l_MP1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -400 0 1 {name=l_MP1_b sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -370 0 1 {name=l_MP1_d sig_type=std_logic lab=pu1}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -250 0 0 {name=MP2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -320 -250 0 0 {name=l_MP2_g sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -280 -280 0 1 {name=l_MP2_s sig_type=std_logic lab=pu1}
C {lab_pin.sym} -280 -250 0 1 {name=l_MP2_b sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -220 0 1 {name=l_MP2_d sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=MN2
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -320 150 0 0 {name=l_MN2_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} -280 180 0 1 {name=l_MN2_s sig_type=std_logic lab=pd1}
C {lab_pin.sym} -280 150 0 1 {name=l_MN2_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 120 0 1 {name=l_MN2_d sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=MN1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -320 300 0 0 {name=l_MN1_g sig_type=std_logic lab=D}
C {lab_pin.sym} -280 330 0 1 {name=l_MN1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 300 0 1 {name=l_MN1_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 270 0 1 {name=l_MN1_d sig_type=std_logic lab=pd1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -400 0 0 {name=l_MP3_g sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 -430 0 1 {name=l_MP3_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l_MP3_b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l_MP3_d sig_type=std_logic lab=pu2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MP4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -250 0 0 {name=l_MP4_g sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -280 0 1 {name=l_MP4_s sig_type=std_logic lab=pu2}
C {lab_pin.sym} 20 -250 0 1 {name=l_MP4_b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l_MP4_d sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN4
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 150 0 0 {name=l_MN4_g sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 180 0 1 {name=l_MN4_s sig_type=std_logic lab=pd2}
C {lab_pin.sym} 20 150 0 1 {name=l_MN4_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l_MN4_d sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN3
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l_MN3_g sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 330 0 1 {name=l_MN3_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l_MN3_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 270 0 1 {name=l_MN3_d sig_type=std_logic lab=pd2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MPO
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -250 0 0 {name=l_MPO_g sig_type=std_logic lab=X}
C {lab_pin.sym} 320 -280 0 1 {name=l_MPO_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -250 0 1 {name=l_MPO_b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -220 0 1 {name=l_MPO_d sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MNO
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 150 0 0 {name=l_MNO_g sig_type=std_logic lab=X}
C {lab_pin.sym} 320 180 0 1 {name=l_MNO_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l_MNO_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 120 0 1 {name=l_MNO_d sig_type=std_logic lab=Q}
