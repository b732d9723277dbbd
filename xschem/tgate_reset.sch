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
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss_replica}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {about 4 kohm at ss 1.08 v, a pole near 25 mhz in e1's unity-gain loop} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 230 0 1 {name=l12 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l13 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 200 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {p 1.25 times n: the two channels' opening charges cancel at tt, ss_cold and ff_hot, so no dummies} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.13u w=6.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 400 0 1 {name=l23 sig_type=std_logic lab=vss}
T {replica of m1 half a supply up, 0.515 times n: gate on b, both diffusions on vdd, so it pushes into b what m1 draws; 3% over half for its own gate-to-bulk current} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M4 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l24 sig_type=std_logic lab=vss_replica}
C {lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=vss_replica}
C {lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 600 0 1 {name=l27 sig_type=std_logic lab=b}
T {replica of m2 half a supply down, half its width: gate and well on b, both diffusions on vss_replica, so it draws from b what m2 pushes in, junction and gate edge alike, at any supply} 60 590 0 0 0.2 0.2 {}
