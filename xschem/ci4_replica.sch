v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=b}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vss_replica}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {replica of the four tgate_ci4 nmos half a supply up, 0.515 times their 1.4 um: gate on b, both diffusions on vdd, so it pushes into b what they draw} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.3u w=0.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=vss_replica}
C {lab_pin.sym} 20 230 0 1 {name=l6 sig_type=std_logic lab=vss_replica}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=b}
T {replica of their pmos half a supply down, half their 1.84 um: gate and well on b, both diffusions on vss_replica, so it draws from b what they push in, at any supply} 60 190 0 0 0.2 0.2 {}
T {one cell for all four switches: a replica of one would be narrower than the row can draw; the nmos comes first, so that the n-well on b stands apart from the last switch's well on vdd} 60 290 0 0 0.2 0.2 {}
