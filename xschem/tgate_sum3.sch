v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=en_b}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {equal n and p widths cancel the overlap charge at mid-rail} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.13u w=13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 230 0 1 {name=l12 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l13 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 200 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {13u: about the r_on c of tgate_sum with cd1_4, for cd1_3} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M4 l=0.13u w=5.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 30 0 1 {name=l20 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 0 0 0 {name=l21 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {dummy of 0.44 of m1's width on the summing side, driven in antiphase: takes back the channel and overlap charge that m1 leaves there; 0.44 nulls the opening charge at tt in the switches bench} 360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M5 l=0.13u w=5.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l23 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 230 0 1 {name=l24 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 200 0 0 {name=l25 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 200 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {its pmos twin for m2} 360 190 0 0 0.2 0.2 {}
