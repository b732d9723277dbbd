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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {narrow: the floating plate loses charge by gate-edge tunnelling for up to 48 us, in proportion to the width; l=0.3u has the lower threshold at ss, which keeps the on-resistance down} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.3u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 230 0 1 {name=l12 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l13 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 200 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {p 1.31 times n: at l=0.3u the two channels' opening charges cancel at tt, ss_cold and ff_hot, so no dummies} 60 190 0 0 0.2 0.2 {}
